Receive channel schematic
=========================

``cells/lna_channel.spice`` is the whole receive channel as a schematic, written apart from any layout. It wraps the OTA core ``lna_ota`` with the split capacitors of the paper "LNA array for piezoelectric ultrasound transducers" (section III, equation 1), the bias of GP from VREFP, and the auto-zero loop that sets GN. The channel has no layout yet, so ``signoff run signoff/lna.toml`` holds the schematic to every row of the channel and lists each row in ``signoff/pending`` as waiting for the layout.

In the receive phase IN drives GP and GN through CI, and OUT feeds back through CF on each gate, so the gain is CI/CF = 16 on both halves. GP sits at VREFP through a PMOS pseudo-resistor. GN keeps the charge that the auto-zero loop left on it. During the transmit slot the sense switch connects OUT to the auto-zero loop, which drives GN through the connect switch until OUT sits at VREF. The loop has two paths. In the coarse phase, the first 5 us of the slot, the coarse amplifier compares SENSE with VREF and drives GN through the coarse switch, and the PMOS short ties GP to VREFP. In the fine phase, the last 5 us, the coarse switch and the GP short are open, and a slow fine amplifier behind a switched-capacitor low-pass filter carries the loop to the end of the slot. When the slot ends the connect and sense switches open, the dummy on GN takes back most of the injected charge, and the hold switches tie SENSE and the loop's output to VREF, so the open connect switch sees only the small voltage between GN and VREF.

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
     - 0.5 uA pushed in from the bias generator, flowing from the start of the supply ramp
   * - AZH
     - input
     - 1.8 V logic
     - high closes the connect and sense switches
   * - AZN
     - input
     - 1.2 V logic
     - low shorts the pseudo-resistor, in the coarse phase only
   * - HOLD
     - input
     - 1.8 V logic
     - high ties SENSE and the loop's output to VREF, stops the filter clock and turns the fine tail off
   * - COARSE
     - input
     - 1.8 V logic
     - high closes the coarse switch, in the first 5 us of the slot
   * - CLOCK
     - input
     - 1.8 V logic
     - 20 MHz filter clock, stopped inside the channel while HOLD is high
   * - SETTLED
     - output
     - 1.2 V logic
     - high when OUT was within the window of VREF as AZH fell on the schematic cells, held through the receive
   * - VDDH
     - supply
     - 1.8 V
     - 1.62 V at the extreme corners, gate drive of the switches and the filter clock logic, and the second-pole bias
   * - VDD
     - supply
     - 1.2 V
     - 1.08 V at the extreme corners
   * - VSS
     - supply
     - 0 V
     -

GN, GP, SENSE, VREF and VREFP are internal nets of the channel and ports of its cells, so the benches reach them as ``xdut.gn`` and so on. Every other net and device of the auto-zero loop lies inside ``lna_autozero`` and is reached as ``xdut.xautozero.mirror`` or ``@m.xdut.xautozero.xmrp.msky130_fd_pr__pfet_01v8_lvt[id]``. The gain inputs G0 and G1 are not built yet.

Devices
-------

The sizes of both tables come from ``design/lna_sizes.tcl``, which ``sizing/lna_sizing.py`` writes (``make sizing``), and ``tests/test_schematic.sh`` holds the schematic to that table. The second table lists the devices of the two-path auto-zero loop and the ones it changed, each with the rule that chose it. The loop's MIM units take their side from a key of their own (``loop_unit``), so a new unit side for CI and CF leaves them as they are.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - size
     - note
   * - input capacitors
     - XCIP on GP, XCIN on GN
     - 48 and 16 MIM units of 4.7 um square
     - top plate on the gate node
   * - feedback capacitors
     - XCFP on GP, XCFN on GN
     - 3 units and 1 unit
     - CI/CF = 16 on each half
   * - second-pole resistors
     - XMPOLEP on GP, XMPOLEN1 to 3 on GN
     - NMOS 0.42/0.7 um on GP, three of 0.42/0.65 um in series on GN
     - in series with CF on the OUT side, 31.0 kOhm and 86.4 kOhm at tt by hand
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
     - its well on VREFP keeps junction current off GP in the receive, XMSH2 in series (second table)
   * - connect switch
     - XMCON1, XMCON2
     - NMOS 0.42/0.35 um, two instances
     - gate on AZH
   * - dummy
     - XMDUM
     - NMOS 0.42/0.55 um, drain and source on GN
     - gate in antiphase from XMIN and XMIP on VDDH
   * - sense and hold switches
     - XMSEN, XMHIN, XMHFB
     - NMOS 0.42/0.35 um
     - gates on AZH and HOLD
   * - amplifier bias
     - XMAB, XMAD1 to 4
     - NMOS 5/2 um with m = 3 from IBIAS, PMOS 5/1 um diode
     - PBIAS for the tails of both amplifiers and the window comparator
   * - coarse amplifier pair
     - XMAP1 to 18, XMAM1 to 18
     - PMOS 5/1 um, 18 instances a side
     - inputs SENSE and VREF, output COARSE_OUTPUT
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

