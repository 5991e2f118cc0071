# Switch strips over the wire budget

In the first drawn core each switch's source and drain strips ran 1.5 um out of the diffusion on 0.16 um of Metal1 before reaching the bars, and the layout script's table gave 0.85 to 0.93 Ohm per path against the 0.5 Ohm budget, 0.5 Ohm of it in those strips (`$PYTHON_EXE layout/notch_core.py`). The strips now leave the diffusion for only 0.3 um, since the bars may lie over the poly strap. They were first widened to 0.21 um along the fingers, which brought the switches' own finger metal to 0.22 Ohm per path. A Metal2 copy of the strips would halve that, but Magic then found 150 fF more between each port and the plates (`signoff extract`, RFIN to the A plates 429 fF against 279 fF), so it was left out. The widening itself cost 2.4 fF between the bars of each switch (Magic on one switch alone, 17.7 fF at 0.21 um against 15.3 fF at 0.16 um), so the strips keep the PCell's 0.16 um, and the finger metal is now 0.29 Ohm per path. It is listed apart from the wires because it lies inside the four-wire reading.
