* maj3_wide_inverter.spice   muthra_maj3_1 devices, output nMOS one grid step wide
.subckt muthra_maj3_1 X A B C VDD VSS
X0 X xn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 VSS A n2 VSS sg13_lv_nmos w=0.64u l=0.13u
X2 VDD A p2 VDD sg13_lv_pmos w=0.96u l=0.13u
X3 n1 B xn VSS sg13_lv_nmos w=0.64u l=0.13u
X4 p1 B xn VDD sg13_lv_pmos w=0.96u l=0.13u
X5 n2 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X6 p2 B VDD VDD sg13_lv_pmos w=0.96u l=0.13u
X7 xn C n2 VSS sg13_lv_nmos w=0.64u l=0.13u
X8 xn C p2 VDD sg13_lv_pmos w=0.96u l=0.13u
X9 VSS A n1 VSS sg13_lv_nmos w=0.64u l=0.13u
X10 VDD A p1 VDD sg13_lv_pmos w=0.96u l=0.13u
X11 X xn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends muthra_maj3_1
