# Capacitor array not common-centroid

The common-centroid array has replaced the drawing described here (design note on the common-centroid core); this note is kept as the record of the earlier drawing.

The drawn core places each path's four 5 pF units in one column, two above and two below the spine, so the centroid of path k sits at column k and a capacitance gradient along the spine shows up as a spread between paths. The specification asks for a common-centroid array, so this requirement is not met.

An arrangement that meets it was drawn as a trial (not committed) and passed DRC and LVS against a matching test mux schematic (`signoff run` on a copy of `signoff/notch_core.toml` pointing at the trial, `--only drc,lvs`). The upper pair of column k belongs to path k and the lower pair to path 7 - k, so every path's units are point-symmetric about the middle of the array. Each switch is drawn as two 60 um halves, one beside each of its pairs, and LVS merges the halves. Each half has its own test mux tile with half-size gates and its own inverter, so forcing and sensing at both halves keeps the plate join between them out of the four-wire reading. The two plate pieces of each path are joined by one Metal4 track, and the two phase lines of each path are joined below the array on TopMetal2. The script's estimates for this trial were 0.46 to 0.48 Ohm of wiring per path and 3.4 to 4.3 Ohm per phase line, both inside their budgets, and the core grew from 614 x 346 um to 662 x 411 um.

The trial was not adopted because it made the ports and the power worse. With the trial's merged extracted view, the `port_capacitance` record read 1.40 pF at RFIN and 1.52 pF at RFOUT against 1.23 and 1.29 pF for the adopted layout (`signoff sim` port_capacitance at tt, each on its own extracted view). Run side by side with the same counter and drivers, the tt notch bench read an S11 of -9.38 dB against -9.73 dB, 1.97 dB of insertion loss against 1.86 dB, and 10.17 mW against 9.38 mW, over the 10 mW limit (`signoff sim` notch at tt, fs = 400 MHz, no samples). In Magic's extraction the plate joins and the second tiles raised the A plate of path 0 from 158 to 284 fF and its B plate from 248 to 371 fF, the second tiles added about 25 fF to each port, and the doubled phase wiring raised each phase line from about 105 fF to about 270 fF. The clock feedthrough at fs rose to 15.3 dB below the notch residue, against 33.5 dB in the adopted layout.
