OTA unity-gain frequency, attempt 2
===================================

The same 2 pF of CI was split 1.5 pF on GP and 0.5 pF on GN, to put more of the input charge on the larger gate. The ``loop_gain`` bench on the extracted core of attempt 3 gave 2.31 at tt and 1.63 at ss_hot, which is lower than attempt 1 because the GP divider loses more than the GN half gains.
