# Counter and driver records

These figures come from the schematic of the counter and eight phase drivers, each driver loaded with two switch gates (sg13_lv_nmos W=120u L=0.13u ng=30, source and drain at the 0.12 V port level) and 50 fF of wire. No row uses them. You can rerun each record with `signoff sim signoff/stopnotch.toml NAME --corner CORNER`.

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

The bench `phase_window` (benches/records/phase_window.sp) runs the clock at 3.2 GHz (fs = 400 MHz) and measures PHASE3 at 0.5 V, the 0.12 V port level plus an assumed switch threshold of 0.38 V. This level was not derived from the kit's model. A negative gap is an overlap.

| Corner | Window | Gap to each neighbour |
|---|---|---|
| tt | 318 ps | -5.4 ps |
| slow_cold | 293 ps | 19.5 ps |
| slow_hot | 279 ps | 33.1 ps |
| fast_hot | 320 ps | -7.9 ps |

The period is 312.5 ps. The phases overlap at tt and fast_hot, and the gap at slow_hot is larger than 20 ps, so the budget of the architecture is not met. The driver's rising edge is faster than its falling one at the typical and fast corners.

## Power (design review R7)

The same bench feeds the counter and the drivers from separate supplies and averages each current over eight clock periods, one turn of the ring.

| Corner | Counter | Drivers |
|---|---|---|
| tt | 1.46 mW | 3.00 mW |
| slow_cold | 1.12 mW | 2.27 mW |
| slow_hot | 1.11 mW | 2.24 mW |
| fast_hot | 1.85 mW | 3.94 mW |

At tt both blocks are within their budgets of 2 mW and 6 mW.
