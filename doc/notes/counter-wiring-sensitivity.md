# Phase pairs still move with the QB run at the slow corners

The design review allows 5 ps of move in a phase gap for 50 % more R and C on one QB run and its phase line. With the 18/9 um last QB stage, `signoff sim signoff/stopnotch.toml phase_window --corner tt,slow_cold,slow_hot,fast_hot --at qb_scale=1.5 --at phase_scale=1.5 -j 2 --samples 0` (schematic, 3.6 GHz) moved the two gaps beside path 3 by 6.5 ps at slow_cold and 6.6 ps at slow_hot, against 4.4 ps at tt and 3.5 ps at fast_hot. The single 4/2 um inverter moved them by up to 31 ps.

The QB run's extra 8.75 fF and the phase line's extra 20 fF share the move, and the last QB stage was halved from the 36/18 um of the earlier counter to keep the counter's power down. A wider last stage (27/13.5 um or the earlier 36/18 um) should bring the slow corners under 5 ps but was not run, for lack of time.
