# Four-wire readings drifting within a group

The first cut of the `fourwire` bench stepped every 200 ns and showed a worst deviation of 1.27% without mismatch, with the early switches of each group reading up to 1.3% low (hand run against a stand-in rig of the core at tt). The port that carries the force current settles about 60 mV higher, and its 1 nF board capacitor charges through the 50 Ohm termination and the FORCE_N path, so the time constant is about 110 ns. The first step of each group now lasts 600 ns and the other steps 100 ns, which left 0.015% on the same rig.
