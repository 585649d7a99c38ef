# ferroecho-layoutkit

The kit builds one receive channel of a 2D PZT catheter probe in SKY130, drawn from matched layout primitives written as Magic Tcl procedures. The channel is a capacitive-feedback voltage LNA on a cascoded-inverter OTA, after section III of the paper "LNA array for piezoelectric ultrasound transducers", moved to a 1.2 V domain with LVT devices. Level shifters to the 1.8 V control and a Verilog auto-zero sequencer complete it.

This revision holds the OTA core `lna_ota`, its hand sizing from gm/ID tables, its layout and its sign-off. The rest of the channel, the primitive library at three sizes and the shifters are listed in `signoff/pending` until they are built.

## OTA core

M1 (PMOS input), M2 (PMOS cascode), M3 (NMOS cascode) and M4 (NMOS input) form one stack from VDD to VSS. M1 is mirrored from MP1 at a finger ratio of 20, and MP1 sits on its own cascode MC1 with its gate tied to the cascode's drain (a low-voltage cascode mirror), so M1 and MP1 see about the same source-drain voltage. IBIAS feeds an NMOS diode whose copies sink the MP1 leg and the VCASP leg. VCASP and VCASN come from series diode stacks, and each is decoupled by 1 pF of MIM units.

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

The figures below come from `signoff run signoff/lna.toml` on the extracted layout (parasitics "rc") in the CI run of this revision, with IBIAS of 0.5 uA, the output held at half the supply and a 0.5 pF load. The cell is 74.1 um by 69.1 um (5,122 um2) and is clean in Magic's full rules, in the kit's KLayout deck and in LVS.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| OTA current (uA) | 46.5 | | | 44 to 48 at tt |
| transconductance (mS) | 1.78 | | | at least 1.6 at tt |
| open-loop gain (dB) | 57.9 | | | at least 60 at tt, missed |
| unity-gain frequency (MHz) | | 231 | | at least 414 at ss_hot, missed |
| VSD of M1 (V) | 0.262 | 0.299 | 0.208 | at least 0.15 |
| VSD of M2 (V) | 0.338 | 0.240 | 0.332 | at least 0.15 |
| VDS of M3 (V) | 0.349 | 0.265 | 0.344 | at least 0.15 |
| VDS of M4 (V) | 0.252 | 0.275 | 0.196 | at least 0.15 |
| VSD of MP1 (V) | 0.167 | 0.155 | 0.180 | at least 0.15 |

The two missed rows stand in `signoff/pending` with their reasons. `doc/design_review.rst` explains the short loop gain as finding D2. The OTA also fails at the ff 85 C and fs crossings (finding D1), which `doc/ota_crossings.rst` lists.

## Commands

You need the tools of the `chip` machine: Magic, netgen, ngspice, KLayout, Python 3 and the sign-off command `signoff`, which is installed on the machine and is not part of this project. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds every layout, netlist and table from source into `build/` |
| `make test` | runs the project's own tests, then `signoff run` on every configuration, then prints `signoff/pending` |
| `make sizing` | reruns the hand sizing and rewrites `design/lna_sizes.tcl` |
| `make tables` | reruns the gm/ID sweeps into `sizing/tables/` |
| `make crossings` | runs the `ota` bench on the extracted layout at the crossings |

`.ci/run` installs the Python packages numpy, scipy and spicelib at pinned versions and runs `make test` with one ngspice thread per run.

## Sizing

`sizing/lna_sizing.py` sizes the core from the gm/ID tables in `sizing/tables/`, which `sizing/gmid_sweep.sp` writes for one-finger devices of 5 um and of 0.42 um. Every multi-finger device is drawn with 5 um fingers and written in the schematic as one finger with `m` set to the count. Note that this kit's models pick their bin from the width of one instance, so a device written with `nf` above 1 is modelled as one wide finger and can be off by a factor of several for narrow fingers.

The sizing holds these limits, and its tests fail when a sized design misses one. A miss listed in `signoff/pending` is printed and does not fail CI.

| limit | where |
|---|---|
| gm/ID of M1 and M4 at least 20 | tt |
| source-drain voltage of M1, M2, M3 and M4 at least 0.15 V | every corner and crossing |
| source-drain voltage of MP1 at least 0.15 V | tt, ss_hot and ff_cold, reported at the crossings |
| channel supply current at most 60 uA | every corner |
| loop gain at 4 MHz at least 3.3 | ss_hot |

`sizing/weak_inversion.py` runs the schematic at tt and fails when M1 or M4 has gm/ID under 20. Its run on this revision gives 20.36 for M1 and 21.82 for M4. `sizing/compare_bench.py` runs the `ota` bench at tt on the extracted layout and holds the OTA current, transconductance, unity-gain frequency and headroom of the sizing model to it.
