# Controller testbench

The controller bench (`benches/controller_bench.py`) runs the cocotb tests in `tests/controller/test_controller.py` on `rtl/controller.sv` in Icarus. Every test compares the four outputs and the internal Gray register `index_gray` with the Python model in `tests/controller/controller_model.py` after each input change, and adds its own checks. The bench prints one line per case and then `failures = N`, the number of failed cases. It exits non-zero without a `failures` line when the simulation does not run, the results file is missing or garbled, or the cases differ from the ten it expects.

| Case | What it checks |
|---|---|
| `reset_outputs_known` | no X or Z on any output bit during reset (TEST and STROBE moved inside it) and after release in both modes |
| `step_all_switches` | 32 strobes select switches 0 to 15 twice in order |
| `test_fall_clears_at_every_index` | TEST falling at each index, with STROBE idle low and idle high, clears every select 1 ns later and 100 ns later without a strobe |
| `one_select_per_step` | one select high and at most one index bit changed after each step |
| `run_low_in_test_mode` | RUN never changes in test mode and returns high when TEST falls |
| `hold_and_port_follow_select` | HOLD_N and PORT_SEL decoded from PLATE_SEL alone |
| `test_rise_with_strobe_high` | entry with STROBE high selects switch 0 and takes no step |
| `strobe_ignored_in_normal_mode` | 20 strobes with TEST low change nothing |
| `reset_in_test_mode` | RESET_N low at indexes 0, 1, 7, 8 and 15 clears everything, and strobes in reset do nothing |
| `random_sequence` | 2000 random input changes (seed 7, 1 to 6 ns apart) against the model |

With the RTL as it stands, `signoff sim signoff/stopnotch.toml controller --corner tt` gave `failures = 0` (RTL simulation in Icarus). With `tests/faults/controller_binary_index.patch` applied to a copy of the project, the same command gave `failures = 8`. Only `reset_outputs_known` and `strobe_ignored_in_normal_mode` pass under that fault, because the index stays at 0 in both.

## Running it by hand

`signoff` runs the bench as `python3`, which must be the interpreter that has cocotb. CI puts its own virtual environment first on PATH. On a machine where the default `python3` lacks cocotb, you must put the project's environment first (for example `PATH=/work/venv/bin:$PATH`), or the row is reported as not measured.

## TEST gating cannot be seen in RTL

Each select is gated by `active` and the index is also cleared asynchronously by it. Whenever `active` is low the index is 0, so a select that lost its TEST gate behaves exactly the same in a zero-delay simulation. A trial with switch 15 gated by RESET_N alone gave `failures = 0`. The gate only shortens the path from TEST falling to the selects in gates, which the RTL bench cannot judge, so the planted fault is the binary index instead.
