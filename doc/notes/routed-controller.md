# Routed controller in the test-mode testbenches

The controller is synthesised, placed and routed by the kit's stock flow (`make flow`, which runs `flow/run.sh build/flow`). The flow's `6_final.cdl` is turned into `build/flow/controller_routed.spice` by `flow/routed_netlist.py`, which renames the bus ports, puts them in the order of `controller_rtl`, and appends the kit's transistor-level SPICE of the standard cells that the netlist uses, with their junction areas. The netlist holds no wire capacitance, because the SPEF serves only the timing.

`spice/stopnotch.spice` holds three subcircuits. `stopnotch_filter` is everything but the controller, `stopnotch` adds `controller_rtl` for the normal-mode testbenches, and `stopnotch_routed` adds the routed controller on the filter's own VDD and VSS. A deck that instantiates `stopnotch_routed` must also include `spice/controller_routed.spice`, which includes the file under build/. If you have not run `make flow`, such a deck stops on the missing include. The filter's inner nodes now sit one level down, for example `v(xdut.xfilter.phase0)`.

## Flow

The STROBE period is 5 ns, with 20 % of it for the input and output delays, a 5 % derate and a 0.4 ns budget from RESET_N and TEST to RUN (see the note on RUN latency). The table comes from `signoff sim signoff/stopnotch.toml controller_flow --corner tt`, which runs the whole flow (83 cells, 0 detailed-route violations) and times the routed design with its SPEF.

| Check | slow (ns) | fast (ns) |
|---|---|---|
| Setup | 0.020 | 0.246 |
| Hold | 0.669 | 0.267 |
| Recovery | 3.245 | 3.716 |
| Removal | 1.611 | 1.226 |

The least setup slack is on the RUN budget. The run under signoff and `make flow` gave identical databases at every step and the same netlist.

## Startup testbench

The startup testbench runs `stopnotch_routed`. It steps the controller three times at 5 ns, leaves test mode 2 ns after the last strobe, and counts phase errors after the reset release and after TEST falls. The transient is 33.5 ns, against 25 ns with the 1 ns strobes used with the RTL. Each corner was run with `signoff sim signoff/stopnotch.toml startup --corner C --at fs=4.5e8 -j 1 --samples 0` (extracted core, schematics elsewhere).

| Corner | phase_errors | RESET_N to RUN (ps) | TEST fall to RUN (ps) | CPU (s) |
|---|---|---|---|---|
| tt | 0 | 164 | 127 | 128 |
| slow_cold | 0 | 253 | 206 | 119 |
| slow_hot | 0 | 253 | 204 | 117 |
| fast_hot | 0 | 119 | 89 | 122 |

The RTL version of the same testbench took 1.2 to 2.0 CPU minutes, and the routed one takes 2.0 to 2.1. In test mode HOLD_N3 sat at 0 V and the other HOLD_N at VDD, PLATE_SEL2 and PLATE_SEL3 followed the Gray steps, and after TEST fell every select returned to 0 V and RUN to VDD, at all four corners. PLATE_SEL3 reached 94 % of VDD by the time TEST fell at the slow corners, and 98 % or more at tt and fast_hot.

## Four-wire record

CI keeps the RTL in the `fourwire` testbench. `make fourwire-routed` runs `benches/records/fourwire_routed.sp` through `records/fourwire_routed.toml`, which includes the locked limits, so the `switch_match` row judges it. `signoff sim` accepts no single mismatch sample, so the record runs nominal devices (`--samples 0`). The deck differs from the CI deck in its top and in its integration method (see the note on the four-wire timestep).

| Corner | worst_dev_pct | Mean resistance (Ohm) | CPU (s) |
|---|---|---|---|
| tt | 0.019 | 6.764 | 110 |
| slow_cold | 0.043 | 9.992 | 112 |
| slow_hot | 0.118 | 11.049 | 84 |
| fast_hot | 0.005 | 6.246 | 112 |

The same deck with the RTL top gave 0.020 % and 6.764 Ohm at tt in 19 CPU seconds (`signoff sim signoff/stopnotch.toml fourwire --corner tt --samples 0`). The routed controller therefore costs about 1.5 CPU minutes a run, which is why CI keeps the RTL there.
