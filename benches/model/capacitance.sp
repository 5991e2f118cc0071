* Port, plate and path capacitance of the notch core at the port level

.include ../../spice/notch_core.spice

.param port_level={0.075*vdd}
.param fs=400e6
.csparam fs_hz={fs}

VVDD vdd 0 {vdd}

* phases held at DC through the driver's output resistance; path 0 is set on for the second pair
VPHASE0 phase0_drive 0 0
RPHASE0 phase0_drive phase0 2

* Drive the ports from ideal sources at the port level: one run with RFIN alone, one with both.
VIN rfin 0 dc {port_level} ac 1
VOUT rfout 0 dc {port_level} ac 0

XDUT rfin rfout phase0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 force_p force_n sense_p sense_n vdd 0 notch_core
RFORCEP force_p 0 1meg
RFORCEN force_n 0 1meg
RSENSEP sense_p 0 1meg
RSENSEN sense_n 0 1meg

.control
set num_threads=1
let supply = @vvdd[dc]
let fs_value = fs_hz

* Read each port's current at 20 MHz and at fs, every path off, then path 0 on,
* with RFIN driven alone (drive 1), then both ports driven (drive 2)
foreach state 0 1
  if $state = 1
    alter vphase0 dc = $&supply
  end
  foreach drive 1 2
    if $drive = 1
      alter vout ac = 0
    else
      alter vout ac = 1
    end
    foreach f 20e6 $&fs_value
      ac lin 1 $f $f
      let in_re = real(-i(vin))
      let in_im = imag(-i(vin))
      let out_re = real(-i(vout))
      let out_im = imag(-i(vout))
      echo "admittance_record state=$state drive=$drive frequency=$f in_re=$&in_re in_im=$&in_im out_re=$&out_re out_im=$&out_im"
    end
  end
end
.endc

.end
