# Dummy loads slowed the ring hop

To make all eight hops alike, every ring stage was given the start load, the kill device, the enable in its pull-down and the taps that only stage 0 uses. With the first cut's 4 um load stack copied into every stage, and the extra clock gates on CK, the X and Q nodes of every stage and the internal clock edges slowed, so at slow_cold (3.6 GHz) X did not fall before the next edge and ones multiplied in the ring. The load stack was cut to 1.5 um PMOS, which still loads a one because X0 keeps its charge from one low phase to the next while DONE holds the pull-down off, and the kill device to 1 um. The load was later widened again to three 3 um PMOS (see the note on the start latency), as only the drain of the one next to X loads the ring. Seen in hand runs of the counter with eight loaded drivers at slow_cold, 3.6 GHz (schematic).
