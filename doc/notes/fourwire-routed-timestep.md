# Four-wire run with the routed controller stopped on a strobe

The four-wire testbench with the routed controller (`make fourwire-routed`, nominal devices) stopped with "timestep too small" at a strobe of the S2 group, at fast_hot (1.90015 us, Gear, reltol 1e-3 and 1e-4, and with a 1 ns maximum step) and at slow_hot (2.2 us, Gear, reltol 1e-3). ngspice named force_source or reset_n as the node that did not converge. With trapezoidal integration, fast_hot and slow_hot ran but slow_cold stopped the same way at 2.2 us. The cause was not found. The same top with the RTL controller runs with Gear at every corner. The record deck now uses trapezoidal integration with trtol=1, which ran at slow_cold, so it differs from the CI deck in its integration method as well as in its top.
