* Ring counter

* static synchroniser flop with reset
.subckt counter_sync CK CKB D RESET RESETB Q VDD VSS

* master, transparent while CK is low
* Clock-to-Q plus setup must fit one period at slow_cold, 3.6 GHz. With half these widths SYNC2
* missed the edge after SYNC1 rose, which cost a whole period of start latency.
XT1N D CKB A VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT1P D CK A VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM1P M A VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1N M A VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* master hold, pulled to zero by RESET
* The reset sits in the weak feedback gates, so the forward inverters stay fast.
XF1P1 F1 M VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XF1P2 AF RESET F1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XF1N1 AF M VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XF1N2 AF RESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT2N AF CK A VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT2P AF CKB A VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* slave, transparent while CK is high
XT3N M CK B VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT3P M CKB B VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2P Q B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM2N Q B VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* slave hold, pulled to one by RESET
XF2P1 BF Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XF2P2 BF RESETB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XF2N1 BF Q F2 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XF2N2 F2 RESETB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XT4N BF CKB B VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XT4P BF CK B VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends counter_sync

* Ring stage
* Only stage 0 carries the start load, the kill device, the enable and the taps. The phase edges
* leave on the retimer clock, so a stage's own load moves them only if QI settles late.
.subckt counter_stage CK RCK RCKN D CLR FOOT EVAL EMPTYN X Y QI Q QB VDD VSS

* input latch, transparent while CK is low
* wide PMOS pair, because X must rise within the low phase after QI of the previous stage falls
XP1A P1 D VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XP1B X CK P1 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* FOOT is the enable in stage 0 and VSS elsewhere
XN1 X D FOOT VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* precharged stage, evaluated through the foot that all eight share
* The precharge must restore Y of the stage that was hot within one low phase.
XP2 Y CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XN2 Y X EVAL VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* output stage, skewed towards the rising Q of the hot bit
XP3 Q Y VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XN3A Q CK N3 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XN3B N3 Y VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* static clear
XNCLRX X CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ring output and retimer data, strong pull-down for the hot bit
XPI QI Q VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XNI QI Q VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* empty detector, light on Q
XNE EMPTYN Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* phase retimer, a clocked inverter that takes QI while CK is low
* QI settles within the high phase, so both edges of RO leave on the retimer clock, which
* runs one and two inverters behind CK. RO falls through the NMOS when RCKN rises and rises
* through the PMOS when RCK falls one inverter later, so the next phase rises after this one
* falls. The same delays hold the retimer shut until QI moves after the next edge.
* 2 um NMOS pair, so RO falls fully within the short RCKN window at slow_cold. At 1.5 um it
* stopped near 0.2 V and the phase fell one period late.
XPRA R1 QI VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XPRB RO RCK R1 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XNRB RO RCKN R2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XNRA R2 QI VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* held low while the ring is clear, as the clock may stop high
XNRC RO CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* QB, three tapered inverters to the run and the driver's NAND
* QB runs 150 um to the driver, so the last stage is wide enough that the run's share of the
* phase delay, and with it the skew of a mismatched run, stays a few ps. The first stage is
* small, because RO floats once the retimer closes and a larger gate kicks it back towards
* the switching point at slow_cold.
XPBA QBA RO VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XNBA QBA RO VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPBB QBB QBA VDD VDD sg13_lv_pmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.18u pd=7.14u
XNBB QBB QBA VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XPB QB QBB VDD VDD sg13_lv_pmos w=18u l=0.13u ng=10 as=4.05p ad=3.6p ps=26.1u pd=23.6u
XNB QB QBB VSS VSS sg13_lv_nmos w=9u l=0.13u ng=5 as=2.16p ad=1.8p ps=13.9u pd=11.6u

.ends counter_stage

* Ring counter
.subckt counter CLK RUN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 VDD VSS

* clock buffer
* 24 um behind the 50 Ohm pin, then 48 um for the ring, the retimer clock, the synchroniser and the CK wire
XCKP1 CKN CLK VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XCKN1 CKN CLK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XCKP2 CKD CKN VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
XCKN2 CKD CKN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* retimer clock, one and two inverters behind CK
* 18 and 36 um, as narrower ones left RCK close to a sine at slow_cold and RO never swung
XRCKP1 RCKND CK VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XRCKN1 RCKND CK VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XRCKP2 RCKD RCKN VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XRCKN2 RCKD RCKN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u

* synchroniser clock
* sized so that CKS trails CK by little, because both pass gates conduct while they overlap
XCKP4 CKSD CK VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCKN4 CKSD CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* clock wires, estimated until the counter is drawn
* These R and C elements are wire estimates, not devices. The floorplan puts the eight stages in a
* row of 10 um pitch along the spine, the clock buffer and retimer clock inverters at the middle of
* the row, and the synchroniser and checks 20 um beyond stage 0. Each clock runs on Metal2 0.4 um
* wide (88 mOhm/sq, 118 aF/um with both fringes and one neighbour, typical style of the kit's
* Magic extraction deck) with a 6 um spur into every stage.
* CK, 100 um of trunk and eight spurs, 148 um
CWCK1 CKD VSS 8.9f
RWCK CKD CK 13
CWCK2 CK VSS 8.9f
* RCKN and RCK, 80 um of trunk and eight spurs, 128 um each
CWRCKN1 RCKND VSS 7.7f
RWRCKN RCKND RCKN 9
CWRCKN2 RCKN VSS 7.7f
CWRCK1 RCKD VSS 7.7f
RWRCK RCKD RCK 9
CWRCK2 RCK VSS 7.7f
* CKS, 20 um within the synchroniser
CWCKS1 CKSD VSS 1.2f
RWCKS CKSD CKS 4.4
CWCKS2 CKS VSS 1.2f

