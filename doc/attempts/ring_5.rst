Ring error, attempt 5
=====================

The auto-zero amplifier was split into a fine path for the small-signal loop and a slew boost with a dead zone. The fine path keeps the 18 fingers of 5/1 um a side and the NMOS mirror, with its tail cut to 9 nA (XMAT1 at 0.42/1 um), and its SENSE input passes through a low-pass filter. The filter is an NMOS of 0.42/16 um on AZH in parallel with a PMOS of 5/16 um on AZH_B (well on SENSE), loaded by 15 MIM units on SENSE_FILT, which a hold switch ties to VREF in the receive. The boost is a PMOS pair of two 5/1 um fingers a side on the unfiltered SENSE, with a 47.5 nA tail on each source and three PMOS of 0.42/20 um in series between the sources. Each drain current is copied by an NMOS mirror of 1/8 um and compared with 81 nA (0.85 of both tails). The excess drives a PMOS mirror of gain 8 into FEEDBACK on the push side and, through one more NMOS mirror, out of FEEDBACK on the pull side. The schematic is at ``build/ring5/lna_channel.spice`` and is not committed. It was drawn on the working copy of ``cells/lna_channel.spice`` in which the window comparator has 36 and 28 fingers a side, not the 27 and 21 of the last commit.

Why the earlier amplifiers rectify
----------------------------------

Three runs on copies of the schematic located the shift before the candidate was drawn.

.. list-table::
   :header-rows: 1

   * - copy at tt
     - ring error (mV)
   * - amplifier replaced by a linear transconductance of 0.047 uS (bench element)
     - 1.63
   * - the same at 0.01 uS
     - 2.85
   * - present pair with an ideal 8 nA tail
     - 77.8
   * - present pair with an ideal 3 nA tail
     - 41.6

The channel itself adds little, so the shift is made in the amplifier. A weak-inversion pair has almost no gate-to-source capacitance, so its tail node must follow the 4 MHz swing of SENSE with the tail current alone. At a few nA it cannot, and the pair compares VREF with the lowest point of SENSE rather than its mean. This is a slew limit of the tail node, not the log averaging of the mirror that ``ring_3.rst`` assumed. The average current through a matched mirror equals its input current whatever its pole. A small residual at the pair gates shifts the balance by about v²/(4 n UT), so the fine pair should see no more than about 10 mV.

A MOS resistor that joins a ringing node to a quiet one rectifies as well. With its gate fixed, its conductance follows the mean of its terminals, and the quiet end settles a²/(4 Vov) below the mean of the ringing end. For an NMOS of 0.42/16 um on VDDH with 145 mV peak at VREF this is -6.6 mV at tt, -7.6 mV at ss_hot and -9.4 mV at ff_cold, which accounts for about half of the error of ``ring_4.rst``. A parallel PMOS with the opposite quadratic term cancels part of it. Runs with PMOS widths of 4 um and 6 um put the shift for the chosen 5 um at about +1.4 mV at tt, +2.6 mV at ss_hot and -5.1 mV at ff_cold, and at -7.5 mV at sf, where the PMOS is too weak to balance the NMOS.

Results
-------

The runs used the bench decks of ``benches/`` with the kit header of ``benches/crossings.sh``, written by a scratch runner in ``build/ring5/scratch``. They did not go through ``benches/crossings.sh`` itself. The ``az_loop`` runs used an open-loop copy that was made with the same substitutions as the Makefile's ``sed`` line.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - unity-gain frequency (MHz)
     - 0.195
     -
     -
     - near 0.1
   * - phase margin (degrees)
     - 41.9
     -
     -
     -
   * - ring error (mV)
     - 12.0
     - 6.6
     - 12.8
     - at most 10
   * - auto-zero error (mV)
     - 140
     -
     -
     - at most 10
   * - start-up error (mV)
     - 36.1
     -
     -
     - at most 10
   * - OUT minus VREF at the slot operating point (mV)
     - 5.4
     -
     -
     -

The ring error is lower than in any earlier attempt. It is still positive at every phase (4.4 mV to 12.0 mV at tt), so most of it is the filter's residual rectification and not the sampled ringing. The ``az_step``, ``ac`` and ``idd`` figures and the other seven crossings were not run on this schematic. The supply current of the ``az`` run at tt was 50.3 uA.

Why it missed
-------------

From a discharged GN the boost lifts GN to about 0.5 V in 4.5 us, but it stops where the pair's drain current crosses 0.85 of the tails, which is about 250 mV above VREF. The fine amplifier then moved OUT by only about 30 mV/us through the filter, and OUT was still 0.66 V (140 mV high) when AZH fell. Stronger boosts of gain 16, or thresholds of 0.80, left the loop cycling between the push and pull sides (errors of 226 mV to 643 mV at tt), because the boost then has far more gain than the fine loop and crosses the dead zone before it can turn off.

The quiet offset of 5.4 mV at tt comes from the fine amplifier, whose pair currents differ by 4% at the operating point (4.44 nA and 4.61 nA a side). The likely cause is the drain voltage of the mirror, 0.37 V on the diode against 0.52 V on FEEDBACK, which moves a 1/20 um NMOS more at 2 nA than at the 47 nA of the committed amplifier. This was not checked separately.

The pair still sets the offset, with 10.89 mV um over the root of 90 um² on each side giving 1.62 mV. The 9 nA mirror adds to this, and no Monte Carlo was run.

The next attempt should give the fine path a slew current of its own that follows the filtered error, so that the boost can stop well above the ringing and the fine loop still settles in the slot. It should also keep the filter's PMOS balanced at sf and ff_cold, or find a filter whose conductance does not follow the common mode of SENSE.
