Receive channel schematic
=========================

``cells/lna_channel.spice`` is the whole receive channel as a schematic, written apart from any layout. It wraps the OTA core ``lna_ota`` with the split capacitors of the paper "LNA array for piezoelectric ultrasound transducers" (section III, equation 1), the bias of GP from VREFP, and the auto-zero loop that sets GN. The channel has no layout yet, so ``signoff run signoff/lna.toml`` holds the schematic to every row of the channel and lists each row in ``signoff/pending`` as waiting for the layout.

In the receive phase IN drives GP and GN through CI, and OUT feeds back through CF on each gate, so the gain is CI/CF = 16 on both halves. GP sits at VREFP through a PMOS pseudo-resistor. GN keeps the charge that the auto-zero loop left on it. During the transmit slot the sense switch connects OUT to the amplifier, which compares it with VREF and drives GN through the connect switch until OUT sits at VREF. At the same time the PMOS short ties GP to VREFP. When the slot ends the connect and sense switches open, the dummy on GN takes back most of the injected charge, and the hold switches tie the amplifier's input and output to VREF, so the open connect switch sees only the small voltage between GN and VREF.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - use
   * - IN
     - input
     - analog
     - transducer element, DC set by the transducer side
   * - OUT
     - output
     - analog
     - specified with a 0.5 pF load
   * - IBIAS
     - input
     - current
     - 0.5 uA pushed in from the bias generator
   * - AZH
     - input
     - 1.8 V logic
     - high closes the connect and sense switches
   * - AZN
     - input
     - 1.2 V logic
     - low shorts the pseudo-resistor
   * - HOLD
     - input
     - 1.8 V logic
     - high ties the amplifier's input and output to VREF
   * - SETTLED
     - output
     - 1.2 V logic
     - high when OUT was within the window of VREF as AZH fell, held through the receive
   * - VDDH
     - supply
     - 1.8 V
     - 1.62 V at the extreme corners, gate drive of the dummy and 0.38 uA for the second-pole bias
   * - VDD
     - supply
     - 1.2 V
     - 1.08 V at the extreme corners
   * - VSS
     - supply
     - 0 V
     -

GN, GP, VREF and VREFP are internal nets, which the benches reach as ``xdut.gn`` and so on. The gain inputs G0 and G1 are not built yet.

Devices
-------

Every size below comes from ``design/lna_sizes.tcl``, which ``sizing/lna_sizing.py`` writes.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - size
     - note
   * - input capacitors
     - XCIP on GP, XCIN on GN
     - 48 and 16 MIM units of 4.9 um square
     - top plate on the gate node
   * - feedback capacitors
     - XCFP on GP, XCFN on GN
     - 3 units and 1 unit
     - CI/CF = 16 on each half
   * - second-pole resistors
     - XMPOLEP on GP, XMPOLEN1 to 3 on GN
     - NMOS 0.42/0.75 um, one on GP and three in series on GN
     - in series with CF on the OUT side, about 41 kOhm and 124 kOhm at tt by simulation
   * - second-pole bias
     - XMPOLED, XMPOLEB1 and 2, XMPOLEM, XMPOLES1 and 2
     - NMOS diode 0.42/8 um from OUT, NMOS 5/2 um sinks on IBIAS, PMOS 1/4 um mirror on VDDH
     - 0.25 uA through the diode, the resistor gate about 0.7 V above OUT
   * - pseudo-resistor
     - XMPR1, XMPR2
     - PMOS 0.42/8 um, gate, source and well on the middle node
     - over 100 MOhm at small signal
   * - GP short
     - XMSH
     - PMOS 5/0.35 um, well on VREFP
     - its well on VREFP keeps junction current off GP in the receive
   * - connect switch
     - XMCON1, XMCON2
     - NMOS 0.42/0.35 um, two instances
     - gate on AZH
   * - dummy
     - XMDUM
     - NMOS 0.42/0.35 um, drain and source on GN
     - gate in antiphase from XMIN and XMIP on VDDH
   * - sense and hold switches
     - XMSEN, XMHIN, XMHFB
     - NMOS 0.42/0.35 um
     - gates on AZH and HOLD
   * - reference inverter
     - XMRN, XMRP
     - 1/20 um each, input tied to output
     - VREF, 4 nA (ss -40 C) to 190 nA (ff 85 C)
   * - amplifier bias
     - XMAB, XMAD1 to 4, XMAT1 to 4
     - NMOS 5/2 um with m = 3 from IBIAS, PMOS 5/1 um diode and tail
     - 0.19 uA tail
   * - amplifier pair
     - XMAP1 to 18, XMAM1 to 18
     - PMOS 5/1 um, 18 instances a side
     - 90 um2 a side, inputs SENSE and VREF
   * - amplifier load
     - XMAL1, 2 and XMAO1, 2
     - NMOS 1/20 um, two instances a side
     - mirror into the amplifier output FEEDBACK
   * - window comparator inputs
     - XMHA, XMHB (high side), XMLA, XMLB (low side)
     - PMOS 5/1 um, 54 and 42 instances a side
     - on SENSE and VREF, tails XMWT1 to 4 from PBIAS
   * - window comparator loads and gain stages
     - XMHL, XMHO, XMHG, XMLL, XMLO, XMLG, XMHS, XMLS
     - NMOS 1/20 um, six instances each, PMOS 5/1 um sources
     - a second stage for each side, low when OUT is out of the window
   * - flag logic
     - XMNP, XMNN (NAND), XMLT, XMLI (latch)
     - 0.42/0.35 um
     - the latch is open while AZH is high and holds from its fall

