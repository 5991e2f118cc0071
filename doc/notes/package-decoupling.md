# Supply decoupling and the package model

The filter carries its own decoupling (`decap` in `spice/decap.spice`), placed beside the driver row and the counter. It is made of eleven cap_cmim units of 72 by 72 µm (7.8 pF each at tt, the largest square within the PCell's 8 pF limit) and two rppd resistors, so it adds only 13 instances to every whole-filter run and no transistor.

| Part | Content | Value at tt |
|---|---|---|
| Reservoir | five units straight across VDD and VSS | 39 pF |
| Damped sections | two sections of three units, each behind rppd 40 by 1.3 µm | 2 × 23.4 pF behind 10.2 Ω |
| Straps to the drivers' rails (wire estimate) | 100 µm of TopMetal1 20 µm wide with via stacks, on each supply | 0.1 Ω each |
| Area | eleven units | 0.057 mm² of MIM |

## Sizing

Each clock period one phase rises and charges its two switch gates and its line, which takes 0.65 to 1.0 pC from the supply within about 50 ps. The package cannot deliver that charge in time, so the on-die capacitance must hold it: the reservoir and the circuit's own 4.6 pF (read from the record below) keep the step near 20 mV. The damped sections do not count here, because their 10 Ω limits what they give within one spike.

## Damping

The package puts 1.3 nH and 0.15 Ω in the supply loop (1 nH and 0.1 Ω in VDD, 0.3 nH and 0.05 Ω in VSS). With the reservoir alone it resonates near 0.7 GHz, inside the clock's range of 0.8 to 3.6 GHz, with a peak of about 170 Ω. The damped sections give 47 pF behind 5.1 Ω, close to √(L/C) of the whole (3.8 to 5.4 Ω), which holds the peak near 11 Ω and moves it to 0.5 GHz, below the clock's range. A hand calculation over 30 to 90 pF of reservoir and damped capacitance showed that a damped part smaller than the reservoir leaves a peak of 40 to 80 Ω, so the damped part is the larger one.

## Supply impedance

The record `supply_impedance` (`benches/records/supply_impedance.sp`, AC, no row) drives a unit current into the die between VDD and VSS through the package and reads |Z| from 0.1 to 5 GHz. The filter is idle in it (counter held clear, every select low) because the controller's digital bridges have no AC model, so the running circuit's capacitance differs somewhat.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Peak of \|Z\| | 11.1 Ω at 0.50 GHz | 10.1 Ω at 0.49 GHz | 12.4 Ω at 0.51 GHz |
| Peak, decoupling alone | 12.0 Ω at 0.51 GHz | 10.9 Ω at 0.50 GHz | 13.5 Ω at 0.53 GHz |
| \|Z\| at 0.8 GHz | 5.0 Ω | 4.8 Ω | 5.3 Ω |
| \|Z\| at 1.6 GHz | 2.2 Ω | 2.1 Ω | 2.3 Ω |
| \|Z\| at 3.6 GHz | 1.0 Ω | 1.0 Ω | 1.1 Ω |
| Capacitance of the idle filter | 4.6 pF | 4.5 pF | 4.7 pF |

These come from `signoff sim signoff/stopnotch.toml supply_impedance --corner tt` (and `--corner slow_cold,fast_hot`) on the schematic top with the extracted core.

## Supply bounce

The notch bench prints `supply_bounce_mv`, the on-die VDD less VSS at the drivers, peak to peak from 70 ns after the clock starts to the end of the run (the tone-off window and the tone window). The on-die supply is written on the simulator's own time points, because the print step at 100 MHz (39 ps) would clip the spikes. The project's row `supply_bounce` holds it to 60 mV at every corner and at 100, 400 and 450 MHz.

| Corner, fs | Bounce, VDD less VSS | Die VSS against board ground |
|---|---|---|
| tt, 100 MHz | 37.4 mV | 63 mV |
| tt, 400 MHz | 18.2 mV | 104 mV |
| slow_hot, 400 MHz | 14.2 mV | 63 mV |
| slow_cold, 100 MHz | 27.0 mV | not read |
| fast_hot, 100 MHz | 51.5 mV | 59 mV |
| fast_hot, 450 MHz | 28.6 mV | 81 mV |

Each run is `signoff sim signoff/stopnotch.toml notch --corner C --at fs=F --samples 0`. The worst case is the lowest fs at fast_hot, where the 8·fs current at 0.8 GHz meets the damped peak (5 to 5.3 Ω there), so that row has 8.5 mV of margin. The other corners and fs of the row were not run here. Without decoupling the same package gave 243 mV (tt) and 310 mV (fast_hot) of on-chip swing at 400 MHz.

The whole die moves against the board ground by 60 to 104 mV peak to peak, mostly at 8·fs and 16·fs (5 to 8 mV lines). That is the ports' own line current returning through the 0.3 nH of VSS (0.56 mA at 16·fs into 13.5 Ω at tt, 400 MHz, gives the 7 mV seen), so it follows the clock lines rather than causing them, and no row judges it.
