* Test mux

.subckt test_mux A0 A1 A2 A3 A4 A5 A6 A7
+ B0 B1 B2 B3 B4 B5 B6 B7
+ RFIN RFOUT
+ PLATE_SEL0 PLATE_SEL1 PLATE_SEL2 PLATE_SEL3 PLATE_SEL4 PLATE_SEL5 PLATE_SEL6 PLATE_SEL7
+ PLATE_SEL8 PLATE_SEL9 PLATE_SEL10 PLATE_SEL11 PLATE_SEL12 PLATE_SEL13 PLATE_SEL14 PLATE_SEL15
+ PORT_SEL0 PORT_SEL1 FORCE_P FORCE_N SENSE_P SENSE_N VDD VSS

* select complements
* Minimum inverters: each drives one or three small PMOS gates.
XINVN0 plate_sel0_b PLATE_SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINVP0 plate_sel0_b PLATE_SEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINVN1 plate_sel1_b PLATE_SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINVP1 plate_sel1_b PLATE_SEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINVN2 plate_sel2_b PLATE_SEL2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINVP2 plate_sel2_b PLATE_SEL2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINVN3 plate_sel3_b PLATE_SEL3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINVP3 plate_sel3_b PLATE_SEL3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINVN4 plate_sel4_b PLATE_SEL4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINVP4 plate_sel4_b PLATE_SEL4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINVN5 plate_sel5_b PLATE_SEL5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINVP5 plate_sel5_b PLATE_SEL5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINVN6 plate_sel6_b PLATE_SEL6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINVP6 plate_sel6_b PLATE_SEL6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINVN7 plate_sel7_b PLATE_SEL7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINVP7 plate_sel7_b PLATE_SEL7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINVN8 plate_sel8_b PLATE_SEL8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINVP8 plate_sel8_b PLATE_SEL8 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINVN9 plate_sel9_b PLATE_SEL9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINVP9 plate_sel9_b PLATE_SEL9 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINVN10 plate_sel10_b PLATE_SEL10 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINVP10 plate_sel10_b PLATE_SEL10 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINVN11 plate_sel11_b PLATE_SEL11 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINVP11 plate_sel11_b PLATE_SEL11 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINVN12 plate_sel12_b PLATE_SEL12 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINVP12 plate_sel12_b PLATE_SEL12 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINVN13 plate_sel13_b PLATE_SEL13 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINVP13 plate_sel13_b PLATE_SEL13 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINVN14 plate_sel14_b PLATE_SEL14 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINVP14 plate_sel14_b PLATE_SEL14 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XINVN15 plate_sel15_b PLATE_SEL15 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XINVP15 plate_sel15_b PLATE_SEL15 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPINVN0 port_sel0_b PORT_SEL0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPINVP0 port_sel0_b PORT_SEL0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPINVN1 port_sel1_b PORT_SEL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPINVP1 port_sel1_b PORT_SEL1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switch 0, S1 of path 0
* 12 um NMOS passes 1 mA at slow_cold with FORCE_P well below VDD, so the off PMOS
* gates elsewhere stay off. Its shared drain faces the plate.
* At the plate level the NMOS conducts, and the 1 um PMOS serves a higher force level.
XFPN0 A0 PLATE_SEL0 FORCE_P VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XFPP0 A0 plate_sel0_b FORCE_P VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The sense gates carry no current, so they stay near minimum to spare the port.
* Off, the mux adds about 23 fF to each port and 10 fF to each plate.
XSPN0 A0 PLATE_SEL0 SENSE_P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPP0 A0 plate_sel0_b SENSE_P VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSNN0 RFIN PLATE_SEL0 SENSE_N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNP0 RFIN plate_sel0_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch 1, S1 of path 1
XFPN1 A1 PLATE_SEL1 FORCE_P VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XFPP1 A1 plate_sel1_b FORCE_P VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPN1 A1 PLATE_SEL1 SENSE_P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPP1 A1 plate_sel1_b SENSE_P VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSNN1 RFIN PLATE_SEL1 SENSE_N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNP1 RFIN plate_sel1_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch 2, S1 of path 2
XFPN2 A2 PLATE_SEL2 FORCE_P VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XFPP2 A2 plate_sel2_b FORCE_P VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPN2 A2 PLATE_SEL2 SENSE_P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPP2 A2 plate_sel2_b SENSE_P VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSNN2 RFIN PLATE_SEL2 SENSE_N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNP2 RFIN plate_sel2_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch 3, S1 of path 3
XFPN3 A3 PLATE_SEL3 FORCE_P VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XFPP3 A3 plate_sel3_b FORCE_P VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPN3 A3 PLATE_SEL3 SENSE_P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPP3 A3 plate_sel3_b SENSE_P VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSNN3 RFIN PLATE_SEL3 SENSE_N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNP3 RFIN plate_sel3_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch 4, S1 of path 4
XFPN4 A4 PLATE_SEL4 FORCE_P VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XFPP4 A4 plate_sel4_b FORCE_P VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPN4 A4 PLATE_SEL4 SENSE_P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPP4 A4 plate_sel4_b SENSE_P VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSNN4 RFIN PLATE_SEL4 SENSE_N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNP4 RFIN plate_sel4_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch 5, S1 of path 5
XFPN5 A5 PLATE_SEL5 FORCE_P VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XFPP5 A5 plate_sel5_b FORCE_P VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPN5 A5 PLATE_SEL5 SENSE_P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPP5 A5 plate_sel5_b SENSE_P VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSNN5 RFIN PLATE_SEL5 SENSE_N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNP5 RFIN plate_sel5_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch 6, S1 of path 6
XFPN6 A6 PLATE_SEL6 FORCE_P VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XFPP6 A6 plate_sel6_b FORCE_P VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPN6 A6 PLATE_SEL6 SENSE_P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPP6 A6 plate_sel6_b SENSE_P VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSNN6 RFIN PLATE_SEL6 SENSE_N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNP6 RFIN plate_sel6_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch 7, S1 of path 7
XFPN7 A7 PLATE_SEL7 FORCE_P VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XFPP7 A7 plate_sel7_b FORCE_P VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPN7 A7 PLATE_SEL7 SENSE_P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPP7 A7 plate_sel7_b SENSE_P VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSNN7 RFIN PLATE_SEL7 SENSE_N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNP7 RFIN plate_sel7_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch 8, S2 of path 0
XFPN8 B0 PLATE_SEL8 FORCE_P VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XFPP8 B0 plate_sel8_b FORCE_P VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPN8 B0 PLATE_SEL8 SENSE_P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPP8 B0 plate_sel8_b SENSE_P VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSNN8 RFOUT PLATE_SEL8 SENSE_N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNP8 RFOUT plate_sel8_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch 9, S2 of path 1
XFPN9 B1 PLATE_SEL9 FORCE_P VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XFPP9 B1 plate_sel9_b FORCE_P VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPN9 B1 PLATE_SEL9 SENSE_P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPP9 B1 plate_sel9_b SENSE_P VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSNN9 RFOUT PLATE_SEL9 SENSE_N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNP9 RFOUT plate_sel9_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch 10, S2 of path 2
XFPN10 B2 PLATE_SEL10 FORCE_P VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XFPP10 B2 plate_sel10_b FORCE_P VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPN10 B2 PLATE_SEL10 SENSE_P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPP10 B2 plate_sel10_b SENSE_P VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSNN10 RFOUT PLATE_SEL10 SENSE_N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNP10 RFOUT plate_sel10_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch 11, S2 of path 3
XFPN11 B3 PLATE_SEL11 FORCE_P VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XFPP11 B3 plate_sel11_b FORCE_P VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPN11 B3 PLATE_SEL11 SENSE_P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPP11 B3 plate_sel11_b SENSE_P VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSNN11 RFOUT PLATE_SEL11 SENSE_N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNP11 RFOUT plate_sel11_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch 12, S2 of path 4
XFPN12 B4 PLATE_SEL12 FORCE_P VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XFPP12 B4 plate_sel12_b FORCE_P VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPN12 B4 PLATE_SEL12 SENSE_P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPP12 B4 plate_sel12_b SENSE_P VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSNN12 RFOUT PLATE_SEL12 SENSE_N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNP12 RFOUT plate_sel12_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch 13, S2 of path 5
XFPN13 B5 PLATE_SEL13 FORCE_P VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XFPP13 B5 plate_sel13_b FORCE_P VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPN13 B5 PLATE_SEL13 SENSE_P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPP13 B5 plate_sel13_b SENSE_P VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSNN13 RFOUT PLATE_SEL13 SENSE_N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNP13 RFOUT plate_sel13_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch 14, S2 of path 6
XFPN14 B6 PLATE_SEL14 FORCE_P VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XFPP14 B6 plate_sel14_b FORCE_P VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPN14 B6 PLATE_SEL14 SENSE_P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPP14 B6 plate_sel14_b SENSE_P VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSNN14 RFOUT PLATE_SEL14 SENSE_N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNP14 RFOUT plate_sel14_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch 15, S2 of path 7
XFPN15 B7 PLATE_SEL15 FORCE_P VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XFPP15 B7 plate_sel15_b FORCE_P VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPN15 B7 PLATE_SEL15 SENSE_P VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSPP15 B7 plate_sel15_b SENSE_P VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSNN15 RFOUT PLATE_SEL15 SENSE_N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNP15 RFOUT plate_sel15_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* port force gates
* 16 um (about 57 Ohm) holds the port within 60 mV of FORCE_N at 1 mA.
XFNN0 RFIN PORT_SEL0 FORCE_N VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XFNP0 RFIN port_sel0_b FORCE_N VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XFNN1 RFOUT PORT_SEL1 FORCE_N VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XFNP1 RFOUT port_sel1_b FORCE_N VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

.ends test_mux
