* Ring counter
.subckt counter CLK RUN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 VDD VSS

* static synchroniser flop with reset
.subckt counter_sync CK CKB D RESET RESETB Q VDD VSS

* master, transparent while CK is low
* wide pass gate and a light inverter let A cross within a short low phase of CK
XT1N D CKB A VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT1P D CK A VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1P M A VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1N M A VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* master hold, pulled to zero by RESET
* The reset sits in the weak feedback gates, so the forward inverters stay fast.
XF1P1 F1 M VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XF1P2 AF RESET F1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XF1N1 AF M VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XF1N2 AF RESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT2N AF CK A VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT2P AF CKB A VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* slave, transparent while CK is high
XT3N M CK B VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3P M CKB B VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2P Q B VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM2N Q B VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* slave hold, pulled to one by RESET
XF2P1 BF Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XF2P2 BF RESETB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XF2N1 BF Q F2 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XF2N2 F2 RESETB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XT4N BF CKB B VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT4P BF CK B VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends counter_sync

* TSPC ring stage with static clear
* Q is the stage's own output node, so the driver reads the QB inverter instead.
.subckt counter_tspc CK D CLR CLRB X QI Q QB VDD VSS

* input latch, transparent while CK is low
* wide PMOS pair, because X must rise within the low phase of CK
XP1A P1 D VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XP1B X CK P1 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XN1 X D VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharged stage
XP2 Y CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XN2A Y X N2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XN2B N2 CK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* output stage, skewed towards the rising Q of the hot bit
XP3 Q Y VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XN3A Q CK N3 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XN3B N3 Y VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* static clear, for a stopped clock
XNCLRX X CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPCLRY Y CLRB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNCLRQ Q CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ring output, skewed towards the falling QI of the hot bit
XPI QI Q VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNI QI Q VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* driver output, off the ring path
* The wider NMOS raises PHASE a few ps earlier, which closes the slow-corner gap between neighbours.
XPB QB Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNB QB Q VSS VSS sg13_lv_nmos w=0.48u l=0.13u as=0.163p ad=0.163p ps=1.64u pd=1.64u

.ends counter_tspc

* First ring stage, with the start load
.subckt counter_first CK D CLR CLRB DONE SYNC2B X Y QI Q QB VDD VSS

* input latch with load
* The load pulls X up only in a low phase of CK, and DONE cuts it off as soon as the stage has
* evaluated hot. The pull-down stays off until then, so the two never fight.
XP1A P1 D VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XP1B X CK P1 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XPLA PL1 SYNC2B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XPLB PL2 DONE PL1 VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XPLC X CK PL2 VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 2 um in series, to pull X down within the next low phase against the load's drains
XN1 X D NL VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XNL NL DONE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* precharged stage
XP2 Y CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XN2A Y X N2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XN2B N2 CK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* output stage
XP3 Q Y VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XN3A Q CK N3 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XN3B N3 Y VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* static clear
XNCLRX X CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPCLRY Y CLRB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNCLRQ Q CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ring output
XPI QI Q VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNI QI Q VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* driver output, skewed as in the ring stages
XPB QB Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNB QB Q VSS VSS sg13_lv_nmos w=0.48u l=0.13u as=0.163p ad=0.163p ps=1.64u pd=1.64u

.ends counter_first

* clock buffer
* input stage of 18 um behind the 50 Ohm pin, a taper of about 3 to the ring
XCKP1 CKN CLK VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.9u pd=14.3u
XCKN1 CKN CLK VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
* sized for about 70 um of ring and synchroniser clock gate
XCKP2 CK CKN VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.7u pd=38.1u
XCKN2 CK CKN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u

* synchroniser clock
XCKP3 CKS CK VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCKN3 CKS CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* run input
XRUNP1 RUNB RUN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRUNN1 RUNB RUN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* synchroniser
* RUN low resets both flops at once, so only its rising edge is retimed.
XSYNC1 CK CKS RUN RUNB RUN SYNC1 VDD VSS counter_sync
XSYNC2 CK CKS SYNC1 RUNB RUN SYNC2 VDD VSS counter_sync

* ring clear
XCLRP CLR SYNC2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCLRN CLR SYNC2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCLRBP CLRB CLR VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCLRBN CLRB CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start load, from the rise of SYNC2 until stage 0 has evaluated hot
* DONE is set by Y0, one gate after the capturing edge, because at 3.6 GHz and slow_cold a set
* taken from Q0 came too late to stop the load in the next low phase, and two ones were loaded.
XSYNCBP SYNC2B SYNC2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSYNCBN SYNC2B SYNC2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDONEP DONE Y0 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDONEN DONE RUNB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDONEIP DONEB DONE VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDONEIN DONEB DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* weak keeper, overridden by the set and reset devices
XKEEPP DONE DONEB VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKEEPN DONE DONEB VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ring
* The ring holds one low QI among seven high ones, so no stage holds Q high
* across a clock edge, where a TSPC output would glitch.
XSTAGE0 CK QI7 CLR CLRB DONE SYNC2B X0 Y0 QI0 Q0 QB0 VDD VSS counter_first
XSTAGE1 CK QI0 CLR CLRB X1 QI1 Q1 QB1 VDD VSS counter_tspc
XSTAGE2 CK QI1 CLR CLRB X2 QI2 Q2 QB2 VDD VSS counter_tspc
XSTAGE3 CK QI2 CLR CLRB X3 QI3 Q3 QB3 VDD VSS counter_tspc
XSTAGE4 CK QI3 CLR CLRB X4 QI4 Q4 QB4 VDD VSS counter_tspc
XSTAGE5 CK QI4 CLR CLRB X5 QI5 Q5 QB5 VDD VSS counter_tspc
XSTAGE6 CK QI5 CLR CLRB X6 QI6 Q6 QB6 VDD VSS counter_tspc
XSTAGE7 CK QI6 CLR CLRB X7 QI7 Q7 QB7 VDD VSS counter_tspc

.ends counter
