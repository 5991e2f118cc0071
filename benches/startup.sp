* stopnotch startup bench

.param fs=450e6
.param tedge=30p
.param tclock={1/(8*fs)}

.include ../spice/stopnotch.spice

* supply ramp, then reset release
VDD vdd 0 pwl(0 0 1n {vdd})
VRESET reset_src 0 pwl(0 0 1.5n 0 {1.5n+tedge} {vdd})
RRESET reset_src reset_n 50

* test mode from 10 ns: three strobes select switch 3, then TEST falls at 14.5 ns
VTEST test_src 0 pwl(0 0 10n 0 {10n+tedge} {vdd} 14.5n {vdd} {14.5n+tedge} 0)
RTEST test_src test 50
VSTROBE strobe_src 0 pwl(0 0 11n 0 {11n+tedge} {vdd} 11.4n {vdd} {11.4n+tedge} 0
+ 12n 0 {12n+tedge} {vdd} 12.4n {vdd} {12.4n+tedge} 0
+ 13n 0 {13n+tedge} {vdd} 13.4n {vdd} {13.4n+tedge} 0)
RSTROBE strobe_src strobe 50

* clock at 8 fs through 50 Ohm, running from the end of the ramp
VCLK clk_src 0 pulse(0 {vdd} 1n {tedge} {tedge} {tclock/2-tedge} {tclock})
RCLK clk_src clk 50

* ports terminated in 50 Ohm through the board coupling
RSOURCE pin 0 50
CBOARDIN pin rfin 1n
CBOARDOUT rfout out 1n
RLOAD out 0 50

* test pins parked as on the board
RFORCEP force_p 0 1meg
RFORCEN force_n 0 1meg
RSENSEP sense_p 0 1meg
RSENSEN sense_n 0 1meg

XDUT vdd 0 rfin rfout clk reset_n test strobe force_p force_n sense_p sense_n stopnotch

.control
set num_threads=1
save v(clk) v(reset_n) v(test) v(vdd) v(xdut.phase0) v(xdut.phase1) v(xdut.phase2) v(xdut.phase3)
+ v(xdut.phase4) v(xdut.phase5) v(xdut.phase6) v(xdut.phase7)
tran 10p 25n
linearize
let phase0 = v(xdut.phase0)
let phase1 = v(xdut.phase1)
let phase2 = v(xdut.phase2)
let phase3 = v(xdut.phase3)
let phase4 = v(xdut.phase4)
let phase5 = v(xdut.phase5)
let phase6 = v(xdut.phase6)
let phase7 = v(xdut.phase7)
set wr_singlescale
set wr_vecnames
wrdata startup_phases.txt v(clk) v(reset_n) v(test) v(vdd) phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
* analysis CPU time for the bench table
rusage time
.endc

.end
