wrdata probe, writes wrdata_probe.txt for tests/test_spectra.py
* 0.5 V sine at 1 MHz with a 30 degree sine phase, so its cosine phasor is 0.5 at -60 degrees
vtone tone 0 sin(0 0.5 1e6 0 0 30)
rtone tone 0 1k
* 1.2 V supply into 100 Ohm draws 12 mA, 14.4 mW
vdd vdd 0 1.2
rload vdd 0 100
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 2u 0 1n
linearize
wrdata wrdata_probe.txt v(tone) i(vdd)
.endc
.end