Devices of the two-path loop:

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - size
     - rule that chose it
   * - coarse tails
     - XMAT1 to 6 (TAIL_SENSE), XMAT7 to 12 (TAIL_REFERENCE)
     - PMOS 5/1 um from PBIAS, six a side, 0.56 uA in all
     - slews a discharged GN (about 1.5 pF by 0.6 V) and settles within the 5 us coarse phase at ss -40 C
   * - coarse degeneration
     - XMCD1, XMCD2
     - PMOS 0.42/15 um in series between the tails, gates on VSS
     - coarse loop near 1 MHz (0.81 MHz to 2.19 MHz in the Loop figures), so it holds at most about 70 mV of the 160 mV ringing at OUT when it opens
   * - coarse load
     - XMAL1, 2 and XMAO1, 2
     - NMOS 1/10 um, two a side
     - input margin at ff 85 C with 0.28 uA a side, the coarse offset no longer reaching OUT
   * - coarse switch
     - XMCS1, XMCS2, dummy XMCSD, driver XMCBN, XMCBP, rest switch XMCR
     - NMOS 0.42/0.35 um, two in parallel, half-size dummy, minimum inverter on VDDH
     - gate at the 1.8 V rail near mid-rail (review R1), and COARSE_OUTPUT rests on MIRROR when open
   * - GP short in series
     - XMSH2
     - PMOS 5/0.35 um, gate on COARSE_B, well on VREFP
     - off at the 1.8 V rail in the fine phase and the receive, where XMSH on AZN is only 50 mV from conducting at ff 85 C
   * - filter clock
     - XMKBN, XMKBP, XMGAP1 to 3, XMGAN1 to 3, XMGBP1 to 3, XMGBN1 to 3, XMIA1N to XMIB2P
     - 0.42/0.35 um on VDDH
     - two non-overlapping phases from CLOCK, held low by HOLD, and their inverses for the dummies
   * - filter inputs
     - XMFI1, XMFI2, XMRI1, XMRI2
     - NMOS 0.42/0.35 um
     - the reference filter takes FILTER_OUTPUT in the coarse phase and VREF after it, the same switches on both filters
   * - filter switches and dummies
     - XMFSS11 to 42, XMFSD1 to 7, and XMRSS, XMRSD on the reference side
     - NMOS 0.42/0.35 um, two per switch, one per dummy
     - half-size dummies on every filter node (review L1)
   * - filter capacitors
     - XCFS1 to 4, XCRS1 to 4
     - 3, 5, 1 and 1 MIM units of 4.9 um on each side
     - at most 0.0625 of the 4 MHz ringing at the pair and at most 35 degrees of lag at 0.2 MHz, from the charge-sharing model
   * - fine tail
     - XMFT1, switch XMFTS
     - PMOS 7.5/1 um from PBIAS (70 nA), PMOS 0.42/0.35 um on HOLD
     - fine loop near 0.15 MHz to 0.2 MHz, off outside the slot
   * - fine pair
     - XMFP1 to 18, XMFM1 to 18
     - PMOS 5/1 um, 18 instances a side
     - 90 um2 a side for 1.62 mV of offset sigma, and input margin with the filter outputs at VREF
   * - fine load
     - XMFL1, XMFO1
     - NMOS 2/10 um
     - 20 um2 a side for 1.73 mV of offset sigma, mirror pole near 0.65 MHz
   * - fine integrator
     - XCFI, XCFC, XCFR, XMFZA1 to XMFZD4
     - 8 units to VSS, 1 unit to FEEDBACK, 1 unit switched at 20 MHz (0.96 MOhm)
     - a ninth of the fine current reaches GN, and the switched capacitor puts the loop's zero near 0.4 MHz
   * - fine rest switches
     - XMFR1, XMFR2
     - NMOS 0.42/0.35 um on COARSE
     - fine output and integrator start each fine phase at the mirror's level
   * - reference inverter
     - XMRN, XMRP
     - 1/20 um each with m = 8, input tied to output
     - VREF recovers within the slot at ss -40 C (17.6 nA, was 2.2 nA)

Note that the kit's mismatch model draws one value for each instance, whatever its ``m``. The fine pair is therefore written as separate instances, because its offset appears at OUT one for one. The kit's LVT PMOS has a threshold mismatch coefficient of 10.9 mV um, twice the NMOS's, so each half needs about 90 um2 for an offset sigma near 1.65 mV. Short fingers give the pair a low source-gate voltage, so that it covers VREF at ss -40 C, where VREF is only 0.445 V. The coarse pair keeps its old size, although its offset no longer reaches OUT.

Second pole
-----------

A triode NMOS in series with each CF gives the feedback a zero and the loop a second pole at f2 = 1 / (2 pi R CF), so the closed-loop gain is 16 (1 + s/w2) / (1 + s/w_u + s^2/(w_u w2)) with Q = sqrt(f_u / f2). This lifts the gain at 4 MHz by the 0.5 dB to 0.9 dB that the loop gain of about 2 to 3 takes from a single-pole response (review D2). The GN side is three devices in series for its third of the capacitance. They are drawn a little shorter than the GP-side device, because the GN side's feedback net carries more wiring for its capacitance (see Capacitor cell), so both halves keep the same f2. All resistors share the gate RESISTOR_GATE, which the diode XMPOLED holds one diode drop above OUT. The resistors therefore keep the diode's gate-source voltage when OUT swings, and the body effect of diode and resistors cancels. The diode current comes from IBIAS, so R follows one over the root of mobility and current, which tracks the loop's unity-gain frequency over process and temperature. Its 0.25 uA flows into OUT and the OTA takes it, so the auto-zero loop trims it out with the rest of the offset.

The resistor length comes from ``sizing/lna_sizing.py``, which picks the longest GP-side resistor whose hand Q at ss_hot stays at 0.71 or less on either half, with the capacitor cell's wiring counted, and then the GN-side length on a 0.01 um grid that matches the GN half's R C to the GP half's at ss_hot. The limit sits under the review's 0.8 because the cascode pole at XP adds peaking that the two-pole model leaves out. With 0.8 um the schematic core peaked 1.08 dB over its 4 MHz gain at ss_hot, against the ``peaking_db`` row of 1.0 dB.

The table gives Q of the earlier 0.75 um resistors on the 4.9 um units, by hand from the sizing code of that revision, which left the cell's wiring out, and by simulation from ``make extracted-core`` on commit 59b42ac, where the ``pole`` bench finds f2 of each half from the node voltages at 1 MHz and the ``loop_unity`` bench finds f_u of the core with the channel's capacitor units and the 0.5 pF load. The simulated f2 of the two halves agree within 0.5%.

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

Q lies between 0.6 and 0.8 at every point of the extracted-core table but ff_cold, where it is 0.593 by simulation and 0.523 by hand. The MIM corners alone move Q by about 8% either way, because no MOS resistor follows the MIM capacitance, and the peaking row caps Q at ss_hot. Three recorded attempts in ``doc/attempts/second_pole_1.rst`` to ``second_pole_3.rst`` show the spread, and the sizing test that holds the hand Q is listed in ``signoff/pending``. The figures of the present resistors with both cells extracted are given under Capacitor cell.

The resistors add thermal noise, which reaches the input of each half through CF over CI. On the schematic at tt the ``noise`` bench gives 5.09 nV/rtHz with the resistors and 4.73 nV/rtHz with both CF halves tied to OUT, so they add 1.88 nV/rtHz in power, against 1.80 nV/rtHz by hand. At ss_hot they add 2.20 nV/rtHz (5.80 against 5.37), against 2.13 nV/rtHz by hand. The bias adds 0.47 uA from VDDH at tt, which the ``az`` bench now counts in ``idd_ua``.

Extracted core
~~~~~~~~~~~~~~

``make extracted-core`` runs the ``ac``, ``noise``, ``pole`` and ``loop_unity`` benches with the extracted ``lna_ota`` in place of its schematic, at the three corners, the five crossings and the four capacitor corners against the slow and fast transistor corners. The table below is its run on commit 59b42ac, with the earlier 4.9 um units and 0.75 um resistors. The channel's capacitor array, resistors and wiring are schematic there, so their parasitics are not in it.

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
     - 0.28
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
     - 14.63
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
     - COARSE
     - AZN
     - HOLD
     - CLOCK
   * - coarse phase, first 5 us of the slot
     - high
     - high
     - low
     - low
     - 20 MHz
   * - fine phase, last 5 us of the slot
     - high
     - low
     - high
     - low
     - 20 MHz
   * - gap, 20 ns
     - low
     - low
     - high
     - low
     - ignored
   * - receive
     - low
     - low
     - high
     - high
     - ignored

