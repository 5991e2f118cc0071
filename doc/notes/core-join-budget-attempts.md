# Join resistance, port capacitance and plate spread of the common-centroid core

The joins of the common-centroid array pull three budgets against each other. Wider join tracks lower the path resistance but add plate capacitance, a narrower port bus lowers the port capacitance but adds resistance, and the dummy track length that evens out the plates adds to the ports. The budgets are at most 1.0 Ohm a path with the joins, equal within 0.2 Ohm, plate capacitance equal within 10% between paths, and at most 1.3 pF at each port. Each row below is one drawing, with the resistance from the layout script (`$PYTHON_EXE layout/notch_core.py`), the plates from Magic's extraction (`make -B layout extracted`) and the ports from `signoff sim signoff/stopnotch.toml port_capacitance --corner tt` on that extraction.

| Drawing | Worst path | Port RFIN / RFOUT | A plates, B plates |
|---|---|---|---|
| 8 um lanes, one TopVia2 row on the narrow tracks, 29 um bus | 1.30 Ohm | not run | not run |
| Via pads along the tracks, tracks in strands under 5 um | 0.979 Ohm | 1.328 / 1.327 pF | 262 to 342 fF, 258 to 336 fF |
| One wide track a plate | 0.985 Ohm | 1.326 / 1.322 pF | not read |
| Bus narrowed to 21 um | 1.054 Ohm | 1.290 / 1.284 pF | not read |
| Four equal 12.9 um lanes, 23 um bus | 0.995 Ohm | 1.304 / 1.297 pF | not read |
| 23 um bus moved clear of the plate straps (25 to 48 um) | 0.992 Ohm | 1.301 / 1.300 pF | not read |
| 22 um bus, three TopVia1 rows at the lower taps, port pad vias rounded up | 0.975 Ohm (1.004 before the vias) | 1.296 / 1.296 pF | not read |
| 21 um bus (26.5 to 47.5 um) | 0.987 Ohm | 1.292 / 1.291 pF | 261 to 327 fF (25%), 257 to 314 fF (22%) |
| Every track run over the whole array | 0.987 Ohm | 1.308 / 1.311 pF | 6.0%, 9.6% |
| Same, with 5 um between the tracks of different paths | 0.993 Ohm | 1.310 / 1.313 pF | 9.4%, 9.6% |
| Shorter tracks run on over columns 1 to 6 only (adopted) | 0.987 Ohm | 1.292 / 1.291 pF | 4.4%, 6.6% |

The first drawing failed on the TopVia2 at the tap of each narrow track, which held four vias (0.275 Ohm of each path), and on 8 um lanes through the band. The lower taps now carry a via pad along the track as far as the neighbouring lanes allow, and each track's width is chosen with its taps counted in. With the joins, RFIN rose from 1.23 to 1.33 pF and RFOUT from 1.29 to 1.33 pF, because the lower pairs stand the other way round and put half the bottom-plate capacitance on A, and because the path 0 tracks are 430 to 490 um long. Narrowing the bus from 29 to 21 um and moving it off the plate straps took back 35 fF a port within the resistance budget. Running every track over the whole array evened out the plates but coupled the dummy lengths to the lanes of paths 0 and 7, which the port record holds. The adopted drawing therefore runs the shorter tracks on over columns 1 to 6 only, and meets all three budgets with 8 fF of port margin and 0.013 Ohm of resistance margin.
