* Ring counter
.subckt counter CLK RUN Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 VDD VSS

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
* Every stage carries the start load, the kill device, the enable in its pull-down and the
* taps on Y and Q. Stage 0 uses them, the others tie them off, so all eight hops see the same load.
.subckt counter_stage CK RCK RCKN D CLR CLRB LOAD_SYNC LOAD_ARM ENABLE KILL YDONE YKILL YCUT YCUTS EMPTY X Y QI Q QB TAP VDD VSS

* input latch, transparent while CK is low
* wide PMOS pair, because X must rise within the low phase of CK
XP1A P1 D VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XP1B X CK P1 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
* 2 um in series, to pull X down within the next low phase against the load's drains
XN1 X D NL VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XNL NL ENABLE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* start load, active in a low phase of CK while LOAD_SYNC and LOAD_ARM are low
XPLA PL1 LOAD_SYNC VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPLB PL2 LOAD_ARM PL1 VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPLC X CK PL2 VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* kill, holds X low against the input latch while KILL is high
XNK X KILL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharged stage
XP2 Y CK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XN2A Y X N2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XN2B N2 CK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* taps on Y, the sets of DONE and KILL and the cut of the DONE clear in stage 0
* DONE takes 2 um, because it must be set within the high phase at slow_hot, or the load acts twice.
XPYD YDONE Y VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPYK YKILL Y VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNYC YCUT Y YCUTS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output stage, skewed towards the rising Q of the hot bit
XP3 Q Y VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XN3A Q CK N3 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XN3B N3 Y VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* static clear, for a stopped clock
XNCLRX X CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPCLRY Y CLRB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNCLRQ Q CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ring output and retimer data, 3 um both ways, so that QI settles before the retimer opens at the slow corners
XPI QI Q VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XNI QI Q VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* empty detector and check tap, light on Q
XNE EMPTY Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPT TAP Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNT TAP Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* phase retimer, a clocked inverter that takes QI while CK is low
* QI settles within the high phase, so both edges of RO leave on the retimer clock, which
* runs one and two inverters behind CK. RO falls through the NMOS when RCKN rises and rises
* through the PMOS when RCK falls one inverter later, so the next phase rises after this one
* falls. The same delays hold the retimer shut until QI moves after the next edge.
XPRA R1 QI VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XPRB RO RCK R1 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XNRB RO RCKN R2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNRA R2 QI VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* held low while the ring is clear, as the clock may stop high
XNRC RO CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* driver output, three tapered inverters
* QB runs to the driver on a long wire, so it is driven hard enough that the wire's share of
* the phase delay, and with it the skew that a mismatched run adds, stays a few ps.
XPBA QBA RO VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XNBA QBA RO VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPBB QBB QBA VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XNBB QBB QBA VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XPB QB QBB VDD VDD sg13_lv_pmos w=36u l=0.13u ng=18 as=7.44p ad=6.84p ps=47.44u pd=42.84u
XNB QB QBB VSS VSS sg13_lv_nmos w=18u l=0.13u ng=9 as=3.72p ad=3.72p ps=23.72u pd=23.72u

.ends counter_stage

* clock buffer
* input stage of 24 um behind the 50 Ohm pin, a taper of about 3 to the ring
XCKP1 CKN CLK VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XCKN1 CKN CLK VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* sized for about 100 um of ring, retimer clock and synchroniser gate
XCKP2 CK CKN VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
XCKN2 CK CKN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

* retimer clock, one and two inverters behind CK
XRCKP1 RCKN CK VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XRCKN1 RCKN CK VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XRCKP2 RCK RCKN VDD VDD sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XRCKN2 RCK RCKN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u

* synchroniser clock
* sized so that CKS trails CK by little, because both pass gates conduct while they overlap
XCKP4 CKS CK VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCKN4 CKS CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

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
* DONE is set by Y0, one gate after the capturing edge, so the load ends before the next low phase.
XSYNCBP SYNC2B SYNC2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSYNCBN SYNC2B SYNC2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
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
XSTAGE0 CK RCK RCKN QI7 CLR CLRB SYNC2B DONE DONE KILL DONE KILLS DE1 DE2 EMPTYN X0 Y0 QI0 Q0 QB0 TAP0 VDD VSS counter_stage
XSTAGE1 CK RCK RCKN QI0 CLR CLRB VSS VDD VDD VSS VDD VDD VSS VSS EMPTYN X1 Y1 QI1 Q1 QB1 TAP1 VDD VSS counter_stage
XSTAGE2 CK RCK RCKN QI1 CLR CLRB VSS VDD VDD VSS VDD VDD VSS VSS EMPTYN X2 Y2 QI2 Q2 QB2 TAP2 VDD VSS counter_stage
XSTAGE3 CK RCK RCKN QI2 CLR CLRB VSS VDD VDD VSS VDD VDD VSS VSS EMPTYN X3 Y3 QI3 Q3 QB3 TAP3 VDD VSS counter_stage
XSTAGE4 CK RCK RCKN QI3 CLR CLRB VSS VDD VDD VSS VDD VDD VSS VSS EMPTYN X4 Y4 QI4 Q4 QB4 TAP4 VDD VSS counter_stage
XSTAGE5 CK RCK RCKN QI4 CLR CLRB VSS VDD VDD VSS VDD VDD VSS VSS EMPTYN X5 Y5 QI5 Q5 QB5 TAP5 VDD VSS counter_stage
XSTAGE6 CK RCK RCKN QI5 CLR CLRB VSS VDD VDD VSS VDD VDD VSS VSS EMPTYN X6 Y6 QI6 Q6 QB6 TAP6 VDD VSS counter_stage
XSTAGE7 CK RCK RCKN QI6 CLR CLRB VSS VDD VDD VSS VDD VDD VSS VSS EMPTYN X7 Y7 QI7 Q7 QB7 TAP7 VDD VSS counter_stage

.ends counter
