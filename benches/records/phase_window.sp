* phase window and block power record

.param fclk=3.6e9
.param tedge=30p
* extra wire on the QB run and the phase line of path 3, for the wiring sensitivity
.param qb_scale=1
.param phase_scale=1
.csparam fclk_value={fclk}

.include ../../spice/counter.spice
.include ../../spice/phase_driver.spice

* QB run as in the top, 150 um of Metal2 to equal length
.subckt window_qb_wire A B VSS scale=1
CA A VSS {8.75f*scale}
R A B {33*scale}
CB B VSS {8.75f*scale}
.ends window_qb_wire

* phase line as in the top, then two switch gates
.subckt window_load PHASED PHASE VSS scale=1
CA PHASED VSS {20f*scale}
R PHASED PHASE {1.5*scale}
CB PHASE VSS {20f*scale}
VPORT PORT VSS 0.12
XS1 PORT PHASE PORT VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131u
XS2 PORT PHASE PORT VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131u
.ends window_load

* switch probe, 1 mV across it at the port level
* The gate follows SWEEP times the supply, so one DC sweep suits every corner.
VPROBED probe_d 0 0.121
VPROBES probe_s 0 0.12
VSWEEP sweep 0 0
EPROBEG probe_g 0 sweep 0 {vdd}
XPROBE probe_d probe_g probe_s 0 sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131u

* separate supplies for the counter and the drivers
VDDC vddc 0 pwl(0 0 0.5n {vdd})
VDDD vddd 0 pwl(0 0 0.5n {vdd})
VRUN run_src 0 pwl(0 0 1n 0 {1n+tedge} {vdd})
RRUN run_src run 1k

* clock through 50 Ohm and the clock input run
VCLK clk_src 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
RCLK clk_src clk 50
CWCLK1 clk 0 10f
RWCLK clk clkw 8.8
CWCLK2 clkw 0 10f

XCOUNT clkw run q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vddc 0 counter
XQB0 qb0 qbw0 0 window_qb_wire
XQB1 qb1 qbw1 0 window_qb_wire
XQB2 qb2 qbw2 0 window_qb_wire
XQB3 qb3 qbw3 0 window_qb_wire scale={qb_scale}
XQB4 qb4 qbw4 0 window_qb_wire
XQB5 qb5 qbw5 0 window_qb_wire
XQB6 qb6 qbw6 0 window_qb_wire
XQB7 qb7 qbw7 0 window_qb_wire
XDRIVE0 qbw0 vddd phased0 vddd 0 phase_driver
XDRIVE1 qbw1 vddd phased1 vddd 0 phase_driver
XDRIVE2 qbw2 vddd phased2 vddd 0 phase_driver
XDRIVE3 qbw3 vddd phased3 vddd 0 phase_driver
XDRIVE4 qbw4 vddd phased4 vddd 0 phase_driver
XDRIVE5 qbw5 vddd phased5 vddd 0 phase_driver
XDRIVE6 qbw6 vddd phased6 vddd 0 phase_driver
XDRIVE7 qbw7 vddd phased7 vddd 0 phase_driver
XLOAD0 phased0 phase0 0 window_load
XLOAD1 phased1 phase1 0 window_load
XLOAD2 phased2 phase2 0 window_load
XLOAD3 phased3 phase3 0 window_load scale={phase_scale}
XLOAD4 phased4 phase4 0 window_load
XLOAD5 phased5 phase5 0 window_load
XLOAD6 phased6 phase6 0 window_load
XLOAD7 phased7 phase7 0 window_load

.control
set num_threads=1

* Find the turn-on level, where the switch reaches 1% of its full conductance
* At 1% (about 100 times the on resistance) two switches touching for a few ps
* share a negligible charge, so no overlap is allowed at this level.
save v(probe_g) i(vprobed)
dc VSWEEP 0 1 1m
let conductance = -i(vprobed) / 1m
meas dc conductance_on FIND conductance AT=1
let conductance_turnon = conductance_on / 100
let conductance_threshold = conductance_on / 10
meas dc turnon FIND v(probe_g) WHEN conductance=$&conductance_turnon
meas dc threshold FIND v(probe_g) WHEN conductance=$&conductance_threshold
let resistance_on = 1 / conductance_on
echo "level_record turnon=$&turnon threshold=$&threshold resistance_on=$&resistance_on"
set turnon = "$&turnon"
set threshold = "$&threshold"

save v(vddc) i(vddc) i(vddd) v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6) v(phase7)
tran 2p 9n

* Take each phase's window, its gap to the next and its edges, once the ring runs steadily
meas tran supply FIND v(vddc) AT=6n
let low = 0.2 * supply
let high = 0.8 * supply
let largest_gap = -1
let smallest_gap = 1
let largest_gap_threshold = -1
let slowest_edge = 0
foreach phase 0 1 2 3 4 5 6 7
  * Clear last phase's results, because a failed measure keeps its old value
  unlet rise_phase fall_phase rise_next fall_threshold rise_threshold window gap gap_threshold
  unlet rise_low rise_high fall_high fall_low rise_time fall_time
  let next_index = $phase + 1
  if next_index = 8
    let next_index = 0
  end
  set next = "$&next_index"
  meas tran rise_phase WHEN v(phase$phase)=$turnon RISE=1 FROM=4n
  meas tran fall_phase WHEN v(phase$phase)=$turnon FALL=1 FROM=$&rise_phase
  meas tran rise_next WHEN v(phase$next)=$turnon RISE=1 FROM=$&rise_phase
  meas tran fall_threshold WHEN v(phase$phase)=$threshold FALL=1 FROM=$&rise_phase
  meas tran rise_threshold WHEN v(phase$next)=$threshold RISE=1 FROM=$&rise_phase
  meas tran rise_low WHEN v(phase$phase)=$&low RISE=1 FROM=4n
  meas tran rise_high WHEN v(phase$phase)=$&high RISE=1 FROM=$&rise_low
  meas tran fall_high WHEN v(phase$phase)=$&high FALL=1 FROM=$&rise_high
  meas tran fall_low WHEN v(phase$phase)=$&low FALL=1 FROM=$&fall_high
  let window = fall_phase - rise_phase
  let gap = rise_next - fall_phase
  let gap_threshold = rise_threshold - fall_threshold
  let rise_time = rise_high - rise_low
  let fall_time = fall_low - fall_high
  echo "edge_record phase=$phase next=$next window=$&window gap=$&gap gap_threshold=$&gap_threshold rise=$&rise_time fall=$&fall_time"
  if gap > largest_gap
    let largest_gap = gap
  end
  if gap < smallest_gap
    let smallest_gap = gap
  end
  if gap_threshold > largest_gap_threshold
    let largest_gap_threshold = gap_threshold
  end
  if rise_time > slowest_edge
    let slowest_edge = rise_time
  end
  if fall_time > slowest_edge
    let slowest_edge = fall_time
  end
end
let gap_spread = largest_gap - smallest_gap
echo "window_record largest_gap=$&largest_gap smallest_gap=$&smallest_gap gap_spread=$&gap_spread largest_gap_threshold=$&largest_gap_threshold slowest_edge=$&slowest_edge"

* Average each supply over eight clock periods, one ring turn
let stop = 6n + 8 / fclk_value
meas tran current_counter AVG i(vddc) FROM=6n TO=$&stop
meas tran current_drivers AVG i(vddd) FROM=6n TO=$&stop
let power_counter = -supply * current_counter
let power_drivers = -supply * current_drivers
echo "power_record counter=$&power_counter drivers=$&power_drivers"
.endc

.end
