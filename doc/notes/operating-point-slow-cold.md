# Operating point lost at slow_cold

After the counter's start load was rebuilt, the whole-filter notch run at slow_cold, fs = 450 MHz, stopped with "Transient op failed, timestep too small" after dynamic gmin, true gmin and source stepping had all failed (`signoff sim` notch). One mismatch sample of the planted-fault copy of the fourwire bench had failed the same way at slow_cold in the full `signoff run` before. The filter holds many nodes that are defined at DC only through off transistors, such as the plates of the off paths, the test pins behind the off mux gates and the TSPC dynamic nodes. The sign-off now runs with `rshunt=1e12`, which places 1 TOhm from every node to ground. That converged the same deck at once, and against the 50 Ohm ports and the nanosecond time scale of the benches the shunts are negligible (a 10 fF node leaks with a 10 ms time constant).
