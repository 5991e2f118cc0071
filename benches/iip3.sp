* stopnotch two-tone bench

.param fs=400e6
* each tone's available power from the 50 Ohm source
.param tone_dbm=-10
.param tedge=30p
* tone offsets from fs; the product 2 f2 - f1 lies at fs + 100 MHz
.param low_offset=60e6
.param high_offset=80e6
* The window holds whole periods of fs, both tones and the product: 50 ns where fs and the
* upper offset are multiples of 20 MHz (400 MHz), else 100 ns (450 MHz, or a 70 MHz offset).
.param settle=40n
.param window={abs(fs/20e6 - floor(fs/20e6 + 0.5)) < 1e-6 && abs(high_offset/20e6 - floor(high_offset/20e6 + 0.5)) < 1e-6 ? 50n : 100n}
.csparam low_offset_value={low_offset}
.csparam high_offset_value={high_offset}
.csparam tstop_value={settle + window}
.csparam settle_value={settle}
.csparam fs_value={fs}
* 256 samples per fs period put every window edge on the sample grid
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

* two tones in series
* The amplitude is written out in each source, so a tone_dbm set after the deck's own takes effect.
VLOW src_low 0 dc 0 sin(0 {sqrt(0.4*pwr(10, tone_dbm/10))} {fs+low_offset})
VHIGH src src_low dc 0 sin(0 {sqrt(0.4*pwr(10, tone_dbm/10))} {fs+high_offset})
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
save v(src) v(out)
* Both ends are whole sample steps, so linearize keeps the step exact.
tran $&sample_step $&tstop_value $&settle_value
linearize v(src) v(out)
set wr_singlescale
set wr_vecnames
wrdata iip3.txt v(src) v(out)
echo "fs_hz = $&fs_value"
echo "low_offset_hz = $&low_offset_value"
echo "high_offset_hz = $&high_offset_value"
* analysis CPU time for the bench table
rusage time traniter tranpoints
.endc

.end
