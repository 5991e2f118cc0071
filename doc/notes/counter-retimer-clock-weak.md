# Retimer clock too weak after the trim

The first cut of the rebuilt counter cut the retimer clock inverters to 4.5 and 9 um (then 9 and 18 um), the retimer to 2/1 um and the CK driver to 30 um, to bring the counter towards its 1.5 mW budget. At slow_cold, 3.6 GHz, RCK then lagged CK by about 100 ps and stayed low for only about 80 ps of each period, so RO of the hot stage rose only part of the way and QB fell to 0.75 V at best. No phase toggled at slow_cold or slow_hot (`signoff sim signoff/stopnotch.toml phase_window --corner tt,slow_cold,slow_hot,fast_hot -j 2 --samples 0`, schematic, and hand runs of the same deck). The inverters are back at 18 and 36 um, the retimer at 3/1.5 um and the CK buffer at 24 and 48 um, as in the counter before the rebuild.

A later trial with the RCKN inverter at 12 um, meant to delay the retimer's opening at the slow corners, again gave no phase edges at slow_cold and slow_hot (same command, those two corners), and was dropped. Its cause was not traced, though a slower RCK shortens the window in which RO must swing, as in the first cut.
