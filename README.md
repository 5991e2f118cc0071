# stopnotch

stopnotch is a clock-tunable eight-path passive notch filter for the 50 Ω RF input of a wearable medical radio, on IHP SG13G2. It places a notch of at least 15 dB on a blocker at fs, set by an external clock at 8·fs anywhere from 100 to 450 MHz, while the receiver listens nearby (a 433 MHz transmitter against the 402 to 405 MHz implant band). Each of the eight paths is a switch, a 20 pF MIM capacitor and a second switch in series between RFIN and RFOUT. A one-hot TSPC ring counter and eight tapered phase drivers close one path per clock period, so around fs the paths act as a parallel RLC tank in series with the signal. Each phase is retimed from the clock before its driver, so the falling edge of one phase and the rising edge of the next leave on the same clock edge through the same gates. A test mode stops the clock and measures every switch four-wire through a transmission-gate mux.

```
            CLK (8·fs)
                │
        ┌───────▼────────┐ QB0..QB7 ┌──────────────────┐ PHASE0..PHASE7
 RUN ──►│ ring counter   ├─────────►│ 8 phase drivers  ├───────────────┐
        │ TSPC, one-hot  │ retimed  │ NAND2 + tapered  │               │
        │                │   HOLD_N►│ inverters        │               │
        └────────────────┘          └──────────────────┘               │
 RFIN ─┬──────────────────────────────────────────────────────┐        │
       │  path k: S1k ── Ak ══ Ck ══ Bk ── S2k   (k = 0..7)    │◄───────┘
 RFOUT ┴──────────────────────────────────────────────────────┘
        bias: rppd divider → VB = 0.075·VDD → 6 kΩ feeds to RFIN and RFOUT
        test mux: transmission gates from Ak, Bk, RFIN, RFOUT to FORCE_P, SENSE_P, FORCE_N, SENSE_N
 RESET_N, TEST, STROBE ─► controller ─► RUN, HOLD_N[7:0], PLATE_SEL[15:0], PORT_SEL[1:0]
```

The switch core, the bias and the test mux form the notch core, which is drawn by `layout/notch_core.py` from the kit's PCells, extracted, and simulated in every bench of the whole filter in place of its schematic. The counter, the drivers, the decoupling and the controller are simulated from their schematics and RTL with estimated wire loads, and every whole-filter bench feeds the filter through a package model (VDD through 1 nH and 0.1 Ω, VSS through 0.3 nH and 0.05 Ω to the board ground that the RF source and load share).

## Results

Every figure below is the worst over the corners, the clock rates and the mismatch samples of its row. Every whole-filter bench simulated the notch core from its extracted layout (Magic's capacitance, fingers merged, the layout script's wire resistances at the switch terminals) and the counter, the drivers, the decoupling and the wiring between them from their schematics with estimated wire loads, through the package model, so `signoff` labels these figures as schematic ones. The core's own row ran on the extracted core alone. Every open item, with its reason, is in `signoff/pending`.

<!-- results begin -->
From the clean-clone CI run of commit 489bd34 (.ci/run on 8 cores) (spec/values.csv), written by doc/results.py.

