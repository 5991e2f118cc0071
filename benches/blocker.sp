* stopnotch blocker bench

.param fs=433e6
.param offset=30e6
* available power of each tone from the 50 Ohm source
.param wanted_dbm=-40
.param blocker_dbm=-20
.param tone_start=5n
.param run_end=185n
.param tedge=30p
.csparam fs_value={fs}
.csparam offset_value={offset}
.csparam tone_start_value={tone_start}
.csparam run_end_value={run_end}
* 256 samples per fs period, as in the notch bench
.csparam sample_step={1/(256*fs)}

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

* wanted tone at fs - offset and blocker at fs, in series
* The amplitudes are written out in each source, so a level set after the deck's own takes effect.
VWANTED src_wanted 0 dc 0 sin(0 {sqrt(0.4*pwr(10, wanted_dbm/10))} {fs-offset} {tone_start})
VBLOCKER src src_wanted dc 0 sin(0 {sqrt(0.4*pwr(10, blocker_dbm/10))} {fs} {tone_start})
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
save v(src) v(pin) v(out)
* Keep the last 90 ns: the wanted tone is read from 135 ns after the tones start,
* and the 45 ns before that show whether the tank had settled.
let save_start = run_end_value - 90e-9
tran $&sample_step $&run_end_value $&save_start
linearize v(src) v(pin) v(out)
set wr_singlescale
set wr_vecnames
wrdata blocker.txt v(src) v(pin) v(out)
echo "fs_hz = $&fs_value"
echo "offset_hz = $&offset_value"
echo "tone_start_s = $&tone_start_value"
* analysis CPU time for the record
rusage time
.endc

.end
