# Two ones loaded with the clock at 800 MHz

The whole-filter notch runs at fs = 100 MHz gave only 5.3 to 5.8 dB of rejection at every corner (full `signoff run`), while fs = 400 and 450 MHz gave 19.6 to 25.7 dB. A hand run of the counter at 800 MHz, tt, showed two adjacent hot phases circulating from the start. The start load pulled X0 up as soon as SYNC2 rose, and SYNC2 rises early in the high phase of the clock. A TSPC stage still evaluates a rising X while the clock is high, so stage 0 turned hot within that same period and again at the next edge, and stage 1 took the first of these. At 3.6 GHz SYNC2 rises late in the short high phase, which hid the fault in the startup bench.

Gating the load with the clock alone moved the fault to the other end: at 3.2 GHz and slow_hot, SYNC2 rose about 130 ps after the edge, the load got only the tail of the low phase, X0 reached 0.46 V and no one was loaded. The load now pulls X0 up through a PMOS gated by the clock in series with the LOADB device, so it acts only in low phases, and it stays armed until stage 0 is hot. A small latch (DONEB) is cleared while RUN is low and set by Q0, and LOADB is the NAND of SYNC2 and DONEB. This replaced the TSPC retiming stage that ended the load after one clock edge.

Hand runs of the counter alone, each output loaded with 20 fF, then counted with exactly one hot stage at 800 MHz (tt, slow_cold, fast_hot), at 3.2 and 3.6 GHz at slow_hot, at 3.6 GHz at slow_cold and fast_hot, and at 4.3 GHz at slow_hot.
