# Counter and driver floorplan

The counter sits at the middle of the switch spine, and each phase driver is placed with its last two stages between the two switches that it drives (S1k on the RFIN side, S2k on the RFOUT side). Only QB then crosses the distance from the counter to a path, so the long runs carry small signals. The phase lines stay short and all eight are drawn alike.

Until the top is drawn, `spice/stopnotch.spice` carries the wires below as plain R and C estimates, and the records and the ring bench load the counter and drivers with the same values. The sheet resistance and capacitance come from the kit's Magic extraction deck (`ihp-sg13g2-extract.tech`, typical style): Metal2 and Metal3 88 mOhm/sq, TopMetal2 11 mOhm/sq, Metal2 18.2 aF/um² with 34.8 aF/um of fringe per edge, Metal3 12.0 aF/um² with 31.4 aF/um, TopMetal2 3.2 aF/um² with 31.2 aF/um. Neighbouring runs are counted as ground.

| Net | Layer | Length | Width | R | C |
|---|---|---|---|---|---|
| CLK, pad to clock buffer | Metal3 | 200 um | 2 um | 8.8 Ohm | 20 fF |
| QB0 to QB7, counter to driver, each | Metal2 | 150 um | 0.4 um | 33 Ohm | 17.5 fF |
| PHASE0 to PHASE7, driver to both switch gates, each | TopMetal2 | 200 um | 2 um | 1.5 Ohm | 40 fF |

The QB runs are routed to equal length (the nearer paths meander), so every QB sees the same delay. The CK runs inside the counter, from the clock buffer to the eight stages and to the two retimer clock inverters, belong to the counter block and are drawn as a balanced tree within it. They are not in the top, because the top has no access to them.

## Phase line resistance

The layout script's per-path resistance table should list the phase lines as follows. The figures include 0.4 Ohm for the via stacks from TopMetal2 down to the gate straps of the two switches.

| Phase line | Length | Width | Line | Vias | Total |
|---|---|---|---|---|---|
| PHASE0 to PHASE7 | 200 um | 2 um | 1.1 Ohm | 0.4 Ohm | 1.5 Ohm |

This holds each phase line under 5 Ohm, and all eight are equal by construction, well within 1 Ohm of each other.

## Sensitivity

QB is driven by a three-stage buffer after the phase retimer (up to 36/18 um in the first counter, 2/1, 6/3 and 18/9 um in the rebuilt one), so the QB run holds only a few ps of the phase delay. With 50 % more R and C on the QB run and on the phase line of path 3 (`signoff sim signoff/stopnotch.toml phase_window --at qb_scale=1.5 --at phase_scale=1.5`), the gaps on either side of phase 3 moved by the amounts in the phase retimer records, within the 5 ps that the design review allows, and by up to 6.6 ps with the rebuilt counter (design note on the counter's wiring sensitivity).
