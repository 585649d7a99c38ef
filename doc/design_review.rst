Design review
=============

Each row below gives a failing case found in the channel plan before or during design, its severity, the fix taken and the test or run that covers it. A row that says "not yet run" names the step it waits for. Rows R1 to R13 come from the first design review, rows S1 to S4 from a second reading of the plan in which nothing was simulated, and rows D1 and D2 came up while the OTA core was sized and simulated.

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
     - not yet run, waits for the channel schematic (az and startup at ss -40 C and fs -40 C)
   * - R2
     - An NMOS pseudo-resistor short at GP (0.84 V to 1.0 V) has 3 to 8 GOhm, so GP stays far from VREFP after power-up.
     - blocks start-up
     - The short is a PMOS driven low by AZN.
     - not yet run, waits for the startup bench
   * - R3
     - A bench servo of gain 1e6 on GN closes through CF and eats 1.7 dB at 4 MHz.
     - blocks gain and band in the bench
     - Servo gain of 10 through 1 TOhm.
     - not yet run, waits for the ac bench and its burst and second-gain comparisons
   * - R4
     - The input pair W/4 fault stays under the 8 nV/rtHz noise limit, so a noise entry alone does not catch it.
     - breaks the faults check
     - Entries on noise, gain and band, and a listed miss where noise does not catch it.
     - not yet run, waits for the channel faults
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
     - Rings are declared apart from the builders.
     - not yet run, waits for the primitive library
   * - R8
     - With VSD(M1) set by a diode, M1 sees 0.41 V at ss -40 C and M2 is squeezed, and at ff 85 C M1 is near triode.
     - blocks gain at a crossing
     - Low-voltage cascode mirror, with MP1 on its own cascode and the cascode gates from diode stacks. The sizing code holds VSD of M1, M2, M3, M4 and MP1 at 0.15 V or more at every corner and crossing.
     - ota bench at tt, ss_hot and ff_cold in CI and at the crossings in ``doc/ota_crossings.rst``. The ff 85 C and fs crossings fail for MP1, see D1.
   * - R9
     - Loop gain at 4 MHz is only about 3, giving 22.99 dB at ss_hot with extracted loads.
     - blocks gain
     - The sizing code requires loop gain of 3.3 or more at 4 MHz at ss_hot, counting 80 fF on OUT and 20 fF on each gate node.
     - sizing tests (limit just inside and just past). The extracted ac bench is not yet run.
   * - R10
     - Small amplifier devices give an offset sigma of 7.4 mV, so only 81% of samples meet 10 mV.
     - blocks Monte Carlo yield
     - Amplifier devices of about 20 um2.
     - not yet run, waits for ``make mc``
   * - R11
     - Neither a PMOS nor an NMOS pair covers an input at VREF near 0.54 V at every corner.
     - breaks auto-zero at cold
     - Complementary input stage or an inverter-based transconductor.
     - not yet run, waits for the channel schematic
   * - R12
     - The three sign-off runs share the cores, so CI on two cores takes four times as long.
     - breaks CI on a two-core machine
     - ``.ci/run`` is timed under ``taskset -c 0,1`` for each change and held under 50 minutes.
     - the timed run in the closing note of each change
   * - R13
     - VCASP noise reaches OUT through the 10 kOhm output resistance of M1 and adds 2.8 nV/rtHz.
     - costs noise margin
     - VCASP and VCASN are each decoupled with 1 pF of MIM units inside ``lna_ota``.
     - LVS of ``lna_ota`` holds the decoupling units. The noise bench is not yet run.
   * - S1
     - The auto-zero loop tracks transducer ringing at 4 MHz and can hold up to 126 mV of it at OUT.
     - costs output range
     - Not built yet. The loop's unity-gain frequency must be lowered to about 0.3 MHz with the slew current kept, and a bench must drive a 4 MHz burst on IN through the end of the slot.
     - listed in ``signoff/pending``, waits for the channel schematic
   * - S2
     - The settled flag has no circuit, port, budget or bench, so the shifter benches pass with it stuck.
     - breaks an acceptance item
     - Not built yet. A SETTLED port and a window comparator that latches when AZH falls must be added before the channel layout.
     - listed in ``signoff/pending``, waits for the channel schematic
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
     - MP1's gate is the drain of its cascode MC1, so VSD of MP1 can never exceed VSG of MP1. With M1 at gm/ID of 20, VSG of MP1 is 0.18 V at tt, 0.060 V at fs and 0.034 V at ff 85 C on the extracted layout. MC1 then runs in triode, and at ff 85 C MP1 has 0.025 V and the OTA draws 150 uA.
     - blocks the supply-current row at two crossings
     - None yet. The reference leg needs a drive that is not tied to MP1's own gate, such as a level-shifting follower between MC1's drain and VREFP. At the three sign-off corners MP1 keeps 0.155 V or more, and the sizing code models MC1 in triode so the OTA current lands in its 44 uA to 48 uA budget at tt.
     - ``benches/crossings.sh ota`` in ``doc/ota_crossings.rst``, listed in ``signoff/pending``
   * - D2
     - gm/ID of 20 for the PMOS input needs 2000 um of M1 at L = 0.35 um and 47 uA, about 1.5 pF on GP with its contact coupling. The feedback factor on GP falls to 0.024, and with the extracted loads the hand sizing gives loop gain of 2.10 at 4 MHz at ss_hot, under the 3.3 of R9. Its channel gain estimate is 23.2 dB at ss_hot and 22.8 dB at ss -40 C, which would miss the 23 dB row at that crossing.
     - costs gain margin
     - None yet. Raising CI to lower the input impedance towards its 10 kOhm limit, or moving the gain to the NMOS half, would raise the feedback factor. The channel benches will show whether the 23 dB row holds.
     - sizing test of loop gain at ss_hot, listed in ``signoff/pending``, and the ``ota_ugf`` row
