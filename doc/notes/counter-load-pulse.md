# Start load missed the latch's low phase

The start load first pulled up the node between the two input PMOS of stage 0, so it could act only while CK was low. At slow_hot and 4.3 GHz the second synchroniser flop rises about 110 ps after the clock edge, and the ring clear is released later still, so the load pulse fell almost entirely within the high phase and no one was loaded. The load PMOS now pulls X0 up directly, and a series NMOS gated by the same LOADB opens the pull-down of stage 0 while the load lasts, so the two never fight.

The load pulse runs from the rise of SYNC2 to the next clock edge. It is ended by a bare TSPC stage that samples SYNC2 on that edge, in place of the third static flop, which at slow_hot sometimes caught SYNC2 one period late and loaded two ones. Seen in hand runs of the counter and drivers at slow_hot, 4.3 GHz.