Note that the kit's mismatch model draws one value for each instance, whatever its ``m``. The amplifier pair is therefore written as separate instances, because its offset appears at OUT one for one. The kit's LVT PMOS has a threshold mismatch coefficient of 10.9 mV um, twice the NMOS's, so each half needs about 90 um2 for an offset sigma near 1.65 mV. Short fingers give the pair a low source-gate voltage, so that it covers VREF at ss -40 C, where VREF is only 0.445 V.

Second pole
-----------

A triode NMOS in series with each CF gives the feedback a zero and the loop a second pole at f2 = 1 / (2 pi R CF), so the closed-loop gain is 16 (1 + s/w2) / (1 + s/w_u + s^2/(w_u w2)) with Q = sqrt(f_u / f2). This lifts the gain at 4 MHz by the 0.5 dB to 0.9 dB that the loop gain of about 2 to 3 takes from a single-pole response (review D2). The GN side is three GP-side devices in series for its third of the capacitance, so both halves have the same f2. All resistors share the gate RESISTOR_GATE, which the diode XMPOLED holds one diode drop above OUT. The resistors therefore keep the diode's gate-source voltage when OUT swings, and the body effect of diode and resistors cancels. The diode current comes from IBIAS, so R follows one over the root of mobility and current, which tracks the loop's unity-gain frequency over process and temperature. Its 0.25 uA flows into OUT and the OTA takes it, so the auto-zero loop trims it out with the rest of the offset.

The resistor length comes from ``sizing/lna_sizing.py``, which picks the longest resistor whose hand Q at ss_hot stays at 0.71 or less. The limit sits under the review's 0.8 because the cascode pole at XP adds peaking that the two-pole model leaves out. With 0.8 um the schematic core peaked 1.08 dB over its 4 MHz gain at ss_hot, against the ``peaking_db`` row of 1.0 dB.

The table gives Q by hand from the sizing code and by simulation from ``make extracted-core`` on this revision, where the ``pole`` bench finds f2 of each half from the node voltages at 1 MHz and the ``loop_unity`` bench finds f_u of the core with the channel's capacitor units and the 0.5 pF load. The simulated f2 of the two halves agree within 0.5%.

.. list-table::
   :header-rows: 1

   * - corner
     - R of the GP side by hand (kOhm)
     - f2 by hand (MHz)
     - f2 simulated (MHz)
     - f_u by hand (MHz)
     - f_u simulated (MHz)
     - Q by hand
     - Q simulated
   * - tt
     - 33.2
     - 31.3
     - 25.1
     - 11.9
     - 11.3
     - 0.617
     - 0.670
   * - ss_hot
     - 40.9
     - 22.0
     - 17.6
     - 10.9
     - 9.3
     - 0.704
     - 0.728
   * - ff_cold
     - 25.8
     - 47.1
     - 34.8
     - 12.9
     - 12.2
     - 0.523
     - 0.593
   * - ss -40 C
     - 29.9
     - 34.8
     - 24.4
     - 12.9
     - 12.3
     - 0.610
     - 0.710
   * - ff 85 C
     - 34.6
     - 30.0
     - 24.3
     - 10.9
     - 8.8
     - 0.604
     - 0.602
   * - sf
     - 33.1
     - 31.4
     - 25.5
     - 11.9
     - 11.1
     - 0.616
     - 0.658
   * - fs
     - 33.4
     - 31.1
     - 22.8
     - 11.9
     - 10.2
     - 0.619
     - 0.669

Q lies between 0.6 and 0.8 at every point of the extracted-core table but ff_cold, where it is 0.593 by simulation and 0.523 by hand. The MIM corners alone move Q by about 8% either way, because no MOS resistor follows the MIM capacitance, and the peaking row caps Q at ss_hot. Three recorded attempts in ``doc/attempts/second_pole_1.rst`` to ``second_pole_3.rst`` show the spread, and the sizing test that holds the hand Q is listed in ``signoff/pending``.

