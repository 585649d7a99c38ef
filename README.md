# ferroecho-layoutkit

The kit builds one receive channel of a 2D PZT catheter probe in SKY130, drawn from matched layout primitives written as Magic Tcl procedures. The channel is a capacitive-feedback voltage LNA on a cascoded-inverter OTA, after section III of the paper "LNA array for piezoelectric ultrasound transducers", moved to a 1.2 V domain with LVT devices. Level shifters to the 1.8 V control and a Verilog auto-zero sequencer complete it.

This revision holds the OTA core `lna_ota` with its hand sizing, layout and sign-off, the whole channel `lna_channel` as a schematic with every bench of the specification, its capacitor cell `lna_capacitors` and auto-zero cell `lna_autozero` drawn and signed off in drc, lvs and pex, and the primitive library at three sizes with its layout check. The channel's top layout and the shifters are listed in `signoff/pending` until they are built.

## Receive channel

`cells/lna_channel.spice` joins three cells. `lna_ota` is the OTA core. `lna_capacitors` holds the split MIM capacitors (CI/CF = 16 on each gate) and a triode NMOS in series with each CF whose gate rides on OUT through a diode fed from IBIAS (the second pole of review D2). `lna_autozero` holds a PMOS pseudo-resistor from VREFP to GP with a PMOS short, and the two-path auto-zero loop that holds GN. For the first 5 us of the transmit slot a degenerated coarse amplifier compares OUT with VREF, which a long-channel inverter makes, and drives GN through an NMOS connect switch with its gate on the 1.8 V phase AZH. For the last 5 us a slow fine amplifier behind two switched-capacitor low-pass stages, clocked at 20 MHz, carries the loop, so that ringing of the transducer at the end of the slot is not held (review S1). A dummy driven in antiphase takes back most of the switch charge when the slot ends. `doc/channel.rst` gives the cells, devices, phases, benches and the results at every corner and crossing.

| port | direction | use |
|---|---|---|
| IN | input | transducer element |
| OUT | output | to the next stage, 0.5 pF load |
| IBIAS | input | 0.5 uA pushed in from the bias generator, flowing from the start of the supply ramp |
| AZH | input | 1.8 V logic, high closes the connect and sense switches |
| AZN | input | 1.2 V logic, low shorts the pseudo-resistor in the coarse phase |
| HOLD | input | 1.8 V logic, high ties SENSE and the loop's output to VREF and stops the filter clock |
| COARSE | input | 1.8 V logic, high closes the coarse path in the first 5 us of the slot |
| CLOCK | input | 1.8 V logic, 20 MHz filter clock during the slot |
| SETTLED | output | 1.2 V logic, high when OUT was within about 10 mV of VREF as AZH fell on the schematic cells, held through the receive |
| VDDH | supply | 1.8 V, 1.62 V at the extreme corners, switch gates, the filter clock logic and the second-pole bias |
| VDD | supply | 1.2 V, 1.08 V at the extreme corners |
| VSS | supply | 0 V |

The channel has no top layout yet, so `signoff run signoff/lna.toml` holds the schematic to every row of the channel at tt, ss_hot, ff_cold and the crossings ss -40 C, ff 85 C, sf, fs and fs -40 C, and signs off drc, lvs and pex of its three cells. On the schematic every binding row is met at all eight (runs of `benches/crossings.sh` on commit 844ec26, `doc/channel.rst`): the gain is 23.58 dB to 23.84 dB with at most 0.38 dB of peaking, the noise at most 6.02 nV/rtHz, the supply current at most 56.95 uA with VDDH counted, the auto-zero error at most 1.74 mV and the start-up error at most 2.86 mV with IBIAS flowing from the start of the supply ramp. With 10 mV of 4 MHz ringing on IN through the end of the slot, the two-path auto-zero loop holds 0.95 mV to 4.15 mV, where the single amplifier held 55 mV to 89 mV (design review S1). The SETTLED flag reads settled for 7 mV of output error and not for 13 mV at every corner and crossing, and its comparator's threshold sigma is 1.07 mV and 1.19 mV over the 40 samples of the CI run on commit eb7a4d5. `make mc` on commit d47be46, whose schematic is the same, was stopped after 149 of its 500 samples for time, and the 143 complete ones all pass with an auto-zero error sigma of 2.64 mV (`doc/channel.rst`, Monte Carlo). Each row stays in `signoff/pending` until the top layout is drawn. With the drawn auto-zero cell extracted, the channel fails the supply current, auto-zero, start-up, Monte Carlo and gain rows, because the cell's filter-clock wiring loads VDDH and its AZH_B and HOLD wiring steps GN when the slot ends. With both the core and the capacitor cell extracted, the channel gives 23.49 dB to 23.86 dB, at least 10.64 kOhm, at most 6.63 nV/rtHz, at most 0.32 dB of peaking and a Q of 0.615 to 0.746 at twelve corners and crossings on commit 0cca342 (`doc/channel.rst`, Capacitor cell). The three cells take 9,737 um2, 5,952 um2 and 23,267 um2, so the channel will miss its 12,000 um2 stretch row (review L5).

