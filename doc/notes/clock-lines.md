# Clock lines at RFIN and RFOUT

Every 1/(8·fs) one path's switches open and the next path's close, and the charge of that exchange lands in both 50 Ω ports. The ports therefore carry lines at 8·fs and 16·fs, and mismatch between the paths adds lines at every other multiple of fs. RFIN faces the antenna, so these lines are emissions of the radio while it receives.

The notch bench reads them in its tone-off window (70 to 90 ns, whole periods of fs, with every tone off), where each multiple of fs is an exact bin. RFIN is read at the board side of its coupling capacitor, across the 50 Ω source, and RFOUT across the 50 Ω load, so each figure is the power delivered into that 50 Ω. The bench prints the worst line below 1 GHz and the worst from 1 GHz up to 16·fs at each port (`rfin_line_below_1ghz_dbm`, `rfin_line_above_1ghz_dbm`, `rfout_line_below_1ghz_dbm`, `rfout_line_above_1ghz_dbm`, each with its frequency). Stretch rows of the project hold them to the receiver spurious limits of short-range devices, -57 dBm below 1 GHz and -47 dBm above, at every corner and fs of the notch rows and on the four mismatch samples at 400 MHz.

## Measured lines

Each run is `signoff sim signoff/stopnotch.toml notch --corner C --at fs=F --samples 0`, schematic top with the extracted core, through the package model and the decoupling. The attenuation is what the board must add between the port and the antenna (line less limit), and a dash means the line already meets the limit.

| Corner, fs | RFIN below 1 GHz | RFIN above 1 GHz | RFOUT below 1 GHz | RFOUT above 1 GHz | Board attenuation, below / above |
|---|---|---|---|---|---|
| tt, 100 MHz | -52.9 dBm at 0.8 GHz | -43.2 dBm at 1.6 GHz | -52.9 dBm | -43.2 dBm | 4.1 / 3.8 dB |
| slow_cold, 100 MHz | -45.6 dBm at 0.8 GHz | -41.7 dBm at 1.6 GHz | -45.6 dBm | -41.7 dBm | 11.4 / 5.3 dB |
| fast_hot, 100 MHz | -65.4 dBm at 0.8 GHz | -46.7 dBm at 1.6 GHz | -64.9 dBm | -46.8 dBm | - / 0.3 dB |
| tt, 400 MHz | -71.5 dBm at 0.8 GHz | -27.0 dBm at 6.4 GHz | -70.4 dBm | -27.0 dBm | - / 20.0 dB |
| slow_hot, 400 MHz | -75.2 dBm at 0.8 GHz | -25.3 dBm at 6.4 GHz | -73.6 dBm | -25.3 dBm | - / 21.7 dB |
| fast_hot, 450 MHz | -62.4 dBm at 0.9 GHz | -30.5 dBm at 7.2 GHz | -62.1 dBm | -30.6 dBm | - / 16.5 dB |

At 400 MHz the 8·fs line (3.2 GHz) reads -28.0 dBm at tt and the 16·fs line -27.0 dBm at both ports. Without mismatch the lines at fs to 7·fs lie between -65 and -83 dBm at tt and slow_hot, but at fast_hot and 450 MHz the lines at 3·fs to 5·fs reach -58.4 to -60.6 dBm, so the paths are not exactly alike there even without mismatch. At 100 MHz the 8·fs line falls below 1 GHz and sets that band's figure.

## Why the stretch rows are missed

A charge released and one taken up Δt apart give a line that scales as sin(π·f·Δt). With the non-overlap gap that the notch needs (about 35 ps at tt and more at the slow corners), the lines above 1 GHz stay 16 to 22 dB over the limit at 400 and 450 MHz, and at 100 MHz the 8·fs line lands 4.1 dB (tt) to 11.4 dB (slow_cold) over the limit below 1 GHz and the 16·fs line 0.3 to 5.3 dB over it above. The largest attenuation that the board must add is therefore 11.4 dB below 1 GHz (slow_cold, 100 MHz) and 21.7 dB above (slow_hot, 400 MHz) among the runs made here. The package and the decoupling do not change this, because the lines are the ports' own share of the exchange. The differential version, where these lines are common mode, is the fix, and until then the datasheet must state the board attenuation from the table above. The mismatch samples at 400 MHz, tt at 450 MHz, slow_cold at 400 and 450 MHz, slow_hot at 100 and 450 MHz and fast_hot at 400 MHz were not run here.
