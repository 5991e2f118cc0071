* stopnotch port capacitance in test hold

.include ../spice/notch_core.spice

* path 0 held on, every other phase and select low
VDD vdd 0 {vdd}
VPHASE0 phase0 0 {vdd}
XCORE rfin rfout phase0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 force_p force_n sense_p sense_n vdd 0 notch_core
RFORCEP force_p 0 1meg
RFORCEN force_n 0 1meg
RSENSEP sense_p 0 1meg
RSENSEN sense_n 0 1meg

* Both ports carry the same AC voltage, so the path capacitor between them carries none and each
* source current sees only its own port, the held path's plate and the off paths.
VIN rfin 0 dc {0.075*vdd} ac 1
VOUT rfout 0 dc {0.075*vdd} ac 1

.control
set num_threads=1
ac lin 3 4e8 5.1e8
let cin = -imag(i(vin))/(2*pi*frequency)
let cout = -imag(i(vout))/(2*pi*frequency)
meas ac c_in find cin at=5.1e8
meas ac c_out find cout at=5.1e8
let port_in = c_in*1e12
let port_out = c_out*1e12
print port_in port_out
.endc

.end
