# Switch strips over the wire budget

In the first drawn core each switch's source and drain strips ran 1.5 um out of the diffusion on 0.16 um of Metal1 before reaching the bars, and the layout script's table gave 0.85 to 0.93 Ohm per path against the 0.5 Ohm budget, 0.5 Ohm of it in those strips (`$PYTHON_EXE layout/notch_core.py`). The strips now leave the diffusion for only 0.3 um, since the bars may lie over the poly strap, and are widened to 0.21 um along the fingers. The wires now come to 0.31 to 0.39 Ohm per path, and the switches' own finger metal adds 0.22 Ohm. A Metal2 copy of the strips would halve that, but Magic then found 150 fF more between each port and the plates (`signoff extract`, RFIN to the A plates 429 fF against 279 fF), so it was left out.
