# Off-grid via arrays in the join band

With the four lanes of a column sharing its width equally, each lane came out 12.895 um wide, and the via arrays centred in them landed off the 5 nm drawing grid. `signoff run signoff/notch_core.toml --only drc,lvs` reported 1792 TopVia1 and 2608 TopVia2 shapes off grid, and the snapped shapes then failed TV1.a, TV1.b, TV2.a and TV2.b. The lane width is now rounded down to the kit's grid, and every via array's corner is snapped to the grid, with the enclosures kept 50 nm above the rule so that the snap cannot break them. The same run then passed.
