OTA core
========

``lna_ota`` is the cascoded-inverter OTA of the receive channel. M1 (PMOS input), M2 (PMOS cascode), M3 (NMOS cascode) and M4 (NMOS input) form one stack from VDD to VSS, and the channel drives GP and GN through its split input and feedback capacitors. GP is biased from VREFP, and GN is held by the auto-zero loop.

Bias reference
--------------

M1 copies MP1 at a finger ratio of 20. MP1 sits on its own cascode MC1, whose gate is VCASP like that of M2, so MP1 and M1 see the same source-drain voltage at every corner. MC1 drains into node D, from which the sink MR pulls a copy of IBIAS. MG (gate VCASN, source D, drain VREFP) pulls VREFP down and the one-finger diode MPD pulls it up, so VREFP settles where MP1 and MPD together carry MR's current. MP1's gate is thus not tied to its drain side, and MP1 keeps its headroom at ff 85 C, where its source-gate voltage is only 0.05 V. VREFP carries 1 pF of MIM to VDD, which gives the loop a phase margin of 55 degrees or more.

VCASP comes from a stack of 16 fingers of M2's size and length in series with their gates joined, carrying the 0.5 uA of the sink MS. It is a long replica of M2 at a few times its current density, so the source-drain voltage it leaves for M1 follows M2 over the corners. VCASN comes from a stack of 11 narrow NMOS diodes, fed by a copy of the VCASP stack. VCASP and VCASN each carry 1 pF of MIM.

The input devices are L = 0.5 um. At L = 0.35 um a PMOS of the width that gm/ID of 20 needs passes more than its bias current at ff 85 C with its gate at its source, so no reference could hold it. At L = 0.5 um that current is 0.41 of the bias.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - VDD
     - supply
     - 1.2 V, 1.08 V at the extreme corners
   * - VSS
     - supply
     - 0 V
   * - IBIAS
     - input
     - 0.5 uA pushed in from the bias generator
   * - GP
     - input
     - gate of M1, biased from VREFP in the channel
   * - GN
     - input
     - gate of M4, held by the auto-zero loop in the channel
   * - OUT
     - output
     - drains of M2 and M3
   * - VREFP
     - output
     - gate of MP1, the bias for GP
   * - VCASP
     - output
     - PMOS cascode bias, labelled for probing
   * - VCASN
     - output
     - NMOS cascode bias, labelled for probing

Devices
-------

Every device is an LVT transistor with fingers of the width given. ``sizing/lna_sizing.py`` chooses them and writes ``design/lna_sizes.tcl``.

.. list-table::
   :header-rows: 1

   * - device
     - fingers
     - finger W (um)
     - L (um)
   * - M1
     - 600
     - 5
     - 0.5
   * - MP1
     - 30
     - 5
     - 0.5
   * - MPD
     - 1
     - 5
     - 0.5
   * - M2
     - 60
     - 5
     - 2
   * - MC1
     - 3
     - 5
     - 2
   * - M3
     - 12
     - 5
     - 1
   * - M4
     - 14
     - 5
     - 0.35
   * - MB, MS
     - 8 each
     - 5
     - 2
   * - MR
     - 38
     - 5
     - 2
   * - MG
     - 1
     - 5
     - 1
   * - VCASP stack, VCASN leg source
     - 16 in series each
     - 5
     - 2
   * - VCASN stack
     - 11 in series
     - 0.42
     - 1

Results
-------

