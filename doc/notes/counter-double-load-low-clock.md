# Two ones loaded with the clock at 800 MHz

The whole-filter notch runs at fs = 100 MHz gave only 5.3 to 5.8 dB of rejection at every corner (full `signoff run`), while fs = 400 and 450 MHz gave 19.6 to 25.7 dB. A hand run of the counter at 800 MHz, tt, showed two adjacent hot phases circulating from the start. The start load pulled X0 up as soon as SYNC2 rose, and SYNC2 rises early in the high phase of the clock. A TSPC stage still evaluates a rising X while the clock is high, so stage 0 turned hot within that same period and again at the next edge, and stage 1 took the first of these. At 3.6 GHz SYNC2 rises late in the short high phase, which hid the fault in the startup bench.

Gating the load with the clock alone moved the fault to the other end: at 3.2 GHz and slow_hot, SYNC2 rose about 130 ps after the edge, the load got only the tail of the low phase, X0 reached 0.46 V and no one was loaded. A load that stayed armed until Q0 set a small latch then started at every corner in hand runs of the counter alone, but in the whole-filter notch run at slow_cold, fs = 450 MHz, it loaded two ones and the notch fell to 2.8 dB (clean-clone CI run). The latch was set about 150 ps after the capturing edge, later than the start of the next low phase, and the slow release of the pull-down on X0 left X0 high into the next edge.

The load is now a three-PMOS stack on X0, gated by SYNC2B, DONE and the clock, so it acts only in low phases while SYNC2 is high and DONE is low. DONE is a latch cleared while RUN is low and set by Y0, which falls one gate after the edge at which stage 0 turns hot. The same DONE opens the pull-down of X0 (2 um NMOS in series), so the load never fights it and X0 is pulled low in the next low phase. This replaced the TSPC retiming stage and the LOADB gate.

Hand runs of the counter alone, each output loaded with 20 fF, counted with exactly one hot stage at 800 MHz (tt, slow_cold, fast_hot) and at 3.6 GHz (tt, slow_cold, slow_hot, fast_hot), and the failing whole-filter deck at slow_cold, fs = 450 MHz, then held one hot phase in every period. At 4.3 GHz at slow_hot no one is loaded, so the 4.3 GHz margin of design review R4 is given up in favour of the 800 MHz clock that the specification needs.
