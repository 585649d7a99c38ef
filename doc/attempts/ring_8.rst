Ring error, attempt 8
=====================

Attempt 7 with AZN rising with COARSE, so that the GP short opens 5 us before the slot ends and the fine loop removes what it leaves, the degeneration lengthened to two 0.42/15 um devices in series, the fine tail widened to 7.5/1 um (70 nA) and the coarse mirror shortened to 1/10 um for the input margin at ff 85 C. The scratch runner on the schematic copied to ``build/az/try10`` gave the following.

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
   * - ring error (mV)
     - 1.96
     - 2.15
     - 2.85
     - 0.59
     - 3.64
     - 1.09
     - 4.50
     - 4.18
   * - start-up error (mV)
     - 0.11
     - 0.75
     - 0.01
     - 0.43
     - 29.86
     - 0.04
     - 2.16
     - 0.20

The start-up run at ff 85 C missed. The first slot there begins while the core's bias is still settling after the supply ramp, and VREFP, with GP on it through the short, rises by 22 mV between the coarse release and the end of the slot. With AZN high on the 1.2 V rail, the GP short XMSH is only 50 mV from conducting, so GP followed VREFP by 11 mV and GN had to follow at about 2.3 nA. A loop near 0.16 MHz holds a ramp with an error of the ramp's current over its unity-gain frequency times CF_eff, here about 30 mV, and no fine loop slow enough for the ringing can do better. Holding AZN low through the slot made it worse (88 mV), because GP then followed VREFP fully. A series PMOS XMSH2 with its gate on COARSE_B, which is at the 1.8 V rail once the coarse phase ends, keeps GP still in the fine phase, and the same start-up run then gave 3.19 mV. That schematic is the one committed with this attempt, and its figures at every corner and crossing are in ``doc/channel.rst``.
