* Core view with sixteen switches and their port sense pairs, for the wire insertion
.subckt notch_core RFIN RFOUT PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 PHASE5 PHASE6 PHASE7 SENSE_N VDD VSS
X0 RFIN PHASE0 a0 VSS sg13_lv_nmos w=120u l=0.13u ng=30 ad=22.8p as=24p pd=131.4u ps=140u
X1 SENSE_N PLATE_SEL0 RFIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
X2 RFIN xmux_plate_sel0_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
X3 RFOUT PHASE0 b0 VSS sg13_lv_nmos w=120u l=0.13u ng=30 ad=22.8p as=24p pd=131.4u ps=140u
X4 SENSE_N PLATE_SEL8 RFOUT VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
X5 RFOUT xmux_plate_sel8_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
X6 a1 PHASE1 RFIN VSS sg13_lv_nmos w=120u l=0.13u ng=30 ad=22.8p as=24p pd=131.4u ps=140u
X7 SENSE_N PLATE_SEL1 RFIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
X8 RFIN xmux_plate_sel1_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
X9 b1 PHASE1 RFOUT VSS sg13_lv_nmos w=120u l=0.13u ng=30 ad=22.8p as=24p pd=131.4u ps=140u
X10 SENSE_N PLATE_SEL9 RFOUT VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
X11 RFOUT xmux_plate_sel9_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
X12 RFIN PHASE2 a2 VSS sg13_lv_nmos w=120u l=0.13u ng=30 ad=22.8p as=24p pd=131.4u ps=140u
X13 SENSE_N PLATE_SEL2 RFIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
X14 RFIN xmux_plate_sel2_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
X15 RFOUT PHASE2 b2 VSS sg13_lv_nmos w=120u l=0.13u ng=30 ad=22.8p as=24p pd=131.4u ps=140u
X16 SENSE_N PLATE_SEL10 RFOUT VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
X17 RFOUT xmux_plate_sel10_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
X18 a3 PHASE3 RFIN VSS sg13_lv_nmos w=120u l=0.13u ng=30 ad=22.8p as=24p pd=131.4u ps=140u
X19 SENSE_N PLATE_SEL3 RFIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
X20 RFIN xmux_plate_sel3_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
X21 b3 PHASE3 RFOUT VSS sg13_lv_nmos w=120u l=0.13u ng=30 ad=22.8p as=24p pd=131.4u ps=140u
X22 SENSE_N PLATE_SEL11 RFOUT VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
X23 RFOUT xmux_plate_sel11_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
X24 RFIN PHASE4 a4 VSS sg13_lv_nmos w=120u l=0.13u ng=30 ad=22.8p as=24p pd=131.4u ps=140u
X25 SENSE_N PLATE_SEL4 RFIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
X26 RFIN xmux_plate_sel4_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
X27 RFOUT PHASE4 b4 VSS sg13_lv_nmos w=120u l=0.13u ng=30 ad=22.8p as=24p pd=131.4u ps=140u
X28 SENSE_N PLATE_SEL12 RFOUT VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
X29 RFOUT xmux_plate_sel12_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
X30 a5 PHASE5 RFIN VSS sg13_lv_nmos w=120u l=0.13u ng=30 ad=22.8p as=24p pd=131.4u ps=140u
X31 SENSE_N PLATE_SEL5 RFIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
X32 RFIN xmux_plate_sel5_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
X33 b5 PHASE5 RFOUT VSS sg13_lv_nmos w=120u l=0.13u ng=30 ad=22.8p as=24p pd=131.4u ps=140u
X34 SENSE_N PLATE_SEL13 RFOUT VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
X35 RFOUT xmux_plate_sel13_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
X36 RFIN PHASE6 a6 VSS sg13_lv_nmos w=120u l=0.13u ng=30 ad=22.8p as=24p pd=131.4u ps=140u
X37 SENSE_N PLATE_SEL6 RFIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
X38 RFIN xmux_plate_sel6_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
X39 RFOUT PHASE6 b6 VSS sg13_lv_nmos w=120u l=0.13u ng=30 ad=22.8p as=24p pd=131.4u ps=140u
X40 SENSE_N PLATE_SEL14 RFOUT VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
X41 RFOUT xmux_plate_sel14_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
X42 a7 PHASE7 RFIN VSS sg13_lv_nmos w=120u l=0.13u ng=30 ad=22.8p as=24p pd=131.4u ps=140u
X43 SENSE_N PLATE_SEL7 RFIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
X44 RFIN xmux_plate_sel7_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
X45 b7 PHASE7 RFOUT VSS sg13_lv_nmos w=120u l=0.13u ng=30 ad=22.8p as=24p pd=131.4u ps=140u
X46 SENSE_N PLATE_SEL15 RFOUT VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
X47 RFOUT xmux_plate_sel15_b SENSE_N VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
X48 FORCE_N PORT_SEL0 RFIN VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=4.24p as=3.04p pd=26.12u ps=17.52u
Cw1 RFIN VSS 180f
.ends notch_core
