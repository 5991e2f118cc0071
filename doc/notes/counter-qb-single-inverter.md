# One QB inverter left the slow corners to the driver

The rebuilt counter drives QB with one 4/2 um inverter, where three tapered inverters up to 36/18 um did before. QB then rises in about 90 ps and falls in about 80 ps at slow_cold, 3.6 GHz, into the 150 um run and the NAND. At slow_cold the NAND's series NMOS follows the slow rising QB about 30 ps later than its PMOS follows the falling one, so each phase falls after the next one rises. The retimer still releases RO of the leaving stage about 50 ps before RO of the next one, and the phases overlap by 9 to 19 ps at the turn-on level (hand run of the `phase_window` deck at slow_cold and `signoff sim signoff/stopnotch.toml phase_window --corner slow_cold`, schematic). At slow_hot the NAND lag is about 9 ps and the gaps are 17 to 21 ps. The slow QB edge also makes the run carry much of the phase delay: 50 % more R and C on the run and the phase line of path 3 moved the gaps beside it by up to 31 ps at slow_hot and 10 ps at fast_hot, against the 5 ps of the earlier buffer.

A wider inverter (6/2 um, then 8/4 um) was tried. Its gate load kept RO from rising fully within the retimer's short window at slow_cold (RO reached 0.77 V, QB fell to 0.41 V) and no phase toggled at slow_cold or slow_hot (`signoff sim ... phase_window --corner slow_cold,slow_hot` for 6/2 um, a hand run at slow_cold for 8/4 um). Not fixed: a second and third inverter would bring the counter to 277 transistors, over its 250, and a stronger retimer would load the retimer clock, which already takes 0.8 mW.
