# Blocker at fs

At the notch the input port sees Rp + RL, so RFIN carries almost the whole source voltage of a blocker at fs. From the port's low DC level, a large enough crest turns the conducting switch off or its trough turns the open switches on, and a wanted tone beside the notch is then compressed (design review R2). This record finds the largest blocker at fs for which a wanted tone 30 MHz below loses less than 1 dB, at slow_cold and fast_hot.

## Testbench

`benches/blocker.sp` holds the whole filter with the controller as RTL. The clock runs at 3.464 GHz (fs = 433 MHz) from its own 50 Ohm source with 30 ps edges. A -40 dBm wanted tone at 403 MHz and the blocker at 433 MHz come from one 50 Ohm source in series, through the 1 nF board coupling capacitor, and RFOUT drives a 50 Ohm load through its own 1 nF capacitor, as in the notch testbench. Levels are available power. Both tones start at 5 ns and the run ends at 185 ns.

The tank's envelope time constant is 14 to 19 ns, so the wanted tone is read from 140 to 185 ns, at least 135 ns (about seven time constants) after the tones start. It is read again from 95 to 140 ns, and the difference between the two readings is printed as the drift.

## Measurement

The two tones share only 1 MHz, so `measure/blocker.py` fits the known tones in the 45 ns window by least squares, weighted by a Hann window, instead of taking a spectrum over whole periods. The fitted set contains every k·fs + j·30 MHz with k from 0 to 3 and |j| up to 4 (the wanted tone, the blocker, their products up to ninth order and the fs harmonics) and a constant. The clock lines at 8·fs and above lie more than 1.7 GHz from the wanted tone, where the Hann window suppresses them. The output tone at fs gets a quadratic amplitude envelope in the fit, because the tank's own response at fs is still decaying at 140 ns. In the first run at slow_cold and -10 dBm, sliding the 45 ns window from 95 to 140 ns in 5 ns steps moved the wanted reading by up to 0.2 dB without that envelope, and by less than 0.02 dB with it.

The tests in `tests/test_blocker.py` read a -40 dBm tone 30 MHz from a 0 dBm tone, with clock lines, intermodulation products, a constant and a decaying residue added, and require 0.1 dB (the error there is below 0.001 dB). A second test adds a notched blocker that still decays at fs and requires 0.01 dB with the envelope.

The wanted gain is S21 at 403 MHz. Its loss is taken against the smallest blocker of the sweep (-20 dBm), and the 1 dB level is interpolated linearly between the two blocker levels that bracket the first loss of 1 dB. The DC current that each port draws through its board capacitor is read from the DC voltage across its 50 Ohm end (positive into the chip).

## Running it

    make blocker

The target sweeps `blocker_dbm` over `BLOCKER_LEVELS` (default -20, -10, -6, -5, -4, -3, -1.5 and 0 dBm) at both corners with `signoff sim records/blocker.toml`, two runs at a time, then writes the table to `build/records/blocker.md`. It fails when a run's data are missing or garbled, or when the drift of any run exceeds 0.1 dB.

## Results

The final run is `make blocker RECORD_JOBS=8 BLOCKER_LEVELS=-20,-10,-6,-4,-2,0`, started at 05:11 UTC on 2026-12-22 on the committed circuit (port level 0.075·VDD, 20 pF paths, retimed counter), simulated with `records/blocker.toml`, which holds the switch core, the bias and the mux as schematics with estimated wire loads, not the drawn core. It took 11.5 minutes on eight cores and 67 CPU minutes. CPU is the analysis time that ngspice printed in each run's log, loss is against the -20 dBm point (a negative loss is a gain), and blocker S21 is the output at fs against the blocker's source with the clock feedthrough at fs included.

