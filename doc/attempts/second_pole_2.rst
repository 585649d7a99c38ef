Second-pole Q, attempt 2
========================

The gate diode's inversion level was changed to see whether a bias nearer weak inversion, where the resistor follows UT over the current as the loop's transconductance does, narrows the spread of Q. The diode was 0.42/2, 0.42/4, 0.42/8 and 0.42/20 um at 0.25 uA, and the resistor lengths were scaled to keep f2 in range. The runs used the same scratch copies, benches and f_u as attempt 1.

.. list-table::
   :header-rows: 1

   * - diode, GP-side resistor, GN-side resistor
     - Q of the GP half over ten corners and crossings
     - greatest over least
   * - 0.42/2, 0.42/0.4, 0.42/1.2 um
     - 0.756 to 1.083
     - 1.43
   * - 0.42/4, 0.42/0.6, 0.42/1.8 um
     - 0.651 to 0.797
     - 1.22
   * - 0.42/8, 0.42/0.8, 0.42/2.4 um
     - 0.579 to 0.716
     - 1.24
   * - 0.42/2, 0.42/1.6, 0.42/4.8 um
     - 1.190 to 1.464
     - 1.23
   * - 0.42/20, 0.42/0.55, 0.42/1.65 um
     - 0.372 to 0.480
     - 1.29

The ratio does not fall below about 1.22 at any inversion level, because the MIM corners set it. Resistors shorter than 0.8 um make it worse, because their threshold at fs and sf differs from the diode's by the short-channel shift (1.43 with 0.4 um).