The resistors add thermal noise, which reaches the input of each half through CF over CI. On the schematic at tt the ``noise`` bench gives 5.09 nV/rtHz with the resistors and 4.73 nV/rtHz with both CF halves tied to OUT, so they add 1.88 nV/rtHz in power, against 1.80 nV/rtHz by hand. At ss_hot they add 2.20 nV/rtHz (5.80 against 5.37), against 2.13 nV/rtHz by hand. The bias adds 0.47 uA from VDDH at tt, which the ``az`` bench now counts in ``idd_ua``.

Extracted core
~~~~~~~~~~~~~~

``make extracted-core`` runs the ``ac``, ``noise``, ``pole`` and ``loop_unity`` benches with the extracted ``lna_ota`` in place of its schematic, at the three corners, the five crossings and the four capacitor corners against the slow and fast transistor corners. The table below is its run on this revision. The channel's capacitor array, resistors and wiring are still schematic, so their parasitics are not in it.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - ss -40 C
     - ff 85 C
     - sf
     - fs
     - fs -40 C
     - ss 85 C, low C
     - ff -40 C, high C
     - ss -40 C, low C
     - ff 85 C, high C
     - bound
   * - gain at 4 MHz (dB)
     - 23.85
     - 23.92
     - 23.66
     - 23.87
     - 23.57
     - 23.71
     - 23.68
     - 23.81
     - 23.58
     - 23.86
     - 23.75
     - 23.71
     - 23.3 to 24.7
   * - ripple, 2 to 8 MHz (dB)
     - 0.13
     - 0.44
     - 0.14
     - 0.22
     - 0.09
     - 0.05
     - 0.13
     - 0.19
     - 0.11
     - 0.17
     - 0.03
     - 0.13
     - under 3
   * - peaking over the 4 MHz gain (dB)
     - 0.13
     - 0.48
     - 0.06
     - 0.29
     - 0.00
     - 0.05
     - 0.14
     - 0.24
     - 0.01
     - 0.22
     - 0.03
     - 0.13
     - at most 1.0
   * - input impedance (kOhm)
     - 12.52
     - 10.89
     - 14.65
     - 12.50
     - 12.70
     - 12.60
     - 12.62
     - 12.52
     - 14.83
     - 10.80
     - 14.62
     - 10.94
     - at least 10
   * - noise (nV/rtHz)
     - 5.24
     - 5.97
     - 4.40
     - 4.28
     - 6.11
     - 5.22
     - 5.30
     - 4.28
     - 6.48
     - 4.06
     - 4.46
     - 5.88
     - at most 8
   * - Q of each half
     - 0.670
     - 0.728
     - 0.593
     - 0.710
     - 0.602
     - 0.658
     - 0.669
     - 0.696
     - 0.616
     - 0.698
     - 0.652
     - 0.653
     - 0.6 to 0.8

Phases
------

.. list-table::
   :header-rows: 1

   * - phase
     - AZH
     - HOLD
     - AZN
   * - transmit slot, 10 us
     - high
     - low
     - low
   * - gap, 20 ns
     - low
     - low
     - high
   * - receive
     - low
     - high
     - high

Benches
-------

Each bench is a plain ngspice deck under ``benches/`` that prints ``name = value``. ``signoff run`` runs them on the schematic at tt, ss_hot and ff_cold and at the crossings that ``signoff/lna.toml`` adds (ss -40 C, ff 85 C, sf, fs and fs -40 C, all at 1.08 V).

.. list-table::
   :header-rows: 1

   * - bench
     - what it does
     - figures
   * - ``ac``
     - receive phase, servo of gain 10 through 1 TOhm on GN
     - ``gain_db``, ``ripple_db``, ``zin_kohm``
   * - ``noise``
     - ``.noise`` at 4 MHz with the same servo
     - ``vn_nv``
   * - ``az``
     - slot from GN at 0 V, OUT minus VREF 10 us after AZH rises, then the receive
     - ``error_mv``, ``idd_ua``
   * - ``startup``
     - supplies ramp over 10 us, first slot at 90% of the supply
     - ``error_mv``, ``gp_mv``
   * - ``drift``
     - one slot, then 200 us of receive with no input
     - ``out_mv``
   * - ``mc``
     - ``ac`` and ``az`` in one run for each mismatch sample, then the window thresholds at DC
     - ``pass``, ``offset_mv``, ``window_high_mv``, ``window_low_mv``
   * - ``op``
     - operating point in the slot
     - ``input_margin_mv``, ``stack_headroom_v``
   * - ``ac_check``
     - ac gain at a servo gain of 3, and the gain of a 1 mV 4 MHz burst in the receive after a real slot
     - ``servo_delta_db``, ``burst_delta_db``
   * - ``az_step``
     - 2 mV step on IN during the slot
     - ``overshoot_pct``
   * - ``az_loop``
     - auto-zero loop broken at the amplifier input
     - ``unity_mhz``, ``margin_deg``
   * - ``settled``
     - OUT held by the bench at VREF plus 7 mV and 13 mV of each sign, with a 50 mV echo at 4 MHz in the receive
     - ``pass``
   * - ``ring``
     - 10 mV of 4 MHz ringing on IN from 2 us before to 1 us after the end of the slot, at eight phases, against a run without it
     - ``error_mv``

