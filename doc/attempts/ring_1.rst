Ring error, attempt 1
=====================

The channel as committed before the SETTLED comparator was added, whose auto-zero amplifier is a PMOS pair of 18 fingers of 5/1 um a side on an NMOS mirror with a 0.19 uA tail. The ``ring`` bench gave 82.2 mV at tt, 58.3 mV at ss_hot and 89.3 mV at ff_cold against 10 mV, and the ``az_loop`` bench a unity-gain frequency of 2.72 MHz, 2.04 MHz and 2.99 MHz. The hand figure 16 x 10 mV x f_u / 4 MHz is 109 mV at tt, so the loop tracks the ringing as review S1 predicts, and its unity-gain frequency must fall by about ten.