| Row | Limit | Worst | Where | Kind |
|---|---|---|---|---|
| Notch rejection at fs = 400 MHz against fs + 60 MHz, typical | ≥ 15 dB | 24.22 dB | tt, 400 MHz | limit, schematic |
| Notch rejection at fs = 400 MHz against fs + 60 MHz | ≥ 15 dB | 22.18 dB | fast_hot, 400 MHz | limit, schematic |
| Notch rejection at fs = 100 MHz and 450 MHz against fs + 60 MHz | ≥ 12 dB | 21.83 dB | fast_hot, 450 MHz | limit, schematic |
| Insertion loss at fs - 60 MHz and fs + 60 MHz, worse of the two | ≤ 3.5 dB | 3.08 dB | slow_hot, 450 MHz | limit, schematic |
| S11 at fs - 60 MHz and fs + 60 MHz, worse of the two | ≤ -8 dB | -8.903 dB | slow_hot, 450 MHz | limit, schematic |
| Two-tone IIP3, tones at fs + 60 and fs + 80 MHz, product at fs + 100 MHz | ≥ 8 dBm | 10.04 dBm | slow_cold, 450 MHz | limit, schematic |
| Four-wire switch resistance in test mode, worst deviation from the mean of its eight, untrimmed | ≤ 15 % | 2.831 % | fast_hot, sample, 1 | limit, schematic |
| Supply power at fs = 400 MHz, typical | ≤ 10 mW | 8.751 mW | tt, 400 MHz | limit, schematic |
| Notch rejection at fs = 400 MHz with device mismatch | ≥ 15 dB | 24.05 dB | tt, 400 MHz, sample, 2 | limit, schematic |
| Phase errors after reset release, clock at 3.6 GHz | ≤ 0 | 0 | tt, 450 MHz | limit, schematic |
| Model notch depth against the transistors at fs = 400 MHz | ≤ 2 dB | 1.071 dB | fast_hot, 400 MHz | limit, schematic |
| Controller bench failures, reset test included | ≤ 0 | 0 | tt | limit, configured |
| Controller worst setup slack, slow and fast corners, 5% derate | ≥ 0 ns | 0.0201 ns | tt | limit, configured |
| Controller worst hold slack, slow and fast corners, 5% derate | ≥ 0 ns | 0.2673 ns | tt | limit, configured |
| Controller routing violations | ≤ 0 | 0 | tt | limit, configured |
| Notch rejection at fs = 400 MHz, typical | ≥ 20 dB | 24.22 dB | tt, 400 MHz | stretch, schematic |
| Model noise-figure estimate in the passband | ≤ 4 dB | 1.758 dB | tt, 400 MHz | stretch, schematic |
| Insertion loss at fs - 60 and fs + 60 MHz in the model built from the block runs, worse of the two | ≤ 3.5 dB | 2.919 dB | slow_hot, 400 MHz | limit, schematic |
| Notch rejection at fs = 400 MHz against fs + 60 MHz in the model built from the block runs | ≥ 15 dB | 23.37 dB | fast_hot, 400 MHz | limit, schematic |
| Controller outputs on transistors in test mode: the held path, the selects and RUN after each strobe and after TEST falls | ≤ 0 | 0 | tt, 450 MHz | limit, schematic |
| Supply power at fs = 400 MHz, typical, against the 8 mW design target | ≤ 8 mW | 8.751 mW | tt, 400 MHz | limit, schematic |
| Supply power at fs = 450 MHz, typical, against the 9 mW design target | ≤ 9 mW | 9.78 mW | tt, 450 MHz | limit, schematic |
| Supply power at every fs and corner of the notch rows, against the typical row's 10 mW | ≤ 10 mW | 12.6 mW | fast_hot, 450 MHz | stretch, schematic |
| Four-wire switch resistance in test mode, worst deviation from the mean of its eight, nominal devices | ≤ 15 % | 0.4036 % | slow_hot | limit, schematic |
| Periods without exactly one hot phase, from 16 clock cycles after a start with no one in the ring | ≤ 0 | 0 | tt, case=1 | limit, schematic |
| Periods without exactly one hot phase, from 16 clock cycles after a start with two ones in the ring | ≤ 0 | 0 | tt, case=2 | limit, schematic |
| Periods without exactly one hot phase, from 16 clock cycles after a start with the first synchroniser node at mid-rail | ≤ 0 | 0 | tt, case=3 | limit, schematic |
| Periods without exactly one hot phase, from 16 clock cycles after the start and after a 1 us clock stop | ≤ 0 | 0 | tt, case=4 | limit, schematic |
| On-die VDD less VSS at the drivers through the package model, peak to peak from 70 ns after the clock starts to the end of the run | ≤ 60 mV | 46.74 mV | fast_hot, 100 MHz | limit, schematic |
| Worst line at a multiple of fs below 1 GHz at RFIN, into the 50 Ohm source, every tone off | ≤ -57 dBm | -46.15 dBm | slow_hot, 100 MHz | stretch, schematic |
| Worst line at a multiple of fs below 1 GHz at RFIN, into the 50 Ohm source, every tone off, with device mismatch | ≤ -57 dBm | -58.54 dBm | tt, 400 MHz, sample, 2 | stretch, schematic |
| Worst line at a multiple of fs from 1 GHz to 16 fs at RFIN, into the 50 Ohm source, every tone off | ≤ -47 dBm | -24.45 dBm | tt, 450 MHz | stretch, schematic |
| Worst line at a multiple of fs from 1 GHz to 16 fs at RFIN, into the 50 Ohm source, every tone off, with device mismatch | ≤ -47 dBm | -27.54 dBm | tt, 400 MHz, sample, 3 | stretch, schematic |
| Worst line at a multiple of fs below 1 GHz at RFOUT, into the 50 Ohm load, every tone off | ≤ -57 dBm | -46.09 dBm | slow_hot, 100 MHz | stretch, schematic |
| Worst line at a multiple of fs below 1 GHz at RFOUT, into the 50 Ohm load, every tone off, with device mismatch | ≤ -57 dBm | -58.11 dBm | tt, 400 MHz, sample, 2 | stretch, schematic |
| Worst line at a multiple of fs from 1 GHz to 16 fs at RFOUT, into the 50 Ohm load, every tone off | ≤ -47 dBm | -24.42 dBm | tt, 450 MHz | stretch, schematic |
| Worst line at a multiple of fs from 1 GHz to 16 fs at RFOUT, into the 50 Ohm load, every tone off, with device mismatch | ≤ -47 dBm | -27.57 dBm | tt, 400 MHz, sample, 3 | stretch, schematic |
<!-- results end -->

