* stopnotch notch bench

.param fs=400e6
.param offset=60e6
* -20 dBm available from each 50 Ohm source tone
.param vtone=0.0632
.param tedge=30p

* settling
* The tank's envelope settles with a time constant of 18 to 24 ns over the corners with 20 pF
* paths. The clock feedthrough at fs builds up with it once the ring starts (about 2 ns), so it is
* read with every tone off after about three time constants, and the notch after about seven,
* where its residue is within 0.2 dB of the settled value.
.param feedthrough_start=70n
.param tone_start=90n
.param settle=160n
.param window=50n
.param tstop={tone_start+settle+window}
.csparam fs_value={fs}
.csparam feedthrough_start_value={feedthrough_start}
.csparam tone_start_value={tone_start}
.csparam settle_value={settle}
.csparam tstop_value={tstop}
* 256 samples per fs period put every window edge on the sample grid
.csparam sample_step={1/(256*fs)}
* A 50 ps step limit moved the figures by 0.1 dB or less at tt, 400 MHz, and slow_hot, 450 MHz,
* and saved 15 to 20 % of the iterations against the 8.7 to 9.8 ps print step.
.param max_step=50p
.csparam max_step_value={max_step}

.include ../spice/stopnotch.spice

* supply through the package
* Bond wire and pin on VDD, and a down-bonded VSS to the board ground that the sources and the
* load share. These R and L elements are the package model, not devices.
VDD vdd 0 {vdd}
LPKGVDD vdd vdd_bond 1n
RPKGVDD vdd_bond vdd_die 0.1
LPKGVSS vss_die vss_bond 0.3n
RPKGVSS vss_bond 0 0.05

* controls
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

XDUT vdd_die vss_die rfin rfout clk reset_n test strobe force_p force_n sense_p sense_n stopnotch

.control
set num_threads=1
* Keep trtol at 7: with XSPICE devices present ngspice drops it to 1.
set xtrtol=7
save v(src) v(pin) v(out) i(vdd) v(vdd_die) v(vss_die)
tran $&sample_step $&tstop_value $&feedthrough_start_value $&max_step_value
* Write the on-die supply on the simulator's own time points, before linearize, because the
* 39 ps print step at 100 MHz would clip the spikes of the bounce.
set wr_singlescale
set wr_vecnames
wrdata notch_supply.txt v(vdd_die) v(vss_die)
linearize v(src) v(pin) v(out) i(vdd)
wrdata notch.txt v(src) v(pin) v(out) i(vdd)
echo "fs_hz = $&fs_value"
echo "feedthrough_start_s = $&feedthrough_start_value"
echo "tone_start_s = $&tone_start_value"
echo "settle_s = $&settle_value"
* analysis CPU time for the bench table
rusage time traniter tranpoints
.endc

.end
