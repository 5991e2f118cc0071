# Separate ground return for the core, weighed and not taken

Through the package, the die's VSS moves against the board ground by 60 to 104 mV peak to peak (see the note on the supply decoupling), while VDD less VSS at the drivers stays within 14 to 52 mV. The switch gates are driven from the drivers' VSS and the ports sit on the board ground through 50 Ω, so a separate ground return for the switch core (switch bulks, bias divider, test mux) was weighed, to keep the drivers' return current off the core.

A trial top gave the core its own VSS pin, with a second down-bond of 0.3 nH and 0.05 Ω to the board ground, and left the counter, the drivers, the decoupling and the wire estimates on the first. It ran the notch deck at tt and 400 MHz (a trial configuration outside `signoff/`, the same options and extracted core as `signoff sim signoff/stopnotch.toml notch --corner tt --at fs=4e8 --samples 0`).

| Figure | One ground | Core on its own ground |
|---|---|---|
| Rejection | 23.52 dB | 23.33 dB |
| Insertion loss | 1.86 dB | 1.86 dB |
| S11 | -9.71 dB | -9.72 dB |
| Power | 9.56 mW | 9.53 mW |
| Supply bounce | 18.2 mV | 17.8 mV |
| Worst line above 1 GHz, RFIN | -27.0 dBm | -24.9 dBm |
| Worst line below 1 GHz, RFIN | -71.5 dBm | -71.0 dBm |

The split changed no row and made the 16·fs line 2.1 dB worse, because the lines are the charge that the switch gates pass into the ports, and that charge returns through the drivers' supply pins whichever pin the core uses. The bounce of the die against the board follows from that return current and the 0.3 nH, so a second pin does not remove it. The top keeps one ground, and the trial top was not kept.
