# Controller outputs stuck low after a separate operating point

A smoke deck of `controller_rtl` that ran `op` and then `tran` in one ngspice session kept every controller output at 0 V for the whole transient, and one such run hung. The Icarus image behind `d_cosim` starts once per session and does not follow a second analysis. Run exactly one transient in any deck that contains the controller, and take the operating point from that transient.

Note also that the bridges hold every output at 0 V in the operating point (HOLD_N low, so every phase is on, and RUN low). The outputs take their logic values 150 ps into the transient and finish their 110 ps ramps by about 260 ps.
