* Notch core
.include switch_core.spice
.include bias.spice
.include test_mux.spice

.subckt notch_core RFIN RFOUT PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 PHASE5 PHASE6 PHASE7
+ PLATE_SEL0 PLATE_SEL1 PLATE_SEL2 PLATE_SEL3 PLATE_SEL4 PLATE_SEL5 PLATE_SEL6 PLATE_SEL7
+ PLATE_SEL8 PLATE_SEL9 PLATE_SEL10 PLATE_SEL11 PLATE_SEL12 PLATE_SEL13 PLATE_SEL14 PLATE_SEL15
+ PORT_SEL0 PORT_SEL1 FORCE_P FORCE_N SENSE_P SENSE_N VDD VSS

XSWITCH RFIN RFOUT PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 PHASE5 PHASE6 PHASE7
+ A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 VSS switch_core

XBIAS RFIN RFOUT VDD VSS bias

XMUX A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 RFIN RFOUT
+ PLATE_SEL0 PLATE_SEL1 PLATE_SEL2 PLATE_SEL3 PLATE_SEL4 PLATE_SEL5 PLATE_SEL6 PLATE_SEL7
+ PLATE_SEL8 PLATE_SEL9 PLATE_SEL10 PLATE_SEL11 PLATE_SEL12 PLATE_SEL13 PLATE_SEL14 PLATE_SEL15
+ PORT_SEL0 PORT_SEL1 FORCE_P FORCE_N SENSE_P SENSE_N VDD VSS test_mux

.ends notch_core
