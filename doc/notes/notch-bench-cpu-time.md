# Whole-filter notch run far over its CPU budget

The first notch bench ran two 150 ns transients (the fs tone at +1 and at -1) with `reltol=1e-4` and gear integration. At tt it had used 20 CPU minutes when it was stopped, against a budget of 5 minutes for about 140 ns. Short profiling runs showed that device evaluation takes over 85% of the time, at about 5 us per PSP transistor and Newton iteration, and the flattened filter held about 440 transistors (counter 226, test mux 136, drivers 64, switches 16). Two more causes were found. ngspice lowers `trtol` from 7 to 1 whenever XSPICE devices (the controller's bridges) are present, and `reltol=1e-4` roughly doubled the iterations.

The bench now makes one 150 ns run in which every tone starts at 40 ns. The clock feedthrough at fs is read from 15 to 40 ns with the tones off, and the tank settles for 60 ns before the spectra are taken. The decks set `xtrtol=7`, and the sign-off runs with `reltol=1e-3` and trapezoidal integration. Against `reltol=1e-4` on a core driven by ideal phases, IIP3 moved by 0.06 dB (13.35 and 13.29 dBm at tt). The counter was also cut to 195 transistors. A whole-filter notch run still takes about 6 to 8 CPU minutes at tt (timed on a loaded machine), which is over the 5 minute budget and is listed as open.
