# Crossings of the supply and temperature ranges

The specification's corners pair the slow process with low supply and the fast process with high supply, and move the passives with the transistors. Before the corners count as closed, each block's shortest bench is run once, outside CI, at the crossings that the ranges (1.08 to 1.32 V, -20 to 85 C) allow. `records/crossings.toml` holds those corners, benches and rows, and includes no locked limits file. Run it with:

    make crossings

The target runs `signoff run records/crossings.toml --only spec` with two simulations at a time (`RECORD_JOBS=2`), then lists the analysis CPU time of each run. Only the spec group is run because the lock is judged on the configurations in `signoff/`. The reports are in `build/signoff/crossings/spec/` (`table.md`, `values.csv`, one folder per run).

## Corners

| Corner | Process | Supply | Temperature | res, cap, hbt | Crossing |
|---|---|---|---|---|---|
| slow_cold | ss | 1.08 V | -20 C | wcs | slow and cold, the specification's own corner |
| fast_hot_low | ff | 1.08 V | 85 C | bcs | fast and hot at low supply |
| fast_cold | ff | 1.32 V | -20 C | bcs | fast and cold |
| slow_hot_bcs | ss | 1.08 V | 85 C | bcs | slow transistors against fast passives |
| fast_cold_wcs | ff | 1.32 V | -20 C | wcs | fast transistors against slow passives |

The two passive crossings keep each transistor extreme at the supply and temperature that push it furthest. Slow transistors are taken at 1.08 V and 85 C, where the ring's hop is slowest (design review R4) and the switches have the least overdrive at the hot end. Fast transistors are taken at 1.32 V and -20 C, where the phase edges are fastest and the phases overlap most (design review R6). The passives then go the other way from the specification's corners, which always move them with the transistors.

## Benches and rows

| Block | Bench | Figure | Limit |
|---|---|---|---|
| Ring counter, phase drivers | `startup` (25 ns, clock at 3.6 GHz, fs = 450 MHz) | `startup.phase_errors` | 0 |
| Switch core, test mux, bias | `fourwire` (test mode, CLK stopped) | `fourwire.worst_dev_pct` | at most 15 % |
| Switch core, test mux, bias | `port_capacitance` (AC, test hold) | `port_in`, `port_out` | 0.8 pF, the architecture's budget (stretch row, printed only) |

The `fourwire` runs use nominal devices, without mismatch samples, so they show whether test mode, the mux and the bias work at each crossing. The specification's mismatch row stays at its own corners.

## Results

Three runs were made, each on the circuit in the tree at that time, simulated from the schematic with estimated wire loads (no layout). The table gives the first and the last.

- Run A is `signoff run records/crossings.toml -j 2` (the `crossings` target before `--only spec` was added, with the same spec group), started at 02:36 UTC on 2026-12-22. The `spice/` files were the committed ones (port level 0.1·VDD, 16 pF paths). It took 2 min 11 s on two cores and 256 CPU seconds. Its lock check failed because `signoff/notch_core.limits.toml` had not yet been copied into the project, which the crossings do not bear on.
- Run C is `make crossings`, started at 04:41 UTC on 2026-12-22. The tree held the committed port level of 0.075·VDD and 20 pF paths, and uncommitted changes to the counter, the drivers and the top that were still being edited. It took 4 min 26 s on two cores and 504 CPU seconds of analysis.

