Second-pole Q, attempt 3
========================

Both resistors and the diode were built from one unit device of 0.42/1 um, a length the gm/ID tables hold, so that the two halves and the diode match whatever the short-channel shift. The GP side was one unit, the GN side three in series and the diode a chain of 6, 7, 8 or 10 units with their gates joined. The runs used the same scratch copies and benches as attempt 1.

.. list-table::
   :header-rows: 1

   * - diode units
     - f2 at ff_cold over f2 at ss_hot
     - GP against GN half, f2 at tt (MHz)
     - peaking at ss_hot, schematic core (dB)
   * - 6
     - 2.08
     - 18.96 against 18.91
     -
   * - 7
     -
     -
     - 1.64
   * - 8
     - 2.10
     - 22.48 against 22.41
     - 1.34
   * - 10
     - 2.12
     - 25.52 against 25.44
     -

The halves now agree within 0.5%, but the spread of f2 between ff_cold and ss_hot is a little wider than the 1.98 of attempt 1, so Q spreads a little more. The committed design keeps the 0.42/8 um diode of attempt 1 and builds the GN side from three GP-side devices in series, which matches the halves within 0.5% and keeps the tracking of attempt 1.

Why it stays out of reach
-------------------------

Q squared is 2 pi R CF f_u, and f_u itself grows with CF through the feedback factor, so Q moves with the MIM corner by about its 1.5th power over two. The kit's MIM corners are 11% either side of nominal, which alone spreads Q by a ratio of about 1.18. No MOS resistor follows the MIM capacitance, so the remaining room is 1.33 over 1.18, about 6% for process, temperature, supply and mismatch together. The peaking row at ss_hot on the schematic core then caps Q there, and Q at ff -40 C with low capacitors falls just under 0.6.
