* stopnotch notch bench

.param fs=400e6
.param offset=60e6
* -20 dBm available from each 50 Ohm source tone
.param vtone=0.0632
.param tone_sign=1
.param tedge=30p
.csparam fs_value={fs}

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

* three tones in series, the fs tone flipped by tone_sign
VLOW src_low 0 dc 0 sin(0 {vtone} {fs-offset})
VNOTCH src_notch src_low dc 0 sin(0 {tone_sign*vtone} {fs})
VHIGH src src_notch dc 0 sin(0 {vtone} {fs+offset})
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
save v(src) v(src_low) v(src_notch) v(pin) v(out) i(vdd)
* Settle for 90 ns, about seven tank time constants, then keep 60 ns for the spectra.
tran 10p 150n 90n
linearize v(src) v(src_low) v(src_notch) v(pin) v(out) i(vdd)
set wr_singlescale
set wr_vecnames
wrdata notch_plus.txt v(src) v(src_low) v(src_notch) v(pin) v(out) i(vdd)
* Repeat with the fs tone inverted, so that the post script can drop the clock feedthrough at fs.
alterparam tone_sign=-1
reset
tran 10p 150n 90n
linearize v(src) v(src_low) v(src_notch) v(pin) v(out) i(vdd)
wrdata notch_minus.txt v(src) v(src_low) v(src_notch) v(pin) v(out) i(vdd)
echo "fs_hz = $&fs_value"
.endc

.end
