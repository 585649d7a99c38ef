OTA unity-gain frequency, attempt 3
===================================

CI was raised to the input impedance limit at the high capacitor corner, 2.45 pF on GP and 0.82 pF on GN in 51 fF units, with CF of 153 fF and 51 fF. The ``loop_gain`` bench on that extracted core gave 2.54 at tt and 1.82 at ss_hot. A closed loop of ideal capacitors round the schematic with 0.58 pF of load gave 22.65 dB at ss_hot, in a deck outside the repository that the ``closed_loop`` bench later replaced. That core had a VCASP stack of four narrow diodes and was not committed.