The CPU time of each bench, from the analysis time that ngspice printed in each run's log:

<!-- cpu begin -->
From the ngspice logs of the clean-clone CI run of commit 489bd34 (.ci/run on 8 cores), written by doc/results.py. ngspice analysis in all: 178.0 CPU minutes.

| Bench | Runs | CPU minutes per run | CPU minutes in all |
|---|---|---|---|
| faults | 8 | 0.15 to 0.46 | 2.5 |
| fourwire | 36 | 0.13 to 0.53 | 8.4 |
| iip3 | 8 | 1.95 to 3.91 | 22.7 |
| model | 8 | 0.35 to 7.48 | 29.4 |
| model_blocks | 4 | 0.39 to 0.43 | 1.6 |
| notch | 16 | 2.93 to 7.96 | 95.4 |
| ring | 16 | 0.22 to 1.40 | 8.6 |
| startup | 4 | 2.23 to 2.44 | 9.3 |
| all | 100 | | 178.0 |
<!-- cpu end -->

## Using it

Two commands do everything on a fresh clone:

| Command | What it does | Time |
|---|---|---|
| `make typical` | builds the Python environment, the controller's RTL image, the core's layout and its merged extraction, then runs the whole filter at the typical corner at fs = 400 MHz and prints its rows (`records/typical.toml`) | about 10 minutes, one core |
| `make test` | runs the measurement tests (pytest), builds what the sign-off needs (the controller through the stock OpenROAD flow included), then runs `signoff run` on every configuration in `signoff/` | about 35 minutes on 8 cores (see the CPU table) |

Both commands need these tools and variables:

| Tool or variable | Used for |
|---|---|
| `PDK_ROOT` | the folder that holds the IHP SG13G2 kit (`$PDK_ROOT/ihp-sg13g2`) |
| ngspice (with XSPICE `d_cosim`) | every bench |
| Icarus Verilog (`iverilog`, `vvp`) | the controller's RTL in the benches and its cocotb bench |
| Magic and Netgen | the core's extraction, DRC and LVS, which `signoff` drives |
| `PYTHON_EXE` | a Python with KLayout's module (`klayout.db`) for the layout script; without it the module is installed from PyPI into the environment |
| Python 3 with `venv` | the environment in `build/venv`, from `requirements.txt` |
| OpenROAD and Yosys, `FLOW_HOME` | the controller's flow (`make test` only); `FLOW_HOME` names the OpenROAD flow scripts with the `ihp-sg13g2` platform |
| `signoff` | the sign-off command, a required tool |

Only the last line `SIGNOFF PASS` of `signoff run` means that the design is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list, and it is not a sign-off. `.ci/run` installs the Debian packages it misses and runs `make test`, then prints the pending list.

The other targets are records, which CI does not run:

