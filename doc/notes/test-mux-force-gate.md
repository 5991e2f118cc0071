# Force gate too weak at slow_cold

With a 4 um NMOS in each plate force gate, `fourwire` at slow_cold read 250 to 590 Ohm per switch and a worst deviation of up to 75% (signoff sim, 8 mismatch samples). The gate could not pass 1 mA at slow_cold, so the tester's current source drove FORCE_P to about 1.7 V. That turned on the PMOS of the off gates at the other plates, which then charged their plates and pulled the SENSE_P bus through the off sense gates. The force NMOS is now 12 um (about 150 Ohm at slow_cold), which keeps FORCE_P near 0.4 V, and the same corner reads 11.5 Ohm with a worst deviation of 0.56 to 1.14%.
