# Counter and driver records

The figures below come from the schematic of the counter and eight phase drivers, each driver loaded with two switch gates (sg13_lv_nmos W=120u L=0.13u ng=30, source and drain at the 0.12 V port level) and 50 fF of wire. No row uses them. You can rerun each record with `signoff sim signoff/stopnotch.toml NAME --corner CORNER`.

## Ring hop (design review R4)

The bench `counter_hop` (benches/records/counter_hop.sp) starts the ring and follows the one from stage 4 into stage 5. It reports the time from the clock edge that makes stage 4 hot to the moment X5 crosses half the supply, and the slack from there to the clock edge that captures it. The latch's remaining setup beyond X at half supply is not included, so the full clock-to-Q plus setup is somewhat longer than the figure below. At 4.3 GHz, stage 5 turned hot on the next edge at both corners.

| Corner | Clock | Edge to X5 at half supply | Slack to the capturing edge |
|---|---|---|---|
| slow_cold | 3.6 GHz | 197 ps | 81 ps |
| slow_cold | 4.3 GHz | 180 ps | 52 ps |
| slow_hot | 3.6 GHz | 196 ps | 82 ps |
| slow_hot | 4.3 GHz | 181 ps | 52 ps |

The figure is shorter at 4.3 GHz because X can only rise while CK is low.

## Conduction window and overlap (design review R6)

The bench `phase_window` (benches/records/phase_window.sp) runs the clock at 3.2 GHz (fs = 400 MHz, period 312.5 ps). It first sweeps the gate of one switch (W=120u L=0.13u ng=30, source at 0.12 V and drain 1 mV above) at the corner, and takes the turn-on level where the switch reaches 1% of its conductance at full gate drive, about 100 times its on resistance. At that conductance two switches that touch for a few picoseconds share a negligible charge, so the level marks where an overlap starts to cost notch depth. A level of ten times the off conductance was rejected because it lies near 0.1 V, deep in the subthreshold region. The bench also reports the level at 10% of the full conductance, near the classic threshold, for the model.

| Corner | On resistance | Turn-on level (1%) | Level at 10% |
|---|---|---|---|
| tt | 6.37 Ohm | 0.533 V | 0.669 V |
| slow_cold | 8.62 Ohm | 0.607 V | 0.715 V |
| slow_hot | 9.55 Ohm | 0.535 V | 0.663 V |
| fast_hot | 6.00 Ohm | 0.438 V | 0.594 V |

The bench then measures every phase's window and its gap to the next phase at the turn-on level, once the ring runs steadily. A negative gap is an overlap. The table gives the largest gap of the eight, which phases 1 to 6 share to within 0.1 ps, and the edge times of PHASE3 between 20 and 80% of the supply.

| Corner | Window | Gap at turn-on level | Gap at 10% level | Rise | Fall |
|---|---|---|---|---|---|
| tt | 315 ps | -2.5 ps | 10.9 ps | 40.7 ps | 35.4 ps |
| slow_cold | 278 ps | 34.4 ps | 52.3 ps | 54.9 ps | 49.1 ps |
| slow_hot | 274 ps | 38.2 ps | 59.1 ps | 58.9 ps | 51.8 ps |
| fast_hot | 325 ps | -12.2 ps | -1.1 ps | 33.6 ps | 29.9 ps |

These figures come from the schematic, one `signoff sim` run per corner. The phases overlap at tt and fast_hot, and the gaps at both slow corners exceed 20 ps, so design review R6 is not met. The note on phase edge skew explains why resizing the driver did not close it.

These records were taken before the counter's start load was rebuilt and its QB inverters were skewed towards a wider phase, which the note on phase edge skew describes with hand-run figures at 3.6 GHz. The `phase_window` and `counter_hop` records were not run again after those changes.

## Power (design review R7)

The same bench feeds the counter and the drivers from separate supplies and averages each current over eight clock periods, one turn of the ring.

| Corner | Counter | Drivers |
|---|---|---|
| tt | 1.46 mW | 3.00 mW |
| slow_cold | 1.12 mW | 2.27 mW |
| slow_hot | 1.11 mW | 2.24 mW |
| fast_hot | 1.85 mW | 3.94 mW |

At tt both blocks are within their budgets of 2 mW and 6 mW.

## IIP3 slope (design review R1)

`signoff sim` iip3 at fs = 400 MHz on the schematic, with each tone at -10 dBm (clean-clone CI run) and at -16 dBm (`--at tone_dbm=-16`), both before the last change of the counter's start load:

| Corner | IIP3 at -10 dBm | IIP3 at -16 dBm |
|---|---|---|
| slow_cold | 8.49 dBm | 8.69 dBm |
| slow_hot | 9.14 dBm | 9.16 dBm |

The intercept moves by at most 0.2 dB over 6 dB of tone level, so the product follows the 3:1 slope and the -10 dBm tones of the `iip3` bench are in the weakly nonlinear range. After the change, slow_cold at -10 dBm gave 8.51 dBm (`signoff sim` iip3). The margin to the specification's +8 dBm at slow_cold is only 0.5 dB, against a target of +11 dBm at the worst corner.

The clocked retimer on every ring stage has since replaced this scheme, so the figures above describe the first cut only (design note on the phase retimer records).
