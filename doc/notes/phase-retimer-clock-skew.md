# Retimer clock skew widened the slow-corner gap

The next phase rises one retimer-clock inverter after this one falls. With RCKN from an 8 um inverter and RCK from a 12 um one, that inverter took 19 ps at fast_hot and about 45 ps at slow_cold, and the gap at the switch turn-on level was 5.5 ps at fast_hot but 42 ps at slow_cold and 49 ps at slow_hot (`phase_window`, 3.6 GHz, with the wire estimates). The whole-filter run at slow_hot, fs = 450 MHz, lost 3.51 dB (`signoff sim` notch, schematic). RCKN and RCK are now 18 and 36 um. With the three-stage QB buffer that the wiring sensitivity later required, and the wider start load, the gap is 24 to 26 ps at slow_cold, 26.5 to 27.6 ps at slow_hot, 14 ps at tt and -3.9 ps at fast_hot (`phase_window`, 3.6 GHz), and the loss at slow_hot, fs = 450 MHz, is 2.73 dB (`signoff sim` notch). A smaller skew overlaps the phases further at fast_hot, and a retimer clock closer to CK opened the retimer before the data at slow_cold. The skew still grows about 2.4 times from fast_hot to the slow corners, because it is one inverter delay, so the slow-corner gap and the fast_hot overlap cannot both be met this way.