The servo's output level is trimmed to an operating point taken at a servo gain of 1e6, and then the gain is set back to 10. A servo referred to ground would hold OUT at VREF plus a tenth of V(GN), about 50 mV high, and at a gain of 3 about 170 mV high, which moved the 4 MHz gain by up to 1 dB between the two servo gains at ss_hot.

``az_loop`` needs an open-loop copy of the schematic with SENSE as a tenth port, which ``make crossings`` writes into ``build/crossings``. ``az_step`` and ``az_loop`` run only in ``make crossings``.

Results
-------

The table gives runs of ``benches/crossings.sh`` with the crossing list of ``make crossings`` on the schematic of commit 4d4ed1d. They were not made through the make target itself. This revision enlarges the window comparator, whose inputs sit on SENSE only during the slot, so the auto-zero, start-up and step overshoot rows were run again on its schematic, and the receive rows are those of 4d4ed1d. The last two columns are the capacitor corners against the other transistor corner, ss at 85 C with low capacitors and ff at -40 C with high capacitors.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - ss -40 C
     - ff 85 C
     - sf
     - fs
     - fs -40 C
     - ss, low C
     - ff, high C
     - limit
   * - gain (dB)
     - 23.54
     - 23.36
     - 23.51
     - 23.57
     - 23.28
     - 23.42
     - 23.36
     - 23.54
     - 23.25
     - 23.59
     - 23 to 25
   * - ripple, 2 to 8 MHz (dB)
     - 0.72
     - 0.92
     - 0.64
     - 0.65
     - 0.88
     - 0.76
     - 0.77
     - 0.64
     - 0.95
     - 0.62
     - at most 3
   * - input impedance (kOhm)
     - 12.65
     - 11.09
     - 14.73
     - 12.63
     - 12.82
     - 12.73
     - 12.76
     - 12.64
     - 14.97
     - 10.91
     - at least 10
   * - noise (nV/rtHz)
     - 4.71
     - 5.36
     - 3.96
     - 3.79
     - 5.55
     - 4.71
     - 4.74
     - 3.80
     - 5.83
     - 3.64
     - at most 8
   * - supply current (uA)
     - 51.08
     - 51.88
     - 48.52
     - 47.43
     - 54.19
     - 50.44
     - 51.41
     - 48.32
     - 51.88
     - 48.52
     - at most 60
   * - auto-zero error (mV)
     - 0.25
     - 0.22
     - 0.74
     - 1.35
     - 1.00
     - 0.31
     - 0.68
     - 1.32
     - 0.21
     - 0.75
     - at most 10
   * - start-up error (mV)
     - 0.24
     - 0.19
     - 0.74
     - 1.35
     - 0.99
     - 0.31
     - 0.67
     - 1.32
     - 0.20
     - 0.75
     - at most 10
   * - V(GP) - V(VREFP) after start-up (mV)
     - 0.000
     - 0.000
     - 0.000
     - -0.036
     - 0.002
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     -
   * - held-bias drift, 200 us (mV)
     - 7.2
     - 2.4
     - 8.3
     - 8.2
     - 18.3
     - 10.7
     - 8.4
     - 3.2
     - 4.5
     - 5.5
     - at most 10, stretch
   * - amplifier input margin (mV)
     - 219
     - 118
     - 159
     - 59
     - 41
     - 131
     - 60
     - 148
     - 118
     - 159
     - at least 0
   * - VSD of M2 with OUT at VREF (V)
     - 0.429
     - 0.339
     - 0.377
     - 0.445
     - 0.292
     - 0.444
     - 0.266
     - 0.313
     - 0.339
     - 0.377
     - at least 0.15
   * - least stack device voltage (V)
     - 0.247
     - 0.200
     - 0.195
     - 0.189
     - 0.250
     - 0.181
     - 0.246
     - 0.216
     - 0.200
     - 0.195
     - at least 0.15
   * - burst against ac gain (dB)
     - 0.006
     - 0.016
     - 0.004
     - 0.012
     - 0.045
     - 0.008
     - 0.012
     - 0.000
     - 0.018
     - 0.003
     - at most 0.05
   * - step overshoot (%)
     - 47.1
     - 46.6
     - 47.6
     - 35.6
     - 48.9
     - 44.1
     - 49.8
     - 46.0
     - 56.8
     - 39.6
     -