| Command | What it does |
|---|---|
| `make layout` | draws the notch core into `build/layout/notch_core.gds` and prints the resistance table |
| `make extracted` | extracts the core with Magic (through `signoff extract`) and merges each transistor's fingers, `build/layout/notch_core_extracted.spice` |
| `make picture` | writes `doc/notch_core_layout.png` |
| `make flow` | takes the controller through the stock OpenROAD flow and writes its routed netlist for ngspice |
| `make crossings` | each block's shortest bench at the crossings of the supply and temperature ranges (`records/crossings.toml`) |
| `make blocker` | sweeps a blocker at fs = 433 MHz against a -40 dBm wanted tone at 403 MHz at slow_cold and fast_hot |
| `make startup-mismatch` | the startup bench with 16 mismatch samples at slow_hot and fast_hot |
| `make model-records` | builds the model from block runs at tt at each fs of its list and writes wide S21, harmonic notches, folding, the fs ranges to avoid and a Touchstone file per fs |
| `make model-agreement` | the model against the transistors at 100 and 450 MHz at every corner |
| `make fourwire-routed` | the four-wire bench once per corner with the routed controller |
| `make plots RUN=...` | the datasheet plots from the run folder of a `signoff run` of stopnotch and the model records |
| `make results RUN=... NAME=...` | the result and CPU tables of this README and the datasheet from the run folder of a `signoff run` of stopnotch |

## Blocks

| Block | File | Content |
|---|---|---|
| Ring counter | `spice/counter.spice` | clock buffer, RUN synchroniser, eight TSPC stages on a shared evaluation foot, the start load and kill device in stage 0 only, empty-ring and extra-one checks, a clocked retimer and three tapered QB inverters on every stage, wire estimates on its clock nets (277 transistors) |
| Phase driver | `spice/phase_driver.spice` | NAND2(QB, HOLD_N) and four tapered inverters to 160/40 µm, the weak pull-down placing the fall after the next phase's rise, PHASE = QB low or HOLD |
| Switch core | `spice/switch_core.spice` | 16 sg13_lv_nmos switches of 120 µm, 8 path capacitors of 4 cap_cmim units of 5 pF |
| Decoupling | `spice/decap.spice` | 39 pF of cap_cmim across the supply and two damped sections of 23.4 pF behind 10.2 Ω rppd, beside the drivers and the counter |
| Bias | `spice/bias.spice` | rppd divider to 0.075·VDD with MIM decoupling, rppd feeds to both ports |
| Test mux | `spice/test_mux.spice` | transmission gates from the plates and ports to the force and sense pins |
| Core | `spice/notch_core.spice` | switch core, bias and test mux, the drawn leaf |
| Top | `spice/stopnotch.spice` | everything above with the controller and the floorplan's wire estimates on CLK, QB, the phase lines and the decoupling straps |
| Controller | `rtl/controller.sv` | RUN, HOLD_N and the selects, gated by TEST, switch index stepped by STROBE |
| Core layout | `layout/notch_core.py` | the notch core from the kit's PCells and rule files, as a common-centroid array, with its resistance and plate tables |

The controller acts in the normal-mode whole-filter benches as its RTL, through ngspice's d_cosim with Icarus (`spice/controller_rtl.spice`), with 88 ps output edges. The startup bench, which steps it through test mode, runs the routed controller in the kit's standard cells (`make flow`, `spice/controller_routed.spice`).

## Layout

The core is 614.4 × 501.7 µm (0.308 mm²). The 32 capacitor units form a common-centroid array in eight columns: path k has two units in column k above the spine and two in column 7 - k below a band of join tracks, so every path's four units are centred on the array's centre. Both switches of path k and their mux tiles stay whole in column k on the spine, and the plates of a path's two columns are joined by TopMetal2 tracks in the band, each sized so that every path has about 0.30 Ω of joins. The script reads its via sizes, spaces, enclosures and grid by name from the kit's rule files and places the kit's `via_stack` cell in the pads that reach TopMetal1. The drawn core passes DRC and LVS in `signoff/notch_core.toml`, whose own row measures the 16 switches four-wire on the extracted core alone.

Each mux tile's substrate tie is a 0.78 × 4.0 µm strip that runs up to 2.9 µm below its switch, so that every part of the switch's N+ active lies within 18.66 µm of a tie, against the kit's latch-up distance of 20 µm (LU.b); the layout script prints this distance and stops if it comes within 1 µm of the rule. The kit's KLayout deck judges LU.b on each active region as a whole, so its pass in `signoff/notch_core.toml` does not show this; the distance to each part was also measured on the GDS with a short KLayout script outside the project (18.66 µm at the worst corner of every switch).

The extraction holds capacitance only, so the wire resistance comes from the layout script's own table, a hand estimate from the drawn widths and lengths with the kit's typical sheet and via resistances (design note on the common-centroid core). `make extracted` inserts it into the merged view: half of each path's resistance with its finger metal between each port bus and the switch's own terminal, which also holds that switch's sense tap, and each phase line at its switch's gate, all with the 0.353 % per K metal coefficient of the kit's parasitic resistor model, so every bench simulates it at its corner's temperature.

