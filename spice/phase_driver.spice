* Phase driver
.subckt phase_driver QB HOLD_N PHASE VDD VSS

* NAND2, PHASE is high while QB is low or HOLD_N is low
* Small, because QB comes from the retimer inside the counter and each stage after it tapers by about three.
XNAP1 N1 QB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XNAP2 N1 HOLD_N VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XNAN1 N1 QB NM VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XNAN2 NM HOLD_N VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* taper, a fanout of about three a stage, so both edges stay short at every corner
XP1 N2 N1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XN1 N2 N1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XP2 N3 N2 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XN2 N3 N2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XP3 N4 N3 VDD VDD sg13_lv_pmos w=64u l=0.13u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
XN3 N4 N3 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u

* output stage, two switch gates and the phase line
* The 160 um PMOS gives a fast rise. The NMOS is held to 40 um so that the fall lands later than
* the next phase's rise, which widens the switches' conduction window at the slow corners where
* the gap costs loss. An 80 um NMOS left 3.57 dB of loss at slow_hot, 450 MHz with the core's metal.
XP4 PHASE N4 VDD VDD sg13_lv_pmos w=160u l=0.13u ng=80 as=31p ad=30.4p ps=195u pd=190.4u
XN4 PHASE N4 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u

.ends phase_driver