The servo gain of 3 gave the same 4 MHz gain as 10 within 0.0003 dB at every corner.

The gain row holds at every corner and crossing, but the design review's margin of 23.3 dB at ff 85 C (review R8) is missed by 0.02 dB. It is listed in ``signoff/pending``, because the loop gain at 4 MHz that sets it is out of reach on this core (review D2). Note that the extraction of the channel layout will add wiring on OUT and on the gate nodes, which review D2 puts at about 0.2 dB.

Auto-zero loop
--------------

The amplifier is a PMOS pair on an NMOS mirror, with a 0.19 uA tail copied from IBIAS. Its input margin is the least source-drain voltage of its tail and pair above four thermal voltages, which is where a device in weak inversion leaves saturation. It is least at ff 85 C (41 mV), where the pair's drain sits high, and at ss -40 C (59 mV), where VREF is lowest. From a discharged GN the amplifier slews GN at its tail current and the loop settles within 5 us at every corner and crossing.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - ss -40 C
     - ff 85 C
     - sf
     - fs
     - fs -40 C
     - ss, low C
     - ff, high C
   * - unity-gain frequency (MHz)
     - 2.71
     - 2.03
     - 2.98
     - 2.05
     - 2.81
     - 2.23
     - 2.83
     - 2.68
     - 2.59
     - 2.34
   * - phase margin (degrees)
     - 48.9
     - 48.5
     - 48.8
     - 51.7
     - 49.1
     - 48.5
     - 49.7
     - 49.7
     - 46.7
     - 50.1

The table gives the ``az_loop`` runs of the same crossing list on the open-loop copy of the schematic of commit 4d4ed1d, with a phase margin of 47 to 52 degrees. The phase is lost to the mirror pole of the amplifier and to the channel's own bandwidth, both near the loop's unity-gain frequency. Note that ``az_loop`` drives SENSE from the bench, so it leaves out the sense switch and the window comparator's inputs on SENSE. ``az_step`` keeps them and overshoots by 36% to 57% with the comparator of this revision, against 33% to 52% with the smaller one of 4d4ed1d and 25% to 37% before any comparator was added, so the true margin is lower than the table gives. The loop is much faster than the 0.1 MHz that design review row S1 asks for against transducer ringing, and the amplifier would need a separate slew path at that speed (review C2).

Ringing
-------

The transducer still rings when the slot ends, and the loop tracks the ringing. The ``ring`` bench drives 10 mV of 4 MHz ringing on IN across the end of the slot at eight phases and prints the largest change of the held output against a run without ringing. ``signoff run signoff/lna.toml`` on the schematic of commit 2aaeef2 gave 81.3 mV at tt, 54.8 mV at ss_hot and 89.2 mV at ff_cold against the 10 mV row (82.2 mV, 58.3 mV and 89.4 mV on commit 4d4ed1d, with the smaller window comparator). The hand figure 16 x 10 mV x f_u / 4 MHz gives 108 mV at tt from the loop's 2.71 MHz, and ``tests/test_channel.sh`` fails when the two differ by more than 40%. The row stays listed in ``signoff/pending`` with the five attempts of ``doc/attempts/ring_1.rst`` to ``ring_5.rst``, on schematics that are not committed. The fourth gave 17.6 mV to 21.0 mV with its fine loop unstable at ff 85 C. The fifth, a filtered fine pair at 9 nA with a degenerated slew boost, gave 6.6 mV to 12.8 mV but could not bring a discharged GN back within the slot (140 mV of auto-zero error at tt). Its diagnostic runs on copies of the schematic, with bench elements in place of the amplifier or its tail, point to the tail node of the weak-inversion pair, which cannot follow the ringing at a few nA, and show that a MOS filter resistor rectifies as well.

Settled flag
------------

Two comparators watch SENSE, which is OUT during the slot, against VREF. Each has a PMOS input pair of 54 and 42 fingers, whose weak-inversion currents cross 10 mV from VREF at 27 C, and a second gain stage matched to its mirror. A NAND gate marks OUT outside the window, and a latch on the 1.2 V rail, opened by AZH and AZH_B, passes the result through the slot and holds it from the fall of AZH. In the receive the hold switch ties SENSE to VREF, so an echo at OUT never reaches the comparators. The window follows n UT, so it widens with temperature. The comparators and flag draw 0.2 uA to 1.0 uA.

The ``settled`` bench holds OUT at VREF plus an error from the bench, so it tests the comparators and the latch alone. Its runs through ``benches/crossings.sh`` on the schematic of this revision read settled for 7 mV of each sign and not settled for 13 mV of each sign, through the 50 mV echo, at all ten corners and crossings of the ``make crossings`` list. The ``mc`` bench finds both thresholds at DC for each sample. Its runs through ``benches/crossings.sh`` with mismatch off, at 1.08 V and on this revision's schematic, gave the following.

