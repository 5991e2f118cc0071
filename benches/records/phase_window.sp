* phase window and block power record

.param fclk=3.2e9
.param tedge=30p

.include ../../spice/counter.spice
.include ../../spice/phase_driver.spice

* two switch gates and the phase line on each driver
.subckt window_load PHASE VSS
VPORT PORT VSS 0.12
XS1 PORT PHASE PORT VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131u
XS2 PORT PHASE PORT VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131u
CWIRE PHASE VSS 50f
.ends window_load

* separate supplies for the counter and the drivers
VDDC vddc 0 pwl(0 0 0.5n {vdd})
VDDD vddd 0 pwl(0 0 0.5n {vdd})
VRUN run_src 0 pwl(0 0 1n 0 {1n+tedge} {vdd})
RRUN run_src run 1k

* clock through 50 Ohm
VCLK clk_src 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
RCLK clk_src clk 50

XCOUNT clk run q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vddc 0 counter
XDRIVE0 qb0 vddd phase0 vddd 0 phase_driver
XDRIVE1 qb1 vddd phase1 vddd 0 phase_driver
XDRIVE2 qb2 vddd phase2 vddd 0 phase_driver
XDRIVE3 qb3 vddd phase3 vddd 0 phase_driver
XDRIVE4 qb4 vddd phase4 vddd 0 phase_driver
XDRIVE5 qb5 vddd phase5 vddd 0 phase_driver
XDRIVE6 qb6 vddd phase6 vddd 0 phase_driver
XDRIVE7 qb7 vddd phase7 vddd 0 phase_driver
XLOAD0 phase0 0 window_load
XLOAD1 phase1 0 window_load
XLOAD2 phase2 0 window_load
XLOAD3 phase3 0 window_load
XLOAD4 phase4 0 window_load
XLOAD5 phase5 0 window_load
XLOAD6 phase6 0 window_load
XLOAD7 phase7 0 window_load

.control
set num_threads=1
* Switch turn-on level is 0.5 V, the port at 0.12 V plus an assumed threshold of 0.38 V
save v(vddc) i(vddc) i(vddd) v(phase2) v(phase3) v(phase4)
tran 2p 9n

* Take phase 3's window and its edges against phases 2 and 4, on the second pass of the ring
meas tran rise3 WHEN v(phase3)=0.5 RISE=2
meas tran fall3 WHEN v(phase3)=0.5 FALL=1 FROM=$&rise3
let earlier = rise3 - 200p
meas tran fall2 WHEN v(phase2)=0.5 FALL=1 FROM=$&earlier
meas tran rise4 WHEN v(phase4)=0.5 RISE=1 FROM=$&rise3
let window = fall3 - rise3
let gap_before = rise3 - fall2
let gap_after = rise4 - fall3
echo "window_record window=$&window gap_before=$&gap_before gap_after=$&gap_after"

* Average each supply over eight clock periods at 3.2 GHz, one ring turn
meas tran supply FIND v(vddc) AT=6n
meas tran current_counter AVG i(vddc) FROM=6n TO=8.5n
meas tran current_drivers AVG i(vddd) FROM=6n TO=8.5n
let power_counter = -supply * current_counter
let power_drivers = -supply * current_drivers
echo "power_record counter=$&power_counter drivers=$&power_drivers"
.endc

.end
