OTA core at the crossings
=========================

The ``ota`` bench holds ``lna_ota`` to its rows at tt, ss_hot and ff_cold in CI. You can run the same bench at the crossings that the specification's ranges allow with ``benches/crossings.sh ota NETLIST``, which loads the kit's models at each crossing and prints the bench's figures. The crossings are ss at -40 C, ff at 85 C, sf and fs, all at 1.08 V. In this kit the sf section holds the slow PMOS and the fs section the slow NMOS.

Results
-------

The table gives the run ``benches/crossings.sh ota cells/lna_ota.spice`` on the schematic of this revision. Voltages are in volts, the OTA current in uA, the gain in dB and the unity-gain frequency in MHz, with the 0.5 pF load.

.. list-table::
   :header-rows: 1

   * - crossing
     - OTA current
     - VSD M1
     - VSD M2
     - VDS M3
     - VDS M4
     - VSD MP1
     - gain
     - UGF
   * - ss, -40 C
     - 31.4
     - 0.234
     - 0.306
     - 0.322
     - 0.219
     - 0.231
     - 57.7
     - 275
   * - ff, 85 C
     - 150.3
     - 0.203
     - 0.336
     - 0.347
     - 0.194
     - **0.024**
     - 52.0
     - 683
   * - sf, 27 C
     - 34.5
     - 0.267
     - 0.272
     - 0.306
     - 0.235
     - 0.252
     - 56.6
     - 257
   * - fs, 27 C
     - 86.4
     - 0.224
     - 0.315
     - 0.325
     - 0.215
     - **0.050**
     - 55.2
     - 514

Misses
------

MP1 breaks the 0.15 V limit at ff 85 C and at fs. Its gate is the drain of its own cascode MC1, so its source-drain voltage can never exceed its source-gate voltage, which is only 0.033 V at ff 85 C and 0.060 V at fs for a fast PMOS at the current density that gm/ID of 20 asks of M1. MC1 then runs in triode, M1 copies far more than 20 times the reference and the OTA draws 150 uA and 86 uA. Both cases stay listed in ``signoff/pending`` and in ``doc/design_review.rst`` as finding D1 until the reference leg is redesigned.