| Path | Wires with the joins, port to port | With the switches' finger metal |
|---|---|---|
| 0 and 7 | 0.986 and 0.977 Ω | 1.276 and 1.267 Ω |
| 1 and 6 | 0.987 Ω | 1.277 Ω |
| 2 and 5 | 0.972 Ω | 1.262 Ω |
| 3 and 4 | 0.979 Ω | 1.269 Ω |

The budget is 1.0 Ω a path with the joins, equal within 0.2 Ω. The plates of the extracted view read 313 to 327 fF (A) and 300 to 320 fF (B), within 4.4 and 6.6 % between paths, against 10 %, and each port 1.29 pF with the conducting path's plates (`port_capacitance` record), against 1.3 pF. Each phase line has 2.84 Ω inside the core to S1 and 3.59 Ω to S2, the same in every path, after about 1.5 Ω of top-metal run from its driver (the floorplan's estimate).

![notch core layout](doc/notch_core_layout.png)

## Test mode

While TEST is high the controller holds RUN low, so the counter is cleared and CLK must be stopped. Switch 0 is selected as soon as TEST rises, and each rising STROBE edge steps to the next switch in the order S1 of paths 0 to 7, then S2 of paths 0 to 7. The selected path is held on through its NAND, the force gates connect the switch's plate to FORCE_P and its port to FORCE_N, and the switch's own sense pair connects its two terminals to SENSE_P and SENSE_N. Force about 1 mA with FORCE_N at the port level (0.075·VDD) and read the sense voltage. When TEST falls, every select clears at once, without a STROBE edge, and the ring restarts with one hot phase. Keep CLK running whenever RUN is high, because TSPC state leaks away within microseconds once the clock stops. An empty ring, or two ones four stages apart, returns to one hot stage within 16 clock cycles. Two ones in adjacent stages stay at the slow corners, so hold RESET_N low until VDD is up and CLK runs, and pulse it low to restart the ring.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| notch | `benches/notch.sp` | rejection_db, il_db, s11_db, power_mw, feedthrough_to_notch_db, supply_bounce_mv, the worst clock line below and above 1 GHz at each port |
| iip3 | `benches/iip3.sp` | iip3_dbm, with tone offsets as parameters |
| fourwire | `benches/fourwire.sp` | worst_dev_pct, mean_resistance_ohm |
| startup | `benches/startup.sp` | phase_errors, test_mode_errors, clock_to_phase_ps, after a 20 ns supply ramp through the package |
| ring | `benches/ring.sp` | phase_errors, for a ring started with no one, with two ones, with a synchroniser node at mid-rail, and after a 1 µs clock stop |
| model, model_blocks | `benches/model_bench.py` | the model from block runs (switch, capacitance and leakage, phase windows), notch_error_db against one whole-filter run, nf_db |
| core_fourwire | `benches/core_fourwire.sp` | worst_dev_pct of the drawn core alone, with its inputs held at DC through source resistances |

The notch bench drives three tones of -20 dBm available power at fs - 60 MHz, fs and fs + 60 MHz from a 50 Ω source through board coupling capacitors, with the clock at 8·fs from its own 50 Ω source with 30 ps edges. The clock feedthrough at fs is read from 70 to 90 ns with every tone off, after about three envelope time constants of ring running, and is subtracted as a complex value from the fs component, because feedthrough at fs falls in the same bin as the notch tone. The tones start at 90 ns and the spectra are taken from 250 ns, after about seven time constants, where the notch is within 0.2 dB of its settled value. Every spectrum is taken over a whole number of periods of every tone and of fs. The same tone-off window gives the clock lines at RFIN (across the source) and RFOUT (across the load), and the supply bounce is read at the die from 70 ns to the end. The iip3 bench reads its tones after 40 ns, which gives an IIP3 0.1 to 0.2 dB below the settled one. At fs = 100 MHz the specification's tone plan puts the product (fs + 100 MHz) on the notch at 2·fs, so the IIP3 row at 100 MHz is not run, and `make iip3-100` records it beside a plan with tones at fs + 60 and fs + 70 MHz.

The datasheet is `doc/datasheet.rst`. Open items are listed in `signoff/pending`. The design review is in `doc/design_review.rst`, and the design notes are in `doc/notes/`.
