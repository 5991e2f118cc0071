# Drawn bias divider behind its schematic

After the port level moved to 0.075 VDD, `signoff extract` on the core reported that XBIAS/XRBOT is an rppd of L = 8.4 um in the schematic and 5.5 um in the layout. The layout script carried the divider lengths as its own constants, so every change of `spice/bias.spice` or `spice/switch_core.spice` had to be copied by hand. The script now reads the switch, capacitor unit, divider, feed and decoupling sizes from those two files and stops with a message when a size no longer fits the drawing (square MIM units, 1 um divider, 0.5 um feeds). The same command then matched.
