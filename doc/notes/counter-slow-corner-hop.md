# Ring hop too slow at the slow corners

The first TSPC ring counted at tt with the clock at 3.6 GHz, but at slow_cold (3.6 GHz) and slow_hot (4.3 GHz) it lost the one within the first hop. The clock buffer's first stage drove four times its own gate, so the internal clock at the slow corners was close to a sine, and the low phase in which X must rise through two PMOS in series was too short. Each ring node also carried more load than it drives: the output stage fed a chain of three inverters, and the load devices of stage 0 sat on X0 and Q0.

The fix has four parts. The clock buffer is tapered by about three per stage. Every ring stage is skewed towards the transitions of the hot bit (wide P1 pair and P3, strong NI, the opposite devices narrow) and its wide devices use two fingers to halve their drain junctions. Q is now the stage's own output node, and a single small inverter feeds the driver, off the ring path. The start load no longer loads the ring (see the note on the start load). In a hand run of the counter with eight drivers and their switch loads, the ring counts at slow_hot at 4.3 GHz and at slow_cold at 3.6 GHz and 4.3 GHz, and at fast_hot at 3.6 GHz.

Note that the precharge PMOS must not be narrowed with the rest: with 0.8 um the node Y of a stage that has just been hot did not recharge within the low phase, and ones piled up in the ring.