.. list-table::
   :header-rows: 1

   * - threshold
     - tt
     - ss_hot
     - ff_cold
   * - upper (mV)
     - 10.27
     - 11.65
     - 9.08
   * - lower (mV)
     - -9.88
     - -11.31
     - -8.66

Over the 40 mismatch samples of ``signoff sim signoff/lna.toml mc --schematic --samples 40`` on this revision the upper threshold has a sigma of 1.31 mV and the lower one 1.32 mV, against the budget's 1.5 mV. The input pairs alone give 1.00 mV by the formula of ``sizing/lna_sizing.py`` (10.89 mV um over the root of each side's area), and the NMOS mirror (5.46 mV um over the root of 120 um2, about 0.7 mV) and the gain stage add the rest. The first comparator, with pairs of 27 and 21 fingers and two-finger loads, gave 1.56 mV and 1.74 mV over 40 samples. Pairs of 36 and 28 fingers with four-finger loads gave 1.33 mV and 1.42 mV over the 500 samples of ``make mc`` at commit 2bdcc11, and 1.52 mV on the upper threshold over 40 samples once the second-pole devices changed the order of the kit's mismatch draws. The pairs and loads were therefore grown by half, and the thresholds of this revision range from 7.3 mV to 13.4 mV and from -12.1 mV to -7.1 mV over the 40 samples.

Monte Carlo
-----------

``make mc`` runs the ``mc`` bench on 500 mismatch samples at tt, 1.08 V and a 1.62 V gate rail, and ``checks/yield.py`` prints the yield with its 95% Wilson interval and the spread of the auto-zero error. ``signoff sim`` prints the sigma of the window thresholds. Its run on this revision gave the following.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - target
   * - passing samples
     - 500 of 500
     -
   * - yield
     - 1.000, Wilson 95% interval 0.9924 to 1.000
     - at least 0.95 (row), at least 0.99 (review R10)
   * - auto-zero error, mean
     - 0.47 mV
     -
   * - auto-zero error, sigma
     - 1.80 mV
     - under 3.5 mV (review R10)
   * - largest auto-zero error
     - 6.32 mV (sample 294)
     - at most 10 mV
   * - least gain
     - 23.13 dB (sample 137)
     - at least 23 dB
   * - window thresholds, sigma
     - 1.33 mV (upper), 1.42 mV (lower)
     - at most 1.5 mV

The CI run holds the first 40 of these samples to the ``mc_yield`` row.

Second simulations
------------------

``tests/test_channel.sh`` compares each kind of figure with a second simulation or a hand estimate at tt. Each comparison is also fed a doubled, a halved and a sign-swapped value, which it must refuse. The ac gain is compared with a second servo gain and a burst by the ``ac_check`` bench above. The table gives the test's run on commit 97e334b.

.. list-table::
   :header-rows: 1

   * - figure
     - simulated
     - second figure
     - tolerance
   * - auto-zero error moved by a planted +5 mV offset in the amplifier
     - +5.003 mV
     - +5 mV, the loop drives SENSE to the offset gate
     - 10%
   * - the same with -5 mV
     - -5.003 mV
     - -5 mV
     - 10%
   * - OUT step when AZH falls, dummy removed
     - +15.61 mV
     - +15.50 mV from half the channel charge and the overlap charge of the connect switch over CF_eff of 74.9 fF
     - 40%
   * - OUT step with the dummy
     - +1.56 mV
     - smaller than without it
     -
   * - supply current against the sum of the branches from VDD (``branches`` bench)
     - 51.07 uA
     - 51.07 uA
     - 1%
   * - noise at 4 MHz against the sizing estimate
     - 4.71 nV/rtHz
     - 4.54 nV/rtHz
     - 30%
   * - ring error against 16 x 10 mV x f_u / 4 MHz, f_u from ``az_loop``
     - 82.2 mV
     - 108 mV
     - 40%

Note that electrons pushed onto GN turn M4 down, so OUT steps up when the connect switch opens.

Input pair W/4
--------------

The planned fault divides the widths of M1 and M4 by four. On the schematic (the finger width of both set to 1.25 um in a copy of ``lna_ota``) it gave the following, so none of its three planned entries would catch it on the schematic (review R4).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - gain (dB)
     - 23.48
     - 23.08
     - 23.61
     - 23 to 25
   * - ripple (dB)
     - 1.11
     - 1.74
     - 0.71
     - at most 3
   * - noise (nV/rtHz)
     - 5.06
     - 6.21
     - 3.88
     - at most 8

The core current falls only to 31 uA to 40 uA, not to a quarter, because the narrow fingers carry more current per um than the 5 um fingers of MP1. The fault entries wait for the channel layout, and this result stands in ``signoff/pending``.

Capacitor cell
--------------

