# Counter power over its budget

The phase retimer adds clocked devices and two clock inverters (18 and 36 um) that switch at 8 fs, and the QB buffers (up to 36/18 um) that the wiring sensitivity needs switch at fs on every path. At tt, fs = 400 MHz, the counter draws 3.50 mW against its 2 mW budget, and the drivers 5.89 mW against 6 mW (`signoff sim signoff/stopnotch.toml phase_window --corner tt --at fclk=3.2e9`, schematic). The first cut drew 1.46 and 3.00 mW. Not fixed: the QB buffers and the retimer clock could be trimmed once the sensitivity and the slow-corner gap have margin, and the phase-line and QB estimates are replaced by drawn wiring.
