* clock input capacitance record

.param tedge=30p
.param fclk=3.2e9

.include ../../spice/counter.spice

VDD vdd 0 {vdd}
VRUN run 0 0

* clock through 50 Ohm, the pad run of the top, then the counter's buffer
VCLK clk_src 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
RCLK clk_src clk 50
CWCLK1 clk 0 10f
RWCLK clk clkw 8.8
CWCLK2 clkw 0 10f
XCOUNT clkw run q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vdd 0 counter

.control
set num_threads=1
tran 1p 2n
* charge into the input over the fourth rising edge, from mid low phase to mid high phase
let period = 1 / 3.2e9
let from = 0.2n + 3 * period - period / 4
let to = 0.2n + 3 * period + period / 4
meas tran charge integ i(vclk) from=$&from to=$&to
meas tran level_low find v(clk) at=$&from
meas tran level_high find v(clk) at=$&to
let clock_input_ff = -charge / (level_high - level_low) * 1e15
print clock_input_ff
.endc

.end
