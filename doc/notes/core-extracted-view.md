# Extracted view of the core

Magic's extraction lists each ng=30 switch as 30 transistors of one finger, 672 transistors in all for the core. `make extracted` runs `signoff extract` with the view variable emptied, which gives Magic's own netlist in `build/layout/magic/`, and `layout/merge_fingers.py` joins the parallel fingers of each transistor into one device with the summed width, finger count, junction areas and perimeters, taking each finger's orientation into account. Every capacitor is kept, so the view holds all of Magic's wiring capacitance (5.94 pF in the current build, `make extracted`). The merged switches carry exactly the schematic's junction areas (ad = 22.8p, as = 24p). `signoff run signoff/notch_core.toml` matches the view against the schematic and simulates it.

The four-wire bench of the core alone (`signoff sim signoff/notch_core.toml core_fourwire --corner tt --samples 0`) took 3.2 s of analysis on the merged view and 12.1 s on Magic's own netlist (`-D view=`), and read the same mean of 7.268 Ohm.
