# Whole-period windows broken by linearize

The notch and two-tone post scripts rejected their windows as not holding a whole number of periods, even though the decks asked for a step of exactly 1/(256 fs). ngspice's `linearize` stretches its step slightly to fit the span (by about 5e-7 here, seen in the written time column), and over 10,000 samples that drops one sample from the window. The post scripts now interpolate every column back onto an exact 1/(256 fs) grid (`regrid` in `model/spectra.py`) before taking a phasor, and the transient's start and stop are whole sample steps at each fs.
