# Synchroniser flop released with its output high

The first static synchroniser flop reset only its output gates, so the master and the slave both stored zero during reset. When RUN rose, the slave's own state read as one and all three flops rose together, so no start load was made and the ring stayed empty. The reset now sits in the weak feedback gates of both latches, and the master is reset to the level that the slave holds, so the two agree when RUN rises. Seen in a hand run of the counter and drivers at tt, 3.6 GHz.
