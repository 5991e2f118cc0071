* stopnotch notch bench

.param fs=400e6
.param offset=60e6
* -20 dBm available from each 50 Ohm source tone
.param vtone=0.0632
* Tones start once the feedthrough at fs has been read with every tone off.
.param tone_start=40n
.param tedge=30p
.csparam fs_value={fs}
* 256 samples per fs period put every window edge on the sample grid
.csparam sample_step={1/(256*fs)}
.csparam tone_start_value={tone_start}

.include ../spice/stopnotch.spice

* supply and controls
VDD vdd 0 {vdd}
VRESET reset_src 0 pwl(0 0 1n 0 1.1n {vdd})
RRESET reset_src reset_n 50
VTEST test 0 0
VSTROBE strobe 0 0

* clock at 8 fs through the clock source's own 50 Ohm
VCLK clk_src 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {0.5/(8*fs)-tedge} {1/(8*fs)})
RCLK clk_src clk 50

* three tones in series
VLOW src_low 0 dc 0 sin(0 {vtone} {fs-offset} {tone_start})
VNOTCH src_notch src_low dc 0 sin(0 {vtone} {fs} {tone_start})
VHIGH src src_notch dc 0 sin(0 {vtone} {fs+offset} {tone_start})
RSOURCE src pin 50
* board coupling and 50 Ohm load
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
* Keep trtol at 7: with XSPICE devices present ngspice drops it to 1.
set xtrtol=7
save v(src) v(pin) v(out) i(vdd)
* Read the clock feedthrough from 15 to 40 ns, then let the tank settle for 60 ns.
tran $&sample_step 150n 15n
linearize v(src) v(pin) v(out) i(vdd)
set wr_singlescale
set wr_vecnames
wrdata notch.txt v(src) v(pin) v(out) i(vdd)
echo "fs_hz = $&fs_value"
echo "tone_start_s = $&tone_start_value"
* analysis CPU time for the bench table
rusage time
.endc

.end
