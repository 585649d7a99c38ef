Ring error, attempt 6
=====================

The first two-path schematic. The present amplifier, with its tail doubled to eight fingers (0.375 uA), was joined to the connect switch through a new coarse switch for the first 5 us of the slot. The fine path was a two-stage switched-capacitor low-pass of 3, 5, 1 and 1 MIM units from SENSE, clocked at 20 MHz while AZH is high, with an identical filter from VREF on the fine pair's other input. The capacitor counts came from a charge-sharing model of the ladder, described in ``doc/channel.rst`` under Hand figures, after the plan's 1, 4, 1, 4 ladder showed poles at 0.24 MHz and 1.9 MHz rather than two at 0.7 MHz.

The runs used the bench decks of ``benches/`` with the kit header of ``benches/crossings.sh``, written by a scratch runner in ``build/az``, on schematics that are not committed.

.. list-table::
   :header-rows: 1

   * - schematic
     - run at tt
     - result
   * - fine pair 18 x 1/5 um at 6.6 nA into FEEDBACK, NMOS mirror 2 x 1/20 um a side
     - ``az``
     - 0.18 mV
   * - the same
     - a 30 us slot with a 1 mV step on IN
     - the fine loop rang near 0.15 MHz and had not settled after 10 us
   * - the fine pair alone, ac
     - transconductance against frequency
     - 75 nS at 10 kHz, 44 nS and 27 degrees of lag at 100 kHz, from a mirror pole near 40 kHz
   * - fine output on an integrating capacitor of 8 units, reaching FEEDBACK through 1 unit, pair 18 x 5/1 um at 47 nA, mirror 2/10 um, both filters fed from SENSE in the coarse phase, coarse output resting on its mirror when open
     - ``ring``
     - 12.6 mV (1.4 mV to 12.6 mV over the eight phases)
   * - the same
     - ``fine_loop``
     - 0.19 MHz, phase margin 41 degrees
   * - the same
     - ``az``
     - 1.16 mV

The capacitive divider lets the fine amplifier run at 47 nA, which puts its mirror pole near 0.65 MHz, while the loop stays near 0.2 MHz. The ring error still missed. A diagnostic run at phase 180 showed the coarse loop, near 5 MHz with the doubled tail, holding 170 mV of the ringing when it opened. The fine loop slews at about 0.09 V/us at OUT, because a weak-inversion pair's slew rate is 2 n UT times its unity-gain frequency, so it used 2 us to slew, and its 41 degrees left it ringing at the end of the slot. The raw samples of the ringing on the reference filter's first capacitor were dumped onto VREF when it moved to VREF, which kicked VREF by about 14 mV.
