* stopnotch top
.include counter.spice
.include phase_driver.spice
.include controller_rtl.spice
.include notch_core.spice
.include decap.spice

* filter with the controller's RTL, for the normal-mode benches
.subckt stopnotch VDD VSS RFIN RFOUT CLK RESET_N TEST STROBE FORCE_P FORCE_N SENSE_P SENSE_N
XCONTROL RESET_N TEST STROBE RUN HOLD_N0 HOLD_N1 HOLD_N2 HOLD_N3 HOLD_N4 HOLD_N5 HOLD_N6 HOLD_N7
+ PLATE_SEL0 PLATE_SEL1 PLATE_SEL2 PLATE_SEL3 PLATE_SEL4 PLATE_SEL5 PLATE_SEL6 PLATE_SEL7 PLATE_SEL8 PLATE_SEL9 PLATE_SEL10 PLATE_SEL11 PLATE_SEL12 PLATE_SEL13 PLATE_SEL14 PLATE_SEL15
+ PORT_SEL0 PORT_SEL1 VDD VSS controller_rtl
XFILTER VDD VSS RFIN RFOUT CLK FORCE_P FORCE_N SENSE_P SENSE_N
+ RUN HOLD_N0 HOLD_N1 HOLD_N2 HOLD_N3 HOLD_N4 HOLD_N5 HOLD_N6 HOLD_N7
+ PLATE_SEL0 PLATE_SEL1 PLATE_SEL2 PLATE_SEL3 PLATE_SEL4 PLATE_SEL5 PLATE_SEL6 PLATE_SEL7 PLATE_SEL8 PLATE_SEL9 PLATE_SEL10 PLATE_SEL11 PLATE_SEL12 PLATE_SEL13 PLATE_SEL14 PLATE_SEL15
+ PORT_SEL0 PORT_SEL1 stopnotch_filter
.ends stopnotch

* filter with the routed controller in standard cells
* The deck includes controller_routed.spice, which the flow target writes under build/.
.subckt stopnotch_routed VDD VSS RFIN RFOUT CLK RESET_N TEST STROBE FORCE_P FORCE_N SENSE_P SENSE_N
XCONTROL RESET_N TEST STROBE RUN HOLD_N0 HOLD_N1 HOLD_N2 HOLD_N3 HOLD_N4 HOLD_N5 HOLD_N6 HOLD_N7
+ PLATE_SEL0 PLATE_SEL1 PLATE_SEL2 PLATE_SEL3 PLATE_SEL4 PLATE_SEL5 PLATE_SEL6 PLATE_SEL7 PLATE_SEL8 PLATE_SEL9 PLATE_SEL10 PLATE_SEL11 PLATE_SEL12 PLATE_SEL13 PLATE_SEL14 PLATE_SEL15
+ PORT_SEL0 PORT_SEL1 VDD VSS controller_routed
XFILTER VDD VSS RFIN RFOUT CLK FORCE_P FORCE_N SENSE_P SENSE_N
+ RUN HOLD_N0 HOLD_N1 HOLD_N2 HOLD_N3 HOLD_N4 HOLD_N5 HOLD_N6 HOLD_N7
+ PLATE_SEL0 PLATE_SEL1 PLATE_SEL2 PLATE_SEL3 PLATE_SEL4 PLATE_SEL5 PLATE_SEL6 PLATE_SEL7 PLATE_SEL8 PLATE_SEL9 PLATE_SEL10 PLATE_SEL11 PLATE_SEL12 PLATE_SEL13 PLATE_SEL14 PLATE_SEL15
+ PORT_SEL0 PORT_SEL1 stopnotch_filter
.ends stopnotch_routed

* everything but the controller
.subckt stopnotch_filter VDD VSS RFIN RFOUT CLK FORCE_P FORCE_N SENSE_P SENSE_N
+ RUN HOLD_N0 HOLD_N1 HOLD_N2 HOLD_N3 HOLD_N4 HOLD_N5 HOLD_N6 HOLD_N7
+ PLATE_SEL0 PLATE_SEL1 PLATE_SEL2 PLATE_SEL3 PLATE_SEL4 PLATE_SEL5 PLATE_SEL6 PLATE_SEL7 PLATE_SEL8 PLATE_SEL9 PLATE_SEL10 PLATE_SEL11 PLATE_SEL12 PLATE_SEL13 PLATE_SEL14 PLATE_SEL15
+ PORT_SEL0 PORT_SEL1

* ring counter
XCOUNTER CLKW RUN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 VDD VSS counter

