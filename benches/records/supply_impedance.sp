* stopnotch supply impedance through the package
.include ../../spice/stopnotch.spice

* package, bond wire and pin on each supply (wire estimates of the board side, not devices)
VDD vdd_board 0 {vdd}
LPKGVDD vdd_board vdd_bond 1n
RPKGVDD vdd_bond vdd_die 0.1
LPKGVSS vss_die vss_bond 0.3n
RPKGVSS vss_bond 0 0.05

* unit AC current into the die supply, so v(vdd_die, vss_die) reads the impedance
IPROBE vss_die vdd_die dc 0 ac 1

* filter idle, counter held clear and every select low
* The controller is left out because its digital bridges have no AC model.
VCLK clk_src 0 0
RCLK clk_src clk 50
XDUT vdd_die vss_die rfin rfout clk force_p force_n sense_p sense_n
+ vss_die vdd_die vdd_die vdd_die vdd_die vdd_die vdd_die vdd_die vdd_die
+ vss_die vss_die vss_die vss_die vss_die vss_die vss_die vss_die vss_die vss_die vss_die vss_die vss_die vss_die vss_die vss_die
+ vss_die vss_die stopnotch_filter

* ports terminated in 50 Ohm through the board coupling
CBOARDIN rfin pin 1n
RSOURCE pin 0 50
CBOARDOUT rfout out 1n
RLOAD out 0 50

* test pins parked as on the board
RFORCEP force_p 0 1meg
RFORCEN force_n 0 1meg
RSENSEP sense_p 0 1meg
RSENSEN sense_n 0 1meg

* decoupling alone on a second package, for comparison
VDDALONE vdd_board_alone 0 {vdd}
LPKGVDDALONE vdd_board_alone vdd_bond_alone 1n
RPKGVDDALONE vdd_bond_alone vdd_alone 0.1
LPKGVSSALONE vss_alone vss_bond_alone 0.3n
RPKGVSSALONE vss_bond_alone 0 0.05
IPROBEALONE vss_alone vdd_alone dc 0 ac 1
XDECAPALONE vdd_alone vss_alone decap

.control
set num_threads=1
ac dec 200 1e8 5e9
let z = mag(v(vdd_die) - v(vss_die))
let z_alone = mag(v(vdd_alone) - v(vss_alone))

* peak and its frequency
meas ac supply_z_peak_ohm max z
meas ac supply_z_peak_hz when z={0.9999*supply_z_peak_ohm} rise=1
meas ac decap_alone_z_peak_ohm max z_alone
meas ac decap_alone_z_peak_hz when z_alone={0.9999*decap_alone_z_peak_ohm} rise=1

* impedance at the ends of the clock's range and in between
meas ac supply_z_800mhz_ohm find z at=0.8e9
meas ac supply_z_1600mhz_ohm find z at=1.6e9
meas ac supply_z_3600mhz_ohm find z at=3.6e9

* capacitance that the die adds to the decoupling, from the reactance at 100 MHz
let y_die = 1/(v(vdd_die) - v(vss_die)) - 1/(v(vdd_alone) - v(vss_alone))
let c_die = imag(y_die)/(2*pi*frequency)
meas ac die_c_100mhz_pf find c_die at=1e8
let die_c_pf = die_c_100mhz_pf*1e12
print die_c_pf

set wr_singlescale
set wr_vecnames
wrdata supply_impedance.txt z z_alone
.endc

.end
