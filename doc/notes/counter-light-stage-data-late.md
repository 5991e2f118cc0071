# Lighter ring stages let QI settle after the retimer opened

Without the tie-off devices, stages 1 to 7 carry less load, so the ring devices were first narrowed (precharge PMOS 1.5 um, output NMOS 1 um, QI inverter 2/2 um, input PMOS 2 um). Stage 0 keeps the taps on Y0, and its 1.5 um precharge did not restore Y0 before the next edge at the slow corners. Q0 then fell late, the retimer followed QI0 instead of the clock, and phase 0 stayed on for 420 ps, 143 ps into phase 1 (`signoff sim signoff/stopnotch.toml phase_window --corner slow_cold`, 3.6 GHz, schematic). The same failure was recorded before the rebuild, so the ring devices are back at their earlier widths: 2 um precharge, 1.5 um output NMOS, 3/3 um QI inverter and 3 um input PMOS.

With those widths the rebuilt counter is still partly data-limited at the slow corners. The phases overlap by 9 to 19 ps at slow_cold and leave gaps of 17 to 21 ps at slow_hot, and the eight pairs spread by 9.8 and 4.2 ps against 3 ps (phase_window record in the note on the counter's budget). The counter before the rebuild had 24 to 28 ps of gap and 1 to 2 ps of spread at the same corners. The rebuild changed three things on the hop: the shared evaluation foot, the single QB inverter in place of three, and the wire estimates on CK, RCKN and RCK. Which of them moves the slow-corner pairs was not separated, for lack of time.