* run input
XRUNP1 RUNB RUN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRUNN1 RUNB RUN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* synchroniser
* RUN low resets both flops at once, so only its rising edge is retimed.
XSYNC1 CK CKS RUN RUNB RUN SYNC1 VDD VSS counter_sync
XSYNC2 CK CKS SYNC1 RUNB RUN SYNC2 VDD VSS counter_sync

* ring clear, also the start load's gate, as it is low exactly while SYNC2 is high
XCLRP CLR SYNC2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCLRN CLR SYNC2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start load on X0, active in a low phase of CK while SYNC2 is high and DONE is low
* Only the drain next to X0 loads the ring, so the stack is wide enough to lift X0 in one low phase.
XPLA PL1 CLR VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPLB PL2 DONE PL1 VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPLC X0 CK PL2 VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* enable of the pull-down of X0, off while the load acts, so the two never fight
XNL FOOT0 DONE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* kill, holds X0 low against the input latch while KILL is high
XNK X0 KILL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* shared evaluation foot
* Only the stage that turns hot has X high, so one device serves the eight precharged stages.
XN2B EVAL CK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* taps on Y0, the sets of DONE and KILL and the cut of the DONE clear
* DONE takes 2 um, because it must be set within the high phase at slow_hot, or the load acts twice.
XPYD DONE Y0 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPYK KILLS Y0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNYC DE1 Y0 DE2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* taps on Q0 and Q4
XPT0 TAP0 Q0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNT0 TAP0 Q0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPT4 TAP4 Q4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNT4 TAP4 Q4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* start load, from the rise of SYNC2 until stage 0 has evaluated hot
* DONE is set by Y0, one gate after the capturing edge, so the load ends before the next low phase.
XDONEN DONE RUNB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* an empty ring clears DONE again, so the load is armed until a one is in
* The clear is cut while Y0 is low and while stage 0 is hot, so it never fights the set.
XDONEE DONE EMPTY DE1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDONEQ DE2 TAP0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* a hot stage 0 also sets DONE for its whole period, as Y0 is low only while CK is high
XDONET DONE TAP0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDONEIP DONEB DONE VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XDONEIN DONEB DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* weak keeper, overridden by the set and clear devices
XKEEPP DONE DONEB VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKEEPN DONE DONEB VSS VSS sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* empty detector
* Each hot stage pulls EMPTYN low. All Q are low for about one gate at every hop, far too short
* for the long PMOS to lift the node, so only a ring without a one raises EMPTY.
XEMPTYP EMPTYN VSS VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XEMPTYBP NOTEMPTY EMPTYN VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XEMPTYBN NOTEMPTY EMPTYN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XEMPTYP2 EMPTY NOTEMPTY VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEMPTYN2 EMPTY NOTEMPTY VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* extra one check, once per ring turn
* KILL is set by Y0 as a one enters stage 0 and cleared when a one passes stage 4. A one that
* comes to stage 0 while KILL is still set had a second one ahead of it, and the kill device holds
* X0 low. The clear is cut while stage 0 is hot, so two ones four stages apart are also told apart.
XKSET KILLS TAP0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKSBP KILLSB KILLS VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XKSBN KILLSB KILLS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* weak keeper
XKKP KILLS KILLSB VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKKN KILLS KILLSB VSS VSS sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XHOT4P HOT4 TAP4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XHOT4N HOT4 TAP4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XKCLR1 KILLS HOT4 KC1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKCLR3 KILLS EMPTY KC1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKCLR2 KC1 TAP0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XKCLR4 KILLS CLR VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* buffer to the kill device
XKILLP KILL KILLSB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKILLN KILL KILLSB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ring
* The ring holds one low QI among seven high ones, so no stage holds Q high
* across a clock edge, where a TSPC output would glitch.
XSTAGE0 CK RCK RCKN QI7 CLR FOOT0 EVAL EMPTYN X0 Y0 QI0 Q0 QB0 VDD VSS counter_stage
XSTAGE1 CK RCK RCKN QI0 CLR VSS EVAL EMPTYN X1 Y1 QI1 Q1 QB1 VDD VSS counter_stage
XSTAGE2 CK RCK RCKN QI1 CLR VSS EVAL EMPTYN X2 Y2 QI2 Q2 QB2 VDD VSS counter_stage
XSTAGE3 CK RCK RCKN QI2 CLR VSS EVAL EMPTYN X3 Y3 QI3 Q3 QB3 VDD VSS counter_stage
XSTAGE4 CK RCK RCKN QI3 CLR VSS EVAL EMPTYN X4 Y4 QI4 Q4 QB4 VDD VSS counter_stage
XSTAGE5 CK RCK RCKN QI4 CLR VSS EVAL EMPTYN X5 Y5 QI5 Q5 QB5 VDD VSS counter_stage
XSTAGE6 CK RCK RCKN QI5 CLR VSS EVAL EMPTYN X6 Y6 QI6 Q6 QB6 VDD VSS counter_stage
XSTAGE7 CK RCK RCKN QI6 CLR VSS EVAL EMPTYN X7 Y7 QI7 Q7 QB7 VDD VSS counter_stage

.ends counter
