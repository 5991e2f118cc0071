# Clock feedthrough at fs as large as the notch residue

In the first whole-filter notch run at tt, fs = 400 MHz, the output component at fs with every tone off was only 3.2 dB below the notch tone's own residue (`feedthrough_to_notch_db` = -3.2 in `signoff sim` notch at tt). A spectrum of the tone alone cannot tell the two apart, so depending on the feedthrough's phase the notch would have read up to about 4.5 dB deeper or shallower than it is. The feedthrough comes from the phase edges coupling through the switches' gate overlap capacitance, and with eight real drivers the paths are not exactly alike, so part of it lands at fs rather than only at 8 fs. The notch bench reads the fs component before the tones start and subtracts it as a complex value, and prints the ratio beside the notch.
