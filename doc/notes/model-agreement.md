# Model against the transistors: idle plates leak at fast_hot

The model bench builds the harmonic model from block runs and compares its notch depth with one whole-filter notch run (row `model_agreement`, at most 2 dB). Three versions of the model were compared with the same transistor runs at fs = 400 MHz (`signoff sim signoff/stopnotch.toml model --corner C --at fs=4e8 --samples 0`, extracted core, counter and drivers as schematic). The transistor depth was 25.18 dB at tt, 28.80 dB at slow_hot and 21.59 dB at fast_hot.

| Model version | tt | slow_hot | fast_hot |
|---|---|---|---|
| Ideal rectangular windows of the switches' equivalent conduction, fixed plate capacitance | 27.31 dB (2.13 dB high) | | |
| Each switch's conductance profile through its edges | 26.71 dB (1.53) | 30.23 dB (1.43) | 24.95 dB (3.36) |
| Profile, the channel capacitance present only while a switch conducts, and the idle plates' leakage | 26.18 dB (1.00) | 29.77 dB (0.97) | 22.27 dB (0.67) |

The first version missed at tt, and the second at fast_hot, where the model also showed 0.18 dB less passband loss than the transistors. The phase record of the block run showed that the plates of an idle path sit about 0.1 V below ground (-0.11 V at tt and fast_hot, -0.09 V at slow_hot) while the ports sit at 0.1 V. Each switch that opens returns its channel charge, about 0.1 pF times its overdrive, half into its plate, and the plates' own capacitance to ground is only 0.1 to 0.2 pF. An off switch then sees its gate 0.1 V above its plate, so at fast_hot it conducts in weak inversion. The block run measures each plate's leakage against its voltage through the test mux, and its slope at the idle voltage is 104 µS at fast_hot against 3.4 µS at tt and 2.0 µS at slow_hot. The model now carries the channel capacitance (from a probe switch on and off) as a capacitance that exists only while the switch conducts, and the leakage as a conductance from each idle plate to ground.

The remaining error of about 1 dB at tt and slow_hot has the same sign at both corners (the model is deeper) and was not traced further. The plate dip is also a design lever that is not used yet: a phase low level a little below ground, or dummy switches that take the injected charge back, would cut the fast_hot leakage that limits the notch there (budget_rejection_timing).
