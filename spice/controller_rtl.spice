* Controller RTL through d_cosim
.subckt controller_rtl RESET_N TEST STROBE RUN
+ HOLD_N0 HOLD_N1 HOLD_N2 HOLD_N3 HOLD_N4 HOLD_N5 HOLD_N6 HOLD_N7
+ PLATE_SEL0 PLATE_SEL1 PLATE_SEL2 PLATE_SEL3 PLATE_SEL4 PLATE_SEL5 PLATE_SEL6 PLATE_SEL7
+ PLATE_SEL8 PLATE_SEL9 PLATE_SEL10 PLATE_SEL11 PLATE_SEL12 PLATE_SEL13 PLATE_SEL14 PLATE_SEL15
+ PORT_SEL0 PORT_SEL1 VDD VSS

* input bridges
* The threshold sits at mid-supply, as for a CMOS input.
AIN [RESET_N TEST STROBE] [reset_n_d test_d strobe_d] controller_input
.model controller_input adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=20p fall_delay=20p

* controller logic
* Icarus takes each bus MSB first, in the order of the module's ports.
* 150 ps stands for the clock-to-output and decode delay of small standard cells.
ALOGIC [reset_n_d test_d strobe_d]
+ [ run_d hold_n7_d hold_n6_d hold_n5_d hold_n4_d hold_n3_d hold_n2_d
+ hold_n1_d hold_n0_d plate_sel15_d plate_sel14_d plate_sel13_d plate_sel12_d
+ plate_sel11_d plate_sel10_d plate_sel9_d plate_sel8_d plate_sel7_d
+ plate_sel6_d plate_sel5_d plate_sel4_d plate_sel3_d plate_sel2_d
+ plate_sel1_d plate_sel0_d port_sel1_d port_sel0_d ]
+ controller_logic
.model controller_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"] delay=150p

* output bridges
* 110 ps ramps give 88 ps from 10 to 90%, as a small standard-cell driver would.
AOUT
+ [ run_d hold_n7_d hold_n6_d hold_n5_d hold_n4_d hold_n3_d hold_n2_d
+ hold_n1_d hold_n0_d plate_sel15_d plate_sel14_d plate_sel13_d plate_sel12_d
+ plate_sel11_d plate_sel10_d plate_sel9_d plate_sel8_d plate_sel7_d
+ plate_sel6_d plate_sel5_d plate_sel4_d plate_sel3_d plate_sel2_d
+ plate_sel1_d plate_sel0_d port_sel1_d port_sel0_d ]
+ [ RUN HOLD_N7 HOLD_N6 HOLD_N5 HOLD_N4 HOLD_N3 HOLD_N2 HOLD_N1 HOLD_N0
+ PLATE_SEL15 PLATE_SEL14 PLATE_SEL13 PLATE_SEL12 PLATE_SEL11 PLATE_SEL10
+ PLATE_SEL9 PLATE_SEL8 PLATE_SEL7 PLATE_SEL6 PLATE_SEL5 PLATE_SEL4 PLATE_SEL3
+ PLATE_SEL2 PLATE_SEL1 PLATE_SEL0 PORT_SEL1 PORT_SEL0 ]
+ controller_output
.model controller_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=110p t_fall=110p

.ends controller_rtl
