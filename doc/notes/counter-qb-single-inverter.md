# RO left floating near the switching point at slow_cold

The rebuilt counter first drove QB with one 4/2 um inverter, where three tapered inverters up to 36/18 um did before. QB then rose in about 90 ps at slow_cold, 3.6 GHz, into the 150 um run and the NAND, the phases overlapped by 9 to 19 ps at the switch turn-on level and the eight pairs spread by 9.8 ps (`signoff sim signoff/stopnotch.toml phase_window --corner slow_cold`, schematic). 50 % more R and C on the QB run and the phase line of path 3 moved the gaps beside it by up to 31 ps at slow_hot. A wider single inverter (6/2 um, then 8/4 um) stopped every phase at slow_cold and slow_hot.

Putting the 4/2, 12/6 and 36/18 um taper back made slow_cold worse, with every pair overlapping by 37 to 47 ps (`signoff sim signoff/stopnotch.toml phase_window --corner slow_cold,slow_hot -j 2 --samples 0`, schematic). A hand run of the same deck at slow_cold showed the cause. The retimer's 1.5 um NMOS pair pulled RO from 0.96 V only to 0.16 V within the short RCKN window. Once the retimer closed, RO floated, and the rising RCK and the first inverter's output coupled it back to about 0.4 V, so the taper held QB low until the next RCKN window discharged RO fully. The phase then fell one period late. The single inverter suffered from the same partial fall, which is also why the wider single inverters failed.

The fix has two parts:

- The retimer's NMOS pair is 2 um (two fingers), so RO falls fully within one RCKN window at slow_cold.
- QB is driven by three tapered inverters of 2/1, 6/3 and 18/9 um. The small first stage keeps the gate on the floating RO light, and the last stage makes the QB run a small share of the phase delay.

Hand runs at slow_cold with the new taper gave gaps of 9 to 12 ps (spread 3.2 ps) with the 1.5 um pair, 39 to 41 ps with a 1.75 um pair and 44 to 46 ps with the 2 um pair. The 1.5 um pair sits on the edge of the partial fall, so the 2 um pair was kept. The gaps at the slow corners are then set by the one inverter between RCKN and RCK, and exceed the 20 ps aim (note on the slow-corner phase gap). The taper costs 32 transistors, which takes the counter to 277 against its 250 (note on the counter's instance count).
