Ring error, attempt 3
=====================

A separate coarse amplifier (8 fingers of 5/0.5 um a side, a 0.375 uA tail that stays on) was joined to the amplifier output through a transmission gate until the slot timer elapses, about 3 us into the slot. The fine amplifier kept a 7.8 nA tail with a pair of 9 fingers of 5/8 um a side. The ``az`` bench then met its row at all eight corners and crossings, 2.3 mV at most, and ``az_loop`` gave 0.16 MHz to 0.30 MHz with a phase margin of 29 to 47 degrees (29 degrees at ff 85 C). The ``ring`` bench gave 46.8 mV at tt, 36.3 mV at ss_hot and 54.5 mV at ff_cold, so the row still missed.

At tt the error was positive at every one of the eight phases, 37 mV to 47 mV, with the GP short left closed or not. It is a rectified shift, not a sampled phase. SENSE swings 0.29 V peak to peak with the ringing, about twice the linear range of a weak-inversion pair, and the slow mirror of the fine amplifier averages the logarithm of its current rather than the current, so the loop settles off VREF while the ringing lasts. The next attempt must keep the amplifier linear over the ringing, with a degenerated pair of about 0.2 V linear range or a low-pass filter ahead of SENSE. These runs used schematics that are not in the repository.