``lna_capacitors`` is the first of the three cells that the channel layout is built from. It holds the split CI and CF of both gates with the dummy ring of the array, the second-pole resistors and their bias. ``cells/lna_capacitors.spice`` is its schematic, written apart from the layout, and the channel schematic calls it once as ``XCAPACITORS`` beside the core. Its devices keep the instance names they had in the channel schematic, so ``sizing/check_schematic.py`` holds them to ``design/lna_sizes.tcl`` by prefix as before. The 49 dummy units are written one instance each as ``XCD1`` to ``XCD49`` with both plates on VSS. Their count follows the layout's grid, so the check holds each to the unit's size and to one net, not to a count.

.. list-table::
   :header-rows: 1

   * - port
     - layer and edge
     - use
   * - GP
     - metal4, west edge near the bottom of the array
     - top plates of CIP and CFP, gate of M1
   * - GN
     - metal4, west edge near the top of the array
     - top plates of CIN and CFN, gate of M4
   * - IN
     - metal3, east edge at mid-height
     - bottom plates of CIP and CIN
   * - OUT
     - metal3, west edge beside the resistor row
     - drains of the resistors and source of the diode XMPOLED
   * - IBIAS
     - metal2, west edge at the bottom
     - gates of the sinks XMPOLEB1 and 2, on the core's IBIAS diode
   * - VDDH
     - metal2, east edge at the bottom
     - sources and n-well of the PMOS mirror
   * - VSS
     - metal1, the outer p-tap ring
     - dummy units, sinks and substrate

The cell is meant to sit east of ``lna_ota``. GP, GN and OUT then leave toward the core, and IN reaches its bottom plates from the other side.

.. list-table::
   :header-rows: 1

   * - devices
     - size
     - place
   * - XCIP, XCFP, XCIN, XCFN
     - 48, 3, 16 and 1 MIM units of 4.9 um square
     - common centroid in a 7 by 11 active grid, pitch 6.7 um
   * - XCD1 to XCD49
     - MIM units of 4.9 um square
     - a ring of 40 and 9 places inside the active grid
   * - XMPOLEP, XMPOLEN1 to 3, XMPOLED
     - NMOS 0.42/0.75 um and 0.42/8 um
     - one row under the array, with dummies at each island end
   * - XMPOLEB1, XMPOLEB2
     - NMOS 5/2 um
     - one row under the resistor row, west
   * - XMPOLEM, XMPOLES1, XMPOLES2
     - PMOS 1/4 um
     - one row in an n-well with its n-tap ring on VDDH, east of the sinks

Layout
~~~~~~

``layout/lna_capacitors.tcl`` draws the cell into ``build/layout`` (``make layout``). The array comes from ``mim_array`` with two bottom nets on its west side, so that FEEDBACK_P and FEEDBACK_N each have their own collector under the west ring column. Both collectors leave through the south edge and drop onto the resistor row below, the GP-side resistor sitting straight under its collector. The top plates join on the metal4 lines between columns, and the GP and GN lines leave through the west ring column on metal4. IN collects on the east side. The only OUT wiring is the resistor row's metal2 bus and its strap to the west edge, more than 6 um below the lowest GP and GN metal4, so the extraction finds 0.014 fF between OUT and GP and none between OUT and GN. A p-tap strip runs under the resistor row, because the PMOS n-well would otherwise keep the diode's drain beyond the 15 um latch-up reach of the outer ring (LU.2). The outer p-tap ring surrounds everything.

The cell is 63.52 um by 98.48 um as Magic writes it, and 6,296 um2 by the sign-off outline, which the implant around the outer ring grows a little. It stays under the core's height of 100.7 um, so the core and the cell side by side take 159.7 um by 100.7 um (16,080 um2) before the auto-zero cell is added.

Results
~~~~~~~

``signoff run signoff/lna.toml`` on commit 3e9dbb7 found the cell clean in Magic's full rules and in the kit's KLayout deck, matched 63 devices and 7 ports in LVS and extracted 459.3 fF of wiring. A copy of the layout script with both CF groups doubled, run once through ``signoff extract``, failed the match on XCFP and XCFN, because the schematic is written apart from the layout (review R6). The ``capacitors`` bench runs on the extracted cell, with IBIAS pushed into an NMOS diode like the core's XMB. It reads CI with IN driven at 100 kHz and CF with OUT driven through the resistors, so CF holds every OUT-side wire, and reads the OUT-to-gate coupling with both feedback plates held by the bench. The table gives that run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - CI on GP (fF)
     - 2564.8
     - 2950.1
     - 2214.3
     -
   * - CF on GP (fF)
     - 160.39
     - 184.46
     - 138.49
     -
   * - CI/CF on GP
     - 15.991
     - 15.993
     - 15.990
     -
   * - error against 16 on GP (%)
     - 0.055
     - 0.045
     - 0.065
     - at most 0.5
   * - CI on GN (fF)
     - 860.20
     - 988.60
     - 743.36
     -
   * - CF on GN (fF)
     - 53.774
     - 61.798
     - 46.473
     -
   * - CI/CF on GN
     - 15.996
     - 15.997
     - 15.996
     -
   * - error against 16 on GN (%)
     - 0.023
     - 0.017
     - 0.028
     - at most 0.5
   * - OUT to GP (fF)
     - 0.0138
     - 0.0138
     - 0.0138
     -
   * - OUT to GN (fF)
     - 0.0000
     - 0.0000
     - 0.0000
     -

