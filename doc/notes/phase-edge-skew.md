# Phase edges cannot be skewed for every corner

Design review R6 asks for no overlap of neighbouring phases at any corner and at most 20 ps of gap at the slow corners, both at the switch turn-on level. With the turn-on level taken from the kit (1% of the switch's full conductance, see the counter and driver records), the present driver overlaps by 12.2 ps at fast_hot and leaves gaps of 34.4 ps at slow_cold and 38.2 ps at slow_hot. No resizing of the driver stages or of the QB inverter was found that meets both ends.

The cause is that the gap moves about twice as fast at the slow corners as at fast_hot, whichever device is changed. The falling phase k starts one gate after the clock edge (Q_k falls through the output stack of the TSPC stage), and the rising phase k+1 two gates after it (Y_(k+1) falls, then Q_(k+1) rises). This skew is 15 ps at fast_hot and 35 ps at both slow corners at the Q nodes. The turn-on level also sits at 33% of the supply at fast_hot but at 50 to 56% at the slow corners, so the finite edges add an overlap at fast_hot and a gap at slow_cold. Every single resizing tried moved the slow_hot gap by 1.5 to 4 times as much as the fast_hot gap, in the same direction. The table gives the gap at the turn-on level from hand runs of the counter with eight drivers and their switch loads at 3.2 GHz (schematic).

| Change from the present sizes | fast_hot | slow_hot |
|---|---|---|
| none | -12.2 ps | 38.3 ps |
| output NMOS 32u to 48u | -1.2 ps | 60.4 ps |
| QB inverter NMOS 0.4u to 0.8u | -54.3 ps | -74.2 ps |
| NAND PMOS 4u to 8u | -49.9 ps | -17.0 ps |
| NAND NMOS 4u to 5.5u | 6.0 ps | 111.0 ps |
| taper PMOS 16u to 24u | 5.2 ps | 106.4 ps |
| taper NMOS 8u to 12u | -25.4 ps | 16.6 ps |

The sizes are left as they were, because a change that removes the overlap at fast_hot roughly doubles the gap at slow_hot, and the notch and insertion-loss benches have not weighed that trade. Meeting both needs either edges about 2.4 times faster at fast_hot (20 to 80% near 13 ps, which a first estimate puts close to the 6 mW driver budget at tt) or a skew that does not scale with the corner, such as a driver that also sees the neighbouring phase. The second is a port change and needs its own review.

## Trade taken

Insertion loss at slow_hot then missed the specification's 3.5 dB (3.68 dB at fs = 400 MHz in the full `signoff run`), while rejection at fast_hot had 4.6 dB of margin (19.6 dB). The gap was therefore traded for overlap: the NMOS of each QB inverter was raised from 0.4 um to 0.48 um, so that every phase rises a few ps earlier. With 0.45 um, slow_hot at fs = 450 MHz still lost 3.70 dB (`signoff sim` notch), because the gaps grow with the clock rate. Hand runs of the counter (with its new start load) and eight loaded drivers at 3.6 GHz, schematic, mean gap at the turn-on level for each pair of neighbours, phase 0 to 1 first:

| QB inverter NMOS | slow_hot | fast_hot |
|---|---|---|
| 0.45 um | -17.8, then 13.5 to 16.8 ps | -25.0 to -20.3 ps |
| 0.48 um (taken) | -36.4, then -5.7 to -2.9 ps | -29.5 to -24.8 ps |
| 0.52 um | -76.0 to -22.0 ps | -34.7 to -30.0 ps |

The QB inverter is small against the NAND input that it drives, so its delay is long and moves strongly with sizing and corner. Stage 0 also releases phase 0 later than the other stages release theirs (the pair 0 to 1 overlaps by about 30 ps more than the rest at slow_hot), which was not traced to its cause. The overlap at fast_hot breaks the no-overlap budget of R6, which stays open.

The clocked retimer on every ring stage has since replaced this scheme, so the figures above describe the first cut only (design note on the phase retimer records).
