# Loss over the limit at slow_hot once the core's metal is simulated

The merged view of the core held Magic's capacitance only, so no bench saw the 1.26 to 1.28 Ohm a path of port bus, plate joins and finger metal, or the 2.84 and 3.59 Ohm of phase line inside the core. `make extracted` now inserts the layout script's table as resistors: half of each path's resistance between each port bus and the switch's own terminal node, which also carries that switch's port-side sense pair, and each phase line between the core's phase pin and the switch's gate. Each resistor has tc1 = 0.00353 per K, the coefficient of the kit's Rparasitic model. The core's own four-wire row and the whole-filter rows all run on this view.

With the 80 um driver pull-down, `signoff sim signoff/stopnotch.toml notch --corner slow_hot --at fs=4.5e8 --samples 0` on the wired view read 3.568 dB of loss against the 3.5 dB limit, with 28.55 dB of rejection and -8.50 dB of S11 (schematic counter and drivers, extracted core, through the package).

The cause is the conduction window at the slow corners. The phase falls on the same clock edge as the next phase rises, and at 1.08 V and ss the switch gate rises slowly and gives most of its conductance in the last 0.3 V, so each switch conducts fully for only about 200 of the 278 ps phase at 450 MHz. The metal then takes the loss over the limit.

The fix makes the fall later than the next rise by design. The driver's output NMOS went from 80 to 40 um (20 fingers), so the phase falls more slowly and the switch stays on into the next phase's rise. The same runs with the 40 um pull-down gave:

| Corner, fs | Loss | S11 | Rejection | Power |
|---|---|---|---|---|
| slow_hot, 450 MHz | 3.080 dB | -8.90 dB | 26.74 dB | 7.44 mW |
| slow_cold, 450 MHz | 2.788 dB | -9.13 dB | 26.44 dB | 7.51 mW |
| tt, 400 MHz | 2.016 dB | -9.65 dB | 24.23 dB | 8.75 mW |
| fast_hot, 400 MHz | 1.912 dB | -9.41 dB | 22.17 dB | 11.23 mW |

The slower fall costs 0.8 dB of notch at fast_hot, where the phases now overlap near the switch threshold, and 1.1 dB at tt. Power at tt, 400 MHz fell from 9.19 to 8.75 mW, because less crowbar current flows in the output stage. The window and overlap at the switch threshold of this driver are in the `phase_window` record. The figures at every corner and fs are those of the clean-clone CI run named in the README.
