************************************************************************
* muthra_xor3_1.cdl   three-input XOR, two static XOR2 stages
************************************************************************

.SUBCKT muthra_xor3_1 X A B C VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B

* first stage, N1 = !(A + B), P = !(A & B + N1) = A ^ B
MN1 K1  A  VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1
MN2 P   B  K1  VSS sg13_lv_nmos w=0.54u l=0.13u ng=1
MN3 P   N1 VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1
MN4 N1  A  VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1
MN5 N1  B  VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1
MP1 N1  A  M1  VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
MP2 M1  B  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
MP3 Q1  N1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
MP4 P   A  Q1  VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
MP5 P   B  Q1  VDD sg13_lv_pmos w=1.0u l=0.13u ng=1

* second stage, N2 = !(P + C), X = !(P & C + N2) = P ^ C
MN6 N2  P  VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1
MN7 N2  C  VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1
MN8 X   N2 VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1
MN9 X   C  K2  VSS sg13_lv_nmos w=0.54u l=0.13u ng=1
MN10 K2 P  VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1
MP6 X   P  Q2  VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
MP7 X   C  Q2  VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
MP8 Q2  N2 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
MP9 M2  C  VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
MP10 N2 P  M2  VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
.ENDS
