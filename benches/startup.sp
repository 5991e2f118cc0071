* stopnotch startup bench

.param fs=450e6
.param tedge=30p
.param tclock={1/(8*fs)}

.include ../spice/stopnotch.spice
.include ../spice/controller_routed.spice

* supply ramp through the package, then reset release
* The ramp takes 20 ns, because the package and the decoupling ring near 0.5 GHz and a 1 ns ramp
* would overshoot the on-die supply. The die's node is vdd, so the phase check reads its supply.
* LPKG and RPKG are the package model (bond wire and pin), not devices.
VDD vdd_board 0 pwl(0 0 20n {vdd})
LPKGVDD vdd_board vdd_bond 1n
RPKGVDD vdd_bond vdd 0.1
LPKGVSS vss vss_bond 0.3n
RPKGVSS vss_bond 0 0.05
VRESET reset_src 0 pwl(0 0 21.5n 0 {21.5n+tedge} {vdd})
RRESET reset_src reset_n 50

* test mode from 30 ns: three strobes select switch 3, then TEST falls at 43 ns
* The strobes are 5 ns apart, the period that the controller's flow constrains.
VTEST test_src 0 pwl(0 0 30n 0 {30n+tedge} {vdd} 43n {vdd} {43n+tedge} 0)
RTEST test_src test 50
VSTROBE strobe_src 0 pulse(0 {vdd} 31n {tedge} {tedge} {1n-tedge} 5n 3)
RSTROBE strobe_src strobe 50

* clock at 8 fs through 50 Ohm, running from the end of the ramp
VCLK clk_src 0 pulse(0 {vdd} 20n {tedge} {tedge} {tclock/2-tedge} {tclock})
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
XDUT vdd vss rfin rfout clk reset_n test strobe force_p force_n sense_p sense_n stopnotch_routed

.control
set num_threads=1
save v(clk) v(reset_n) v(test) v(vdd) v(xdut.xfilter.phase0) v(xdut.xfilter.phase1) v(xdut.xfilter.phase2) v(xdut.xfilter.phase3)
+ v(xdut.xfilter.phase4) v(xdut.xfilter.phase5) v(xdut.xfilter.phase6) v(xdut.xfilter.phase7)
+ v(strobe) v(xdut.run) v(xdut.hold_n2) v(xdut.hold_n3) v(xdut.plate_sel2) v(xdut.plate_sel3) v(xdut.port_sel0)
tran 10p 53.5n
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
