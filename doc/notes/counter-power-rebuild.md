# Rebuilt counter over its power budget

The counter's budget is 1.5 mW at tt, fs = 400 MHz, with estimated wires on its clock nets. The rebuilt counter drew 2.83 mW with one QB inverter a stage and draws 3.23 mW with the QB taper (`signoff sim signoff/stopnotch.toml phase_window --corner tt --at fclk=3.2e9 --samples 0`, schematic), of which 2.2 mW is the clock input stage, the CK driver and the two retimer clock inverters (note on the rebuilt counter's budget). Dropping the tie-off devices, seven evaluation feet and two QB inverters per stage took 0.8 mW off the QB buffers and about 0.3 mW off the CK net, and the new clock wire estimates put about 0.25 mW back.

| Attempt | Counter at tt | Result at the slow corners |
|---|---|---|
| Counter before the rebuild, no clock wires | 3.60 mW at 3.2 GHz | phases retimed, pairs within 2 ps |
| Clock buffer 12/30 um, retimer clock 4.5/9 um, retimer 2/1 um, ring devices narrowed | 2.04 mW at 3.6 GHz | no phase toggled (retimer clock near a sine) |
| Retimer clock 9/18 um, retimer 1.6/0.8 um | not measured | RO rose only part of the way, no phase toggled (hand run, slow_cold) |
| Clock stages as before the rebuild, ring devices narrowed | 2.67 mW at 3.2 GHz (hand run) | phase 0 on for 420 ps at slow_cold |
| Ring devices back at their earlier widths | 2.83 mW at 3.2 GHz | counts at every corner, phases overlap by up to 19 ps at slow_cold |
| QB taper of 2/1, 6/3 and 18/9 um, 2 um retimer NMOS pair (committed) | 3.23 mW at 3.2 GHz | no overlap, pairs within 1.4 ps |

The retimer clock and the CK driver cannot be narrowed without losing the retimed phase at the slow corners (notes on the weak retimer clock and on the lighter ring stages). Taking the synchroniser's complementary clock from CKN, which drops the CKS inverter, saved only 0.08 mW in a hand run of the same deck (2.75 mW), and was not kept, as the ring and startup benches would have to be run again. Gating the synchroniser's clock while SYNC2 is high, which would take about 18 um of gate off CK, was not tried.
