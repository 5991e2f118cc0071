# Phase gap wider than 20 ps at the slow corners

With the retimer's RO falling fully in one RCKN window, each phase falls as RO of its stage falls on RCKN and the next one rises as RO of the next stage rises on RCK, one inverter later. That inverter delay sets the gap. `signoff sim signoff/stopnotch.toml phase_window --corner tt,slow_cold,slow_hot,fast_hot -j 2 --samples 0` (schematic, 3.6 GHz) gave 44 to 46 ps of gap at slow_cold and slow_hot, against the 20 ps aim. The same run gave 25 ps at tt and 8.5 to 8.8 ps at fast_hot, with no overlap at any corner and every spread at most 1.4 ps.

A narrower retimer NMOS pair shortens the gap only by leaving RO partly discharged. At 1.5 um the slow_cold gap was 9 to 12 ps, but the pairs spread by 3.2 ps and the phase falls on a floating node (note on the floating RO). At 1.75 um it was 39 to 41 ps. Neither was kept. Skewing the phase driver towards a late rising edge, or a faster RCKN to RCK inverter, was not tried.
