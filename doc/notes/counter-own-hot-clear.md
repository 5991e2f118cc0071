# Own-hot clear of X tried and dropped

A pull-down on X gated by the stage's own Q was tried, because a stage is never hot in two periods running and such a device would drop the second of two adjacent ones at once. Its gate load on Q slowed the hop at slow_cold and slow_hot so much that the one was lost after a few stages (`signoff sim` ring, case 1, 37 and 41 phase errors). Gated by the retimer output instead, it came half a period too late to stop a second capture. It was removed, and double loads are prevented at the DONE set instead (see the note on the DONE set).
