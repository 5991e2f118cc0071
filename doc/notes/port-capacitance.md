# Port capacitance over its budget

The `port_capacitance` record (AC run of the core in test hold, path 0 held on, both ports driven with the same AC voltage so that the path capacitor carries none) gives 0.84 pF at RFIN and 0.90 pF at RFOUT at 510 MHz at tt, on the schematic. The budget is 0.8 pF per port, including the conducting path's plates, and the top adds an estimated 60 fF of bus and pad on each port. The seven off switches give about 0.5 pF, the held path's plate and its switch about 0.15 pF, the test mux about 25 fF, and RFOUT carries the MIM bottom plate of the held path. S11 at fs + 60 MHz is still inside the specification's -8 dB at 450 MHz (-9.8 dB at tt, `signoff sim` notch at tt, fs = 450 MHz), but it is short of the -10 dB target, so the budget stays open until the switches or the bottom-plate side are revisited with the layout.
