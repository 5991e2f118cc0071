# Rebuilt ring counter and its budget

The rebuilt counter keeps the ports and the principle of the counter before it: eight TSPC stages pass one hot bit on the rising edge of CK, and a clocked inverter on every stage retimes its phase on RCKN and RCK, one and two inverters behind CK. Three changes remove most of the devices.

- Only stage 0 carries the start load, the kill device, the enable of its input pull-down and the taps on Y0. The other seven stages had copies tied off, so that every hop saw the same load. The phase edges leave on the retimer clock, so a stage's own load moves them only while QI settles before the retimer opens, which the hop record below shows with 80 to 130 ps of margin at 3.6 GHz.
- The eight precharged stages share one evaluation foot (4 um), because only the stage that is about to turn hot has X high.
- The QB taper is 2/1, 6/3 and 18/9 um in place of 4/2, 12/6 and 36/18 um, and the clear acts on X and RO only. Y and Q need no clear of their own, as the synchroniser holds CLR for at least one clock period after RUN rises. CLR also gates the start load, in place of a separate SYNC2B.

Every subcircuit is at top level in `spice/counter.spice`.

## Instances

| Part | Transistors |
|---|---|
| Eight ring stages, 23 each | 184 |
| Two synchroniser flops, 20 each | 40 |
| Clock buffer, retimer clock and synchroniser clock | 10 |
| Run input, clear, start load, enable, kill, shared foot, taps | 17 |
| DONE latch, empty detector, extra-one check | 26 |
| Total | 277 |

The budget is 250. A first cut with one 4/2 um QB inverter held 245 transistors but let the phases overlap at slow_cold (notes on the floating RO and on the counter's instance count).

## Clock wire estimates

The clock nets carry R and C estimates from a floorplan with the eight stages in a row of 10 um pitch along the spine, the clock buffer and the retimer clock inverters at the middle of the row, and the synchroniser and checks 20 um beyond stage 0. Every clock runs on Metal2 0.4 um wide with a 6 um spur into each stage. The sheet values are those of the typical style of the kit's Magic extraction deck: 88 mOhm/sq, 18.2 aF/um² of area, 34.8 aF/um of fringe on each edge and 41 aF/um to one neighbour at minimum spacing, 118 aF/um in all.

| Net | Length | R | C |
|---|---|---|---|
| CK | 148 um | 13 Ohm | 17.8 fF |
| RCKN | 128 um | 9 Ohm | 15.4 fF |
| RCK | 128 um | 9 Ohm | 15.4 fF |
| CKS | 20 um | 4.4 Ohm | 2.4 fF |

## Power

`signoff sim signoff/stopnotch.toml phase_window --corner tt --at fclk=3.2e9 --samples 0` (fs = 400 MHz, schematic with the wire estimates above and those of the top on QB and the phase lines) gave 2.83 mW for the counter and 5.88 mW for the drivers with one QB inverter a stage. The counter drew 3.60 mW in the same run before the rebuild, without any clock wire. A hand run of the same deck with the counter's clock stages, QB inverters and ring devices on supplies of their own splits the 2.83 mW as follows.

| Part | Power |
|---|---|
| CK driver and the CK net | 0.88 mW |
| Retimer clock inverters (RCKN and RCK nets) | 0.80 mW |
| Clock input stage and the CK driver's gates | 0.46 mW |
| Synchroniser clock inverter | 0.08 mW |
| QB inverters | 0.16 mW |
| Ring devices, QI inverters and retimers | 0.43 mW |
| Synchroniser, checks and the rest | 0.03 mW |

The split above is for the single QB inverter. The same run with the QB taper and the 2 um retimer NMOS pair gives 3.23 mW for the counter and 5.89 mW for the drivers, so the taper costs about 0.4 mW. The counter misses its 1.5 mW budget by 1.7 mW, and 2.2 mW of it is clock. The note on the rebuilt counter's power lists the attempts.

## Phase pairs at 3.6 GHz

`signoff sim signoff/stopnotch.toml phase_window --corner tt,slow_cold,slow_hot,fast_hot -j 2 --samples 0`, gap at the switch turn-on level, negative for an overlap, with the QB taper and the 2 um retimer NMOS pair.

| Corner | Gaps of the eight pairs | Spread | Counter | Drivers |
|---|---|---|---|---|
| tt | 24.7 to 25.1 ps | 0.4 ps | 3.62 mW | 6.63 mW |
| slow_cold | 44.2 to 45.6 ps | 1.4 ps | 2.70 mW | 5.12 mW |
| slow_hot | 44.8 to 45.9 ps | 1.0 ps | 2.67 mW | 5.07 mW |
| fast_hot | 8.5 to 8.8 ps | 0.3 ps | 4.64 mW | 8.61 mW |

No pair overlaps at any corner. The slow-corner gaps exceed the 20 ps aim (note on the slow-corner phase gap). With the single 4/2 um QB inverter the same run gave overlaps of 9.3 to 19.2 ps at slow_cold (note on the floating RO).

With 50 % more R and C on the QB run and the phase line of path 3 (`--at qb_scale=1.5 --at phase_scale=1.5`, same corners), the gaps next to path 3 moved by 4.4 ps at tt, 6.5 ps at slow_cold, 6.6 ps at slow_hot and 3.5 ps at fast_hot, and no other gap moved. The 5 ps allowance is missed by 1.6 ps at the slow corners (note on the wiring sensitivity). With the single QB inverter the move was up to 31 ps.

## Ring hop

`signoff sim signoff/stopnotch.toml counter_hop --corner tt,slow_cold,slow_hot,fast_hot -j 2 --samples 0`, hop from stage 4 to stage 5 at 3.6 GHz, on the counter with the QB taper.

| Corner | Count errors | Edge to Q4 | Edge to QI4 | Edge to X5 | X5 to the capturing edge |
|---|---|---|---|---|---|
| tt | 0 | 59 ps | 83 ps | 176 ps | 102 ps |
| slow_cold | 0 | 79 ps | 117 ps | 200 ps | 78 ps |
| slow_hot | 0 | 79 ps | 118 ps | 199 ps | 79 ps |
| fast_hot | 0 | 44 ps | 62 ps | 163 ps | 115 ps |

The hop is unchanged by the taper, which hangs on RO behind the retimer. The ring still fails to count at 4.3 GHz and above at both slow corners (12 to 16 errors in 16 periods), and counts up to 5.5 GHz at tt and fast_hot.

## Ring recovery and start-up

`signoff sim signoff/stopnotch.toml ring --corner tt,slow_cold,slow_hot,fast_hot --at case=1,2,3,4 -j 2 --samples 0` counted no phase error in any of the 16 runs. `signoff sim signoff/stopnotch.toml startup --corner tt,slow_cold,slow_hot,fast_hot --at fs=4.5e8 -j 2 --samples 0`, with the routed controller, counted no phase error after reset and no test-mode error at any corner. The clock-to-phase delay was 61.6 ps at tt, 23.2 ps at slow_cold, 14.1 ps at slow_hot and 203.8 ps at fast_hot (modulo one period). Both runs are on the counter with the QB taper.

## Whole filter

`signoff sim signoff/stopnotch.toml notch --corner tt --at fs=4e8 --samples 0`, with the extracted core and the counter and drivers from their schematics, gave 8.77 mW of supply power against the 8 mW target (the CI run before the rebuild read 9.55 mW), 24.1 dB of rejection, 1.96 dB of insertion loss and -9.71 dB of S11. That run used the counter with one QB inverter a stage. No other corner or fs was run on the whole filter, and the whole filter was not run again with the QB taper, which adds about 0.4 mW.
