OTA core at the crossings
=========================

The ``ota`` bench holds ``lna_ota`` to its rows at tt, ss_hot and ff_cold in CI. You can run the same bench at the crossings that the specification's ranges allow with ``benches/crossings.sh ota NETLIST``, which loads the kit's models at each crossing and prints the bench's figures. The crossings are ss at -40 C, ff at 85 C, sf and fs, all at 1.08 V. In this kit the sf section holds the slow PMOS and the fs section the slow NMOS.

Results
-------

The table gives the run ``make crossings``, which is ``benches/crossings.sh ota build/extracted/lna_ota.spice`` on the netlist that ``signoff extract`` writes from the layout of this revision, with its resistance and capacitance. Voltages are in volts, the OTA current in uA, the open-loop gain in dB and the unity-gain frequency in MHz, with the 0.5 pF load.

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
     - 31.3
     - 0.234
     - 0.306
     - 0.322
     - 0.219
     - 0.232
     - 57.6
     - 220
   * - ff, 85 C
     - 149.7
     - 0.201
     - 0.338
     - 0.344
     - 0.196
     - **0.025**
     - 51.4
     - 533
   * - sf, 27 C
     - 34.5
     - 0.267
     - 0.272
     - 0.305
     - 0.235
     - 0.252
     - 56.5
     - 206
   * - fs, 27 C
     - 86.2
     - 0.223
     - 0.316
     - 0.324
     - 0.217
     - **0.051**
     - 54.8
     - 407

The same run on the schematic (``benches/crossings.sh ota cells/lna_ota.spice``) gives the same operating points within 2 mV and 0.2 uA, and unity-gain frequencies 20% to 30% higher, because the schematic carries no junction or wiring capacitance.

Misses
------

MP1 breaks the 0.15 V limit at ff 85 C and at fs. Its gate is the drain of its own cascode MC1, so its source-drain voltage can never exceed its source-gate voltage, which is only 0.034 V at ff 85 C and 0.060 V at fs for a fast PMOS at the current density that gm/ID of 20 asks of M1. MC1 then runs in triode, M1 copies far more than 20 times the reference and the OTA draws 150 uA and 86 uA, three and two times its budget. Both cases stay listed in ``signoff/pending`` and in ``doc/design_review.rst`` as finding D1 until the reference leg is redesigned.
