* Phase windows of the counter and drivers on the drawn core

.param fs=400e6
.param tedge=30p
* Read two fs periods once the ring has run for three
.param settle={4n+3/fs}
.param tstop={settle+2/fs}
.csparam fs_hz={fs}
.csparam settle_s={settle}
.csparam tstop_s={tstop}

.include ../../spice/stopnotch.spice

* supply and controls as in the notch bench, no tone
VDD vdd 0 {vdd}
VRESET reset_src 0 pwl(0 0 1n 0 1.1n {vdd})
RRESET reset_src reset_n 50
VTEST test 0 0
VSTROBE strobe 0 0
VCLK clk_src 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {0.5/(8*fs)-tedge} {1/(8*fs)})
RCLK clk_src clk 50
RSOURCE pin 0 50
CBOARDIN pin rfin 1n
CBOARDOUT rfout out 1n
RLOAD out 0 50
RFORCEP force_p 0 1meg
RFORCEN force_n 0 1meg
RSENSEP sense_p 0 1meg
RSENSEN sense_n 0 1meg

XDUT vdd 0 rfin rfout clk reset_n test strobe force_p force_n sense_p sense_n stopnotch

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames

* Phase lines once the ring runs steadily
save v(xdut.xfilter.phase0) v(xdut.xfilter.phase1) v(xdut.xfilter.phase2) v(xdut.xfilter.phase3) v(xdut.xfilter.phase4) v(xdut.xfilter.phase5) v(xdut.xfilter.phase6) v(xdut.xfilter.phase7) v(rfin) v(xdut.xfilter.xcore.a0) v(xdut.xfilter.xcore.b0)
tran 1p $&tstop_s $&settle_s 10p
linearize
let phase0 = v(xdut.xfilter.phase0)
let phase1 = v(xdut.xfilter.phase1)
let phase2 = v(xdut.xfilter.phase2)
let phase3 = v(xdut.xfilter.phase3)
let phase4 = v(xdut.xfilter.phase4)
let phase5 = v(xdut.xfilter.phase5)
let phase6 = v(xdut.xfilter.phase6)
let phase7 = v(xdut.xfilter.phase7)
wrdata phases.txt phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 v(rfin) v(xdut.xfilter.xcore.a0) v(xdut.xfilter.xcore.b0)
echo "fs_hz = $&fs_hz"
rusage time
.endc

.end
