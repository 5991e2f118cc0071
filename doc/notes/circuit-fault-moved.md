# Planted circuit fault moved out of the drawn core

The first planted circuit fault moved a sense tap of the test mux to the tester side of a force gate, in `spice/test_mux.spice`. Once the notch core is drawn, every bench of the whole filter simulates the core's extracted netlist, which the layout script draws without reading the mux's connections, so a patch to the mux's schematic no longer reaches any simulation and the four-wire row could not catch it. The drawn core has its own planted layout fault, caught by LVS.

The circuit fault is now an index slip in the top's wiring (`tests/faults/hold_index_slip.patch`): the driver of path 5 takes HOLD_N4. In test mode path 5 is never held and its switches read open. A `signoff sim` of `fourwire` at tt with the slip applied read a worst deviation of 681 % (mean 250 Ohm), against 1.5 % without it, so the switch_match row catches it. In normal mode every HOLD_N is high, so the slip leaves the other rows alone.
