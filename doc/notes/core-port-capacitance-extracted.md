# Port capacitance of the extracted core

The common-centroid array has replaced the drawing described here (design note on the common-centroid core); this note is kept as the record of the earlier drawing.

The `port_capacitance` record on the first drawn core gave 1.31 pF at RFIN and 1.39 pF at RFOUT at 510 MHz, and 1.35 and 1.43 pF once the path capacitors moved to 5 pF units, against the budget of 0.8 pF per port (`signoff sim signoff/stopnotch.toml port_capacitance --corner tt`, the core's merged extracted view). Magic found 734 fF of wiring on RFIN in that layout: 282 fF to the A plates, 193 fF to VSS, 110 fF to the B plates, 71 fF to the phase lines, 19 fF to RFOUT and 16 fF to SENSE_N. The two 23.5 um bus strips over the whole spine half accounted for about 320 fF of it, and a trial with a 2 um bus (not committed) still left 414 fF, most of it inside the switches.

Three changes were made, and the record now reads 1.23 pF at RFIN and 1.29 pF at RFOUT with the same command.

| Change | Effect |
|---|---|
| One 29 um TopMetal2 bus over the port pads, and fewer TopVia2 on the pads nearer the label so that every path sees the farthest pad's bus resistance | RFIN wiring from 734 to 575 fF, record from 1.35 to 1.25 pF |
| Switch strips at the PCell's 0.16 um instead of 0.21 um | 2.4 fF less between the bars of each switch |
| Metal5 of the B strap only at its two ends, not over the band tracks | B plate from 265 to 241 fF |

Magic now finds 556 fF of wiring on RFIN: 210 fF to the A plates, 188 fF to VSS, 66 fF to the B plates, 54 fF to the phase lines, 15 fF to SENSE_N and 8 fF to the selects, with under 2 fF left to RFOUT. Magic on one switch alone gives 15 fF between its bars and 14 fF from the port bar to the substrate, so about 240 fF of each port's share follows the switch width. A narrower bus is not possible inside the 0.5 Ohm path budget, which the farthest path already uses to 0.49 Ohm. The schematic with its 60 fF bus estimate reads 0.81 pF at both ports with the present sizes (the same record with the core's schematic in place of its extracted view), so the budget cannot be met by the wiring alone. The remainder is the margin question of the design review (V4).

The notch bench on the extracted core (`signoff sim signoff/stopnotch.toml notch --corner tt --at fs=4e8 --samples 0`) read 23.38 dB of rejection, 1.86 dB of insertion loss and an S11 of -9.73 dB against the -8 dB limit, with the counter and drivers as they stood at the time. The first drawn core had read an S11 of -8.77 dB with 16 pF paths.
