# Notch read before the tank had settled

The first notch bench started its tones at 40 ns and took the spectra 60 ns later, about three to four envelope time constants (14 to 19 ns over the corners). The residue at fs was still falling, so the rejection read low, and more so at the slow corners: at slow_hot, fs = 450 MHz, the first cut read 23.9 dB where the settled notch is 27.1 dB. The clock feedthrough at fs, read from 15 to 40 ns and subtracted from the notch tone, also builds up with the same time constant once the ring starts, so only part of it was taken out.

The bench now reads the feedthrough from 70 to 90 ns, with every tone off, after about three time constants of ring running, starts the tones at 90 ns, and takes the spectra from 160 ns after that (about seven time constants with the 20 pF paths, whose time constant is 18 to 24 ns), over 50 ns (33 ns at fs = 450 MHz). A run is 300 ns long against 150 ns before.

## Rejection against settling time, first cut

Long runs of the notch bench on the schematic of the first cut (before the counter and driver rework), `signoff sim signoff/stopnotch.toml notch --corner C --at fs=F --at window=250n --samples 0`, read by `benches/records/notch_settling.py RUN_FOLDER VDD`. The settling time is counted from the tone start to the start of the spectrum window.

| Settling time | tt, 400 MHz | slow_hot, 450 MHz |
|---|---|---|
| 40 ns | 20.08 dB | 20.29 dB |
| 60 ns | 21.19 dB | 24.21 dB |
| 80 ns | 21.46 dB | 26.03 dB |
| 100 ns | 21.52 dB | 26.73 dB |
| 120 ns | 21.54 dB | 26.98 dB |
| 140 ns | 21.54 dB | 27.07 dB |
| 200 ns and later | 21.54 dB | 27.11 dB |

At 140 ns the rejection is within 0.04 dB of its settled value at slow_hot, the slowest of the two. Loss and S11 at fs ± 60 MHz move by less than 0.05 dB over the whole range (1.73 dB and -10.09 dB at tt, 3.15 dB and -9.10 dB at slow_hot). With the new feedthrough window the feedthrough read 37.4 dB below the residue at tt and 17.8 dB below it at slow_hot.

## Rejection against settling time, drawn core

The same record on the committed circuit with 20 pF paths, the retimed counter and the extracted core, the bench's timing as above (`signoff sim signoff/stopnotch.toml notch --corner C --at fs=F --at window=250n --samples 0`, started at 04:54 UTC on 2026-12-22), read by the same script.

| Settling time | tt, 400 MHz | slow_hot, 450 MHz |
|---|---|---|
| 40 ns | 19.74 dB | 17.49 dB |
| 70 ns | 22.57 dB | 22.46 dB |
| 100 ns | 23.20 dB | 24.37 dB |
| 130 ns | 23.32 dB | 24.81 dB |
| 160 ns (bench) | 23.34 dB | 24.99 dB |
| 200 to 360 ns | 23.33 to 23.34 dB | 24.89 to 25.11 dB |

At 160 ns the rejection is within 0.01 dB of its settled value at tt and within the 0.2 dB spread of the later windows at slow_hot. Loss and S11 stay within 0.05 dB from 60 ns on (1.85 dB and -9.73 dB at tt, 2.57 dB and -9.23 dB at slow_hot). The feedthrough read 34.5 dB below the residue at tt and 29.5 dB below it at slow_hot. The two runs took 770 and 657 s of analysis for 490 ns each.
