# Wire resistance of the drawn core

The extraction holds capacitance only, so the layout script prints each path's wire resistance from the drawn widths and lengths, with the typical sheet and via resistances of the kit's `sg13g2_typ.itf`. The table below is that printout (`$PYTHON_EXE layout/notch_core.py`), a hand estimate from the drawn layout, not a simulation. A path runs from RFIN through S1, the plates and S2 to RFOUT.

Each path's four capacitor units sit in one column, two above and two below the spine, and its two switches sit in the spine between them, so the wiring of every path is the same and only the bus length to the port labels differs. The buses are labelled at the middle of the array, where the pads are to be connected.

| Path | RFIN bus | RFOUT bus | Via stacks | Plate straps | Wires | Finger metal | With fingers |
|---|---|---|---|---|---|---|---|
| 0, 7 | 0.049 | 0.049 | 0.224 | 0.069 | 0.392 | 0.221 | 0.613 |
| 1, 6 | 0.035 | 0.035 | 0.224 | 0.069 | 0.364 | 0.221 | 0.585 |
| 2, 5 | 0.021 | 0.021 | 0.224 | 0.069 | 0.336 | 0.221 | 0.557 |
| 3, 4 | 0.007 | 0.007 | 0.224 | 0.069 | 0.307 | 0.221 | 0.528 |

All values are in ohms. The wires meet the budget of 0.5 Ohm per path, equal within 0.1 Ohm (0.307 to 0.392 Ohm, a spread of 0.084 Ohm). The via stacks are the Via1 to TopVia1 arrays on the four switch bars and the TopVia2 arrays at the two port pads. The plate straps are weighted by the share of the current in each piece, with half of it going to each pair of units. The finger metal is the Metal1 of the switches' source and drain strips, counted over a third of the finger and out to the bars. It is listed apart because it belongs to the switch and lies inside the four-wire reading. A Metal2 copy of the strips halved it, but added 150 fF between each port and the plates, so the strips stay on Metal1. The MIM plates themselves and the diffusion contacts are left out.

The phase line of each path runs on TopMetal1 down the gap left of its column, then on Metal3 and Metal4 to the two gate lines. From the PHASE pin to the gate line it measures 2.84 Ohm to S1 and 3.45 Ohm to S2, the same in every path, against 5 Ohm and 1 Ohm of spread. The poly straps inside each switch add about 20 Ohm, distributed along the fingers.

The array is symmetric about the spine, but it is not common-centroid along the spine: path k's units sit in column k, so a capacitance gradient along the spine shows as a spread between paths. Splitting each path over two mirrored columns would put a long plate join, and its resistance, into half of every path.
