* Switch and capacitor core
.subckt switch_core RFIN RFOUT PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 PHASE5 PHASE6 PHASE7 A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 VSS

* path 0
* 120 um gives about 6 Ohm at the 0.09 V port level and a 1.2 V gate (tt), 9 Ohm at ss and 1.08 V.
* Wider trades port capacitance for IIP3: 160 um gave +0.9 dB of IIP3 at slow_cold but cost
* 1.9 dB of notch at slow_hot and 0.4 dB of S11.
* Even finger count puts the smaller drain diffusion (15 stripes) on the shared port node.
XS1_0 RFIN PHASE0 A0 VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u
XS2_0 RFOUT PHASE0 B0 VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u
* four 5 pF units give 20 pF. Against 16 pF the tank reactance at fs + 60 MHz falls from
* about 20 to 16 Ohm, which buys 0.6 dB of S11 at slow_hot, 450 MHz, for a notch 20% narrower.
* The lower pair stands the other way round (top plate to B), so A and B carry the same
* share of bottom-plate capacitance and neither port takes all of it.
XC0_0 A0 B0 cap_cmim w=57.6u l=57.6u
XC0_1 A0 B0 cap_cmim w=57.6u l=57.6u
XC0_2 B0 A0 cap_cmim w=57.6u l=57.6u
XC0_3 B0 A0 cap_cmim w=57.6u l=57.6u

* path 1
XS1_1 RFIN PHASE1 A1 VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u
XS2_1 RFOUT PHASE1 B1 VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u
XC1_0 A1 B1 cap_cmim w=57.6u l=57.6u
XC1_1 A1 B1 cap_cmim w=57.6u l=57.6u
XC1_2 B1 A1 cap_cmim w=57.6u l=57.6u
XC1_3 B1 A1 cap_cmim w=57.6u l=57.6u

* path 2
XS1_2 RFIN PHASE2 A2 VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u
XS2_2 RFOUT PHASE2 B2 VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u
XC2_0 A2 B2 cap_cmim w=57.6u l=57.6u
XC2_1 A2 B2 cap_cmim w=57.6u l=57.6u
XC2_2 B2 A2 cap_cmim w=57.6u l=57.6u
XC2_3 B2 A2 cap_cmim w=57.6u l=57.6u

* path 3
XS1_3 RFIN PHASE3 A3 VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u
XS2_3 RFOUT PHASE3 B3 VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u
XC3_0 A3 B3 cap_cmim w=57.6u l=57.6u
XC3_1 A3 B3 cap_cmim w=57.6u l=57.6u
XC3_2 B3 A3 cap_cmim w=57.6u l=57.6u
XC3_3 B3 A3 cap_cmim w=57.6u l=57.6u

* path 4
XS1_4 RFIN PHASE4 A4 VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u
XS2_4 RFOUT PHASE4 B4 VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u
XC4_0 A4 B4 cap_cmim w=57.6u l=57.6u
XC4_1 A4 B4 cap_cmim w=57.6u l=57.6u
XC4_2 B4 A4 cap_cmim w=57.6u l=57.6u
XC4_3 B4 A4 cap_cmim w=57.6u l=57.6u

* path 5
XS1_5 RFIN PHASE5 A5 VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u
XS2_5 RFOUT PHASE5 B5 VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u
XC5_0 A5 B5 cap_cmim w=57.6u l=57.6u
XC5_1 A5 B5 cap_cmim w=57.6u l=57.6u
XC5_2 B5 A5 cap_cmim w=57.6u l=57.6u
XC5_3 B5 A5 cap_cmim w=57.6u l=57.6u

* path 6
XS1_6 RFIN PHASE6 A6 VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u
XS2_6 RFOUT PHASE6 B6 VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u
XC6_0 A6 B6 cap_cmim w=57.6u l=57.6u
XC6_1 A6 B6 cap_cmim w=57.6u l=57.6u
XC6_2 B6 A6 cap_cmim w=57.6u l=57.6u
XC6_3 B6 A6 cap_cmim w=57.6u l=57.6u

* path 7
XS1_7 RFIN PHASE7 A7 VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u
XS2_7 RFOUT PHASE7 B7 VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u
XC7_0 A7 B7 cap_cmim w=57.6u l=57.6u
XC7_1 A7 B7 cap_cmim w=57.6u l=57.6u
XC7_2 B7 A7 cap_cmim w=57.6u l=57.6u
XC7_3 B7 A7 cap_cmim w=57.6u l=57.6u

.ends switch_core
