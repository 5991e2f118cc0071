# Plate selects driven by the smallest buffers

The first flow run took 30 fF as the load of every controller output, so each plate select got a sg13g2_buf_1. In the startup testbench at tt, PLATE_SEL3 then rose over about 1.2 ns (10 to 90 %). The extracted core puts 0.13 pF of wire on each plate select, 0.115 pF of it beside the two neighbouring selects, and a Gray step moves one neighbour the other way. The constraints now give the plate selects 0.28 pF and the port selects 0.13 pF, and the flow chose sg13g2_buf_2 for them. The select still rises in 0.63 ns (10 to 90 %) at tt and about 0.9 ns at the slow corners, so for a few hundred picoseconds at each step the force gates of the old and the new switch are both partly on. The four-wire readings are taken 100 ns after each strobe, so no figure moves.
