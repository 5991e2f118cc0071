* Switch resistance of the notch core at the port level, on and off

.include ../../spice/notch_core.spice

.param port_level={0.075*vdd}
.param on_step=6m
.param off_step=50m

VVDD vdd 0 {vdd}

* phases, selects and port selects at DC, set for each switch in turn
VPHASE0 phase0 0 0
VPHASE1 phase1 0 0
VPHASE2 phase2 0 0
VPHASE3 phase3 0 0
VPHASE4 phase4 0 0
VPHASE5 phase5 0 0
VPHASE6 phase6 0 0
VPHASE7 phase7 0 0
VSEL0 plate_sel0 0 0
VSEL1 plate_sel1 0 0
VSEL2 plate_sel2 0 0
VSEL3 plate_sel3 0 0
VSEL4 plate_sel4 0 0
VSEL5 plate_sel5 0 0
VSEL6 plate_sel6 0 0
VSEL7 plate_sel7 0 0
VSEL8 plate_sel8 0 0
VSEL9 plate_sel9 0 0
VSEL10 plate_sel10 0 0
VSEL11 plate_sel11 0 0
VSEL12 plate_sel12 0 0
VSEL13 plate_sel13 0 0
VSEL14 plate_sel14 0 0
VSEL15 plate_sel15 0 0
VPORT0 port_sel0 0 0
VPORT1 port_sel1 0 0

* Force a few millivolts across the switch from the port level, so one source serves both states.
VFORCE force_p 0 {port_level+on_step}
VFORCEN force_n 0 {port_level}
RSENSEP sense_p 0 1g
RSENSEN sense_n 0 1g

* ports on the board, coupled to 50 Ohm
CBOARDIN rfin rfin_board 1n
RTERMIN rfin_board 0 50
CBOARDOUT rfout rfout_board 1n
RTERMOUT rfout_board 0 50

* switch probe of the core's size, 1 mV across it at the port level
VPROBED probe_d 0 dc {port_level+1m} ac 0
VPROBES probe_s 0 dc {port_level} ac 0
VPROBEG probe_g 0 0
XPROBE probe_d probe_g probe_s 0 sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131.4u

XDUT rfin rfout phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ plate_sel0 plate_sel1 plate_sel2 plate_sel3 plate_sel4 plate_sel5 plate_sel6 plate_sel7
+ plate_sel8 plate_sel9 plate_sel10 plate_sel11 plate_sel12 plate_sel13 plate_sel14 plate_sel15
+ port_sel0 port_sel1 force_p force_n sense_p sense_n vdd 0 notch_core

.control
set num_threads=1
* Keep the levels in the constant plot, which every later plot can read
let supply = @vvdd[dc]
let level = 0.075 * supply
set wr_singlescale
set wr_vecnames

* Probe conductance against gate voltage, for the phase windows
dc vprobeg 0 1.4 5m
let conductance = -i(vprobed) / 1m
wrdata switch_conductance.txt conductance

* Probe capacitance with both terminals driven, gate on and off; the difference is the channel
alter vprobed ac = 1
alter vprobes ac = 1
alter vprobeg dc = $&supply
ac lin 1 100e6 100e6
let on_farad = -imag(i(vprobed) + i(vprobes)) / (2 * pi * 100e6)
set on_value = "$&on_farad"
alter vprobeg dc = 0
ac lin 1 100e6 100e6
let off_farad = -imag(i(vprobed) + i(vprobes)) / (2 * pi * 100e6)
echo "channel_record on_farad=$on_value off_farad=$&off_farad"
alter vprobed ac = 0
alter vprobes ac = 0

* Hold each switch on in turn, S1 of paths 0 to 7, then S2
foreach switch 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let path = $switch % 8
  let port = floor($switch / 8)
  set path = "$&path"
  set port = "$&port"
  alter vphase$path dc = $&supply
  alter vsel$switch dc = $&supply
  alter vport$port dc = $&supply
  alter vforce dc = $&level + 6m
  op
  let across = v(sense_p) - v(sense_n)
  let current = -i(vforce)
  let resistance = across / current
  echo "switch_record switch=$switch on_ohm=$&resistance current=$&current"

* Then the same switch off, with the plate still selected
  alter vphase$path dc = 0
  alter vforce dc = $&level + 50m
  op
  let across = v(sense_p) - v(sense_n)
  let current = -i(vforce)
  let resistance = across / current
  echo "switch_record switch=$switch off_ohm=$&resistance current=$&current"
  alter vsel$switch dc = 0
  alter vport$port dc = 0
end

* Plate leakage with every phase low: hold the eight plates of one side on FORCE_P over the
* range that charge injection takes an idle plate to, with that side's port on FORCE_N at the
* port level. Holding the side's plates together keeps the off force gates out of the reading,
* so FORCE_N carries the current of the eight off switches alone. The two sides are read apart,
* because selecting all 16 plates joins both ports through the sense gates.
alter vphase0 dc = 0
foreach side 0 1
  foreach path 0 1 2 3 4 5 6 7
    let select = $path + 8 * $side
    set select = "$&select"
    alter vsel$select dc = $&supply
  end
  alter vport$side dc = $&supply
  dc vforce -0.25 $&level 5m
  let leak = i(vforcen) / 8
  let volts = v(force_p)
  let point = 0
  while point < length(leak)
    let here = volts[point]
    let through = leak[point]
    echo "leak_record side=$side volts=$&here current=$&through"
    let point = point + 1
  end
  foreach select 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alter vsel$select dc = 0
  end
  alter vport$side dc = 0
end
.endc

.end
