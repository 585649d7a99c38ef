Ring error, attempt 2
=====================

The amplifier's tail was split into a fine part of 7.8 nA, always on, and a coarse part of 0.19 uA to 0.375 uA through a PMOS switch that a slot timer (a 15 nA to 39 nA source charging four MIM units from the fall of HOLD) opens after 3 us to 6 us. At the fine tail the ``az_loop`` bench gave 0.22 MHz at tt, 0.17 MHz at ss_hot and 0.26 MHz at ff_cold. The ``az`` bench failed before the ring was worth running. The coarse phase ended before GN had slewed at ss -40 C (613 mV of error), the common-mode step of the pair's tail node when the coarse current stopped left errors of up to 40 mV that the slow loop could not remove in the slot, and with the switch off its leakage at ff 85 C and fs kept the error at 18 mV to 21 mV. These runs used schematics that are not in the repository.
