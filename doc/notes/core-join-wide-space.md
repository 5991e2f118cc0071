# Join tracks too close for wide TopMetal2

The first drawing of the join band spaced every TopMetal2 track 2 um apart, and `signoff run signoff/notch_core.toml --only drc,lvs` reported TM2.bR once: TopMetal2 lines of 5 um or more that run side by side for over 50 um need 5 um of space. The tracks of paths 0, 7, 1 and 6 are 5 to 10 um wide and run 300 to 500 um. The rule is not in the PCells' technology file, so the layout script now also reads the DRC deck's own rule file (`TM2_bR`, `TM2_bR_w`) and keeps 5 um beside every wide track and between the first track and the RFOUT bus. Splitting the wide tracks into strands under 5 um was tried first, since it keeps the 2 um space, but it doubles their edges. Against single wide tracks, Magic found 18 fF more on A0 and 23 fF more on B0 (341.6 and 335.9 fF against 324.0 and 313.3 fF, `make -B layout extracted`), so single wide tracks were kept. The same run then reported no violation.
