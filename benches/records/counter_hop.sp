* counter hop record

.param fclk=3.6e9
.param tedge=30p

.include ../../spice/counter.spice
.include ../../spice/phase_driver.spice

* QB run and phase line as in the top, then two switch gates
.subckt hop_qb_wire A B VSS
CA A VSS 8.75f
R A B 33
CB B VSS 8.75f
.ends hop_qb_wire

.subckt hop_load PHASED PHASE VSS
CA PHASED VSS 20f
R PHASED PHASE 1.5
CB PHASE VSS 20f
VPORT PORT VSS 0.12
XS1 PORT PHASE PORT VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131u
XS2 PORT PHASE PORT VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131u
.ends hop_load

* supply ramp, then RUN through the controller's output resistance
VDD vdd 0 pwl(0 0 0.5n {vdd})
VRUN run_src 0 pwl(0 0 1n 0 {1n+tedge} {vdd})
RRUN run_src run 1k

* clock through 50 Ohm and the clock input run
VCLK clk_src 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
RCLK clk_src clk 50
CWCLK1 clk 0 10f
RWCLK clk clkw 8.8
CWCLK2 clkw 0 10f

XCOUNT clkw run q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vdd 0 counter
XQB0 qb0 qbw0 0 hop_qb_wire
XQB1 qb1 qbw1 0 hop_qb_wire
XQB2 qb2 qbw2 0 hop_qb_wire
XQB3 qb3 qbw3 0 hop_qb_wire
XQB4 qb4 qbw4 0 hop_qb_wire
XQB5 qb5 qbw5 0 hop_qb_wire
XQB6 qb6 qbw6 0 hop_qb_wire
XQB7 qb7 qbw7 0 hop_qb_wire
XDRIVE0 qbw0 vdd phased0 vdd 0 phase_driver
XDRIVE1 qbw1 vdd phased1 vdd 0 phase_driver
XDRIVE2 qbw2 vdd phased2 vdd 0 phase_driver
XDRIVE3 qbw3 vdd phased3 vdd 0 phase_driver
XDRIVE4 qbw4 vdd phased4 vdd 0 phase_driver
XDRIVE5 qbw5 vdd phased5 vdd 0 phase_driver
XDRIVE6 qbw6 vdd phased6 vdd 0 phase_driver
XDRIVE7 qbw7 vdd phased7 vdd 0 phase_driver
XLOAD0 phased0 phase0 0 hop_load
XLOAD1 phased1 phase1 0 hop_load
XLOAD2 phased2 phase2 0 hop_load
XLOAD3 phased3 phase3 0 hop_load
XLOAD4 phased4 phase4 0 hop_load
XLOAD5 phased5 phase5 0 hop_load
XLOAD6 phased6 phase6 0 hop_load
XLOAD7 phased7 phase7 0 hop_load

.control
set num_threads=1
save v(vdd) v(xcount.ck) v(xcount.x5) v(xcount.qi4) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
foreach frequency 3.6e9 4.3e9 4.6e9 5.0e9 5.5e9
  alterparam fclk = $frequency
  reset
  tran 2p 9n
  meas tran supply FIND v(vdd) AT=8n
  let half = supply / 2
  let period = 1 / $frequency

  * Count the periods from 4 ns on that hold other than one hot stage, or a stage out of order
  * Each stage is sampled late in its period, where every Q has settled.
  * Threshold each Q at half the supply, as a hot Q overshoots the rail and a cold one undershoots
  let ones = (v(q0) gt half) + (v(q1) gt half) + (v(q2) gt half) + (v(q3) gt half) + (v(q4) gt half) + (v(q5) gt half) + (v(q6) gt half) + (v(q7) gt half)
  let place = (v(q1) gt half) + 2 * (v(q2) gt half) + 3 * (v(q3) gt half) + 4 * (v(q4) gt half) + 5 * (v(q5) gt half) + 6 * (v(q6) gt half) + 7 * (v(q7) gt half)
  meas tran first_edge WHEN v(xcount.ck)=$&half RISE=1 FROM=4n
  let errors = 0
  let previous = -1
  let index = 0
  while index < 16
    unlet count_now place_now
    let instant = first_edge + (index + 0.9) * period
    meas tran count_now FIND ones AT=$&instant
    meas tran place_now FIND place AT=$&instant
    let hot = floor(count_now + 0.5)
    let stage = floor(place_now + 0.5)
    if hot <> 1
      let errors = errors + 1
    else
      if previous >= 0
        let expected = previous + 1
        if expected = 8
          let expected = 0
        end
        if stage <> expected
          let errors = errors + 1
        end
      end
    end
    let previous = stage
    if hot <> 1
      let previous = -1
    end
    let index = index + 1
  end

  * Take the hop from stage 4 to stage 5: the edge that makes stage 4 hot, Q4 at half supply,
  * QI4 at half supply, X5 at half supply, then the edge that captures it
  unlet hot4 edge4 low4 arrive5 edge5
  meas tran hot4 WHEN v(q4)=$&half RISE=1 FROM=5n
  meas tran edge4 WHEN v(xcount.ck)=$&half RISE=LAST TO=$&hot4
  meas tran low4 WHEN v(xcount.qi4)=$&half FALL=1 FROM=$&edge4
  meas tran arrive5 WHEN v(xcount.x5)=$&half RISE=1 FROM=$&hot4
  meas tran edge5 WHEN v(xcount.ck)=$&half RISE=1 FROM=$&arrive5
  let clock_to_q = hot4 - edge4
  let clock_to_qi = low4 - edge4
  let clock_to_x = arrive5 - edge4
  let slack = edge5 - arrive5
  echo "hop_record frequency=$frequency count_errors=$&errors clock_to_q=$&clock_to_q clock_to_qi=$&clock_to_qi clock_to_x=$&clock_to_x slack_to_edge=$&slack period=$&period"
end
.endc

.end
