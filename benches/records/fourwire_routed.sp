Four-wire switch resistance in test mode, routed controller
.include ../../spice/stopnotch.spice
.include ../../spice/controller_routed.spice

.param first=600n long=600n short=100n
.param second={first + 7*short + long}
.param tstop={second + 7*short + 5n}

* supply through the package
* Bond wire and pin on VDD, and a down-bonded VSS to the board ground that the tester and the
* port terminations share. These R and L elements are the package model, not devices.
VVDD vdd 0 {vdd}
LPKGVDD vdd vdd_bond 1n
RPKGVDD vdd_bond vdd_die 0.1
LPKGVSS vss_die vss_bond 0.3n
RPKGVSS vss_bond 0 0.05

* tester drivers, 50 Ohm with 0.5 ns edges
VRESET reset_drive 0 pwl(0 0 2n 0 2.5n {vdd})
RRESET reset_drive reset_n 50
VTEST test_drive 0 pwl(0 0 5n 0 5.5n {vdd})
RTEST test_drive test 50

* strobes, S1 group then S2 group
* The first step of each group is long because the port shifts by about 60 mV
* once it carries the force current, and its board capacitor settles through
* about 110 Ohm. The 16th strobe wraps the index and closes the last step.
VSTROBE1 strobe_drive strobe_mid pulse(0 {vdd} {first} 0.5n 0.5n {short/2} {short} 8)
VSTROBE2 strobe_mid 0 pulse(0 {vdd} {second} 0.5n 0.5n {short/2} {short} 8)
RSTROBE strobe_drive strobe 50

* clock held low
VCLK clk_drive 0 0
RCLK clk_drive clk 50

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

XDUT vdd_die vss_die rfin rfout clk reset_n test strobe force_p force_n sense_p sense_n stopnotch_routed

* Trapezoidal integration with trtol=1: with Gear, as in the CI deck, this top stopped with
* 'timestep too small' at a strobe of the S2 group at fast_hot and slow_hot, and trapezoidal
* integration alone stopped the same way at slow_cold.
.option method=trap trtol=1
.tran 1n {tstop} 0 10n

.control
set num_threads=1

* Keep ngspice's usual truncation tolerance, which it drops to 1 when the
* controller's bridges are present. The readings are taken settled.
set xtrtol=7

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