* phase drivers, each placed at its two switches
XDRIVE0 QBW0 HOLD_N0 PHASED0 VDD VSS phase_driver
XDRIVE1 QBW1 HOLD_N1 PHASED1 VDD VSS phase_driver
XDRIVE2 QBW2 HOLD_N2 PHASED2 VDD VSS phase_driver
XDRIVE3 QBW3 HOLD_N3 PHASED3 VDD VSS phase_driver
XDRIVE4 QBW4 HOLD_N4 PHASED4 VDD VSS phase_driver
XDRIVE5 QBW5 HOLD_N5 PHASED5 VDD VSS phase_driver
XDRIVE6 QBW6 HOLD_N6 PHASED6 VDD VSS phase_driver
XDRIVE7 QBW7 HOLD_N7 PHASED7 VDD VSS phase_driver

* supply decoupling, beside the driver row and the counter
XDECAP DECAP_VDD DECAP_VSS decap

* core
XCORE RFIN RFOUT PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 PHASE5 PHASE6 PHASE7
+ PLATE_SEL0 PLATE_SEL1 PLATE_SEL2 PLATE_SEL3 PLATE_SEL4 PLATE_SEL5 PLATE_SEL6 PLATE_SEL7 PLATE_SEL8 PLATE_SEL9 PLATE_SEL10 PLATE_SEL11 PLATE_SEL12 PLATE_SEL13 PLATE_SEL14 PLATE_SEL15
+ PORT_SEL0 PORT_SEL1 FORCE_P FORCE_N SENSE_P SENSE_N VDD VSS notch_core

* wire loads, estimated until the core is drawn
* These R and C elements are wire estimates, not devices, and leave the top once it is drawn and
* extracted. The figures come from the floorplan in the note on the counter and driver floorplan,
* with the sheet resistance and capacitance of the kit's Magic extraction deck (typical style).

* decoupling straps, 100 um of TopMetal1 20 um wide on each supply with its via stacks
RWDECAPP VDD DECAP_VDD 0.1
RWDECAPN VSS DECAP_VSS 0.1

* clock input, 200 um of Metal3 2 um wide from the pad to the clock buffer
CWCLK1 CLK VSS 10f
RWCLK CLK CLKW 8.8
CWCLK2 CLKW VSS 10f

* QB runs, 150 um of Metal2 0.4 um wide each, routed to equal length from the counter at the middle of the spine
CWQB0A QB0 VSS 8.75f
RWQB0 QB0 QBW0 33
CWQB0B QBW0 VSS 8.75f
CWQB1A QB1 VSS 8.75f
RWQB1 QB1 QBW1 33
CWQB1B QBW1 VSS 8.75f
CWQB2A QB2 VSS 8.75f
RWQB2 QB2 QBW2 33
CWQB2B QBW2 VSS 8.75f
CWQB3A QB3 VSS 8.75f
RWQB3 QB3 QBW3 33
CWQB3B QBW3 VSS 8.75f
CWQB4A QB4 VSS 8.75f
RWQB4 QB4 QBW4 33
CWQB4B QBW4 VSS 8.75f
CWQB5A QB5 VSS 8.75f
RWQB5 QB5 QBW5 33
CWQB5B QBW5 VSS 8.75f
CWQB6A QB6 VSS 8.75f
RWQB6 QB6 QBW6 33
CWQB6B QBW6 VSS 8.75f
CWQB7A QB7 VSS 8.75f
RWQB7 QB7 QBW7 33
CWQB7B QBW7 VSS 8.75f

* phase lines, 200 um of TopMetal2 2 um wide from each driver to its two switch gates
* 1.1 Ohm of line and 0.4 Ohm of via stacks, with the neighbouring phase lines counted as ground
CWPHASE0A PHASED0 VSS 20f
RWPHASE0 PHASED0 PHASE0 1.5
CWPHASE0B PHASE0 VSS 20f
CWPHASE1A PHASED1 VSS 20f
RWPHASE1 PHASED1 PHASE1 1.5
CWPHASE1B PHASE1 VSS 20f
CWPHASE2A PHASED2 VSS 20f
RWPHASE2 PHASED2 PHASE2 1.5
CWPHASE2B PHASE2 VSS 20f
CWPHASE3A PHASED3 VSS 20f
RWPHASE3 PHASED3 PHASE3 1.5
CWPHASE3B PHASE3 VSS 20f
CWPHASE4A PHASED4 VSS 20f
RWPHASE4 PHASED4 PHASE4 1.5
CWPHASE4B PHASE4 VSS 20f
CWPHASE5A PHASED5 VSS 20f
RWPHASE5 PHASED5 PHASE5 1.5
CWPHASE5B PHASE5 VSS 20f
CWPHASE6A PHASED6 VSS 20f
RWPHASE6 PHASED6 PHASE6 1.5
CWPHASE6B PHASE6 VSS 20f
CWPHASE7A PHASED7 VSS 20f
RWPHASE7 PHASED7 PHASE7 1.5
CWPHASE7B PHASE7 VSS 20f

* Port buses run the length of the spine on top metal, with the pad.
CWRFIN RFIN VSS 60f
CWRFOUT RFOUT VSS 60f

.ends stopnotch_filter
