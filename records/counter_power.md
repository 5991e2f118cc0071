# Counter and driver power

Each figure is one `signoff sim signoff/stopnotch.toml phase_window` run on the schematic, with the wire estimates of the top on QB and the phase lines and those of the counter on its clock nets. The bench feeds the counter and the eight drivers from separate supplies and averages each current over one ring turn. Every driver is loaded with its phase line and two switch gates. The counter has the 2/1, 6/3 and 18/9 um QB taper and the 2 um retimer NMOS pair (277 transistors).

| Corner | Clock | fs | Counter | Drivers | Run |
|---|---|---|---|---|---|
| tt | 3.2 GHz | 400 MHz | 3.23 mW | 5.89 mW | `--corner tt --at fclk=3.2e9 --samples 0` |
| tt | 3.6 GHz | 450 MHz | 3.62 mW | 6.63 mW | `--corner tt,slow_cold,slow_hot,fast_hot -j 2 --samples 0` |
| slow_cold | 3.6 GHz | 450 MHz | 2.70 mW | 5.12 mW | same run |
| slow_hot | 3.6 GHz | 450 MHz | 2.67 mW | 5.07 mW | same run |
| fast_hot | 3.6 GHz | 450 MHz | 4.64 mW | 8.61 mW | same run |

The budgets at tt and 400 MHz are 1.5 mW for the counter and 6 mW for the drivers. The counter is over its budget (design note on the rebuilt counter's power).