## OTA core

M1 (PMOS input), M2 (PMOS cascode), M3 (NMOS cascode) and M4 (NMOS input) form one stack from VDD to VSS. M1 is mirrored from MP1 at a finger ratio of 20. MP1 sits on its own cascode MC1, so M1 and MP1 see the same source-drain voltage, and MC1 drains into a node D that the sink MR pulls from. MG and the diode MPD set VREFP, the gate of MP1, from D, so MP1 keeps its headroom even where its source-gate voltage is only 0.05 V (ff at 85 C). VCASP comes from a long replica of M2 and VCASN from a stack of NMOS diodes. VCASP, VCASN and VREFP each carry 1 pF of MIM units. `doc/ota_core.rst` describes the core, its devices and its loop gain.

| port | direction | use |
|---|---|---|
| VDD | supply | 1.2 V, 1.08 V at the extreme corners |
| VSS | supply | 0 V |
| IBIAS | input | 0.5 uA pushed in from the bias generator |
| GP | input | gate of M1, biased from VREFP in the channel |
| GN | input | gate of M4, held by the auto-zero loop in the channel |
| OUT | output | drains of M2 and M3 |
| VREFP | output | gate of MP1, the bias for GP |
| VCASP | output | PMOS cascode bias, labelled for probing |
| VCASN | output | NMOS cascode bias, labelled for probing |

## Results