COARSE rises with AZH and falls 100 cycles of the sequencer's 20 MHz clock later, so it opens 5 us before AZH falls. It must fall at least 4 us before AZH falls, and it is never high outside the slot. AZN rises with the fall of COARSE. CLOCK may run all the time, because the channel holds both phases low while HOLD is high, but the sequencer should stop it outside the slot to keep the receive quiet. The benches drive a 20 MHz CLOCK with 1 ns edges, in phase with the slot edges, and stop it low after the slot as the sequencer does. The ``drift`` bench at tt gave 7.698 mV with the clock running through the receive and 7.697 mV with it stopped, and ran in a quarter of the time, in two runs of ``benches/crossings.sh`` at tt on the schematic of commit 31ba697.

On the schematic cells the start-up row holds only when IBIAS flows from the start of the supply ramp, as the ``startup`` bench drives it. With a bias current that rises with VDD, a first slot at 9 us of the 10 us ramp fails at tt and at ff 85 C, because VCASN charges its 1 pF for several microseconds, and the next slot recovers.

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
     - ``gain_db``, ``ripple_db``, ``zin_kohm``, ``peaking_db``
   * - ``noise``
     - ``.noise`` at 4 MHz with the same servo
     - ``vn_nv``
   * - ``az``
     - slot from GN at 0 V, OUT minus VREF 10 us after AZH rises, then the receive
     - ``error_mv``, ``idd_ua`` (both rails), ``iddh_slot_ua`` (gate rail)
   * - ``startup``
     - supplies ramp over 10 us with IBIAS flowing from the start, first slot at 90% of the supply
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
   * - ``pole``
     - receive phase as in ``ac``, R CF of each half from the node voltages at 1 MHz
     - ``f2_p_mhz``, ``f2_n_mhz``
   * - ``loop_unity``
     - the core alone with the channel's capacitor units, loop broken at the far plates of CF
     - ``fu_mhz``
   * - ``az_step``
     - 2 mV step on IN during the slot
     - ``overshoot_pct``
   * - ``az_loop``
     - coarse loop broken at the coarse amplifier's input, in the coarse phase
     - ``unity_mhz``, ``margin_deg``
   * - ``fine_loop``
     - fine loop in the fine phase, eight tones of 1 mV (50 kHz to 500 kHz) and then a 10 mV step in series with the SENSE filter's input, each against a run without them
     - ``unity_mhz``, ``margin_deg``, ``dc_gain``
   * - ``settled``
     - OUT held by the bench at VREF plus 7 mV and 13 mV of each sign, with a 50 mV echo at 4 MHz in the receive
     - ``pass``
   * - ``ring``
     - 10 mV of 4 MHz ringing on IN from 1 us before the coarse phase ends to 1 us after the slot ends, at eight phases, against a run without it
     - ``error_mv``

The servo's output level is trimmed to an operating point taken at a servo gain of 1e6, and then the gain is set back to 10. A servo referred to ground would hold OUT at VREF plus a tenth of V(GN), about 50 mV high, and at a gain of 3 about 170 mV high, which moved the 4 MHz gain by up to 1 dB between the two servo gains at ss_hot.

``az_loop`` needs an open-loop copy of the schematic with SENSE as a further port, and ``fine_loop`` a copy whose SENSE filter takes its fine-phase input from a further port INJECTED. ``make crossings`` writes both into ``build/crossings``. ``az_step``, ``az_loop`` and ``fine_loop`` run only in ``make crossings``, and ``pole`` and ``loop_unity`` only in ``make extracted-core``. The ``op`` bench holds the two filter outputs at SENSE and VREF, because they float while the clock stands still.

Results
-------

The table gives runs of ``benches/crossings.sh`` with the crossing list and benches of ``make crossings`` on the schematic of commit 844ec26, with the schematic core, the 4.7 um capacitor units and the two-path auto-zero loop. They were not made through the make target itself. The last two columns are the capacitor corners against the other transistor corner, ss at 85 C with low capacitors and ff at -40 C with high capacitors.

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
     - 23.82
     - 23.84
     - 23.68
     - 23.83
     - 23.58
     - 23.67
     - 23.68
     - 23.81
     - 23.57
     - 23.84
     - 23 to 25
   * - ripple, 2 to 8 MHz (dB)
     - 0.03
     - 0.29
     - 0.16
     - 0.10
     - 0.11
     - 0.05
     - 0.09
     - 0.11
     - 0.12
     - 0.06
     - at most 3
   * - peaking, 1 to 40 MHz (dB)
     - 0.03
     - 0.38
     - 0.08
     - 0.14
     - 0.04
     - 0.03
     - 0.10
     - 0.15
     - 0.05
     - 0.07
     - at most 1.0
   * - input impedance (kOhm)
     - 13.56
     - 11.78
     - 15.88
     - 13.54
     - 13.74
     - 13.65
     - 13.66
     - 13.55
     - 16.05
     - 11.68
     - at least 10
   * - noise (nV/rtHz)
     - 5.16
     - 5.88
     - 4.34
     - 4.22
     - 6.02
     - 5.14
     - 5.23
     - 4.23
     - 6.39
     - 4.00
     - at most 8
   * - supply current, VDD and VDDH (uA)
     - 53.49
     - 53.35
     - 50.72
     - 49.32
     - 56.95
     - 52.48
     - 53.04
     - 49.86
     - 53.54
     - 50.52
     - at most 60
   * - auto-zero error (mV)
     - 0.28
     - 1.37
     - 0.04
     - 1.74
     - 1.30
     - 0.08
     - 1.36
     - 0.67
     - 0.67
     - 0.69
     - at most 10
   * - start-up error (mV)
     - 0.23
     - 0.63
     - 0.05
     - 0.76
     - 2.86
     - 0.04
     - 2.08
     - 0.30
     - 0.40
     - 0.14
     - at most 10
   * - V(GP) - V(VREFP) after start-up (mV)
     - 0.85
     - 0.76
     - 0.45
     - 1.59
     - -19.69
     - 0.09
     - -3.39
     - 0.71
     - 0.76
     - 0.41
     - 
   * - ring error (mV)
     - 1.90
     - 2.51
     - 2.71
     - 0.95
     - 2.66
     - 1.13
     - 4.15
     - 3.72
     - 1.78
     - 2.17
     - at most 10
   * - settled flag
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - held-bias drift, 200 us (mV)
     - 8.4
     - 2.7
     - 7.4
     - 4.5
     - 9.0
     - 7.4
     - 4.1
     - 4.6
     - 4.4
     - 4.9
     - at most 10, stretch
   * - amplifier input margin (mV)
     - 213
     - 132
     - 126
     - 28
     - 48
     - 96
     - 80
     - 129
     - 132
     - 126
     - at least 0
   * - VSD of M2 with OUT at VREF (V)
     - 0.431
     - 0.342
     - 0.378
     - 0.445
     - 0.297
     - 0.445
     - 0.269
     - 0.313
     - 0.342
     - 0.378
     - at least 0.15
   * - least stack device voltage (V)
     - 0.247
     - 0.197
     - 0.195
     - 0.189
     - 0.245
     - 0.179
     - 0.246
     - 0.215
     - 0.197
     - 0.195
     - at least 0.15
   * - burst against ac gain (dB)
     - 0.007
     - 0.020
     - 0.005
     - 0.004
     - 0.022
     - 0.002
     - 0.005
     - 0.005
     - 0.023
     - 0.005
     - at most 0.05
   * - step overshoot (%)
     - -0.2
     - 0.0
     - 0.8
     - -0.2
     - -0.1
     - -0.3
     - -0.0
     - -0.2
     - -0.1
     - -0.2
     - 

