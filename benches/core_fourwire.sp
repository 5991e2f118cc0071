Four-wire switch resistance of the notch core alone in test mode
.include ../spice/notch_core.spice

* supply
VVDD vdd 0 {vdd}

* phase drivers held at DC, a few ohms each; the path under test high, the others low
* Steps are 100 ns, S1 of paths 0 to 7, then S2. The first step of each group is 600 ns because
* the port shifts by about 60 mV once it carries the force current and its board capacitor settles
* through about 110 Ohm. Each select or phase rises 1 ns before its step and falls 1 ns after it,
* so the force pin is never left open.
VPHASE0 phase0_drive 0 pwl(0n 0 8.8n 0 9n {vdd} 611n {vdd} 611.2n 0 1308.8n 0 1309n {vdd} 1911n {vdd} 1911.2n 0)
RPHASE0 phase0_drive phase0 5
VPHASE1 phase1_drive 0 pwl(0n 0 608.8n 0 609n {vdd} 711n {vdd} 711.2n 0 1908.8n 0 1909n {vdd} 2011n {vdd} 2011.2n 0)
RPHASE1 phase1_drive phase1 5
VPHASE2 phase2_drive 0 pwl(0n 0 708.8n 0 709n {vdd} 811n {vdd} 811.2n 0 2008.8n 0 2009n {vdd} 2111n {vdd} 2111.2n 0)
RPHASE2 phase2_drive phase2 5
VPHASE3 phase3_drive 0 pwl(0n 0 808.8n 0 809n {vdd} 911n {vdd} 911.2n 0 2108.8n 0 2109n {vdd} 2211n {vdd} 2211.2n 0)
RPHASE3 phase3_drive phase3 5
VPHASE4 phase4_drive 0 pwl(0n 0 908.8n 0 909n {vdd} 1011n {vdd} 1011.2n 0 2208.8n 0 2209n {vdd} 2311n {vdd} 2311.2n 0)
RPHASE4 phase4_drive phase4 5
VPHASE5 phase5_drive 0 pwl(0n 0 1008.8n 0 1009n {vdd} 1111n {vdd} 1111.2n 0 2308.8n 0 2309n {vdd} 2411n {vdd} 2411.2n 0)
RPHASE5 phase5_drive phase5 5
VPHASE6 phase6_drive 0 pwl(0n 0 1108.8n 0 1109n {vdd} 1211n {vdd} 1211.2n 0 2408.8n 0 2409n {vdd} 2511n {vdd} 2511.2n 0)
RPHASE6 phase6_drive phase6 5
VPHASE7 phase7_drive 0 pwl(0n 0 1208.8n 0 1209n {vdd} 1311n {vdd} 1311.2n 0 2508.8n 0 2509n {vdd} 2611n {vdd} 2611.2n 0)
RPHASE7 phase7_drive phase7 5

* plate and port selects from the controller's standard-cell outputs, about 300 Ohm
VSEL0 sel0_drive 0 pwl(0n 0 8.8n 0 9n {vdd} 611n {vdd} 611.2n 0)
RSEL0 sel0_drive plate_sel0 300
VSEL1 sel1_drive 0 pwl(0n 0 608.8n 0 609n {vdd} 711n {vdd} 711.2n 0)
RSEL1 sel1_drive plate_sel1 300
VSEL2 sel2_drive 0 pwl(0n 0 708.8n 0 709n {vdd} 811n {vdd} 811.2n 0)
RSEL2 sel2_drive plate_sel2 300
VSEL3 sel3_drive 0 pwl(0n 0 808.8n 0 809n {vdd} 911n {vdd} 911.2n 0)
RSEL3 sel3_drive plate_sel3 300
VSEL4 sel4_drive 0 pwl(0n 0 908.8n 0 909n {vdd} 1011n {vdd} 1011.2n 0)
RSEL4 sel4_drive plate_sel4 300
VSEL5 sel5_drive 0 pwl(0n 0 1008.8n 0 1009n {vdd} 1111n {vdd} 1111.2n 0)
RSEL5 sel5_drive plate_sel5 300
VSEL6 sel6_drive 0 pwl(0n 0 1108.8n 0 1109n {vdd} 1211n {vdd} 1211.2n 0)
RSEL6 sel6_drive plate_sel6 300
VSEL7 sel7_drive 0 pwl(0n 0 1208.8n 0 1209n {vdd} 1311n {vdd} 1311.2n 0)
RSEL7 sel7_drive plate_sel7 300
VSEL8 sel8_drive 0 pwl(0n 0 1308.8n 0 1309n {vdd} 1911n {vdd} 1911.2n 0)
RSEL8 sel8_drive plate_sel8 300
VSEL9 sel9_drive 0 pwl(0n 0 1908.8n 0 1909n {vdd} 2011n {vdd} 2011.2n 0)
RSEL9 sel9_drive plate_sel9 300
VSEL10 sel10_drive 0 pwl(0n 0 2008.8n 0 2009n {vdd} 2111n {vdd} 2111.2n 0)
RSEL10 sel10_drive plate_sel10 300
VSEL11 sel11_drive 0 pwl(0n 0 2108.8n 0 2109n {vdd} 2211n {vdd} 2211.2n 0)
RSEL11 sel11_drive plate_sel11 300
VSEL12 sel12_drive 0 pwl(0n 0 2208.8n 0 2209n {vdd} 2311n {vdd} 2311.2n 0)
RSEL12 sel12_drive plate_sel12 300
VSEL13 sel13_drive 0 pwl(0n 0 2308.8n 0 2309n {vdd} 2411n {vdd} 2411.2n 0)
RSEL13 sel13_drive plate_sel13 300
VSEL14 sel14_drive 0 pwl(0n 0 2408.8n 0 2409n {vdd} 2511n {vdd} 2511.2n 0)
RSEL14 sel14_drive plate_sel14 300
VSEL15 sel15_drive 0 pwl(0n 0 2508.8n 0 2509n {vdd} 2611n {vdd} 2611.2n 0)
RSEL15 sel15_drive plate_sel15 300
VPORT0 port0_drive 0 pwl(0n 0 8.8n 0 9n {vdd} 1311n {vdd} 1311.2n 0)
RPORT0 port0_drive port_sel0 300
VPORT1 port1_drive 0 pwl(0n 0 1308.8n 0 1309n {vdd} 2611n {vdd} 2611.2n 0)
RPORT1 port1_drive port_sel1 300

