# Port capacitance of the extracted core

The `port_capacitance` record on the extracted core gives 1.31 pF at RFIN and 1.39 pF at RFOUT at 510 MHz (`signoff sim signoff/stopnotch.toml port_capacitance --corner tt --samples 0`, the core's merged extracted view), against the budget of 0.8 pF per port and 0.84 and 0.90 pF on the schematic with its estimates. The budget is not met.

Magic finds about 0.72 pF of wiring capacitance on each port. At RFIN it is 279 fF to the A plates, 176 fF to VSS, 122 fF to the B plates and 71 fF to the phase lines, and RFOUT is the mirror image. A trial layout with 3 um buses (bridges kept over the port pads, not committed) brought the RFIN wiring down to 479 fF and RFOUT to 497 fF, so the 47 um wide TopMetal2 buses account for about 240 fF on each port, mostly where they cross the plate straps. The rest, including all of the coupling to VSS, lies in the switches, their bars and their pads. Such narrow buses spread the path resistance over about 1.3 Ohm against the 0.1 Ohm allowed, so the wide buses stay until the two budgets are weighed against each other. A Metal2 copy of the switch strips, drawn first to lower the finger resistance, added 150 fF to each port (1.39 and 1.47 pF with it) and was taken out. The remainder follows the switch width, which is the margin question of the design review (V4).

The notch bench, run once on the extracted core (`signoff sim signoff/stopnotch.toml notch --corner tt --at fs=4e8 --samples 0`), read 22.98 dB of rejection, 2.10 dB of insertion loss and an S11 of -8.77 dB, against the -8 dB limit.

The plates carry 135 to 139 fF of wiring capacitance on the A side and 228 to 236 fF on the B side, 0.9% and 1.5% of the 16 pF path capacitor before the junctions, inside the 2% budget.
