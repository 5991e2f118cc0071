# Start-up with device mismatch

The ring counter must start with exactly one hot stage after reset and step through the eight phases in order, with every device drawn from its mismatch distribution. This record runs the `startup` testbench (supply ramp, reset release, a return from test mode, clock at 3.6 GHz for fs = 450 MHz, 25 ns) with 16 mismatch samples at slow_hot and at fast_hot, where TSPC state leaks fastest. It is not part of CI. Run it with:

    make startup-mismatch

The target runs `signoff run records/startup_mismatch.toml --only spec` with two simulations at a time, then lists the analysis CPU time of each run. Each sample must show no phase error in either counting window (after reset release and after TEST falls). The reports are in `build/signoff/startup_mismatch/` (`report.json`, one folder per sample under `spec/startup/`).

## Results

`make startup-mismatch RECORD_JOBS=3`, started at 04:54 UTC on 2026-12-22 on the committed circuit with the retimed counter and the faster RUN synchroniser, simulated from the schematic with estimated wire loads, met the row: no sample showed a phase error at either corner. The startup post script now prints the clock-to-phase delay beside the count, so the samples are seen to differ.

| Corner | Phase errors | Clock-to-phase delay over the 16 samples (modulo one period) | CPU per run |
|---|---|---|---|
| slow_hot | 0 in every sample | 11.2 to 18.6 ps | 53 to 65 s |
| fast_hot | 0 in every sample | 196.6 to 201.3 ps | 84 to 107 s |

## Earlier runs

Every run below is `make startup-mismatch` on the circuit in the tree at that time, simulated from the schematic with estimated wire loads. During these runs the counter, the phase drivers and the top held uncommitted changes that were still being edited, so each run describes an intermediate circuit. CPU is the analysis time that ngspice printed in each run's log.

| Run | Corner | Phase errors per sample | Samples with no error | CPU per run |
|---|---|---|---|---|
| 04:20 UTC | slow_hot | 0 in every sample | 16 of 16 | 52 to 57 s |
| 04:20 UTC | fast_hot | 0 in every sample | 16 of 16 | 83 to 94 s |
| 03:09 UTC | slow_hot | 4 (5 samples), 22 (2), 47 (7), 48 (2) | none | 50 to 55 s |
| 03:09 UTC | fast_hot | 0 in every sample | 16 of 16 | 70 to 87 s |

The run started at 04:20 UTC on 2026-12-22 took 19.6 minutes on two cores of a loaded machine and 2289 CPU seconds of analysis. No sample showed a phase error at either corner. `signoff run` still reported the row as an error rather than a pass, because all 16 samples at a corner gave the same count (0), so nothing in the testbench's output showed that mismatch acted. The `startup` post script prints only the count, and it needs an analog figure beside it (for example the phase delay behind the clock) before this row can be judged with samples. The script was changed after that run.

The run started at 03:09 UTC, on an earlier intermediate counter, failed every slow_hot sample. The same netlists also failed at slow_hot with nominal devices (`signoff sim` without mismatch: 47 phase errors, 20 of 21 and 27 of 28 periods counted). In that run the ring started about nine clock periods after reset release, and then two neighbouring phases were high at the middle of every period. That failure was not caused by mismatch. An earlier run at 02:57 UTC sampled only slow_hot, because the row did not yet list both corners, and failed every sample there (4 to 49 errors) on a still earlier counter.
