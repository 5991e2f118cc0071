* three fingers of one switch, a second transistor, two capacitors
.subckt pair A B G VSS
X1 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X2 B G A VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=0.13u pre_layout=0
X4 A VSS B VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X5 A B cap_cmim l=51.5u w=51.5u
Cw0 A VSS 2e-15
Cw1 B G 3.5f
.ends pair
