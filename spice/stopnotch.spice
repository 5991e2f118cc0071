* stopnotch top
.include counter.spice
.include phase_driver.spice
.include controller_rtl.spice
.include notch_core.spice

.subckt stopnotch VDD VSS RFIN RFOUT CLK RESET_N TEST STROBE FORCE_P FORCE_N SENSE_P SENSE_N

* controller
XCONTROL RESET_N TEST STROBE RUN HOLD_N0 HOLD_N1 HOLD_N2 HOLD_N3 HOLD_N4 HOLD_N5 HOLD_N6 HOLD_N7
+ PLATE_SEL0 PLATE_SEL1 PLATE_SEL2 PLATE_SEL3 PLATE_SEL4 PLATE_SEL5 PLATE_SEL6 PLATE_SEL7 PLATE_SEL8 PLATE_SEL9 PLATE_SEL10 PLATE_SEL11 PLATE_SEL12 PLATE_SEL13 PLATE_SEL14 PLATE_SEL15
+ PORT_SEL0 PORT_SEL1 VDD VSS controller_rtl

* ring counter
XCOUNTER CLK RUN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 VDD VSS counter

* phase drivers
XDRIVE0 QB0 HOLD_N0 PHASE0 VDD VSS phase_driver
XDRIVE1 QB1 HOLD_N1 PHASE1 VDD VSS phase_driver
XDRIVE2 QB2 HOLD_N2 PHASE2 VDD VSS phase_driver
XDRIVE3 QB3 HOLD_N3 PHASE3 VDD VSS phase_driver
XDRIVE4 QB4 HOLD_N4 PHASE4 VDD VSS phase_driver
XDRIVE5 QB5 HOLD_N5 PHASE5 VDD VSS phase_driver
XDRIVE6 QB6 HOLD_N6 PHASE6 VDD VSS phase_driver
XDRIVE7 QB7 HOLD_N7 PHASE7 VDD VSS phase_driver

* core
XCORE RFIN RFOUT PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 PHASE5 PHASE6 PHASE7
+ PLATE_SEL0 PLATE_SEL1 PLATE_SEL2 PLATE_SEL3 PLATE_SEL4 PLATE_SEL5 PLATE_SEL6 PLATE_SEL7 PLATE_SEL8 PLATE_SEL9 PLATE_SEL10 PLATE_SEL11 PLATE_SEL12 PLATE_SEL13 PLATE_SEL14 PLATE_SEL15
+ PORT_SEL0 PORT_SEL1 FORCE_P FORCE_N SENSE_P SENSE_N VDD VSS notch_core

* wire loads, estimated until the core is drawn
* Each phase line runs about 300 um from its driver to the spine on Metal3.
CWPHASE0 PHASE0 VSS 50f
CWPHASE1 PHASE1 VSS 50f
CWPHASE2 PHASE2 VSS 50f
CWPHASE3 PHASE3 VSS 50f
CWPHASE4 PHASE4 VSS 50f
CWPHASE5 PHASE5 VSS 50f
CWPHASE6 PHASE6 VSS 50f
CWPHASE7 PHASE7 VSS 50f
* Port buses run the length of the spine on top metal, with the pad.
CWRFIN RFIN VSS 60f
CWRFOUT RFOUT VSS 60f

.ends stopnotch
