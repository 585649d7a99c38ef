Ring error, attempt 7
=====================

Attempt 6 with four changes, run one after the other on schematics that are not committed, through the same scratch runner.

.. list-table::
   :header-rows: 1

   * - change
     - runs
     - result
   * - coarse tails split in two with 0.42/15 um of PMOS between them, twelve tail fingers
     - ``az_loop`` at tt, ss_hot, ff_cold
     - 1.42 MHz, 0.84 MHz, 1.90 MHz (0.42/5 um had given 2.28 MHz, 1.43 MHz, 2.84 MHz)
   * - reference filter fed from VREF throughout
     - ``az`` at ss -40 C
     - 5.19 mV, VREF pulled from 0.445 V to 0.27 V by the empty filter after power-up
   * - reference inverter at m = 8, switched capacitor of 1 unit in series with the integrating capacitor
     - ``az`` at ss -40 C
     - 3.23 mV, VREF still 3 mV low at the end of the slot
   * - reference filter fed from the SENSE filter's output in the coarse phase
     - ``az`` at tt, ff_cold, ss -40 C
     - 0.27 mV, 0.19 mV, 1.42 mV
   * - the same
     - ``ring`` at tt
     - 4.06 mV
   * - the same
     - ``fine_loop`` at tt
     - 0.19 MHz, phase margin 64 degrees

The degeneration cut the coarse loop's speed without cutting its slew current, so the ringing it holds at the hand-over fell to 45 mV to 75 mV. The switched capacitor adds a zero near 0.4 MHz, and the fine loop then settles from the hand-over in about 2 us without ringing. Feeding the reference filter from the SENSE filter's output in the coarse phase charges it from OUT after power-up and hands it over with no raw ringing in it.

Two runs at phase 90 located the 4.06 mV. In the slot the error stayed at -2.4 mV, which is the hand-over divided by the fine loop's finite DC gain of about 20, because the fine output had moved by 96 mV to absorb the hand-over. At the fall of AZH a further 5.8 mV appeared, of which 2.7 mV went away when AZN was held low until the ringing had stopped. Releasing the GP short with ringing on IN samples the GP half's share of the ringing.
