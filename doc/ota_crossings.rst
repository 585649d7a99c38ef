OTA core at the crossings
=========================

The ``ota`` bench holds ``lna_ota`` to its rows at tt, ss_hot and ff_cold in CI. You can run the same bench at the crossings that the specification's ranges allow with ``make crossings``, which extracts the layout and runs ``benches/crossings.sh ota build/extracted/lna_ota.spice``. The script loads the kit's models at each crossing and prints the bench's figures. The crossings are ss at -40 C, ff at 85 C, sf and fs, all at 1.08 V. In this kit the sf section holds the slow PMOS and the fs section the slow NMOS. The capacitor corners do not apply here, because the core has no capacitor in its signal path.

Results
-------

The table gives the run ``make crossings`` on the layout of this revision, extracted with parasitics "c". Currents are in uA, voltages in volts, the open-loop gain in dB and the output capacitance at 4 MHz (load excluded) in fF. The core current is the bench's ``idd_ua``, which holds the stack, the reference leg and both cascode bias legs, and must lie between 39 uA and 53 uA. Every device must keep 0.15 V.

.. list-table::
   :header-rows: 1

   * - crossing
     - core current
     - OTA current
     - VSD M1
     - VSD M2
     - VDS M3
     - VDS M4
     - VSD MP1
     - VSG MP1
     - gain
     - cout
   * - ss, -40 C
     - 46.37
     - 43.23
     - 0.188
     - 0.351
     - 0.317
     - 0.223
     - 0.189
     - 0.521
     - 65.2
     - 218
   * - ff, 85 C
     - 52.08
     - 48.63
     - 0.284
     - 0.256
     - 0.286
     - 0.255
     - 0.285
     - 0.049
     - 58.2
     - 304
   * - sf, 27 C
     - 49.24
     - 45.92
     - 0.220
     - 0.320
     - 0.304
     - 0.237
     - 0.221
     - 0.424
     - 63.9
     - 233
   * - fs, 27 C
     - 49.78
     - 46.48
     - 0.266
     - 0.274
     - 0.295
     - 0.246
     - 0.268
     - 0.112
     - 61.0
     - 261

Every crossing now holds its current and headroom. At ff 85 C MP1 keeps 0.285 V with only 0.049 V from source to gate, because its gate is driven through MG and no longer sits at the drain of its own cascode (review finding D1). The VSG of MP1 is not a bench figure; it is VDD minus the bench's ``vrefp_v``.

The closed-loop gain that these crossings imply is in ``doc/ota_core.rst``. At ff 85 C it is the lowest of all corners and crossings.
