# Plate strap too close to the port pad

Shortening the switch's strip extensions from 1.5 to 0.3 um moved each switch and its port bar 1.2 um toward the plate strap, which left 1.3 um of TopMetal1 between the strap and the port pad. `signoff run signoff/notch_core.toml --only drc` reported TM1.b (1.64 um) at all 16 switches. The strap now ends 16 um from the column edge and the pad keeps 2.3 um on both sides. The layout script now stops with a message when a change of the switch size leaves less than the TopMetal1 spacing between the straps and the pad.
