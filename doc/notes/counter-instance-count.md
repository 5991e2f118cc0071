# Counter over its 250 transistors

The three tapered QB inverters that keep the phases apart at slow_cold add four transistors to each of the eight ring stages, so the counter holds 277 transistor instances against its budget of 250.

| Part | Transistors |
|---|---|
| Eight ring stages, 23 each | 184 |
| Two synchroniser flops, 20 each | 40 |
| Clock buffer, retimer clock and synchroniser clock | 10 |
| Run input, clear, start load, enable, kill, shared foot, taps | 17 |
| DONE latch, empty detector, extra-one check | 26 |
| Total | 277 |

The single QB inverter of 245 transistors left the phases overlapping at slow_cold (note on the floating RO). Saving 27 transistors elsewhere would take most of the synchroniser, whose flops are static with a reset on both latches, or a rebuilt empty and extra-one check. Either would need the ring and startup benches again at every corner, and neither was tried.
