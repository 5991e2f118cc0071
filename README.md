# stopnotch

stopnotch is a clock-tunable eight-path passive notch filter for the 50 Ω RF input of a wearable medical radio, on IHP SG13G2. It places a notch of at least 15 dB on a blocker at fs, set by an external clock at 8·fs anywhere from 100 to 450 MHz, while the receiver listens nearby (a 433 MHz transmitter against the 402 to 405 MHz implant band). Each of the eight paths is a switch, a 16 pF MIM capacitor and a second switch in series between RFIN and RFOUT. A one-hot TSPC ring counter and eight tapered phase drivers close one path per clock period, so around fs the paths act as a parallel RLC tank in series with the signal. A test mode stops the clock and measures every switch four-wire through a transmission-gate mux.

```
            CLK (8·fs)
                │
        ┌───────▼────────┐ Q0..Q7  ┌──────────────────┐ PHASE0..PHASE7
 RUN ──►│ ring counter   ├────────►│ 8 phase drivers  ├───────────────┐
        │ TSPC, one-hot  │  QB     │ NAND2 + tapered  │               │
        └────────────────┘  HOLD_N►│ inverters        │               │
                                   └──────────────────┘               │
 RFIN ─┬──────────────────────────────────────────────────────┐       │
       │  path k: S1k ── Ak ══ Ck ══ Bk ── S2k   (k = 0..7)    │◄──────┘
 RFOUT ┴──────────────────────────────────────────────────────┘
        bias: rppd divider → VB → 6 kΩ feeds to RFIN and RFOUT
        test mux: transmission gates from Ak, Bk, RFIN, RFOUT to FORCE_P, SENSE_P, FORCE_N, SENSE_N
 RESET_N, TEST, STROBE ─► controller ─► RUN, HOLD_N[7:0], PLATE_SEL[15:0], PORT_SEL[1:0]
```

## Results

Every figure below is the worst over the corners, the three clock rates and the mismatch samples of the specification's rows, from the `signoff run` of a CI run on a clean clone at commit abb1066. Every block was simulated from its schematic (SPICE netlist with estimated wire loads), none from a layout, so none of these figures is signed off.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Rejection at fs = 400 MHz, typical | ≥ 15 dB | 21.2 dB | tt |
| Rejection at fs = 400 MHz | ≥ 15 dB | 18.6 dB | fast_hot |
| Rejection at fs = 100 and 450 MHz | ≥ 12 dB | 18.3 dB | fast_hot, 450 MHz |
| Rejection with mismatch, 4 samples | ≥ 15 dB | 20.7 dB | tt, 400 MHz |
| Insertion loss at fs ± 60 MHz | ≤ 3.5 dB | 3.14 dB | slow_hot, 450 MHz |
| S11 at fs ± 60 MHz | ≤ -8 dB | -9.1 dB | slow_hot, 450 MHz |
| IIP3, tones at fs + 60 and fs + 80 MHz | ≥ +8 dBm | +8.5 dBm | slow_cold, 400 MHz |
| Four-wire switch match, 8 samples | ≤ 15 % | 3.0 % | fast_hot |
| Power at fs = 400 MHz | ≤ 10 mW | 4.4 mW | tt |
| Phase errors after reset, 3.6 GHz clock | 0 | 0 | every corner |
| Model notch depth against the transistors | ≤ 2 dB | not measured | the model is not built |
| Controller bench, slack and routing | | not measured | the cocotb bench and the flow are not built |

At tt and fs = 400 MHz the rejection is 21.2 dB, the insertion loss 1.73 dB and S11 -10.1 dB. The planted fault (a sense tap moved to the tester side of a force gate) was caught by the four-wire row. Every open item, with its reason, is in `signoff/pending`.

The CPU time of each bench, from the analysis time that ngspice printed in each run's log in the same CI run, is given below. The whole run took 24 minutes on 8 cores.

| Bench | Simulated time | CPU minutes per run |
|---|---|---|
| notch, fs = 100 MHz | 150 ns | 1.9 to 2.4 |
| notch, fs = 400 and 450 MHz | 150 ns | 5.5 to 7.0 |
| iip3 | 140 ns | 5.2 to 6.9 |
| fourwire | 2.6 us (clock stopped) | 0.3 to 0.7 |
| startup | 25 ns | 1.2 to 2.1 |

## Using it

You need ngspice, Icarus Verilog, Python 3 with the packages in `requirements.txt`, the IHP SG13G2 PDK under `$PDK_ROOT`, and the `signoff` command, which is a required tool. Only the last line `SIGNOFF PASS` of `signoff run` means the design is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list, and it is not a sign-off.

| Command | What it does |
|---|---|
| `make typical` | runs the whole filter at the typical corner at fs = 400 MHz and prints its figures |
| `make test` | runs the measurement tests (pytest), then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what it needs and runs `make test`, then prints the pending list.

## Blocks

| Block | File | Content |
|---|---|---|
| Ring counter | `spice/counter.spice` | clock buffer, RUN synchroniser and start load, eight TSPC flip-flops with a static clear |
| Phase driver | `spice/phase_driver.spice` | NAND2(QB, HOLD_N) and tapered inverters, PHASE = Q or HOLD |
| Switch core | `spice/switch_core.spice` | 16 sg13_lv_nmos switches, 8 path capacitors of 4 cap_cmim units |
| Bias | `spice/bias.spice` | rppd divider to 0.1·VDD with MIM decoupling, rppd feeds to both ports |
| Test mux | `spice/test_mux.spice` | transmission gates from the plates and ports to the force and sense pins |
| Core | `spice/notch_core.spice` | switch core, bias and test mux, with estimated plate wiring |
| Top | `spice/stopnotch.spice` | everything above with the controller and estimated wire loads |
| Controller | `rtl/controller.sv` | RUN, HOLD_N and the selects, gated by TEST, switch index stepped by STROBE |

The controller acts in the whole-filter benches as its RTL, through ngspice's d_cosim with Icarus (`spice/controller_rtl.spice`), with 88 ps output edges.

## Test mode

While TEST is high the controller holds RUN low, so the counter is cleared and CLK must be stopped. Switch 0 is selected as soon as TEST rises, and each rising STROBE edge steps to the next switch in the order S1 of paths 0 to 7, then S2 of paths 0 to 7. The selected path is held on through its NAND, the force gates connect the switch's plate to FORCE_P and its port to FORCE_N, and the switch's own sense pair connects its two terminals to SENSE_P and SENSE_N. Force about 1 mA and read the sense voltage. When TEST falls, every select clears at once, without a STROBE edge, and the ring restarts with one hot phase. Keep CLK running whenever RUN is high, because TSPC state leaks away within microseconds once the clock stops.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| notch | `benches/notch.sp` | rejection_db, il_db, s11_db, power_mw, feedthrough_to_notch_db |
| iip3 | `benches/iip3.sp` | iip3_dbm |
| fourwire | `benches/fourwire.sp` | worst_dev_pct, mean_resistance_ohm |
| startup | `benches/startup.sp` | phase_errors |

The notch bench drives three tones of -20 dBm available power at fs - 60 MHz, fs and fs + 60 MHz from a 50 Ω source through board coupling capacitors, with the clock at 8·fs from its own 50 Ω source with 30 ps edges. The tones start at 40 ns. The clock feedthrough at fs is read before that, with every tone off, and is subtracted as a complex value from the fs component after 60 ns of settling, because feedthrough at fs falls in the same bin as the notch tone. Every spectrum is taken over a whole number of periods of every tone and of fs.

Open items are listed in `signoff/pending`. The design review is in `doc/design_review.rst`, and the design notes are in `doc/notes/`.
