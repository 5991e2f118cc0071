# Port bus too wide for TopMetal2

The first drawn core had each port bus as one TopMetal2 rectangle 47 um wide, and the kit's DRC deck reported Slt.c.TM2 twice (TopMetal2 wider than 30 um needs slits), in `signoff run signoff/notch_core.toml --only drc`. The width was chosen so that the bus resistance from the port label to the farthest switch stays within the 0.1 Ohm spread between paths. Each bus is now two 23.5 um strips 5 um apart, joined by a bridge over every switch's port pad and at both ends of the core, so no part of it is wider than 30 um and the strips still share the current between columns. The same run then reported no violation. To lower the port capacitance, each bus is now one 29 um strip over the port pads, within the 30 um limit, and the pads nearer the label land on fewer TopVia2 so that every path still sees the same bus resistance.
