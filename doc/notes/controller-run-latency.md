# RUN from the routed controller too late at slow_cold

With the routed controller in place of its RTL, the startup testbench counted one phase error after the reset release and one after the return from test mode at slow_cold (`signoff sim signoff/stopnotch.toml startup --corner slow_cold --at fs=4.5e8 --samples 0`, schematic, phase_errors = 2). RUN rose 423 ps after RESET_N, through an input buffer, a NOR2B and an output buffer, where the RTL model gives about 225 ps at every corner. The counter's start load is timed against the model, so the first phase came one clock period later and fell into the first counted period. The flow now buffers only the outputs, and the constraints give RESET_N and TEST 0.4 ns to RUN at the slow Liberty corner. RUN then rose 253 ps after RESET_N and 206 ps after TEST fell, and the same run counted no error at slow_cold or slow_hot.
