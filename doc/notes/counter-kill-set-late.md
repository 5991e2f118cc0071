# Kill flag set too late for adjacent ones

The first extra-one check set its flag from Q0 through the Q tap, an inverter and a latch, six gates after the capturing edge. Two adjacent ones need the flag within the same period, before X0 rises again in the low phase, and at slow_hot the flag came one period late, so adjacent ones circulated unchanged. The flag is now set by a PMOS on Y0, two gates after the edge, and held by TAP0 for the rest of the period, with a weak keeper on its state node and a buffer to the kill device. Seen in hand runs of the counter and drivers at slow_hot and tt, 3.6 GHz (schematic).