* step marks for the four-wire reader, rising at the end of each step
VSTROBE strobe 0 pwl(0n 0 609.5n 0 610n {vdd} 630n {vdd} 630.5n 0 709.5n 0 710n {vdd} 730n {vdd} 730.5n 0 809.5n 0 810n {vdd} 830n {vdd} 830.5n 0 909.5n 0 910n {vdd} 930n {vdd} 930.5n 0 1009.5n 0 1010n {vdd} 1030n {vdd} 1030.5n 0 1109.5n 0 1110n {vdd} 1130n {vdd} 1130.5n 0 1209.5n 0 1210n {vdd} 1230n {vdd} 1230.5n 0 1309.5n 0 1310n {vdd} 1330n {vdd} 1330.5n 0 1909.5n 0 1910n {vdd} 1930n {vdd} 1930.5n 0 2009.5n 0 2010n {vdd} 2030n {vdd} 2030.5n 0 2109.5n 0 2110n {vdd} 2130n {vdd} 2130.5n 0 2209.5n 0 2210n {vdd} 2230n {vdd} 2230.5n 0 2309.5n 0 2310n {vdd} 2330n {vdd} 2330.5n 0 2409.5n 0 2410n {vdd} 2430n {vdd} 2430.5n 0 2509.5n 0 2510n {vdd} 2530n {vdd} 2530.5n 0 2609.5n 0 2610n {vdd} 2630n {vdd} 2630.5n 0)

* force current, on once switch 0 is selected
* 1 MOhm and 10 pF stand for the tester's current source and its cable.
IFORCE 0 force_source pwl(0 0 10n 0 20n 1m)
RFORCE force_source 0 1meg
CFORCE force_source 0 10p
VFORCE force_source force_p 0

* force return at the port level
VFORCEN force_n_source 0 {0.075*vdd}
RFORCEN force_n_source force_n 10
CFORCEN force_n 0 10p

* sense voltmeter
RSENSEP sense_p 0 1g
CSENSEP sense_p 0 5p
RSENSEN sense_n 0 1g
CSENSEN sense_n 0 5p

* board coupling and 50 Ohm terminations
CBOARDIN rfin rfin_board 1n
RTERMIN rfin_board 0 50
CBOARDOUT rfout rfout_board 1n
RTERMOUT rfout_board 0 50

XDUT rfin rfout phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ plate_sel0 plate_sel1 plate_sel2 plate_sel3 plate_sel4 plate_sel5 plate_sel6 plate_sel7
+ plate_sel8 plate_sel9 plate_sel10 plate_sel11 plate_sel12 plate_sel13 plate_sel14 plate_sel15
+ port_sel0 port_sel1 force_p force_n sense_p sense_n vdd 0 notch_core

.option method=gear
.tran 1n 2635n 0 10n

.control
set num_threads=1

* Save the readings
set wr_singlescale
set wr_vecnames
save v(strobe) v(sense_p) v(sense_n) i(vforce)
run
wrdata fourwire.txt v(strobe) v(sense_p) v(sense_n) i(vforce)
* analysis CPU time for the bench table
rusage time
.endc

.end
