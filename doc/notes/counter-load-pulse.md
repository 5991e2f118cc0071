# Start load two periods wide at slow_hot

At slow_hot with the clock at 4.3 GHz the second synchroniser output rose so late that the third flop caught it one period late. The load pulse then spanned two clock edges and put two ones into stage 0. The load device in stage 0 now has a second PMOS in series, gated by Q0, so the load stops once stage 0 holds the one. This is meant to make a pulse one or two periods wide load exactly one. The two-period case has not yet been run at a corner where the ring also counts, because the ring hop still fails at slow_hot. Seen in a hand run of the counter and drivers.