The supply current row counts both rails, as ``az.idd_ua`` does. The gate rail carries the filter clock and its logic, the gate drivers and the second-pole resistor bias. The start-up row at ff 85 C is the hardest, 2.86 mV, because the first slot begins while the core's bias still settles after the supply ramp (``doc/attempts/ring_8.rst``). V(GP) - V(VREFP) is taken at the end of the first slot, 5 us after the GP short opened, so at ff 85 C it shows VREFP rising by about 20 mV after GP was left behind. GP then follows VREFP through the pseudo-resistor in the receive. The held-bias drift stays under its 10 mV stretch row at every corner and crossing, 8.99 mV at most at ff 85 C, where the single amplifier gave 18.3 mV. Commit 4181911 kept the fine path still while the connect switch opens and enlarged the GN dummy, and the ``drift`` runs at ff 85 C before and after it gave 14.3 mV and 8.4 mV.

The servo gain of 3 gave the same 4 MHz gain as 10 within 0.0003 dB at every corner.

The gain row and the design review's margin of 23.3 dB at ff 85 C and fs (review R8, the ``gain_crossing`` row) hold at every corner and crossing with the second pole in place. The auto-zero loop is disconnected from GN in the receive. The extraction of the channel layout will add wiring on OUT and on the gate nodes, which lowers f_u and with it both the gain at 4 MHz and the peaking. The table under Extracted core shows the same benches with the extracted core.

Auto-zero loop
--------------

The loop has a coarse path for the first 5 us of the slot and a fine path for the last 5 us, so that it can slew a discharged GN and still be slow against transducer ringing when the slot ends (review S1, L1 to L3).

The coarse amplifier is the earlier PMOS pair on an NMOS mirror. Its tail is split into two halves of 0.28 uA, one on each input, with 0.42/30 um of PMOS between them. A large error steers the whole tail into GN, and a small one sees about a fifth of the pair's transconductance, so the coarse loop runs at 0.81 MHz to 2.19 MHz and holds less of the ringing when it opens. When COARSE falls, the coarse switch opens and the coarse output rests on its own mirror, because left free it would swing with the error and pull VREF through the pair's overlap capacitance.

