************************************************************************
* muthra_maj3_1.cdl   majority gate, mirror carry and inverter
************************************************************************

.SUBCKT muthra_maj3_1 X A B C VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B

* mirror carry, node XN = !maj(A, B, C)
MN1 N2  A  VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN2 N2  B  VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN3 XN  C  N2  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN4 XN  B  N1  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN5 N1  A  VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP1 P2  A  VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
MP2 P2  B  VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
MP3 XN  C  P2  VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
MP4 XN  B  P1  VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
MP5 P1  A  VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1

* output inverter
MN6 X   XN VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
MP6 X   XN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
