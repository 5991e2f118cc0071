# Wire resistance of the drawn core

The common-centroid array has replaced the drawing described here (design note on the common-centroid core); this note is kept as the record of the earlier drawing.

The extraction holds capacitance only, so the layout script prints each path's wire resistance from the drawn widths and lengths, with the typical sheet and via resistances of the kit's `sg13g2_typ.itf`. The table below is that printout (`$PYTHON_EXE layout/notch_core.py`), a hand estimate from the drawn layout, not a simulation. A path runs from RFIN through S1, the plates and S2 to RFOUT.

Each path's four capacitor units sit in one column, two above and two below the spine, and its two switches sit in the spine between them, so the wiring of every path is the same apart from the bus length to the port labels. Each bus is one 29 um TopMetal2 strip, labelled at the middle of the array. A narrower bus than equal bus lengths would need is possible because each port pad lands on only as many TopVia2 as bring its bus share up to that of the farthest pad.

| Path | RFIN bus | TopVia2 | RFOUT bus | TopVia2 | Via stacks | Plate straps | Wires | Finger metal | With fingers |
|---|---|---|---|---|---|---|---|---|---|
| 0, 7 | 0.089 | 0.020 | 0.086 | 0.022 | 0.202 | 0.072 | 0.492 | 0.290 | 0.782 |
| 1, 6 | 0.064 | 0.044 | 0.061 | 0.046 | 0.202 | 0.072 | 0.489 | 0.290 | 0.779 |
| 2, 5 | 0.039 | 0.069 | 0.036 | 0.073 | 0.202 | 0.072 | 0.491 | 0.290 | 0.781 |
| 3, 4 | 0.014 | 0.092 | 0.011 | 0.092 | 0.202 | 0.072 | 0.482 | 0.290 | 0.773 |

All values are in ohms, and paths 7 to 4 mirror paths 0 to 3 with the two bus columns exchanged. The wires meet the budget of 0.5 Ohm per path, equal within 0.1 Ohm (0.482 to 0.492 Ohm, a spread of 0.009 Ohm). The via stacks are the Via1 to TopVia1 arrays on the four switch bars. The plate straps are weighted by the share of the current in each piece, with half of it going to each pair of units, and the B strap carries Metal5 only at its two ends. The finger metal is the Metal1 of the switches' source and drain strips, counted over a third of the finger and out to the bars. It is listed apart because it belongs to the switch and lies inside the four-wire reading. The MIM plates themselves and the diffusion contacts are left out.

The phase line of each path runs on TopMetal1 down the gap left of its column, then on Metal3 and Metal4 to the two gate lines. From the PHASE pin to the gate line it measures 2.88 Ohm to S1 and 3.63 Ohm to S2, the same in every path, against 5 Ohm and 1 Ohm of spread. The poly straps inside each switch add about 20 Ohm, distributed along the fingers.
