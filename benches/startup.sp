* stopnotch startup bench

.param fs=450e6
.param tedge=30p
.param tclock={1/(8*fs)}

.include ../spice/stopnotch.spice
.include ../spice/controller_routed.spice

* supply ramp, then reset release
VDD vdd 0 pwl(0 0 1n {vdd})
VRESET reset_src 0 pwl(0 0 1.5n 0 {1.5n+tedge} {vdd})
RRESET reset_src reset_n 50

* test mode from 10 ns: three strobes select switch 3, then TEST falls at 23 ns
* The strobes are 5 ns apart, the period that the controller's flow constrains.
VTEST test_src 0 pwl(0 0 10n 0 {10n+tedge} {vdd} 23n {vdd} {23n+tedge} 0)
RTEST test_src test 50
VSTROBE strobe_src 0 pulse(0 {vdd} 11n {tedge} {tedge} {1n-tedge} 5n 3)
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

* routed controller in standard cells, on the filter's supply
XDUT vdd 0 rfin rfout clk reset_n test strobe force_p force_n sense_p sense_n stopnotch_routed

.control
set num_threads=1
save v(clk) v(reset_n) v(test) v(vdd) v(xdut.xfilter.phase0) v(xdut.xfilter.phase1) v(xdut.xfilter.phase2) v(xdut.xfilter.phase3)
+ v(xdut.xfilter.phase4) v(xdut.xfilter.phase5) v(xdut.xfilter.phase6) v(xdut.xfilter.phase7)
+ v(strobe) v(xdut.run) v(xdut.hold_n2) v(xdut.hold_n3) v(xdut.plate_sel2) v(xdut.plate_sel3) v(xdut.port_sel0)
tran 10p 33.5n
linearize
let phase0 = v(xdut.xfilter.phase0)
let phase1 = v(xdut.xfilter.phase1)
let phase2 = v(xdut.xfilter.phase2)
let phase3 = v(xdut.xfilter.phase3)
let phase4 = v(xdut.xfilter.phase4)
let phase5 = v(xdut.xfilter.phase5)
let phase6 = v(xdut.xfilter.phase6)
let phase7 = v(xdut.xfilter.phase7)
set wr_singlescale
set wr_vecnames
wrdata startup_phases.txt v(clk) v(reset_n) v(test) v(vdd) phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
* controller outputs in test mode and after it
wrdata startup_selects.txt v(test) v(strobe) v(xdut.run) v(xdut.hold_n2) v(xdut.hold_n3) v(xdut.plate_sel2) v(xdut.plate_sel3) v(xdut.port_sel0)
* analysis CPU time for the bench table
rusage time
.endc

.end
