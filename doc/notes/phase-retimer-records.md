# Phase retimer, ring recovery and their records

## Design

The ring is unchanged in principle: eight TSPC stages pass one hot bit on the rising edge of CK. The phases no longer come from the ring's Q nodes, whose falling edge passed one gate of a stage and whose rising edge passed two. Each stage has a phase retimer, a clocked inverter that takes QI while CK is low. Both edges of its output leave on the retimer clock, which runs one inverter (RCKN, opening the NMOS side) and two inverters (RCK, opening the PMOS side) behind CK. The falling phase therefore leaves on RCKN and the next rising phase one inverter later on RCK, through the same chain of gates. A three-stage buffer drives QB over the wire to the driver, and the driver is a NAND followed by four inverters, each stage tapered by about three. Every stage of the ring carries the same start load, kill device, pull-down enable and taps, tied off outside stage 0, so all eight hops and all eight phase paths are electrically alike.

The inner ports of the counter are unchanged (CLK, RUN, Q[7:0], QB[7:0]). QB is now the retimed, buffered phase request rather than an inverted Q, and it changes half a period and a few gates after the ring does.

## Ring recovery

Two checks act through stage 0 alone and stay out of the loop from Q7 to D0.

| Check | Sees | Acts on | Effect |
|---|---|---|---|
| Empty ring | EMPTYN, pulled low by any hot Q and lifted by a long PMOS in about 1 ns | DONE and KILL | re-arms the start load, which loads one in the next low phase |
| Extra one | KILL, set by Y0 and TAP0 when a one enters stage 0, cleared by a one at stage 4 | X0, through the kill device | drops a one that reaches stage 0 before any one has passed stage 4 |

The empty check works at any clock rate, and the extra-one check toggles once per ring turn, at fs. A hot stage 0 wins over the clear from stage 4, so two ones four stages apart are also told apart. DONE is cleared by the empty check only while Y0 is high and stage 0 is not hot, so the clear never fights the set.

## Records

All figures come from the schematic (no extraction), with the wire estimates of the floorplan note on CLK, QB and the phase lines, and each driver loaded by its two switches. Each row is one `signoff sim` run.

### Phase window at 3.6 GHz

`signoff sim signoff/stopnotch.toml phase_window --corner C --samples 0`. Gap is at the switch turn-on level (1 % of the full conductance), negative for an overlap. Edges are 20 to 80 % at the switch gate. Every one of the eight neighbour pairs is listed as the range over the eight.

| Corner | Turn-on level | Gap, pairs 0-1 to 7-0 | Spread of the eight | Gap at the 10 % level | Rise | Fall |
|---|---|---|---|---|---|---|
| tt | 0.533 V | 13.9 ps (all eight) | 0.02 ps | 21.1 ps | 21.9 ps | 18.8 ps |
| slow_cold | 0.607 V | 25.9, 24.2, 23.9, 23.9, 24.1, 24.1, 24.0, 23.9 ps | 2.0 ps | 33.2 to 35.2 ps | 28.8 ps | 26.0 ps |
| slow_hot | 0.535 V | 27.6, 26.5, 26.5, 26.5, 26.7, 26.6, 26.6, 26.5 ps | 1.1 ps | 37.5 to 38.6 ps | 30.9 ps | 27.5 ps |
| fast_hot | 0.438 V | -3.9 ps (all eight) | 0.01 ps | 2.1 ps | 18.2 ps | 15.9 ps |

The pair from phase 0 to phase 1 is the widest at the slow corners, by 1 to 2 ps. There QI settles close to the opening of the retimer, so part of the stage's own timing still reaches the phase, and stage 0 differs from the others through DONE on its pull-down enable.

### Wiring sensitivity

`signoff sim signoff/stopnotch.toml phase_window --corner C --at qb_scale=1.5 --at phase_scale=1.5 --samples 0` puts 50 % more R and C on the QB run and the phase line of path 3.