| Block | Bench | Corner | Run A | Run C |
|---|---|---|---|---|
| Ring counter, phase drivers | startup | slow_cold | 0 phase errors, pass (31 s) | 0, pass (67 s) |
| Ring counter, phase drivers | startup | fast_hot_low | 0, pass (36 s) | 0, pass (73 s) |
| Ring counter, phase drivers | startup | fast_cold | 0, pass (49 s) | 0, pass (97 s) |
| Ring counter, phase drivers | startup | slow_hot_bcs | 0, pass (29 s) | 0, pass (61 s) |
| Ring counter, phase drivers | startup | fast_cold_wcs | 0, pass (50 s) | 0, pass (105 s) |
| Switch core, test mux, bias | fourwire | slow_cold | 0.30 %, 11.54 Ohm mean, pass (9 s) | 0.07 %, 9.99 Ohm, pass (19 s) |
| Switch core, test mux, bias | fourwire | fast_hot_low | 0.04 %, 9.21 Ohm, pass (11 s) | 0.02 %, 8.60 Ohm, pass (25 s) |
| Switch core, test mux, bias | fourwire | fast_cold | 0.01 %, 5.40 Ohm, pass (11 s) | 0.01 %, 5.14 Ohm, pass (19 s) |
| Switch core, test mux, bias | fourwire | slow_hot_bcs | 0.35 %, 12.41 Ohm, pass (13 s) | 0.14 %, 11.04 Ohm, pass (19 s) |
| Switch core, test mux, bias | fourwire | fast_cold_wcs | 0.02 %, 5.40 Ohm, pass (11 s) | 0.02 %, 5.14 Ohm, pass (20 s) |
| Switch core, test mux, bias | port_capacitance | slow_cold | 0.850 pF RFIN, 0.893 pF RFOUT, over budget | 0.806 pF at both, over budget |
| Switch core, test mux, bias | port_capacitance | fast_hot_low | 0.849, 0.902 pF, over budget | 0.811 pF, over budget |
| Switch core, test mux, bias | port_capacitance | fast_cold | 0.842, 0.907 pF, over budget | 0.810 pF, over budget |
| Switch core, test mux, bias | port_capacitance | slow_hot_bcs | 0.853, 0.899 pF, over budget | 0.812 pF, over budget |
| Switch core, test mux, bias | port_capacitance | fast_cold_wcs | 0.844, 0.904 pF, over budget | 0.809 pF, over budget |

The startup figure is the count of periods without exactly one hot phase in the right order, over both counting windows. The fourwire figure is the worst deviation from the mean of the eight, with the mean resistance beside it. The time in parentheses is the analysis CPU time that ngspice printed in the run's log, and each port_capacitance run took under 1 s.

In runs A and C every block worked at every crossing and both rows were met. The port capacitance is over the architecture's 0.8 pF budget at every crossing in both runs, and moves by less than 2 % across the crossings.

Run B (`make crossings`, started at 04:13 UTC, 4 min 5 s, 469 CPU seconds) caught an earlier intermediate counter. It gave the same fourwire and port_capacitance figures as run C, but the ring counter failed at slow_cold and slow_hot_bcs with 4 phase errors each. After reset release and again after TEST falls, the ring stayed empty for 10 to 11 clock periods before stage 0 turned hot, while the testbench starts counting 8 periods after each start, so 2 periods in each window counted as errors. Once running, it counted in order. The counter was changed again before run C.

## Final run

Run D is `make crossings RECORD_JOBS=3`, started at 04:54 UTC on 2026-12-22 on the committed circuit with the retimed counter and the faster RUN synchroniser (the last change to the counter), simulated from the schematic with estimated wire loads. Every row was met.

| Block | Bench | slow_cold | fast_hot_low | fast_cold | slow_hot_bcs | fast_cold_wcs |
|---|---|---|---|---|---|---|
| Ring counter, phase drivers | startup, phase errors | 0 | 0 | 0 | 0 | 0 |
| Switch core, test mux, bias | fourwire, worst deviation | 0.07 % | 0.02 % | 0.01 % | 0.14 % | 0.02 % |
| Switch core, test mux, bias | port_capacitance, each port | 0.806 pF | 0.811 pF | 0.810 pF | 0.812 pF | 0.809 pF |

The startup runs took 56 to 96 CPU seconds each and the fourwire runs 16 to 21. The port capacitance is that of the schematic, over the 0.8 pF budget by 1 to 2 %, and the drawn core adds about 0.45 pF to it (design note on the extracted port capacitance).

## Not covered

The whole-filter benches (`notch`, `iip3`) were not run at the crossings, so rejection, loss, S11 and IIP3 are shown at the specification's corners only. The `startup` bench counts phases at a 3.6 GHz clock only, because its counting windows are too short for an 800 MHz clock, so the ring's start at the low end of the fs range is not shown at the crossings.
