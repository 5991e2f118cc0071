# Via pad of the top join track shorted to a plate strap

After the tap pads were widened along their tracks, `make -B layout extracted` stopped with "the layout does not match the schematic": one layout net held a0 and b0 together, and every plate net after it was unmatched. The TopMetal1 pad under the topmost track started exactly where the wide B strap of the same column ended, and overlapped it by 1.8 um in x, so A0 and B7 touched. The tracks now start 1.64 um (TM1.b) below the end of the wide straps, or 5 um below the RFOUT bus where that is lower, and `signoff run signoff/notch_core.toml --only drc,lvs` then matched.