The figures come from ``signoff run signoff/lna.toml`` of this revision, on the layout extracted with parasitics "c", with IBIAS of 0.5 uA, OUT held at half the supply and a 0.5 pF load. The cell is 96.2 um by 100.7 um (9,737 um2 by the sign-off's outline) and passes Magic's full rules, the kit's KLayout deck and LVS. The core current is the supply current with the reference and both bias legs. The output capacitance is taken at 4 MHz without the load.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - core current (uA)
     - 49.80
     - 50.65
     - 47.36
     - 39 to 53
   * - OTA current (uA)
     - 46.41
     - 47.31
     - 44.13
     - 44 to 48 at tt
   * - transconductance (mS)
     - 1.815
     - 1.654
     - 1.940
     - at least 1.6 at tt
   * - open-loop gain (dB)
     - 65.4
     - 61.1
     - 64.2
     - at least 60 at tt
   * - unity-gain frequency (MHz)
     - 205.7
     - 174.4
     - 235.9
     - at least 414 at ss_hot, missed
   * - output capacitance (fF)
     - 219.6
     - 281.8
     - 210.2
     -
   * - VSD of M1 (V)
     - 0.246
     - 0.258
     - 0.216
     - at least 0.15
   * - VDS of M4 (V)
     - 0.260
     - 0.284
     - 0.196
     - at least 0.15
   * - VSD of MP1 (V)
     - 0.248
     - 0.259
     - 0.218
     - at least 0.15

The least source-drain voltages of M2 and M3 are 0.282 V and 0.257 V, both at ss_hot. The crossings are in ``doc/ota_crossings.rst``.

The unity-gain frequency falls well short of its row, because the pole at the M1 drain, 3,000 um of drain against the transconductance of M2, sets where this bench crosses 0 dB. What the channel needs is the loop gain at 4 MHz, below.

Extraction with "c" and "rc"
----------------------------

CI extracts with parasitics "c", because the operating point of the "rc" netlist takes many minutes. ``make rc-check`` extracts both ways and runs the ``ota`` bench at tt on each. The table gives that run on this revision.

.. list-table::
   :header-rows: 1

   * - figure at tt
     - "c"
     - "rc"
   * - core current (uA)
     - 49.80
     - 49.75
   * - OTA current (uA)
     - 46.41
     - 46.36
   * - VSD of M1 (V)
     - 0.246
     - 0.246
   * - VSD of MP1 (V)
     - 0.248
     - 0.248
   * - open-loop gain (dB)
     - 65.45
     - 65.32
   * - transconductance (mS)
     - 1.815
     - 1.773
   * - unity-gain frequency (MHz)
     - 205.7
     - 198.1
   * - output capacitance (fF)
     - 219.6
     - 208.8

The "rc" netlist holds 56,908 resistors, and its bench run took 9 minutes with the KLU solver, which ``make rc-check`` sets for both runs. The two extractions agree within 5%, so CI's "c" figures stand for the layout's.

Loop gain and channel gain
--------------------------

The channel gain is the capacitor ratio of 16, less the error of a finite loop gain T at 4 MHz. The plan asks for T of at least 3.3 at ss_hot. The ``loop_gain`` bench breaks the loop at the feedback capacitors and measures T on the extracted core with the channel's capacitors as ideal bench elements, 80 fF more on OUT and 20 fF on each gate. ``sizing/compare_bench.py`` holds the sizing's T at tt to it within 25%. The ``closed_loop`` bench closes the same elements round the core with the servo of the ac bench and prints the gain at 4 MHz. You can run either at any set of corners with ``benches/crossings.sh``, giving the capacitors in ``OPTIONS``, for example::

   CROSSINGS="ss_hot:ss:85:1.08" OPTIONS=".param cip=2.448p cfp=153f cin=0.816p cfn=51f load=0.58p gate_wiring=20f" \
       benches/crossings.sh closed_loop build/extracted/lna_ota.spice

The capacitors keep their nominal values at every corner in these runs. Attempts 1 to 3 differ only in the bench's capacitors and were measured on the extracted core of attempt 3, which still had a VCASP stack of four narrow diodes and was not committed. Attempt 4 is this revision's layout, extracted by ``make crossings``.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - T at tt
     - T at ss_hot
     - least gain estimate
   * - 1
     - M1 at L = 0.5 um with the new reference, CI of 1 pF on each half and CF of 62.5 fF, as in the plan
     - 2.45
     - 1.71
     - not run
   * - 2
     - the same 2 pF split 1.5 pF on GP and 0.5 pF on GN
     - 2.31
     - 1.63
     - not run
   * - 3
     - CI raised to the input impedance limit at the high capacitor corner, 2.45 pF on GP and 0.82 pF on GN in 51 fF units
     - 2.54
     - 1.82
     - 22.65 dB at ss_hot, from a closed loop of ideal capacitors round the schematic with 0.58 pF of load, in a deck outside the repository that the ``closed_loop`` bench replaced
   * - 4
     - as 3, with the PMOS cascode biased from the replica stack, so M2 stays saturated at ss_hot
     - 2.58
     - 2.09
     - 22.81 dB at ss_hot and 22.50 dB at ff 85 C (``closed_loop``, all seven corners and crossings)

Attempt 4 is the design of this revision. The sizing code also searched M4 from 4 to 40 fingers, M2 and M3 at L = 1 um and 2 um and the core current up to the top of its budget, and none of these moved the gain at ss_hot by more than 0.1 dB. T stays short because M1 needs 3,000 um at L = 0.5 um for gm/ID of 20, which puts 3.4 pF on GP against 2.6 pF of CI and CF there, so the PMOS half adds little. The ``closed_loop`` run gives 23.28 dB at tt, 23.29 dB at ff_cold, 23.35 dB at ss -40 C, 23.20 dB at sf and 22.86 dB at fs, so the gain row of 23 dB will miss at ss_hot, ff 85 C and fs by up to 0.5 dB on this core. The ``ota_ugf`` row and the sizing's loop-gain limit stay listed in ``signoff/pending``, and design review row D2 names the levers outside the plan.
