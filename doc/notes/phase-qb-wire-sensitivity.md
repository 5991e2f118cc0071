# QB run moved its phase by tens of ps

With the retimer inside the counter, QB leaves the retimer through a 4/2 um inverter and crosses the floorplan's QB run to the driver. With 50 % more R and C on the run of path 3 (300 um of Metal2 then), phase 3's window shrank by 73 ps at slow_hot and its gaps moved by 16 ps at fast_hot (`signoff sim signoff/stopnotch.toml phase_window --at qb_scale=1.5`), against the 5 ps that the design review allows. The run carried most of the QB delay because the inverter was weak against its 35 fF. The counter now sits at the middle of the spine, which halves the run to 150 um, and QB is driven by three tapered inverters up to 36/18 um. The same test then moved the gaps next to path 3 by at most 4.5 ps at slow_hot and 2.5 ps at fast_hot (`--at qb_scale=1.5 --at phase_scale=1.5`).