| Corner | Blocker (dBm) | Wanted S21 (dB) | Loss (dB) | Drift (dB) | Blocker S21 (dB) | RFIN DC (uA) | RFOUT DC (uA) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| fast_hot | -20.00 | -1.659 | 0.000 | +0.000 | -18.63 | -1.90 | -1.83 | 346 |
| fast_hot | -10.00 | -1.656 | -0.003 | +0.008 | -20.13 | -2.73 | -2.18 | 350 |
| fast_hot | -6.00 | -1.723 | 0.064 | +0.014 | -20.66 | -3.06 | -1.49 | 375 |
| fast_hot | -4.00 | -1.754 | 0.095 | +0.011 | -19.20 | -4.07 | -0.08 | 374 |
| fast_hot | -2.00 | -1.605 | -0.054 | +0.005 | -14.60 | -6.93 | 2.16 | 376 |
| fast_hot | 0.00 | -1.323 | -0.337 | +0.002 | -9.98 | -13.64 | 8.91 | 365 |
| slow_cold | -20.00 | -2.562 | 0.000 | +0.007 | -25.27 | -0.42 | -0.36 | 304 |
| slow_cold | -10.00 | -2.699 | 0.137 | +0.023 | -26.64 | -0.42 | -0.34 | 294 |
| slow_cold | -6.00 | -3.021 | 0.459 | +0.038 | -27.29 | 0.13 | -0.66 | 307 |
| slow_cold | -4.00 | -3.513 | 0.951 | +0.051 | -27.49 | 1.28 | -2.18 | 328 |
| slow_cold | -2.00 | -4.451 | 1.888 | +0.048 | -26.78 | 3.67 | -4.86 | 307 |
| slow_cold | 0.00 | -4.696 | 2.134 | +0.029 | -20.77 | -2.48 | 0.70 | 313 |

The wanted tone lost 1 dB at a -3.9 dBm blocker at slow_cold, interpolated between -4 and -2 dBm. At fast_hot it lost less than 1 dB up to 0 dBm, but there the notch gives way first: the output at fs rose from -20.7 dB at -6 dBm to -14.6 dB at -2 dBm and -10.0 dB at 0 dBm. A blocker above about -4 dBm at fast_hot therefore passes with several dB less rejection. With 20 pF paths the envelope time constant is up to 24 ns, so the reading window starts about 5.6 time constants after the tones, and the printed drift between the two windows (at most 0.051 dB) stays under the target's 0.1 dB check.

## Earlier runs

Two runs were made, each on the circuit in the tree at that time, simulated from the schematic with estimated wire loads. CPU is the analysis time that ngspice printed in each run's log. Loss is against the -20 dBm point (a negative loss is a gain). Blocker S21 is the output at fs against the blocker's source, with the clock feedthrough at fs included, so it is not the rejection of the blocker alone, least of all at the smallest blocker.

The first run is `make blocker` with the levels -20, -10, -6, -3 and 0 dBm, started at 02:40 UTC on 2026-12-22. The circuit was the committed one of that time (port level 0.1·VDD, 16 pF paths). It took 16.7 minutes on two cores and 1938 CPU seconds of analysis.

| Corner | Blocker | Wanted S21 | Loss | Drift | Blocker S21 | RFIN DC | RFOUT DC | CPU |
|---|---|---|---|---|---|---|---|---|
| slow_cold | -20 dBm | -2.621 dB | 0 | +0.004 dB | -27.9 dB | -0.14 uA | -0.15 uA | 180 s |
| slow_cold | -10 dBm | -2.841 dB | 0.220 dB | +0.014 dB | -28.2 dB | -0.11 uA | -0.20 uA | 179 s |
| slow_cold | -6 dBm | -3.308 dB | 0.687 dB | +0.024 dB | -28.5 dB | 0.05 uA | -0.53 uA | 214 s |
| slow_cold | -3 dBm | -4.469 dB | 1.848 dB | +0.032 dB | -28.6 dB | 3.32 uA | -3.89 uA | 213 s |
| slow_cold | 0 dBm | -6.445 dB | 3.824 dB | +0.027 dB | -29.1 dB | -1.26 uA | -0.19 uA | 181 s |
| fast_hot | -20 dBm | -1.955 dB | 0 | +0.001 dB | -20.2 dB | -0.67 uA | -0.51 uA | 200 s |
| fast_hot | -10 dBm | -1.971 dB | 0.017 dB | +0.003 dB | -20.7 dB | -0.95 uA | 0.19 uA | 192 s |
| fast_hot | -6 dBm | -2.052 dB | 0.098 dB | +0.005 dB | -21.1 dB | -1.65 uA | 0.87 uA | 190 s |
| fast_hot | -3 dBm | -2.247 dB | 0.293 dB | +0.004 dB | -20.0 dB | -3.16 uA | 2.10 uA | 194 s |
| fast_hot | 0 dBm | -1.977 dB | 0.022 dB | -0.009 dB | -12.5 dB | -10.35 uA | 9.19 uA | 196 s |

The wanted tone lost 1 dB at a -5.2 dBm blocker at slow_cold, interpolated between -6 and -3 dBm. At fast_hot it lost less than 1 dB up to 0 dBm.

