* Supply decoupling
.subckt decap VDD VSS

* charge reservoir, five 7.8 pF units
* A phase edge takes 0.65 to 1.0 pC from the supply within about 50 ps, which the package cannot
* deliver, so these units and the circuit's own capacitance hold the step near 20 mV.
* 72 um is the largest square within the PCell's 8 pF limit.
XCFAST1 VDD VSS cap_cmim w=72u l=72u
XCFAST2 VDD VSS cap_cmim w=72u l=72u
XCFAST3 VDD VSS cap_cmim w=72u l=72u
XCFAST4 VDD VSS cap_cmim w=72u l=72u
XCFAST5 VDD VSS cap_cmim w=72u l=72u

* damped sections, two of three units behind 10 Ohm each
* The 1.3 nH of the package resonates with the reservoir near 0.7 GHz, inside the clock's range.
* 47 pF behind 5 Ohm, about sqrt(L/C) of the whole, holds the peak of the supply impedance near
* 12 Ohm instead of about 170 Ohm.
* rppd 40 x 1.3 um reads 10.2 Ohm at tt, mostly body, so the contact heads do not set it.
XRDAMP1 VDD DAMP1 VSS rppd w=40u l=1.3u
XCDAMP1A DAMP1 VSS cap_cmim w=72u l=72u
XCDAMP1B DAMP1 VSS cap_cmim w=72u l=72u
XCDAMP1C DAMP1 VSS cap_cmim w=72u l=72u
XRDAMP2 VDD DAMP2 VSS rppd w=40u l=1.3u
XCDAMP2A DAMP2 VSS cap_cmim w=72u l=72u
XCDAMP2B DAMP2 VSS cap_cmim w=72u l=72u
XCDAMP2C DAMP2 VSS cap_cmim w=72u l=72u

.ends decap
