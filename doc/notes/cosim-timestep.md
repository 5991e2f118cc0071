# Slow test-mode runs with the controller present

The first `fourwire` deck took 64 s of CPU on a stand-in rig of about 180 transistors. Its 0.2 ns print step also capped the time step, and ngspice lowers its truncation tolerance `trtol` from 7 to 1 whenever XSPICE devices are present. A 10 ns maximum step brought the run to 16 s, and setting `xtrtol=7` brought it to 12 s with the same readings to 0.1 mOhm (hand runs at tt).
