# Common-centroid core

The notch core is drawn by `layout/notch_core.py` as a common-centroid array of 32 capacitor units in eight columns. Path k has its upper pair of units in column k, above the spine, and its lower pair in column 7 - k, below a band of join tracks. The four units of every path are therefore point-symmetric about the centre of the array, and a linear gradient in either direction shifts every path's capacitance by the same amount. Both switches of path k and their test mux tiles stay whole in column k on the spine (S1 above it, S2 below), so each phase line runs down its own column to both gates exactly as in the earlier one-column drawing. The earlier trial that split each switch in two (the note on the capacitor array not being common-centroid) is not repeated.

## Plates and joins

The upper pair connects to both switches of its own column. The A strap (TopMetal1) joins S1's plate bar to the upper pair's top plates, and the B strap (TopMetal1, with Metal5 at its upper end) runs from the upper pair's bottom plates across the spine to S2's plate bar. Both straps continue into the join band between S2 and the lower units. The lower pair stands the other way round in `spice/switch_core.spice` (top plate to B), so its Metal5 plate belongs to A, and A and B each carry half of the bottom-plate capacitance. Each plate of path k has one TopMetal2 track in the band, from its strap in column k to the matching tap of its lower pair in column 7 - k. Each column holds four TopMetal1 lanes in the band, one for each strap from above and one for each plate of the lower pair from below, and each tap lands on its track through a TopVia2 pad as wide as the neighbouring lanes allow.

The tracks run from one column (paths 3 and 4) to seven (paths 0 and 7). Each is as wide as brings its path's joins to 0.30 Ohm, from 2.4 um for paths 3 and 4 to 9.9 um for path 7, and the tracks of 5 um or more keep the 5 um space of TM2.bR. The shorter tracks run on past their taps over columns 1 to 6, which evens out the plates without coupling to the lanes of paths 0 and 7. The band is 154.6 um high and the core measures 614.4 x 501.7 um (0.308 mm2, against 0.212 mm2 for the one-column drawing). The script reads its via sizes, spaces, enclosures, metal spaces and the grid by name from the kit's rule files, and places the kit's `via_stack` cell in the pads that reach TopMetal1.

## Wire resistance

The table is the layout script's printout (`$PYTHON_EXE layout/notch_core.py`), a hand estimate from the drawn widths and lengths with the typical sheet and via resistances of the kit's `sg13g2_typ.itf`. Half of each path's current flows through the upper pair and half through the lower pair and both of its joins, and each piece is weighted by the square of its share. The straps hold the A and B straps, the lanes in the band and the lower pair's landings, and the joins hold the tracks with their four TopVia2 taps.

| Path | RFIN bus | TopVia2 | RFOUT bus | TopVia2 | Via stacks | Straps | Joins | Wires | Finger metal | With fingers |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.123 | 0.020 | 0.119 | 0.023 | 0.204 | 0.198 | 0.299 | 0.986 | 0.290 | 1.276 |
| 1 | 0.088 | 0.052 | 0.085 | 0.061 | 0.204 | 0.198 | 0.298 | 0.987 | 0.290 | 1.277 |
| 2 | 0.054 | 0.079 | 0.050 | 0.092 | 0.204 | 0.198 | 0.296 | 0.972 | 0.290 | 1.262 |
| 3 | 0.019 | 0.122 | 0.015 | 0.122 | 0.204 | 0.198 | 0.298 | 0.979 | 0.290 | 1.269 |
| 4 | 0.015 | 0.122 | 0.019 | 0.122 | 0.204 | 0.198 | 0.298 | 0.979 | 0.290 | 1.269 |
| 5 | 0.050 | 0.092 | 0.054 | 0.079 | 0.204 | 0.198 | 0.296 | 0.972 | 0.290 | 1.262 |
| 6 | 0.085 | 0.061 | 0.088 | 0.052 | 0.204 | 0.198 | 0.298 | 0.987 | 0.290 | 1.277 |
| 7 | 0.119 | 0.023 | 0.123 | 0.020 | 0.204 | 0.198 | 0.290 | 0.977 | 0.290 | 1.267 |