The fine path starts at SENSE with a two-stage switched-capacitor low-pass. In phase A the first sampling capacitor (3 units) takes SENSE while the storage capacitor (5 units) shares with the second sampling capacitor (1 unit). In phase B the first sampling capacitor shares with the storage capacitor, and the second with the output capacitor (1 unit, and the fine pair's gates add about 3 units). Charge sharing is linear in the signal, so no element ahead of the pair has a conductance that follows the ringing. An identical filter on the same phases feeds the pair's other input from VREF, so that the switches' charge reaches both inputs. In the coarse phase that reference filter takes the SENSE filter's output instead of VREF. It then holds the same state when the fine path takes over, and it never draws its charge from VREF after power-up. The clock phases are non-overlapping, held low while HOLD is high, and every filter node carries a half-size dummy on the inverse phase.

The fine amplifier's output charges an integrating capacitor of 8 units, and a coupling capacitor of 1 unit joins it to FEEDBACK, so a ninth of its current reaches GN. It can therefore run at 70 nA, which puts its mirror pole near 0.65 MHz, while the fine loop runs at 0.12 MHz to 0.21 MHz. A weak-inversion pair at a few nA would have its mirror pole below the loop's unity-gain frequency (attempt 6). A capacitor of 1 unit switched at 20 MHz between the fine output and the integrating capacitor acts as 0.96 MOhm in series with it and gives the loop a zero near 0.4 MHz, so the loop settles from the hand-over without ringing. Capacitors carry no offset, so the fine pair and its mirror set the loop's offset as in a plain amplifier, unlike the mirror-scaled pair of review L3. The fine output rests at its mirror's level in the coarse phase, and HOLD turns the fine tail off in the receive. The loop's DC gain is the fine amplifier's gain of about 35 times the coupling ratio of 52 fF to CF_eff, about 20.

AZN rises with COARSE, so the GP short opens while the fine loop still runs and the fine loop removes whatever it leaves. Releasing the GP short at the end of the slot with ringing on IN turned 2.7 mV of the ringing into held error at tt (attempt 7). XMSH2, in series with the short and gated by COARSE_B at the 1.8 V rail, keeps GP from following VREFP in the fine phase, because XMSH with AZN at VDD is only 50 mV from conducting at ff 85 C.

Hand figures
~~~~~~~~~~~~

The figures below come from a charge-sharing model of the ladder in Python, with the fine amplifier as measured alone in ngspice (0.72 uS, a gain of 35, a pole near 1 MHz), worked before the schematic's final capacitor counts were chosen. The plan's ladder, two stages of charge ratio 1/5, loads its first stage with its second, so its poles are not two at 0.7 MHz.

.. list-table::
   :header-rows: 1

   * - figure
     - plan (1, 4, 1, 4 units, fine loop at 0.25 MHz)
     - this design (3, 5, 1, 1 units and the pair's gates)
   * - ladder poles
     - 0.24 MHz and 1.9 MHz
     - 0.40 MHz and 2.4 MHz
   * - 4 MHz ringing at the pair, of 160 mV at OUT
     - 0.029, 4.6 mV
     - 0.059, 9.4 mV (k / (2 sin(pi f / fs)) per stage gives 0.319 x 0.170 = 0.054)
   * - lag of the ladder at 0.2 MHz
     - 50 degrees
     - 35 degrees
   * - fine loop phase margin
     - 31 degrees
     - 69 degrees at 0.17 MHz, with the zero
   * - ringing held by the coarse loop when it opens
     - 55 mV to 89 mV (the plan's figure)
     - 16 x 10 mV x f_c / sqrt(f_c^2 + (4 MHz)^2), 29 mV to 71 mV for f_c of 0.75 MHz to 2.0 MHz
   * - linear settling left of it after 4 us
     - 10% to 12%
     - under 0.2% for the fine loop's transconductance within 0.6 to 1.5 times its value
   * - left by the fine loop's DC gain
     - not worked
     - 1 / (1 + 24), so 1.2 mV to 2.8 mV
   * - ringing tracked by the fine loop
     - 16 x 10 mV x 0.029 x 0.25 / 4 = 0.29 mV
     - 160 mV x 0.004 = 0.66 mV, the zero lifting the loop at 4 MHz
   * - offset sigma
     - 1.62 mV (pair)
     - 2.37 mV, 1.62 mV from the pair and 1.73 mV from the NMOS 2/10 um mirror

So the ring error of this design is set by the hand-over over the fine loop's DC gain, and ``tests/test_channel.sh`` compares the ring error at tt with 16 x 10 mV x f_c / sqrt(f_c^2 + (4 MHz)^2) / (1 + G), with f_c from ``az_loop`` and G from ``fine_loop``, within 40%.

Loop figures
~~~~~~~~~~~~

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
   * - coarse loop unity gain (MHz)
     - 1.45
     - 0.81
     - 2.19
     - 1.63
     - 1.09
     - 1.11
     - 1.34
     - 1.82
     - 1.17
     - 1.52
   * - coarse loop phase margin (degrees)
     - 82
     - 85
     - 73
     - 75
     - 87
     - 84
     - 84
     - 78
     - 86
     - 79
   * - fine loop unity gain (MHz)
     - 0.176
     - 0.120
     - 0.215
     - 0.147
     - 0.173
     - 0.144
     - 0.186
     - 0.190
     - 0.161
     - 0.164
   * - fine loop phase margin (degrees)
     - 73
     - 79
     - 66
     - 74
     - 75
     - 75
     - 73
     - 72
     - 70
     - 76
   * - fine loop DC gain
     - 23.6
     - 21.2
     - 22.6
     - 24.6
     - 17.8
     - 23.8
     - 18.6
     - 20.9
     - 22.0
     - 21.8

The table gives the same runs, with ``az_loop`` and ``fine_loop`` on the copies that the Makefile's sed lines write. The coarse loop's phase margin is 73 to 87 degrees, against 47 to 52 degrees for the single amplifier at 2 MHz to 3 MHz, and the fine loop's is 66 to 79 degrees at 0.12 MHz to 0.21 MHz. ``az_step`` steps IN in the fine phase and overshoots by under 1%.

Ringing
-------

The ``ring`` bench rings 10 mV of 4 MHz on IN from 1 us before the coarse switch opens to 1 us after the slot ends, at eight phases, and prints the largest change of the held output against a run without ringing (review L2). The row holds at every corner and crossing of the runs above, with 0.95 mV (ss -40 C) to 4.15 mV (fs) against 10 mV, where the single amplifier held 54.8 mV to 89.2 mV. ``tests/test_channel.sh`` gave 1.903 mV at tt against 2.217 mV from the hand figure of the table above, with the coarse loop at 1.45 MHz and a fine-loop DC gain of 23.6 (commit 844ec26). The hand figure leaves out the ringing that the fine loop tracks and the GP half's share of it, which are of the same size as the hand-over at the fs crossings. Attempts 6 to 8 are recorded in ``doc/attempts/ring_6.rst`` to ``ring_8.rst``, and the earlier five in ``ring_1.rst`` to ``ring_5.rst``.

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

Over the 40 mismatch samples of ``signoff sim signoff/lna.toml mc --schematic --samples 40`` on commit e2a6f47, before the two-path loop, the upper threshold had a sigma of 1.31 mV and the lower one 1.32 mV, and over the 40 samples of the CI run on commit eb7a4d5 1.07 mV and 1.19 mV, against the budget's 1.5 mV. The input pairs alone give 1.00 mV by the formula of ``sizing/lna_sizing.py`` (10.89 mV um over the root of each side's area), and the NMOS mirror (5.46 mV um over the root of 120 um2, about 0.7 mV) and the gain stage add the rest. The first comparator, with pairs of 27 and 21 fingers and two-finger loads, gave 1.56 mV and 1.74 mV over 40 samples. Pairs of 36 and 28 fingers with four-finger loads gave 1.33 mV and 1.42 mV over the 500 samples of ``make mc`` at commit 2bdcc11, and 1.52 mV on the upper threshold over 40 samples once the second-pole devices changed the order of the kit's mismatch draws. The pairs and loads were therefore grown by half, and the thresholds of commit e2a6f47 ranged from 7.3 mV to 13.4 mV and from -12.1 mV to -7.1 mV over the 40 samples.

Monte Carlo
-----------

``make mc`` runs the ``mc`` bench on 500 mismatch samples at tt, 1.08 V and a 1.62 V gate rail, and ``checks/yield.py`` prints the yield with its 95% Wilson interval and the spread of the auto-zero error. ``signoff sim`` prints the sigma of the window thresholds. Its full run on commit 2bdcc11, with the single auto-zero amplifier, gave the table below.

On the two-path loop of commit d47be46 the run was stopped after 149 samples, because at about 45 s a sample it could not end within the working session beside the CI runs. Of those, 143 had written every figure when it was stopped, and their logs give the figures below, read from the run folders rather than by ``checks/yield.py``. All 143 pass. The auto-zero error has a mean of -0.56 mV and a sigma of 2.64 mV, against 2.37 mV by hand from the fine pair and its mirror and the 3.5 mV of review R10, and its largest magnitude is 6.37 mV. The least gain is 23.54 dB, and the window thresholds have sigmas of 1.14 mV and 1.20 mV. The 500-sample run on this loop is still to be made.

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
     - 48, 3, 16 and 1 MIM units of 4.7 um square
     - common centroid in a 7 by 11 active grid, pitch 6.5 um
   * - XCD1 to XCD49
     - MIM units of 4.7 um square
     - a ring of 40 and 9 places inside the active grid
   * - XMPOLEP, XMPOLEN1 to 3, XMPOLED
     - NMOS 0.42/0.7 um, 0.42/0.65 um and 0.42/8 um
     - one row under the array, with dummies at each island end
   * - XMPOLEB1, XMPOLEB2
     - NMOS 5/2 um
     - one row under the resistor row, west
   * - XMPOLEM, XMPOLES1, XMPOLES2
     - PMOS 1/4 um
     - one row in an n-well with its n-tap ring on VDDH, east of the sinks

Layout
~~~~~~

``layout/lna_capacitors.tcl`` draws the cell into ``build/layout`` (``make layout``). The array comes from ``mim_array`` with two bottom nets on its west side, so that FEEDBACK_P and FEEDBACK_N each have their own collector under the west ring column. Both collectors leave through the south edge and drop onto the resistor row below, the GP-side resistor sitting straight under its collector. The top plates join on the metal4 lines between columns, and the GP and GN lines leave through the west ring column on metal4. IN collects on the east side. The only OUT wiring is the resistor row's metal2 bus and its strap to the west edge, more than 6 um below the lowest GP and GN metal4, so the extraction finds 0.016 fF between OUT and GP and none between OUT and GN. A p-tap strip runs under the resistor row, because the PMOS n-well would otherwise keep the diode's drain beyond the 15 um latch-up reach of the outer ring (LU.2). The outer p-tap ring surrounds everything.

The cell is 61.67 um by 95.88 um as Magic writes it, and 5,952 um2 by the sign-off outline, which the implant around the outer ring grows a little. With 4.9 um units it was 63.52 um by 98.48 um and 6,296 um2. It stays under the core's height of 100.7 um, so the core and the cell side by side take 157.9 um by 100.7 um (15,896 um2) before the auto-zero cell is added.

Wiring in the sizing
~~~~~~~~~~~~~~~~~~~~

``sizing/lna_sizing.py`` counts the cell's wiring in the input impedance, the capacitor search and the second pole. The rules come from ``signoff extract`` of this layout drawn with 11 rows and 0.75 um resistors at five unit sides, on copies of commit 5cba638 with only the unit side changed in the size table and the schematic. The table gives the extracted capacitances that the rules are fitted to.

.. list-table::
   :header-rows: 1

   * - unit side (um)
     - IN to GP and GN (fF)
     - IN to VSS (fF)
     - FEEDBACK_P to VSS, IN and GN (fF)
     - FEEDBACK_N to VSS, IN and GP (fF)
   * - 4.5
     - 138.55
     - 100.84
     - 21.05
     - 11.77
   * - 4.7
     - 149.42
     - 105.14
     - 21.77
     - 11.73
   * - 4.75
     - 152.21
     - 106.27
     - 21.95
     - 11.74
   * - 4.9
     - 160.72
     - 109.73
     - 22.51
     - 11.81
   * - 5.1
     - 172.45
     - 114.41
     - 23.26
     - 11.95

The wiring between the plates' nets follows the unit's area, 0.105 fF/um2 of each unit (0.1036 to 0.1069 fF/um2 over the five sides), and the sizing adds it to every CI and CF unit, because it lies in parallel with the unit. The IN plates' coupling to VSS follows the unit's perimeter, 0.0875 fF/um of each CI unit. Neither follows the MIM corner. Each feedback net's capacitance to VSS, IN and the far gate is fitted as 4.41 fF + 3.695 fF/um times the side (FEEDBACK_P) and 10.25 fF + 0.323 fF/um times the side (FEEDBACK_N), within 0.07 fF. It is mostly the collectors under the west ring column and the tracks to the units, so the fit holds only for the drawn split of 3 and 1 feedback units, and the sizing refuses another split or a side outside 4.5 um to 5.1 um. The 5.8 fF between the two feedback nets is left out, because both nets carry the same voltage when their R C match.

With these rules the capacitor search takes the largest side whose 64 CI units keep 10.5 kOhm at the high MIM corner, 4.7 um. The redrawn cell extracts 149.42 fF, 105.14 fF, 21.76 fF and 11.66 fF for the four columns above, against 148.4 fF, 105.3 fF, 21.78 fF and 11.77 fF by the rules. At tt the GN half's resistor drives 30% more than its CF in wiring and the GP half's 20%, so the GN-side devices are drawn 0.65 um long beside a 0.7 um GP-side device, which matches f2 of the halves by hand within 0.6% at ss_hot and within 1.3% at ff_cold, where the MIM units are smallest. By hand the 2 and 1 split with 5.5 um units reaches 0.02% more loop gain at ss_hot, but no cell of it was drawn, so the search keeps to the drawn split. The search also keeps M4 at 14 fingers.

Results
~~~~~~~

``signoff run signoff/lna.toml --only drc,lvs,pex`` on commit daea702 found the cell clean in Magic's full rules and in the kit's KLayout deck, matched 63 devices and 7 ports in LVS and extracted 438.3 fF of wiring (459.3 fF with the 4.9 um units of commit 3e9dbb7). A copy of the layout script with both CF groups doubled, run once through ``signoff extract``, failed the match on XCFP and XCFN, because the schematic is written apart from the layout (review R6). The ``capacitors`` bench runs on the extracted cell, with IBIAS pushed into an NMOS diode like the core's XMB. It reads CI with IN driven at 100 kHz and CF with OUT driven through the resistors, so CF holds every OUT-side wire, and reads the OUT-to-gate coupling with both feedback plates held by the bench. The table gives its runs through ``signoff sim signoff/lna.toml capacitors`` at each corner on commit daea702.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - CI on GP (fF)
     - 2366.4
     - 2725.7
     - 2040.1
     -
   * - CF on GP (fF)
     - 147.99
     - 170.45
     - 127.60
     -
   * - CI/CF on GP
     - 15.990
     - 15.992
     - 15.988
     -
   * - error against 16 on GP (%)
     - 0.063
     - 0.053
     - 0.074
     - at most 0.5
   * - CI on GN (fF)
     - 793.89
     - 913.65
     - 685.10
     -
   * - CF on GN (fF)
     - 49.632
     - 57.116
     - 42.834
     -
   * - CI/CF on GN
     - 15.995
     - 15.996
     - 15.995
     -
   * - error against 16 on GN (%)
     - 0.029
     - 0.023
     - 0.034
     - at most 0.5
   * - OUT to GP (fF)
     - 0.0155
     - 0.0155
     - 0.0155
     -
   * - OUT to GN (fF)
     - 0.0000
     - 0.0000
     - 0.0000
     -

``tests/test_capacitors.sh`` compares the tt run with a hand figure from the kit's camimc and cpmimc, 47.75 fF for a 4.7 um unit. The four capacitances read 3.2% to 3.9% above their unit counts, which is the unit's own wiring, against a 15% allowance, and both ratios fall within 0.5% of 16. The test also holds the bench's OUT-to-gate coupling to the capacitors between OUT and each gate in the netlist the bench ran on (0.0155 fF and none), and prints the gain that the coupling costs, 0.0009 dB on GP. It refuses ratios 0.6% off 16, a doubled or halved CF, a ratio that does not follow from the printed capacitances, a doubled coupling and garbled or missing inputs.

The layout check holds the cell to its declarations in ``checks/structures.tcl``: the outer p-tap ring on VSS closed around all 78 devices, the n-tap ring on VDDH around the three PMOS devices and inside the outer ring with the n-well under them, the four centroid pairs of the array (all at (28.990, 42.150) um, offset 0.0 nm), the dummy ring of 49 units on a 9 by 13 grid around the 68 active units, and dummies at both ends of the four transistor rows. The cell passed in ``make layout-check`` on commit daea702. Copies of the 4.9 um cell of commit 3e9dbb7 with one planted fault each, run through the check outside the tests, all failed on the expected structure: the lower left unit of the dummy ring left out, every p-tap removed, a 2 um gap in the outer ring, the n-tap ring removed, and the end dummy of the resistor row or of the sinks removed. The dummy ring copy passed before that revision, because its neighbour inside the ring is a dummy too, and it now fails on the empty place at the edge of the grid.

Channel with the extracted cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives runs of ``benches/crossings.sh`` on commit 0cca342, with the extracted ``lna_ota``, the extracted ``lna_capacitors`` (both from ``signoff extract signoff/lna.toml lna_ota lna_capacitors``) and ``cells/lna_channel.spice``, at the three corners, the five crossings and the four capacitor corners against the other transistor corner (``build/capzin/extracted_cells``). Q is the root of f_u from ``loop_unity`` over f2 from ``pole``. Note that ``loop_unity`` holds the core with schematic units of 4.7 um, so its f_u leaves out the cell's wiring.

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
     - 23.79
     - 23.86
     - 23.61
     - 23.82
     - 23.49
     - 23.63
     - 23.64
     - 23.79
     - 23.52
     - 23.80
     - 23.70
     - 23.64
     - 23.3 to 24.7
   * - ripple, 2 to 8 MHz (dB)
     - 0.04
     - 0.31
     - 0.22
     - 0.16
     - 0.23
     - 0.08
     - 0.08
     - 0.16
     - 0.19
     - 0.07
     - 0.03
     - 0.03
     - under 3
   * - peaking over the 4 MHz gain (dB)
     - 0.04
     - 0.32
     - 0.10
     - 0.18
     - 0.06
     - 0.02
     - 0.08
     - 0.17
     - 0.04
     - 0.07
     - 0.02
     - 0.02
     - at most 1.0
   * - input impedance (kOhm)
     - 12.18
     - 10.75
     - 14.02
     - 12.15
     - 12.39
     - 12.28
     - 12.28
     - 12.16
     - 14.22
     - 10.64
     - 13.99
     - 10.81
     - at least 10
   * - noise (nV/rtHz)
     - 5.35
     - 6.08
     - 4.50
     - 4.36
     - 6.24
     - 5.33
     - 5.41
     - 4.37
     - 6.63
     - 4.14
     - 4.56
     - 5.99
     - at most 8
   * - f2 of the GP and GN halves (MHz)
     - 23.70, 23.16
     - 16.93, 16.62
     - 32.01, 31.03
     - 22.94, 22.19
     - 23.10, 22.71
     - 24.29, 23.92
     - 21.38, 20.66
     - 23.39, 22.48
     - 21.75, 20.93
     - 24.91, 24.61
     - 26.05, 24.93
     - 20.42, 20.25
     -
   * - f_u (MHz)
     - 11.20
     - 9.25
     - 12.12
     - 12.22
     - 8.74
     - 10.98
     - 10.11
     - 12.06
     - 8.89
     - 12.50
     - 11.99
     - 8.90
     -
   * - Q of the GP and GN halves
     - 0.687, 0.695
     - 0.739, 0.746
     - 0.615, 0.625
     - 0.730, 0.742
     - 0.615, 0.620
     - 0.672, 0.678
     - 0.688, 0.700
     - 0.718, 0.733
     - 0.639, 0.652
     - 0.708, 0.713
     - 0.678, 0.693
     - 0.660, 0.663
     - 0.6 to 0.8

Every figure meets its bound at all twelve points. The least gain is 23.49 dB at ff 85 C, the least input impedance 10.64 kOhm at ff -40 C with high capacitors and 10.75 kOhm at ss_hot, and the most noise 6.63 nV/rtHz at ss 85 C with low capacitors. Q of the two halves lies within 0.015 of each other and between 0.615 and 0.746. The hand Q of the sizing code is 0.708 and 0.706 at ss_hot and 0.539 and 0.542 at ff_cold, so it runs under the simulated Q, most at the cold corners, as it did on the schematic.

With the 4.9 um units and 0.75 um resistors of commit 3e9dbb7 the same channel gave 9.90 kOhm at ss_hot, under the 10 kOhm row, and Q of 0.789 and 0.816 there, because the extraction adds 161 fF between IN and the gates, 110 fF from IN to VSS and 22 fF and 12 fF on the feedback nets, which the sizing then left out. The channel rows are judged on the schematic until the channel layout is drawn, so these figures fail no sign-off item yet.

Auto-zero cell
--------------

``lna_autozero`` is the third cell of the channel layout. It holds every device of the auto-zero loop: the pseudo-resistor and the GP short, the connect, dummy, sense and hold switches, the reference inverter, the amplifier bias, both paths with their switches, filters and integrator, the filter clock logic, the window comparators and the latch. ``cells/lna_autozero.spice`` is its schematic. The devices were moved there from the channel schematic unchanged and in the same order, because the kit draws its mismatch values in instance order, and the channel calls the cell once as ``XAUTOZERO`` after ``XCORE`` and ``XCAPACITORS``. ``sizing/check_schematic.py`` reads the cell beside the channel and holds its devices to ``design/lna_sizes.tcl`` by prefix, and it fails a channel that calls the cell other than once or writes a device of its own.

.. list-table::
   :header-rows: 1

   * - port
     - use
   * - GP
     - pseudo-resistor and GP short, to the core and the capacitor cell
   * - GN
     - connect switches and their dummy, to the core and the capacitor cell
   * - OUT
     - sense switch
   * - SENSE
     - the sense switch's side, inputs of the coarse pair, the window comparators and the filter
   * - VREF
     - reference inverter output, the amplifiers' second input
   * - VREFP
     - pseudo-resistor and GP short, from the core
   * - IBIAS
     - gate of the amplifier sink XMAB, on the core's IBIAS diode
   * - AZH, AZN, HOLD, COARSE, CLOCK
     - phase inputs as in the channel's table
   * - SETTLED
     - latch output
   * - VDDH, VDD, VSS
     - supplies

SENSE and VREF are ports so that the benches and the open-loop copies of ``make crossings`` reach them as before. The copies edit the XMSEN, XMHIN and XMFI2 lines of ``cells/lna_autozero.spice`` and add the new port to the channel's subcircuit line.

Schematic split
~~~~~~~~~~~~~~~

``benches/crossings.sh`` at tt on the flat channel schematic of commit 5cba638 and on the split schematic of commit 33d65e7 gave the same figures to the last printed digit, well inside 0.01 dB and 0.05 mV.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - flat
     - split
   * - ``ac``
     - gain at 4 MHz (dB)
     - 23.91
     - 23.91
   * - ``ac``
     - ripple and peaking (dB)
     - 0.2184 and 0.3382
     - 0.2184 and 0.3382
   * - ``az``
     - auto-zero error (mV)
     - 0.3045
     - 0.3045
   * - ``az``
     - supply current (uA)
     - 53.51
     - 53.51
   * - ``settled``
     - pass
     - 1
     - 1
   * - ``ring``
     - ring error (mV)
     - 1.982
     - 1.982

Layout
~~~~~~

``layout/lna_autozero.tcl`` draws the cell into ``build/layout`` (``make layout``), every size from ``design/lna_sizes.tcl``. The rows are packed into shelves that span the cell. Each row sits in its own tap ring, and the rings share their strips with the rings beside, above and below them. A short row is widened toward 0.7 um for each of its nets, as far as its shelf has room, and its buses and gate lines run on to the ring so that the router finds more columns over it.

From the bottom, the cell holds these parts:

#. A deep n-well with every NMOS row on p-tap rings in 12 shelves: the switches, clock and flag logic and filter rows side by side, then the two 62 um mirror rows, the upper comparator's gain stages beside the sink and flag rows, the lower comparator's gain stages beside the GN dummy, the six window load rows and the two reference rows.
#. The PMOS shelves on VDD, whose lowest strip is the deep n-well's tap as in ``lna_ota``: the two reference rows, then the coarse pair, the bias over the coarse degeneration, the fine tail and the flag logic side by side. The clock logic on VDDH stands beside them in an n-well of its own, 2 um from the VDD wells.
#. The window pair on HIGH_TAIL, the fine pair and the window pair on LOW_TAIL side by side, their n-wells overlapping and their tap rings 0.33 um apart.
#. The integrator capacitors, with the pseudo-resistor and the GP short beside them in n-wells of their own, each widened by 3 um for the router, and the filter capacitors above. Every capacitor net leaves on a metal2 line below its row, 1.6 um or more from the plates to keep capm.11, and the filter row's lines run west past the lower row.

A p-tap ring on VSS surrounds the whole cell.

Every row is a ``mos_row`` whose strips join on metal2 buses above it and whose gates drop on metal1 to one metal2 line per gate net below it. The router drops a via2 from each bus or line to a metal3 column over the devices and joins the columns of a net on one metal4 spine. A net whose buses share a column needs no spine, and a net with a single bus and no port is not routed at all. Tap rings reach their nets through a via1 on their lowest strip. Columns keep 1.45 um from the capacitor plates (capm.11 and capm.2b). Each routed net that is not a port carries a plain label on its first via2, so the extracted layout names it and the layout check can select devices by it.

.. list-table::
   :header-rows: 1

   * - group
     - drawn as
   * - fine pair XMFP, XMFM
     - ``centroid_pair``, three rows of AAABBB and its mirror image
   * - window pairs XMHA, XMHB and XMLA, XMLB
     - ``centroid_pair``, three rows each of nine and seven fingers and the mirror image
   * - coarse pair XMAP, XMAM
     - two ``mos_row`` rows stacked in one block, each a nine-finger island of each half, crossed between the rows, because the halves have separate tails
   * - mirror loads XMAL, XMAO, XMFL, XMFO, XMHL, XMHO, XMLL, XMLO
     - ``mos_row`` rows in ABBA order, XMFL and XMFO as two fingers of half width, the three rows of each window load stacked
   * - switches, clock logic, flag logic
     - ``mos_row`` rows of 0.42 um fingers, grouped so that each gate net is contiguous in its row
   * - bias, tails, reference inverter, gain stages
     - ``mos_row`` rows
   * - filter and integrator capacitors
     - ``mim_unit`` groups, bottom plates joined on metal3 and top plates on metal4, 1.4 um apart between groups

The mirrors are not drawn by ``interdigitated_mirror``, because three metal2 buses do not fit over their 1 um fingers in the centroid pair. XMFL and XMFO are each drawn as two parallel 1/10 um fingers, which LVS merges into the 2/10 um device of the schematic.

Outline and ports
~~~~~~~~~~~~~~~~~

The cell is meant to sit west of ``lna_ota``, with ``lna_capacitors`` east of the core, so the order from west to east is ``lna_autozero``, ``lna_ota``, ``lna_capacitors``. The analog nets and the supplies are labelled on the east edge, which faces the core, and each of them leaves 95 um or less above the cell's lower edge, inside the core's height of 100.7 um when the lower edges line up. GP and GN must reach both the core and the capacitor cell, so the top cell carries them past the core. The phase inputs and SETTLED, which come from and go to the sequencer, are labelled on the west edge. Every label is on metal4, a 0.4 um square at the end of its spine on the outline. The table gives the centre of each label from the lower left corner of the cell as Magic writes it, 136.54 um by 169.84 um. The places follow the router, so they move when the rows change.

.. list-table::
   :header-rows: 1

   * - port
     - edge and layer
     - place (um)
   * - OUT
     - east, metal4
     - y = 9.40
   * - GN
     - east, metal4
     - y = 20.60
   * - IBIAS
     - east, metal4
     - y = 21.40
   * - SENSE
     - east, metal4
     - y = 60.60
   * - VREF
     - east, metal4
     - y = 63.00
   * - VSS
     - east, metal4
     - y = 80.60
   * - VDDH
     - east, metal4
     - y = 92.60
   * - GP
     - east, metal4
     - y = 93.40
   * - VREFP
     - east, metal4
     - y = 94.20
   * - VDD
     - east, metal4
     - y = 95.00
   * - HOLD
     - west, metal4
     - y = 51.80
   * - AZH
     - west, metal4
     - y = 52.60
   * - COARSE
     - west, metal4
     - y = 53.40
   * - SETTLED
     - west, metal4
     - y = 61.40
   * - CLOCK
     - west, metal4
     - y = 65.40
   * - AZN
     - west, metal4
     - y = 138.20

The sign-off outline lies a little outside the Magic outline, because the implant around the outer ring grows in the GDS. A spine of an east port is kept at or below 92 um in the script's own coordinates (``east_ceiling``), 95.1 um above the cell's lower edge.

Results
~~~~~~~

``signoff run signoff/lna.toml --only drc,lvs,pex`` on commit 86bc16c found the cell clean in Magic's full rules and in the kit's KLayout deck, matched 143 merged devices, 66 nets and the 16 ports in LVS, and extracted 7,270.1 fF of wiring. The cell is 136.54 um by 169.84 um as Magic writes it, and 23,267 um2 by the sign-off outline, against 62,577 um2 for the single column with its west trunk channel on commit feafad8. The core, the capacitor cell and this cell together take 39,300 um2, still more than three times the 12,000 um2 stretch row. Most of the area is the 44 NMOS fingers of 20 um length in the window loads, gain stages and reference rows, which set the 122 um width of the shelves, and the 30 MIM units.

With the drawn auto-zero cell extracted, the channel fails the supply current, auto-zero, start-up, Monte Carlo and gain rows, because the cell's filter-clock wiring loads VDDH and its AZH_B and HOLD wiring steps GN when the slot ends. With this cell, SETTLED reads settled at ss -40 C although the slot ends outside the window.

The layout check holds the cell to its declarations in ``checks/structures.tcl``, and ``make layout-check`` passed on commit 86bc16c. It finds the outer p-tap ring on VSS around every device, the deep n-well's n-tap ring on VDD and the p-tap rings inside it around every NMOS row, the n-tap rings on VDD, VDDH and VREFP and the pseudo-resistor's own ring with the n-well under their devices, and dummies at both ends of all 95 islands. It also finds the four pairs and four mirrors below, each on its labelled internal nets with its declared finger counts and an offset of 0.0 nm between the two centroids.

.. list-table::
   :header-rows: 1

   * - structure
     - devices
     - fingers
   * - pair coarse
     - gate SENSE with drain MIRROR, gate VREF with drain COARSE_OUTPUT
     - 18 and 18
   * - pair fine
     - gates FILTER_OUTPUT and REFERENCE_OUTPUT on FINE_TAIL
     - 18 and 18
   * - pair high_window
     - gates SENSE and VREF on HIGH_TAIL
     - 54 and 42
   * - pair low_window
     - gates SENSE and VREF on LOW_TAIL
     - 42 and 54
   * - mirror coarse_load
     - gate MIRROR, drains MIRROR and COARSE_OUTPUT
     - 2 and 2
   * - mirror fine_load
     - gate FINE_MIRROR, drains FINE_MIRROR and FINE_OUTPUT
     - 2 and 2
   * - mirror high_load
     - gate HIGH_MIRROR, drains HIGH_MIRROR and HIGH_STAGE
     - 6 and 6
   * - mirror low_load
     - gate LOW_MIRROR, drains LOW_MIRROR and LOW_STAGE
     - 6 and 6
