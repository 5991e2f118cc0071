# Notch read before the tank had settled

The first notch bench started its tones at 40 ns and took the spectra 60 ns later, about three to four envelope time constants (14 to 19 ns over the corners). The residue at fs was still falling, so the rejection read low, and more so at the slow corners: at slow_hot, fs = 450 MHz, the first cut read 23.9 dB where the settled notch is 27.1 dB. The clock feedthrough at fs, read from 15 to 40 ns and subtracted from the notch tone, also builds up with the same time constant once the ring starts, so only part of it was taken out.

The bench now reads the feedthrough from 60 to 80 ns, with every tone off, after about three time constants of ring running, starts the tones at 80 ns, and takes the spectra from 140 ns after that (about seven time constants), over 50 ns (33 ns at fs = 450 MHz). A run is 270 ns long against 150 ns before.

## Rejection against settling time

Long runs of the notch bench on the schematic of the first cut (before the counter and driver rework), `signoff sim signoff/stopnotch.toml notch --corner C --at fs=F --at window=250n --samples 0`, read by `benches/records/notch_settling.py RUN_FOLDER VDD`. The settling time is counted from the tone start to the start of the spectrum window.

| Settling time | tt, 400 MHz | slow_hot, 450 MHz |
|---|---|---|
| 40 ns | 20.08 dB | 20.29 dB |
| 60 ns | 21.19 dB | 24.21 dB |
| 80 ns | 21.46 dB | 26.03 dB |
| 100 ns | 21.52 dB | 26.73 dB |
| 120 ns | 21.54 dB | 26.98 dB |
| 140 ns (bench) | 21.54 dB | 27.07 dB |
| 200 ns and later | 21.54 dB | 27.11 dB |

At 140 ns the rejection is within 0.04 dB of its settled value at slow_hot, the slowest of the two. Loss and S11 at fs ± 60 MHz move by less than 0.05 dB over the whole range (1.73 dB and -10.09 dB at tt, 3.15 dB and -9.10 dB at slow_hot). With the new feedthrough window the feedthrough read 37.4 dB below the residue at tt and 17.8 dB below it at slow_hot.