The second run is `make blocker` with the default levels, started at 03:28 UTC on 2026-12-22. The tree then held the port level of 0.05·VDD and the 20 pF paths as committed, and uncommitted changes to the counter, the drivers and the top that were still being edited. It took 41 minutes on two cores of a loaded machine and 4792 CPU seconds of analysis.

| Corner | Blocker | Wanted S21 | Loss | Drift | Blocker S21 | RFIN DC | RFOUT DC | CPU |
|---|---|---|---|---|---|---|---|---|
| slow_cold | -20 dBm | -2.359 dB | 0 | +0.007 dB | -24.3 dB | -0.47 uA | -0.39 uA | 284 s |
| slow_cold | -10 dBm | -2.467 dB | 0.108 dB | +0.022 dB | -25.8 dB | -0.60 uA | -0.33 uA | 283 s |
| slow_cold | -6 dBm | -2.731 dB | 0.372 dB | +0.036 dB | -26.5 dB | -0.47 uA | -0.51 uA | 281 s |
| slow_cold | -5 dBm | -2.884 dB | 0.525 dB | +0.041 dB | -26.7 dB | -0.27 uA | -0.74 uA | 280 s |
| slow_cold | -4 dBm | -3.129 dB | 0.770 dB | +0.046 dB | -26.8 dB | 0.16 uA | -1.27 uA | 272 s |
| slow_cold | -3 dBm | -3.514 dB | 1.155 dB | +0.051 dB | -26.6 dB | 1.04 uA | -2.39 uA | 272 s |
| slow_cold | -1.5 dBm | -4.175 dB | 1.816 dB | +0.041 dB | -24.1 dB | 1.13 uA | -2.89 uA | 281 s |
| slow_cold | 0 dBm | -4.212 dB | 1.853 dB | +0.019 dB | -18.5 dB | -4.18 uA | 2.28 uA | 277 s |
| fast_hot | -20 dBm | -1.691 dB | 0 | +0.005 dB | -18.6 dB | 0.91 uA | 0.98 uA | 347 s |
| fast_hot | -10 dBm | -1.679 dB | -0.012 dB | +0.009 dB | -20.1 dB | -0.41 uA | 0.39 uA | 349 s |
| fast_hot | -6 dBm | -1.733 dB | 0.042 dB | +0.011 dB | -20.1 dB | -1.12 uA | 1.05 uA | 324 s |
| fast_hot | -5 dBm | -1.739 dB | 0.048 dB | +0.010 dB | -19.1 dB | -1.67 uA | 1.52 uA | 318 s |
| fast_hot | -4 dBm | -1.714 dB | 0.023 dB | +0.008 dB | -17.3 dB | -2.67 uA | 2.39 uA | 303 s |
| fast_hot | -3 dBm | -1.638 dB | -0.053 dB | +0.007 dB | -15.0 dB | -4.33 uA | 3.45 uA | 309 s |
| fast_hot | -1.5 dBm | -1.410 dB | -0.281 dB | +0.002 dB | -11.5 dB | -8.19 uA | 7.16 uA | 309 s |
| fast_hot | 0 dBm | -1.155 dB | -0.536 dB | +0.011 dB | -8.7 dB | -15.03 uA | 13.56 uA | 302 s |

The wanted tone lost 1 dB at a -3.4 dBm blocker at slow_cold, interpolated between -4 and -3 dBm. At fast_hot it lost less than 1 dB up to 0 dBm.

At fast_hot the 1 dB loss of the wanted tone does not bound the blocker, because the notch gives way first. In the second run the output at fs rose from -20.1 dB at -10 dBm to -15.0 dB at -3 dBm and -8.7 dB at 0 dBm, while the wanted tone gained up to 0.5 dB. The first run shows the same at 0 dBm (-12.5 dB against -20.7 dB). A blocker above about -5 dBm at fast_hot therefore passes with several dB less rejection, and the datasheet must state that limit beside the 1 dB level. At slow_cold the output at fs rose only above -3 dBm.

## Limits of this record

The runs show the first 180 ns after the blocker appears. The larger blockers pull rectified DC current through the ports (10 to 15 uA at fast_hot and 0 dBm). Through the 6 kOhm bias feeds and the 1 nF board capacitors (a time constant near 6 us) that current would move the port DC level by up to about 90 mV by estimate, which the runs do not reach. The compression of a blocker that stays on for longer than that is therefore not shown. Only the schematic with estimated wire loads was simulated, at slow_cold and fast_hot.
