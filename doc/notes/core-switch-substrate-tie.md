# Switch far end outside the latch-up distance

**Seen.** A latch-up check of the drawn core that measures every part of each N+ active found all 16 switches' far ends 21.86 µm from the nearest substrate tie, against the kit's 20 µm (LU.b). The kit's KLayout deck passed, because it accepts an active region as a whole once any part of it is within the distance of a tie.

**Cause.** Each switch is 15.6 µm long on the spine side of its mux tile, and the only tie near it was the tile's square 0.78 µm ptap1, 6 µm below the switch.

**Fix.** The tile's tie is now a 0.78 × 4.0 µm ptap1 that runs up to 2.9 µm below the switch, clear of its gate line and under no phase metal, still wired to VSS by its Metal2 stub. The far end is 18.66 µm from it. The layout script prints this distance and stops if it comes within 1 µm of the rule. DRC, LVS, pex and the four-wire row of `signoff/notch_core.toml` pass on the new drawing (core_switch_match 2.57 %).
