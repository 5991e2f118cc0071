# Retimer data late at the slow corners

The phase retimer takes each stage's state while CK is low and releases both phase edges on the retimer clock. Its first data path ran from Q through a tap inverter and a buffer, and at slow_cold and slow_hot the data arrived after the retimer had opened, so the phases followed the data and overlapped by up to 170 ps, or the retimer output never swung and no phase toggled. A master-slave retimer on the ring clock failed the same way, because its master could not swing within the short low phase after the data settled. The retimer now takes QI directly, its clocks run one (RCKN) and two (RCK) inverters behind CK, which gives the data about one gate of margin at the slow corners while the retimer still closes before QI moves after the next edge, and the QI pull-up was raised from 1.5 to 3 um for the leaving stage. Seen in `phase_window` runs at slow_cold and slow_hot, 3.6 GHz (schematic).