The figures below come from `signoff run signoff/lna.toml` on the extracted layout (parasitics "c") of this revision, with IBIAS of 0.5 uA, the output held at half the supply and a 0.5 pF load. The cell is 96.2 um by 100.7 um (9,737 um2 by the sign-off's outline) and is clean in Magic's full rules, in the kit's KLayout deck and in LVS.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| core current (uA) | 49.80 | 50.65 | 47.36 | 39 to 53 |
| OTA current (uA) | 46.41 | | | 44 to 48 at tt |
| transconductance (mS) | 1.815 | | | at least 1.6 at tt |
| open-loop gain (dB) | 65.4 | | | at least 60 at tt |
| unity-gain frequency (MHz) | | 174.4 | | at least 414 at ss_hot, missed |
| VSD of M1 (V) | 0.246 | 0.258 | 0.216 | at least 0.15 |
| VSD of M2 (V) | 0.353 | 0.282 | 0.323 | at least 0.15 |
| VDS of M3 (V) | 0.341 | 0.257 | 0.345 | at least 0.15 |
| VDS of M4 (V) | 0.260 | 0.284 | 0.196 | at least 0.15 |
| VSD of MP1 (V) | 0.248 | 0.259 | 0.218 | at least 0.15 |

The missed row stands in `signoff/pending` as out of reach after four recorded attempts, which `doc/ota_core.rst` gives with their figures. The loop gain at 4 MHz is 2.09 at ss_hot against 3.3 (design review finding D2), which left the single-pole channel up to 0.5 dB under the 23 dB row. The channel's second pole recovers that gain, so the channel rows no longer rest on this one. The core holds its current and headroom at every crossing (`doc/ota_crossings.rst`).

## Primitive library

Five primitives, each a Magic Tcl procedure under `primitives/`, draw the layout and write the matching subcircuit from one set of parameters: a common-centroid pair with dummies, an interdigitated mirror, a MIM unit-capacitor array with a dummy ring and ratio routing, a guard ring and a deep n-well enclosure. `make primitives` builds each at the three sizes of `design/primitive_sizes.tcl` into `build/primitives/`, and `signoff run signoff/primitives.toml` signs the fifteen cells off. `make layout-check` runs `checks/layout_check.tcl` on every cell and on `lna_ota`. It holds each cell to the rings, pairs and dummies that `checks/structures.tcl` declares for it. `doc/primitives.rst` gives the parameters, ports, sizes and results.

## Commands

You need the tools of the `chip` machine: Magic, netgen, ngspice, KLayout, Python 3 and the sign-off command `signoff`, which is installed on the machine and is not part of this project. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`. Before the first `make`, install the one Python package that the sizing code imports with `python3 -m pip install -r requirements.txt`.

| command | what it does |
|---|---|
| `make` | builds every layout, netlist and table from source into `build/` |
| `make test` | runs the project's own tests and the layout check, then `signoff run` on every configuration, then prints `signoff/pending` |
| `make primitives` | draws the fifteen cells of the primitive library into `build/primitives/` |
| `make layout-check` | checks the declared rings, pairs, mirrors and dummies of every primitive cell, of `lna_ota`, of `lna_capacitors` and of `lna_autozero` |
| `make sizing` | reruns the hand sizing and rewrites `design/lna_sizes.tcl` |
| `make tables` | reruns the gm/ID sweeps into `sizing/tables/` |
| `make extracted-core` | runs the channel's `ac`, `noise`, `pole` and `loop_unity` benches with the extracted core at twelve corners and crossings, and prints Q of each half |
| `make crossings` | runs the `ota` bench on the extracted layout and the channel benches on the schematic at the crossings and the capacitor corners |
| `make mc` | runs 500 Monte Carlo samples of the channel and prints the yield with its 95% Wilson interval (`checks/yield.py`) |
| `make rc-check` | runs the `ota` bench at tt on the "c" and the "rc" extraction, which takes many minutes |

`.ci/run` installs the packages of `requirements.txt` (numpy at a pinned version) and runs `make test` with one ngspice thread per run.

## Sizing

`sizing/lna_sizing.py` sizes the core from the gm/ID tables in `sizing/tables/`, which `sizing/gmid_sweep.sp` writes for one-finger devices of 5 um and of 0.42 um at L of 0.35, 0.5, 1 and 2 um, at tt, ss and ff at both temperature extremes, sf and fs. Every multi-finger device is drawn with 5 um fingers and written in the schematic as one finger with `m` set to the count. Note that this kit's models pick their bin from the width of one instance, so a device written with `nf` above 1 is modelled as one wide finger and can be off by a factor of several for narrow fingers.

The sizing holds these limits, and its tests fail when a sized design misses one. A miss listed in `signoff/pending` is printed and does not fail CI.

| limit | where |
|---|---|
| gm/ID of M1 and M4 at least 20 | tt |
| source-drain voltage of M1, M2, M3, M4 and MP1 at least 0.15 V | every corner and crossing |
| core current 39 uA to 53 uA | every corner and crossing |
| channel supply current at most 60 uA | every corner |
| VGS = 0 current of M1, MP1 and M4 at most half of its bias | ff at 85 C |
| open-loop gain at least 60 dB | tt |
| input impedance of CI at 4 MHz at least 10 kOhm | every corner, the high capacitor corner at ss_hot |
| loop gain at 4 MHz at least 3.3 | ss_hot, listed as missed |
| Q of the second pole between 0.6 and 0.8 | every corner, listed as missed at ff_cold |
| auto-zero amplifier current at most 0.5 uA | tt, listed as missed (0.82 uA with the coarse and fine tails) |

`sizing/weak_inversion.py` runs the channel schematic at tt in the receive phase and fails when M1 or M4 has gm/ID under 20. Its run on this revision gives 20.19 for M1 and 21.82 for M4. `sizing/compare_bench.py` runs the `ota` and `loop_gain` benches at tt on the extracted layout and holds the OTA current, transconductance, output capacitance, headroom and loop gain of the sizing model to them.
