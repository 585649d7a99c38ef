Second-pole Q, attempt 1
========================

The resistors were single triode NMOS devices of 0.42 um width, with the GN-side device three times as long as the GP-side one, on a gate diode of 0.42/8 um carrying 0.25 uA from VDDH. The GP-side length was swept with the GN side at three times its length. The figures come from the ``ac`` bench and a copy of the ``pole`` bench on copies of the channel schematic of commit 2bdcc11 with the resistors added and the extracted core, written by a scratch runner in ``build/exp``. The unity-gain frequency f_u came from a copy of the ``loop_gain`` bench with ideal capacitors, 20 fF on each gate node and 0.58 pF on OUT, which gives about 9% less than the later ``loop_unity`` bench. None of these schematics is committed.

.. list-table::
   :header-rows: 1

   * - GP-side length
     - gain, least to most (dB)
     - peaking at ss_hot (dB)
     - Q, least (corner) to most (corner)
   * - 0.8 um
     - 23.62 to 23.98
     - 0.58
     - 0.579 (ff_cold) to 0.716 (ss_hot)
   * - 0.9 um
     - 23.69 to 24.10
     - 0.90
     -
   * - 1.0 um
     - 23.74 to 24.23
     - 1.21
     -

The gain figures of this table include 15 fF and 5 fF on the far nodes of the two CF halves and 20 fF on each gate node as an estimate of the array's wiring. The ratio of the greatest to the least Q stays near 1.24 at every length, against 1.33 between the bounds of 0.6 and 0.8. At nominal capacitors the Q lies between 0.63 (ff -40 C) and 0.66 (tt and ss 85 C), so the process and temperature tracking of the diode bias holds. Most of the spread comes from the MIM corners, which move Q by about 9% either way at ss_hot and ff_cold. Longer resistors centre Q but take the peaking at ss_hot over 1.0 dB, and the schematic core peaks about 0.3 dB more than the extracted one.