``tests/test_capacitors.sh`` compares the tt run with a hand figure from the kit's camimc and cpmimc, 51.74 fF for a 4.9 um unit. The four capacitances read 3.3% to 3.9% above their unit counts, which is the unit's own wiring, against a 15% allowance, and both ratios fall within 0.5% of 16. The test also holds the bench's OUT-to-gate coupling to the capacitors between OUT and each gate in the netlist the bench ran on (0.01377 fF and none), and prints the gain that the coupling costs, 0.0007 dB on GP. It refuses ratios 0.6% off 16, a doubled or halved CF, a ratio that does not follow from the printed capacitances, a doubled coupling and garbled or missing inputs.

The layout check holds the cell to its declarations in ``checks/structures.tcl``: the outer p-tap ring on VSS closed around all 78 devices, the n-tap ring on VDDH around the three PMOS devices and inside the outer ring with the n-well under them, the four centroid pairs of the array (all at (29.890, 43.450) um, offset 0.0 nm), the dummy ring of 49 units on a 9 by 13 grid around the 68 active units, and dummies at both ends of the four transistor rows. The cell passed in ``make layout-check`` on this revision. Copies of the cell with one planted fault each, run through the check outside the tests, all failed on the expected structure: the lower left unit of the dummy ring left out, every p-tap removed, a 2 um gap in the outer ring, the n-tap ring removed, and the end dummy of the resistor row or of the sinks removed. The dummy ring copy passed before this revision, because its neighbour inside the ring is a dummy too, and it now fails on the empty place at the edge of the grid.

Channel with the extracted cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives runs of ``benches/crossings.sh`` on commit 3e9dbb7, with the extracted ``lna_ota`` and ``cells/lna_channel.spice`` and either the extracted ``lna_capacitors`` or its schematic (``build/extracted_cells`` and ``build/extracted_core_only``). Q is the root of f_u from ``loop_unity`` over f2 from ``pole``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, extracted cell
     - tt, schematic
     - ss_hot, extracted cell
     - ss_hot, schematic
     - ff_cold, extracted cell
     - ff_cold, schematic
     - limit
   * - gain at 4 MHz (dB)
     - 23.92
     - 23.85
     - 24.06
     - 23.92
     - 23.70
     - 23.66
     - 23 to 25
   * - ripple, 2 to 8 MHz (dB)
     - 0.30
     - 0.13
     - 0.68
     - 0.44
     - 0.03
     - 0.14
     - at most 3
   * - peaking over the 4 MHz gain (dB)
     - 0.34
     - 0.13
     - 0.75
     - 0.48
     - 0.02
     - 0.06
     - at most 1.0
   * - input impedance (kOhm)
     - 11.23
     - 12.52
     - 9.90
     - 10.89
     - 12.92
     - 14.65
     - at least 10
   * - noise (nV/rtHz)
     - 5.26
     - 5.24
     - 5.98
     - 5.97
     - 4.42
     - 4.40
     - at most 8
   * - f2 of the GP half (MHz)
     - 20.85
     - 25.08
     - 14.92
     - 17.55
     - 28.12
     - 34.76
     -
   * - f2 of the GN half (MHz)
     - 19.38
     - 25.03
     - 13.96
     - 17.50
     - 25.94
     - 34.69
     -
   * - Q of the GP and GN halves
     - 0.735, 0.763
     - 0.670, 0.671
     - 0.789, 0.816
     - 0.728, 0.729
     - 0.660, 0.687
     - 0.593, 0.594
     - 0.6 to 0.8 (sizing)

Two figures move against the channel. The input impedance at ss_hot falls to 9.90 kOhm, under the 10 kOhm row, because the extraction adds the units' own wiring to CI (161 fF between IN and the gates) and 110 fF from the IN plates and tracks to VSS. The feedback plates carry 22 fF (GP side) and 11 fF (GN side) to VSS and IN, from the plates, their tracks and the collectors under the ring column, which lowers f2 by 15% to 25% and raises Q above 0.8 on the GN half at ss_hot. The peaking stays under its 1.0 dB row at all three corners. The channel rows are judged on the schematic until the channel layout is drawn, so neither figure fails a sign-off item yet.
