* ring recovery bench

* case 1: no one in the running ring, 2: two ones four stages apart,
* 3: first synchroniser node at mid-rail as RUN is already high, 4: clock stopped for 1 us
.param case=1
.param fclk=3.6e9
.param tedge=30p
.param period={1/fclk}
.param bursts=30
.param stop_cycles={case == 4 ? 3600 : 0}
.param restart={0.2n + (bursts + stop_cycles) * period}
.param tstop={restart + bursts * period}
.csparam tstop_value={tstop}

* initial state of each case
.param running={case == 1 || case == 2 ? vdd : 0}
.param midrail={case == 3 ? vdd / 2 : 0}
.param run_start={case == 4 ? 0 : vdd}
.param hot={case == 2 ? vdd : 0}

.include ../spice/counter.spice
.include ../spice/phase_driver.spice

* QB run as in the top
.subckt ring_qb_wire A B VSS
CA A VSS 8.75f
R A B 33
CB B VSS 8.75f
.ends ring_qb_wire

* phase line as in the top, then two switch gates
.subckt ring_load PHASED PHASE VSS
CA PHASED VSS 20f
R PHASED PHASE 1.5
CB PHASE VSS 20f
VPORT PORT VSS 0.12
XS1 PORT PHASE PORT VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131u
XS2 PORT PHASE PORT VSS sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131u
.ends ring_load

* supply, and RUN through the controller's output resistance
VDD vdd 0 {vdd}
VRUN run_src 0 pwl(0 {run_start} 1n {run_start} {1n+tedge} {vdd})
RRUN run_src run 1k

* clock through 50 Ohm, in two bursts that a stop of case 4 holds apart
* Each burst starts low and ends low, so the stop cuts no clock pulse short.
VCLK1 clk_a 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {period/2-tedge} {period} {bursts})
VCLK2 clk_src clk_a pulse(0 {vdd} {restart} {tedge} {tedge} {period/2-tedge} {period} {bursts})
RCLK clk_src clk 50
CWCLK1 clk 0 10f
RWCLK clk clkw 8.8
CWCLK2 clkw 0 10f

* counting windows: from the start of each case, and again after the restart of case 4
VMARK1 mark_a 0 pwl(0 0 {case == 4 ? 1n : 0.1n} 0 {(case == 4 ? 1n : 0.1n) + tedge} 1
+ {case == 4 ? 0.2n + bursts * period : tstop + 1n} 1 {(case == 4 ? 0.2n + bursts * period : tstop + 1n) + tedge} 0)
VMARK2 mark_src mark_a pwl(0 0 {case == 4 ? restart : tstop + 2n} 0 {(case == 4 ? restart : tstop + 2n) + tedge} 1)
RMARK mark_src mark 1k
CMARK mark 0 10f

XCOUNT clkw run q0 q1 q2 q3 q4 q5 q6 q7 qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vdd 0 counter
XQB0 qb0 qbw0 0 ring_qb_wire
XQB1 qb1 qbw1 0 ring_qb_wire
XQB2 qb2 qbw2 0 ring_qb_wire
XQB3 qb3 qbw3 0 ring_qb_wire
XQB4 qb4 qbw4 0 ring_qb_wire
XQB5 qb5 qbw5 0 ring_qb_wire
XQB6 qb6 qbw6 0 ring_qb_wire
XQB7 qb7 qbw7 0 ring_qb_wire
XDRIVE0 qbw0 vdd phased0 vdd 0 phase_driver
XDRIVE1 qbw1 vdd phased1 vdd 0 phase_driver
XDRIVE2 qbw2 vdd phased2 vdd 0 phase_driver
XDRIVE3 qbw3 vdd phased3 vdd 0 phase_driver
XDRIVE4 qbw4 vdd phased4 vdd 0 phase_driver
XDRIVE5 qbw5 vdd phased5 vdd 0 phase_driver
XDRIVE6 qbw6 vdd phased6 vdd 0 phase_driver
XDRIVE7 qbw7 vdd phased7 vdd 0 phase_driver
XLOAD0 phased0 phase0 0 ring_load
XLOAD1 phased1 phase1 0 ring_load
XLOAD2 phased2 phase2 0 ring_load
XLOAD3 phased3 phase3 0 ring_load
XLOAD4 phased4 phase4 0 ring_load
XLOAD5 phased5 phase5 0 ring_load
XLOAD6 phased6 phase6 0 ring_load
XLOAD7 phased7 phase7 0 ring_load

* state at the start
* Cases 1 and 2 start with the synchroniser and the start load done, so only the recovery
* check can correct the ring. Case 3 leaves the first synchroniser node between the rails.
.ic v(xcount.xsync1.a)={running + midrail} v(xcount.xsync1.m)={vdd - running}
+ v(xcount.xsync1.b)={vdd - running} v(xcount.sync1)={running}
+ v(xcount.xsync2.a)={running} v(xcount.xsync2.m)={vdd - running}
+ v(xcount.xsync2.b)={vdd - running} v(xcount.sync2)={running}
+ v(xcount.done)={running} v(xcount.kills)=0
.ic v(q0)=0 v(q1)=0 v(q2)={hot} v(q3)=0
+ v(q4)=0 v(q5)=0 v(q6)={hot} v(q7)=0
.ic v(xcount.qi0)={vdd} v(xcount.qi1)={vdd} v(xcount.qi2)={vdd - hot} v(xcount.qi3)={vdd}
+ v(xcount.qi4)={vdd} v(xcount.qi5)={vdd} v(xcount.qi6)={vdd - hot} v(xcount.qi7)={vdd}
.ic v(xcount.x0)=0 v(xcount.x1)=0 v(xcount.x2)=0 v(xcount.x3)={hot}
+ v(xcount.x4)=0 v(xcount.x5)=0 v(xcount.x6)=0 v(xcount.x7)={hot}

.control
set num_threads=1
save v(clk) v(mark) v(vdd) v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6) v(phase7)
tran 2p $&tstop_value 0 50p

set wr_singlescale
set wr_vecnames
wrdata ring_phases.txt v(clk) v(mark) v(vdd) phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
* analysis CPU time for the bench table
rusage time
.endc

.end
