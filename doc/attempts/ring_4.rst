Ring error, attempt 4
=====================

Attempt 3 with a low-pass filter ahead of the fine amplifier only: an NMOS of 0.42/16 um with its gate on VDDH between SENSE and the fine pair's gates, which puts a pole near 1 MHz and divides the 4 MHz ringing there by about four. The coarse amplifier keeps the unfiltered SENSE. The ``ring`` bench gave 17.6 mV at tt, 18.2 mV at ss_hot and 21.0 mV at ff_cold against 10 mV, the best so far. The ``az`` bench met its row at seven corners and crossings (1.4 mV at most) but gave 22.6 mV at ff 85 C, where a 2 mV step on IN late in the slot (``az_step``) overshot by 385%, so the fine loop is unstable there. Its phase margin was already 29 degrees at ff 85 C without the filter, against 39 to 47 degrees elsewhere, and finding that lost phase comes before the filter can stay. A filter on the whole of SENSE, tried first with a 0.42/16 um sense switch, made the coarse loop ring and left 47 mV at ff 85 C. These runs used schematics that are not in the repository.
