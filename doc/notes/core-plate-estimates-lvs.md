# Ideal plate capacitors in the core's schematic

LVS of the first drawn core stopped before comparing: `signoff run signoff/notch_core.toml --only drc,lvs` reported that the schematic holds ideal elements (CWA0 to CWB7), the estimated plate loads that stood in `spice/notch_core.spice` until the core was drawn. They were removed, as the extracted core now carries the plate capacitance, and LVS then matched 193 devices and 34 ports. The phase-line and port estimates in `spice/stopnotch.spice` stay, because they stand for wiring outside the core.
