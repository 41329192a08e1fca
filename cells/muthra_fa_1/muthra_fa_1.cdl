************************************************************************
* muthra_fa_1.cdl   mirror full adder, output inverters on CO and S
************************************************************************

.SUBCKT muthra_fa_1 S CO A B CI VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B

* mirror carry, node XN = !maj(A, B, CI)
MN1  N2  A   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN2  N2  B   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN3  XN  CI  N2  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN4  XN  B   N1  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN5  N1  A   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP1  P2  A   VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
MP2  P2  B   VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
MP3  XN  CI  P2  VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
MP4  XN  B   P1  VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
MP5  P1  A   VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1

* mirror sum, node SN = !(A ^ B ^ CI): XN-gated device at the rail side
MN6  M   XN  VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN7  SN  A   M   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN8  SN  B   M   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN9  SN  CI  M   VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN10 SN  CI  S2  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN11 S2  B   S1  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MN12 S1  A   VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
MP6  PM  XN  VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
MP7  SN  A   PM  VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
MP8  SN  B   PM  VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
MP9  SN  CI  PM  VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
MP10 SN  CI  T2  VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
MP11 T2  B   T1  VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
MP12 T1  A   VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1

* output inverters
MN13 CO  XN  VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
MP13 CO  XN  VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1
MN14 S   SN  VSS VSS sg13_lv_nmos w=0.73u l=0.13u ng=1
MP14 S   SN  VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
