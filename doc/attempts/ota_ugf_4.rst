OTA unity-gain frequency, attempt 4
===================================

As attempt 3, with the PMOS cascode biased from a replica of M2 (16 devices of 5 um at L = 2 um in series), so M2 stays saturated at ss_hot. This is the committed core. ``signoff run signoff/lna.toml`` on its extraction ("c") gave 174.4 MHz at ss_hot against 414 MHz, and the ``loop_gain`` bench gave 2.58 at tt and 2.09 at ss_hot. M4 from 4 to 40 fingers, M2 and M3 at L = 1 um and 2 um and the core current up to the top of its budget each moved the gain at ss_hot by under 0.1 dB in the sizing code. The row stays out of reach because gm/ID of 20 on M1 at L = 0.5 um, which its leakage at ff 85 C needs, puts 3.4 pF on GP, and the cascode pole at XP sets the bench's crossing.