| Corner | Gap 2-3, nominal to scaled | Gap 3-4, nominal to scaled | Largest move |
|---|---|---|---|
| slow_hot | 26.5 to 30.9 ps | 26.5 to 22.0 ps | 4.5 ps |
| fast_hot | -3.9 to -1.6 ps | -3.9 to -6.4 ps | 2.5 ps |

### Power at fs = 400 MHz, tt

`signoff sim signoff/stopnotch.toml phase_window --corner tt --at fclk=3.2e9 --samples 0`, each supply averaged over one ring turn: counter 3.50 mW, drivers 5.89 mW, against budgets of 2 and 6 mW.

### Ring hop

`signoff sim signoff/stopnotch.toml counter_hop --corner C --samples 0` sweeps the clock and counts, from 4 ns on, the periods that hold other than one hot stage in ring order (16 periods), and times the hop from stage 4 to stage 5 at half the supply.

| Corner | Clock | Count errors | Edge to Q4 | Edge to QI4 | Edge to X5 | X5 to the capturing edge |
|---|---|---|---|---|---|---|
| slow_cold | 3.6 GHz | 0 | 115 ps | 153 ps | 231 ps | 47 ps |
| slow_cold | 4.3 GHz | 13 | | | | |
| slow_hot | 3.6 GHz | 0 | 119 ps | 156 ps | 233 ps | 45 ps |
| slow_hot | 4.3 GHz | 15 | | | | |

The ring fails at 4.3 GHz at both slow corners (also at 4.6, 5.0 and 5.5 GHz), so the clock-to-Q plus setup lies between 232 and 278 ps there, above the 220 ps budget, and the 4.3 GHz margin of design review R4 is not met. Edge to X5 at half supply is 231 to 233 ps at 3.6 GHz. The empty cells are measures that found no event because the ring had stopped.

### Ring recovery at 3.6 GHz

`signoff sim signoff/stopnotch.toml ring --corner C --at case=N --samples 0`. The figure counts periods without exactly one hot phase, or out of ring order, from 16 clock cycles after each start. The last column gives the clock cycle after which every period was correct (cases 1 to 3 from the first clock edge, case 4 from RUN).

| Corner | Case 1, no one | Case 2, two ones | Case 3, synchroniser at mid-rail | Case 4, 1 us clock stop | Correct from cycle, cases 1 to 4 |
|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 | 3, 7, 4, 4 |
| slow_cold | 0 | 0 | 0 | 0 | 7, 8, 7, 7 |
| slow_hot | 0 | 0 | 0 | 0 | 6, 8, 7, 7 |
| fast_hot | 0 | 0 | 0 | 0 | 2, 6, 3, 3 |

In case 4 the ring still held its one after the 1 us stop at every corner, so the stop itself was not a fault that the recovery had to correct there.

### Whole filter

`signoff sim signoff/stopnotch.toml notch --corner C --at fs=F --samples 0`, with the notch bench as it stood in the tree, run under a second bench name for the same deck so that two runs could go at once. The runs marked before the load change were made before the start load was widened to three 3 um PMOS, which moved the phase gaps by up to 5 ps at slow_cold and less elsewhere.

| Corner | fs | Rejection | Insertion loss | S11 | Supply power | Design |
|---|---|---|---|---|---|---|
| tt | 400 MHz | 23.4 dB | 1.86 dB | -9.7 dB | 9.38 mW | before the load change |
| slow_cold | 450 MHz | 25.3 dB | 2.55 dB | -9.3 dB | 8.11 mW | before the load change |
| slow_hot | 450 MHz | 25.3 dB | 2.73 dB | -9.1 dB | 8.09 mW | final |
| fast_hot | 450 MHz | 19.6 dB | 1.85 dB | -9.2 dB | 13.75 mW | final |

No run was made at 400 MHz for slow_cold, slow_hot or fast_hot.

### Startup

`signoff sim signoff/stopnotch.toml startup --corner C --at fs=4.5e8 --samples 0`, run the same way, final design.

| Corner | Phase errors after reset | After the return from test mode |
|---|---|---|
| tt | 0 | 0 |
| slow_cold | 0 | 1 |
| slow_hot | 0 | 0 |
| fast_hot | 0 | 0 |
