# Ring hop too slow at the slow corners

The TSPC ring counts at tt with the clock at 3.6 GHz, but at slow_cold (3.6 GHz) and slow_hot (4.3 GHz) it loses the one within the first hop. After the load, stage 0 holds its one for only about 100 ps, and stage 1 misses it. The hot hop passes the precharged node, the output stage, the ring inverter and the input latch, which must rise through two PMOS in series while CK is low. At the slow corners the internal clock is close to a sine, so that low phase is short. The fault is open. Shorter hop paths are needed: a stronger clock buffer, a lighter input latch and node X, and possibly a ring that takes its next D straight from QN. Each of these must keep the ring free of the TSPC output glitch, which is why the ring holds one low bit among seven high ones.
