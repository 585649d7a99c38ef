OTA unity-gain frequency, attempt 1
===================================

M1 was moved to L = 0.5 um behind the cascoded reference, with CI of 1 pF on each half and CF of 62.5 fF as in the plan. The ``loop_gain`` bench on the extracted core of attempt 3, with these capacitors as bench elements, gave a loop gain at 4 MHz of 2.45 at tt and 1.71 at ss_hot against the 3.3 that the ``ota_ugf`` row stands for (414 MHz on 0.5 pF). The unity-gain frequency itself was not measured for this split.
