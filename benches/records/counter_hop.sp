* counter hop slack record

.param fclk=3.6e9
.param tedge=30p

.include ../../spice/counter.spice
.include ../../spice/phase_driver.spice

* two switch gates and the phase line on each driver
.subckt hop_load PHASE VSS
VPORT PORT VSS 0.12
XS1 PORT PHASE PORT VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131u
XS2 PORT PHASE PORT VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131u
CWIRE PHASE VSS 50f
.ends hop_load

* supply ramp, then RUN through the controller's output resistance
VDD vdd 0 pwl(0 0 0.5n {vdd})
VRUN run_src 0 pwl(0 0 1n 0 {1n+tedge} {vdd})
RRUN run_src run 1k

* clock through 50 Ohm
VCLK clk_src 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
RCLK clk_src clk 50

XCOUNT clk run q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vdd 0 counter
XDRIVE0 qb0 vdd phase0 vdd 0 phase_driver
XDRIVE1 qb1 vdd phase1 vdd 0 phase_driver
XDRIVE2 qb2 vdd phase2 vdd 0 phase_driver
XDRIVE3 qb3 vdd phase3 vdd 0 phase_driver
XDRIVE4 qb4 vdd phase4 vdd 0 phase_driver
XDRIVE5 qb5 vdd phase5 vdd 0 phase_driver
XDRIVE6 qb6 vdd phase6 vdd 0 phase_driver
XDRIVE7 qb7 vdd phase7 vdd 0 phase_driver
XLOAD0 phase0 0 hop_load
XLOAD1 phase1 0 hop_load
XLOAD2 phase2 0 hop_load
XLOAD3 phase3 0 hop_load
XLOAD4 phase4 0 hop_load
XLOAD5 phase5 0 hop_load
XLOAD6 phase6 0 hop_load
XLOAD7 phase7 0 hop_load

.control
set num_threads=1
save v(vdd) v(xcount.ck) v(xcount.x5) v(q4) v(q5)
foreach frequency 3.6e9 4.3e9
  alterparam fclk = $frequency
  reset
  tran 2p 6n
  meas tran supply FIND v(vdd) AT=5n
  let half = supply / 2

  * Take the hop into stage 5: the edge that makes stage 4 hot, then X5 at half supply, then the next edge
  meas tran hot4 WHEN v(q4)=$&half RISE=1 FROM=2n
  meas tran edge4 WHEN v(xcount.ck)=$&half RISE=LAST TO=$&hot4
  meas tran arrive5 WHEN v(xcount.x5)=$&half RISE=1 FROM=$&hot4
  meas tran edge5 WHEN v(xcount.ck)=$&half RISE=1 FROM=$&arrive5
  meas tran hot5 WHEN v(q5)=$&half RISE=1 FROM=$&edge5
  let period = 1 / $frequency
  let hop = arrive5 - edge4
  let slack = edge5 - arrive5
  echo "hop_record frequency=$frequency hop_to_x=$&hop slack=$&slack period=$&period"
end
.endc

.end
