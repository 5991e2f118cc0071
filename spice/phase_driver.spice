* Phase driver
.subckt phase_driver A B PHASE VDD VSS

* NAND2, PHASE is high while A is low or B is low
XNAP1 N1 A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XNAP2 N1 B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XNAN1 N1 A NM VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XNAN2 NM B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* taper
XP1 N2 N1 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XN1 N2 N1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* output stage, two switch gates and the phase line
XP2 PHASE N2 VDD VDD sg13_lv_pmos w=64u l=0.13u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
XN2 PHASE N2 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u

.ends phase_driver
