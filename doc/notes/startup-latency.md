# Start too late for the startup bench at the slow corners

The startup bench counts phase errors from eight clock periods after the reset release and after the return from test mode. With the phase retimer, the first phase appears about one period later than in the first cut, and the start load, then four 1.5 um PMOS in series (SYNC2B, DONE, KILL and CK), needed two low phases to lift X0 at slow_hot. The bench found 2 errors in each window (`signoff sim` startup, slow_hot, fs = 450 MHz, 4 phase errors). Taking KILL out of the load stack, since DONE now ends the load in time, gave 2 errors, and widening the remaining three PMOS to 3 um gave none.

At slow_cold the first phase after the return from test mode then appeared at the first counted period, 9 periods after TEST falls, and the bench counted 1 error (`signoff sim` startup, slow_cold, fs = 450 MHz). A probe of that run showed SYNC2 rising one period late: SYNC1 rose 140 ps after its capturing edge, and the master of SYNC2 could not follow it within the 139 ps low phase, so SYNC2 waited for the next edge. The synchroniser flops' pass gates and inverters were doubled and the CKS inverter tripled, so that CKS trails CK by less. SYNC2 then follows SYNC1 on the next edge, and the startup bench counts no error at any corner (`signoff sim signoff/stopnotch.toml startup ring --samples 0`, all four corners, schematic).
