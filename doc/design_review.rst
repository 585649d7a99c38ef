Design review
=============

Each row below gives a failing case found in the channel plan before or during design, its severity, the fix taken and the test or run that covers it. A row that says "not yet run" names the step it waits for. Rows R1 to R13 come from the first design review, rows S1 to S4 from a second reading of the plan in which nothing was simulated, and rows D1 and D2 came up while the OTA core was sized and simulated. Rows E1 to E5 came up while the channel schematic was simulated, and rows L1 to L6 come from a review of the second-pole, two-path auto-zero and channel-cell changes. Rows C1 to C7 come from a review of the redesigned OTA core (new reference leg, M1 at L = 0.5 um, unequal capacitor halves), made with only the requirements, the plan and the core's files, which worked each case in ngspice with lumped parasitics in its own decks. Those decks are not part of the repository, so each C row names the project's bench that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 14 27 20

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - An LVT NMOS connect switch with its gate at 1.08 V passes only 85 pA to 2.3 nA at ss and -40 C on GN near 0.6 V, so the auto-zero error is 85 mV to 480 mV.
     - blocks auto-zero and start-up
     - Connect and hold switches are NMOS devices with gates on the 1.8 V phases, with a half-size antiphase dummy on GN.
     - ``az`` and ``startup`` rows in CI at ss -40 C and fs -40 C on the schematic: 1.36 mV and 1.32 mV (auto-zero), 1.36 mV and 1.32 mV (start-up), ``doc/channel.rst``
   * - R2
     - An NMOS pseudo-resistor short at GP (0.84 V to 1.0 V) has 3 to 8 GOhm, so GP stays far from VREFP after power-up.
     - blocks start-up
     - The short is a PMOS (5/0.35 um) driven low by AZN, with its well on VREFP.
     - ``startup`` bench in CI at eight corners and crossings: V(GP) - V(VREFP) is within 0.04 mV of zero at the end of the first slot, and the error is 1.36 mV at most
   * - R3
     - A bench servo of gain 1e6 on GN closes through CF and eats 1.7 dB at 4 MHz.
     - blocks gain and band in the bench
     - Servo gain of 10 through 1 TOhm, with its output level trimmed to an operating point (E1).
     - ``servo_agreement`` and ``burst_agreement`` rows (``ac_check`` bench): the servo gain of 3 agrees within 0.0003 dB and the burst after a real slot within 0.045 dB at every corner and crossing
   * - R4
     - The input pair W/4 fault stays under the 8 nV/rtHz noise limit, so a noise entry alone does not catch it.
     - breaks the faults check
     - Entries on noise, gain and band, and a listed miss where noise does not catch it.
     - On the schematic the case gives 6.21 nV/rtHz, 23.08 dB and 1.74 dB of ripple at ss_hot, so none of the three entries catches it there (``doc/channel.rst``). Listed in ``signoff/pending``. The entries wait for the channel layout.
   * - R5
     - Under a layout fault the benches reach only nets labelled in the top cell.
     - breaks the faults check
     - GN, GP, VREF and VREFP are labelled on metal in the top cell. The OTA core already labels VREFP, VCASP and VCASN.
     - not yet run, waits for the channel layout
   * - R6
     - A CF-doubled patch to a generator that writes both views passes LVS.
     - breaks the faults check
     - The channel schematic is written apart from the layout.
     - not yet run, waits for the channel layout
   * - R7
     - A deleted guard ring leaves no gap to find.
     - breaks a fault and an acceptance item
     - Rings, pairs and dummies of every primitive cell and of ``lna_ota`` are declared in ``checks/structures.tcl``, apart from the builders, and ``checks/layout_check.tcl`` fails when a declared ring is absent, has a gap or misses its devices.
     - ``guard_ring_deleted`` fault of ``signoff/primitives.toml`` (caught, "is missing"), and the deleted-ring, gap, missing and garbled declaration cases of ``tests/test_layout_check.sh``, ``doc/primitives.rst``. A shared tap strip removed under one ring declared over several rows is not caught and is listed
   * - R8
     - With VSD(M1) set by a diode, M1 sees 0.41 V at ss -40 C and M2 is squeezed, and at ff 85 C M1 is near triode.
     - blocks gain at a crossing
     - MP1 sits on its own cascode MC1, gated by VCASP like M2, so MP1 and M1 see the same source-drain voltage. MC1 drains into a node D that MR pulls from, and MG with the diode MPD sets VREFP from D (see D1). VCASP comes from a long replica of M2 (16 fingers of M2's size in series), so it follows M2 over the corners. The sizing code holds every stack device and MP1 at 0.15 V or more at every corner and crossing.
     - ``ota`` bench rows in CI (least 0.188 V, M1 at ss -40 C), and the channel's ``stack_headroom`` row with OUT at VREF (VSD of M2 at least 0.266 V, every device at least 0.181 V). The channel gain at ff 85 C is 23.28 dB and at fs 23.36 dB against the review's 23.3 dB, so the ``gain_crossing`` row misses at ff 85 C by 0.02 dB and is listed (see D2).
   * - R9
     - Loop gain at 4 MHz is only about 3, giving 22.99 dB at ss_hot with extracted loads.
     - blocks gain
     - The sizing code still requires a loop gain of 3.3 at 4 MHz at ss_hot, which is not met (see D2). The second pole recovers the gain the low loop gain costs, so the ac gain no longer rests on it.
     - sizing tests (limit just inside and just past, and the sized design, a listed miss), ``compare_bench.py`` at tt, and the ac gain on the extracted core of 23.92 dB at ss_hot (``make extracted-core``)
   * - R10
     - Small amplifier devices give an offset sigma of 7.4 mV, so only 81% of samples meet 10 mV.
     - blocks Monte Carlo yield
     - The kit's LVT PMOS has a mismatch coefficient of 10.9 mV um, so a 20 um2 pair alone has 3.4 mV. The pair is 90 um2 a side in 18 separate instances (E2), and the load is long and narrow.
     - ``make mc``: 500 of 500 samples pass, Wilson 95% lower bound 0.9924, error sigma 1.80 mV
   * - R11
     - Neither a PMOS nor an NMOS pair covers an input at VREF near 0.54 V at every corner.
     - breaks auto-zero at cold
     - VREF runs from 0.415 V (sf) to 0.547 V (fs) at 1.08 V. A PMOS pair of short, wide fingers (W/L of 90 a side) on a wide tail covers it at every corner and crossing, so neither a complementary stage nor an inverter transconductor was needed.
     - ``amplifier_input_margin`` row (``op`` bench) at eight corners and crossings: least 41 mV at ff 85 C and 59 mV at ss -40 C
   * - R12
     - The three sign-off runs share the cores, so CI on two cores takes four times as long.
     - breaks CI on a two-core machine
     - ``.ci/run`` is timed under ``taskset -c 0,1`` for each change and held under 50 minutes. Not held since the two-path auto-zero loop: its 20 MHz filter clock lengthens every slot transient, and on a clean clone of commit d47be46 under ``taskset -c 0,1`` the own tests alone took 29 minutes, 21 of them in ``tests/test_channel.sh``, whose ring, fine-loop and auto-zero runs go one after another on one of the two cores, before the sign-off runs began. Every ngspice run now uses one thread (``benches/spiceinit`` and ``[spice] init``), which the kit build did not before. Running the test's simulations in two lanes and a longer time step in the slot benches are the next steps.
     - the timed run in the closing note of each change
   * - R13
     - VCASP noise reaches OUT through the 10 kOhm output resistance of M1 and adds 2.8 nV/rtHz.
     - costs noise margin
     - VCASP and VCASN are each decoupled with 1 pF of MIM units inside ``lna_ota``.
     - LVS of ``lna_ota`` holds the decoupling units. The ``noise`` bench on the schematic gives 5.36 nV/rtHz at ss_hot and 5.55 nV/rtHz at ff 85 C. The extracted figure waits for the channel layout.
   * - S1
     - The auto-zero loop tracks transducer ringing at 4 MHz and can hold up to 126 mV of it at OUT.
     - costs output range
     - Fixed by a two-path loop (``doc/channel.rst``, Auto-zero loop). The coarse amplifier, degenerated to 0.81 MHz to 2.19 MHz, closes the loop for the first 5 us and is then switched off. A fine amplifier behind two switched-capacitor low-pass stages, with an identical filter on its VREF input, carries the last 5 us at 0.12 MHz to 0.21 MHz. Five attempts on a single amplifier (``doc/attempts/ring_1.rst`` to ``ring_5.rst``) and three on the two-path loop (``ring_6.rst`` to ``ring_8.rst``) are recorded.
     - ``ring_error`` row in CI at the three corners and the ``ring`` bench at the five crossings: 0.95 mV at ss -40 C to 4.15 mV at fs, and at most 2.71 mV at the three corners, against 10 mV (runs of ``benches/crossings.sh`` on commit 844ec26, ``doc/channel.rst``). ``tests/test_channel.sh`` holds the ring error at tt within 40% of the coarse loop's held ringing over one plus the fine loop's DC gain (1.903 mV against 2.217 mV on commit 844ec26).
   * - S2
     - The settled flag has no circuit, port, budget or bench, so the shifter benches pass with it stuck.
     - breaks an acceptance item
     - The SETTLED port, a window comparator on SENSE against VREF with thresholds of about 10 mV at 27 C, and a latch that AZH opens and holds from its fall.
     - ``settled_flag`` row (the ``settled`` bench reads settled at 7 mV and not at 13 mV of each sign at all eight corners and crossings, through a 50 mV echo), and the ``window_high_sigma`` and ``window_low_sigma`` rows over 40 samples, 1.31 mV and 1.32 mV against 1.5 mV on the schematic with pairs of 54 and 42 fingers (the earlier 36 and 28 gave 1.33 mV and 1.42 mV over the 500 samples of ``make mc``), ``doc/channel.rst``
   * - S3
     - The up-shifter is never run at 1.08 V with a 1.8 V high side, where its pull-downs are weakest.
     - blocks a required transition
     - Not built yet. The up-shifter bench must run at 1.08 V and 1.8 V at ss and fs at -40 C.
     - listed in ``signoff/pending``, waits for the up-shifters
   * - S4
     - The phase checks cover one 100 us frame, so a fault at the frame wrap or a counter too short for 200 us passes.
     - breaks an acceptance item
     - Not built yet. The co-simulation and the Icarus test must run a 100 us and a 200 us frame up to the following AZH rise.
     - listed in ``signoff/pending``, waits for the sequencer
   * - D1
     - MP1's gate was the drain of its cascode MC1, so VSD of MP1 could never exceed VSG of MP1. With M1 at gm/ID of 20, VSG of MP1 was 0.034 V at ff 85 C, where MP1 got 0.025 V and the OTA drew 150 uA. M1 itself, 2,000 um at L = 0.35 um, passed 132 uA there with its gate at VDD.
     - blocks the supply-current row at two crossings
     - Fixed. M1 and MP1 are now L = 0.5 um, whose VGS = 0 current at ff 85 C is 0.41 of the bias (the sizing code holds it at 0.5 or less, read from the tables). MC1 drains into its own node D, and MG (gate VCASN, source D) pulls VREFP down while the diode MPD pulls it up, so MP1 plus MPD carry MR's current at whatever VSG it takes. The loop has 1 pF of MIM on VREFP for a phase margin of 55 degrees or more. The sinks are L = 2 um to hold their copy over the drain voltage of D.
     - ``make crossings`` in ``doc/ota_crossings.rst``: core current 46.4 uA to 52.1 uA and MP1 at 0.189 V or more at all four crossings, with 0.285 V at ff 85 C. The ``ota_core_current`` and ``ota_vsd_mp1`` rows hold it at the three corners in CI.
   * - D2
     - gm/ID of 20 on the PMOS input puts about 3.4 pF on GP at L = 0.5 um, so the feedback factor on GP is only 0.025. The extracted core gives a loop gain at 4 MHz of 2.09 at ss_hot against 3.3, and the channel gain that the ``closed_loop`` bench gives with ideal capacitors on the extracted core is 22.81 dB at ss_hot, 22.50 dB at ff 85 C and 22.86 dB at fs, under the 23 dB row.
     - blocks the gain row at ss_hot and at a crossing
     - Fixed by a second pole in the feedback (see L4). A triode NMOS in series with each CF, biased by a diode that rides on OUT and carries a current from IBIAS, makes the response second order with Q near 0.6 to 0.73, which lifts the gain at 4 MHz by 0.5 dB to 0.9 dB. The four recorded attempts on the core itself stand, and the ``ota_ugf`` row keeps its limit and stays listed.
     - ``make extracted-core`` on the extracted core at twelve corners and crossings: gain 23.57 dB to 23.92 dB, peaking 0.48 dB at most (``doc/channel.rst``). ``gain_crossing`` row in CI on the schematic at ff 85 C and fs, and the ``peaking_db`` row at the three corners.
   * - C1
     - Adding 0.2 pF at OUT and 1.5 pF at the M1 drain to the schematic takes the gain at 4 MHz at ss_hot from 23.17 dB to 22.95 dB.
     - blocks the gain row at ss_hot
     - As D2, fixed by the second pole. With the extracted core and the extracted capacitor cell the gain at ss_hot is 23.86 dB and the least gain 23.49 dB at ff 85 C (``doc/channel.rst``, Capacitor cell).
     - as D2, and the channel rows on the extracted channel once it is laid out
   * - C2
     - The plan's auto-zero amplifier, a degenerated pair with a gm of 0.06 uS and a 0.25 uA tail, gives at most 36 nA for an input error of 0.6 V, because the pair only steers its whole tail at 4.2 V. Moving GN by 0.5 V on about 1 pF then takes 14 us or more, against the 10 us slot.
     - blocks the auto-zero row
     - Fixed by the coarse path. Its twelve tail fingers give 0.56 uA, which it steers whole into GN for a large error, so it slews a discharged GN within the 5 us coarse phase. The fine path never has to slew.
     - ``az`` and ``startup`` rows in CI from a discharged GN, and both benches at the five crossings: auto-zero error 0.05 mV to 1.74 mV, start-up error 0.04 mV to 2.86 mV (runs of ``benches/crossings.sh`` on commit 844ec26, ``doc/channel.rst``)
   * - C3
     - At ff 85 C only MPD (37 nA) pulls VREFP up. When the GP short closes while VCASN is still low, GP's charge pulls VREFP down, the core draws up to 226 uA and settles only after the slot ends, leaving OUT 518 mV from VREF with a fast auto-zero model.
     - blocks the start-up row at a crossing
     - Not seen on the schematic. The ``startup`` bench at ff 85 C ends the first slot with 0.99 mV of error and GP within 0.002 mV of VREFP.
     - ``startup`` row in CI at ff 85 C
   * - C4
     - VREFP runs from 0.56 V (ss -40 C) to 1.03 V (ff 85 C), not 0.84 V to 1.0 V as planned. At ss -40 C the PMOS short on GP has a VSG of 0.56 V against a threshold of 0.65 V, so a 1/0.35 switch is 1.4 MOhm and takes 7.7 us on GP.
     - costs margin
     - The short is 5 um at L = 0.35 um with its well on VREFP. At ss -40 C GP reaches VREFP within 0.04 mV in the first slot.
     - ``startup`` row in CI at ss -40 C
   * - C5
     - IBIAS 10% high puts the core current at 54.5 uA to 57.1 uA, over its 53 uA range, and the channel at 59.8 uA at ff 85 C against the 60 uA row.
     - costs margin
     - None. The specification gives IBIAS as 0.5 uA, and the core copies it. A tolerance on IBIAS must be budgeted in the channel's supply row.
     - ``az`` bench: the channel draws 54.2 uA at ff 85 C with IBIAS at 0.5 uA, so 10% more IBIAS would take it near the 60 uA row
   * - C6
     - The ``ota`` bench drove GP from VREFP through an ideal buffer, which closed a path from OUT through the cascode gates and the reference back to M1. ``cout_ff`` read about 30% high.
     - note, bench figure
     - Fixed. The bench finds VREFP in a first operating point and then holds GP on a source at that voltage.
     - ``ota`` bench
   * - C7
     - The four-device VCASP stack could not carry 0.5 uA at ss -40 C and sf, so VCASP sat at 0.06 V and the sink MS set it.
     - note
     - Partly fixed. The replica stack of R8 puts VCASP at 0.11 V at ss -40 C and 0.13 V at sf, where MS still works near the edge of saturation.
     - ``make crossings`` (``vcasp_v``)
   * - L1
     - A switched-capacitor filter ahead of the fine pair settles at SENSE plus its switches' charge over the capacitor, about 22 mV at OUT for one unit.
     - blocks the auto-zero row
     - An identical filter on the same phases feeds the fine pair's VREF input, both with half-size dummies on every node. In the coarse phase the reference filter takes the SENSE filter's output, so it starts the fine phase in the same state and never draws its charge from VREF after power-up.
     - ``az`` at every corner and crossing (0.05 mV to 1.74 mV), and ``make mc``, whose run on commit d47be46 was stopped after 149 samples: the 143 complete ones give an auto-zero error sigma of 2.64 mV (``doc/channel.rst``, Monte Carlo), and the 500-sample run is still to be made
   * - L2
     - The coarse path holds 55 mV to 89 mV of the ringing when it is switched off, and a single filter stage caps the fine loop's decay. A ring bench that starts its ringing late cannot see this.
     - blocks the ring row
     - The coarse loop is degenerated so that it holds 16 x 10 mV x f_c / sqrt(f_c^2 + (4 MHz)^2), 29 mV to 71 mV by hand, and two filter stages pass 0.059 of the ringing to the fine pair. The ``ring`` bench rings from 1 us before the coarse switch opens to the end of the slot.
     - ``ring`` bench at the three corners in CI and at the five crossings (0.95 mV at ss -40 C to 4.15 mV at fs against 10 mV, on commit 844ec26)
   * - L3
     - A wide-range fine pair whose output is scaled down by mirrors refers each mirror's mismatch to the input several times over, about 6.7 mV of offset sigma.
     - blocks the Monte Carlo yield
     - Not used. The fine pair is a plain 18-finger PMOS pair on an NMOS mirror, and the capacitive divider at its output carries no offset, so its offset sigma is 2.37 mV by hand.
     - ``mc_yield`` row at 40 samples in CI (40 of 40 on commit eb7a4d5), and ``make mc``, stopped after 149 samples, whose 143 complete ones all pass with an auto-zero error sigma of 2.64 mV
   * - L4
     - The plan's closed-loop formula left out the resistor's zero. At a Q of 1 the gain at 4 MHz reaches 25.2 dB to 26.0 dB with a 3.3 dB peak, a plain NMOS resistor spreads 2:1 over the corners, and both resistors add about 2.2 nV/rtHz at 27 C.
     - blocks the gain row if Q reaches 1
     - The sizing code keeps the zero, 16 (1 + s/w2) / (1 + s/w_u + s^2/(w_u w2)) with the finite loop gain, and sizes the resistor for a hand Q of 0.71 at ss_hot. The resistor gate rides on OUT through a diode fed from IBIAS, so R follows the loop over process and temperature. Q lies between 0.6 and 0.73 on the extracted core except at ff_cold (0.593), where the low MIM corner sets it (three attempts in ``doc/attempts/second_pole_1.rst`` to ``second_pole_3.rst``). Both resistors add 1.88 nV/rtHz at tt and 2.20 nV/rtHz at ss_hot.
     - ``peaking_db`` row in CI (at most 1.0 dB), ``make extracted-core`` (Q, gain and peaking at twelve points), ``tests/test_sizing.py`` (Q bounds just inside and past, the hand gain at 4 MHz against the ``ac`` bench at tt within 0.12 dB, refusing R doubled and halved), and the Q miss of the sized design listed in ``signoff/pending``
   * - L5
     - The area expectation used the first core's 5,122 um2. The present core is 9,737 um2, so the core and the array alone are over the 12,000 um2 stretch row, and the array primitive had no separate bottom nets for the two CF groups.
     - misses a stretch row
     - The ``mim_array`` primitive takes its sides, exits and bottom nets per group, so each CF group has its own bottom plate behind its second-pole resistor. The area is measured once the channel is assembled: the three cells alone take 9,737 um2, 5,952 um2 and 23,267 um2.
     - ``signoff run`` drc, lvs and pex of ``lna_capacitors`` and ``lna_autozero``, and the area row on the channel layout, not yet drawn
   * - L6
     - With the drawn auto-zero cell extracted, its filter-clock wiring loads VDDH and its AZH_B and HOLD wiring steps GN as the slot ends.
     - blocks supply, auto-zero, start-up, yield and gain
     - None yet.
     - channel rows on extraction, not yet run
   * - E1
     - The ac bench's servo, an ideal gain of 10 referred to ground, holds OUT at VREF plus a tenth of V(GN), about 50 mV high, and at a gain of 3 about 170 mV high. The 4 MHz gain then moved by up to 1 dB between the two servo gains at ss_hot.
     - breaks the R3 comparison
     - Fixed. The servo's output level is trimmed to an operating point taken at a servo gain of 1e6, then the gain returns to 10.
     - ``servo_agreement`` row
   * - E2
     - The kit draws one mismatch value for an instance whatever its ``m``, so a pair written as one line with ``m`` gets the offset of one finger in Monte Carlo.
     - hides or inflates offset in Monte Carlo
     - Devices whose matching sets a row are written as separate instances (the amplifier pair and load). The core's large devices keep ``m``, which overstates their mismatch.
     - ``make mc``
   * - E3
     - With the pseudo-resistor's and the GP short's wells on VDD, junction leakage pulled GP to VDD at ss -40 C in the receive, where the pseudo-resistor passes almost nothing, and the channel drew 7 uA.
     - blocks every row at a crossing
     - Fixed. The pseudo-resistor's well is on its middle node and the short's well on VREFP, so no junction on GP sees a voltage.
     - ``ac`` and ``az`` rows at ss -40 C
   * - E4
     - The auto-zero loop has a phase margin of 47 to 52 degrees with SENSE driven from the bench, and with the sense switch and the window comparator's inputs on SENSE a step overshoots by 33% to 52%, so the true margin is lower. The amplifier's mirror pole and the channel's bandwidth sit near the loop's 2 MHz to 3 MHz unity-gain frequency.
     - costs margin
     - Fixed by the two-path loop. The degenerated coarse loop runs at 0.81 MHz to 2.19 MHz, clear of the mirror pole, and the fine loop's switched-capacitor zero gives it its margin.
     - ``az_loop``, ``fine_loop`` and ``az_step`` in ``make crossings``: coarse loop 0.81 MHz to 2.19 MHz with 73 to 87 degrees, fine loop 0.12 MHz to 0.21 MHz with 66 to 79 degrees and a DC gain of 17.8 to 24.6, step overshoot under 1% (runs of ``benches/crossings.sh`` on commit 844ec26, ``doc/channel.rst``)
   * - E5
     - The held-bias drift over 200 us reaches 18.3 mV at ff 85 C and 10.7 mV at sf against the 10 mV stretch row, mostly the switch step of 3 mV to 9 mV and leakage on GN.
     - misses a stretch row at two crossings
     - Fixed in passing by the two-path loop. Commit 4181911 kept the fine path still while the connect switch opens and enlarged the GN dummy, and the drift is 2.7 mV to 9.0 mV at every corner and crossing (runs of ``benches/crossings.sh`` on commit 844ec26).
     - ``drift`` bench, stretch row ``held_bias_drift``