All values are in ohms. The wires meet the budget of at most 1.0 Ohm a path with the joins, equal within 0.2 Ohm (0.972 to 0.987 Ohm, a spread of 0.015 Ohm). The finger metal lies inside the four-wire reading and is listed apart, as before. Each port bus is now one 21 um TopMetal2 strip from 26.5 to 47.5 um off the spine, clear of the plate straps above the switches. Each phase line measures 2.84 Ohm to S1 and 3.59 Ohm to S2, the same in every path and no longer than in the one-column drawing.

## Plate and port capacitance

With `--extracted`, the script prints the total capacitance of every plate net in the merged extracted view, couplings to every other net included (also the 52 to 60 fF between A and B of the same path, which lies across the path capacitor). These are Magic's figures for the extracted layout (`make -B layout extracted`, then `$PYTHON_EXE layout/notch_core.py --extracted build/layout/notch_core_extracted.spice`).

| Path | A plate (fF) | B plate (fF) |
|---|---|---|
| 0 | 327.1 | 314.1 |
| 1 | 319.0 | 313.8 |
| 2 | 316.8 | 320.1 |
| 3 | 315.4 | 311.1 |
| 4 | 314.5 | 300.4 |
| 5 | 323.4 | 320.2 |
| 6 | 316.6 | 313.9 |
| 7 | 313.3 | 310.4 |

The A plates lie within 4.4% and the B plates within 6.6%, inside the 10% budget. They are about twice the one-column drawing's 158 and 247 fF, which adds to the plates' share of the port capacitance. The `port_capacitance` record on the same view reads 1.292 pF at RFIN and 1.291 pF at RFOUT at 510 MHz, within the 1.3 pF budget (`signoff sim signoff/stopnotch.toml port_capacitance --corner tt`). The record holds path 0, whose joins are the longest. The attempts that led to these figures are in the note on the join budgets.

## Sign-off and whole-filter runs

`signoff run signoff/notch_core.toml -j 2` ended in SIGNOFF PASS after `make -B layout extracted`: DRC clean, LVS matched, the planted narrow switch caught by LVS, and `core_switch_match` on the extracted core at 1.44% (tt), 0.90% (slow_cold), 1.49% (slow_hot) and 2.57% (fast_hot) worst deviation over 8 mismatch samples, against 15%.

The whole filter was run once at each of two corners on the extracted common-centroid core, with the counter and phase drivers still as schematics. The earlier figures are those of the one-column drawing.

| Run | Rejection | Insertion loss | S11 | Power |
|---|---|---|---|---|
| tt, fs = 400 MHz, common-centroid core | 24.22 dB | 1.92 dB | -9.65 dB | 9.56 mW |
| tt, fs = 400 MHz, one-column core | 23.3 dB | 1.85 dB | -9.7 dB | 9.38 mW |
| fast_hot, fs = 450 MHz, common-centroid core | 21.54 dB | 1.84 dB | -9.12 dB | 13.91 mW |
| fast_hot, fs = 450 MHz, one-column core | 19.58 dB | not recorded here | -9.22 dB | not recorded here |

The commands were `signoff sim signoff/stopnotch.toml notch --corner tt --at fs=4e8 --samples 0` and `signoff sim signoff/stopnotch.toml notch --corner fast_hot --at fs=4.5e8 --samples 0`. The rejection rose by about 1 and 2 dB, while the loss rose by 0.07 dB (about 0.04 dB for the 0.5 Ohm that the joins add to each path) and the power by 0.18 mW. The two runs took 23 and 29 CPU minutes of analysis while the machine carried other work, against 6.5 to 10 minutes in the last clean-clone run. The cause was not separated from the machine's load, because no run of the one-column core was made alongside. No other bench of `signoff/stopnotch.toml` and no other corner was run on this core.
