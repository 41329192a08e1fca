************************************************************************
* muthra_fat_1.cdl   threshold full adder with pull-up stacks
************************************************************************
* Devices wider than one finger of sg13g2_inv_1 (0.74 um nMOS, 1.12 um
* pMOS) are drawn as fingers NAME_1, NAME_2 that share the width of
* sizing.json. The two fingers of the A . B . CI stack are two stacks in
* parallel whose inner nodes are not joined.

.SUBCKT muthra_fat_1 S CO A B CI VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O VDD:B VSS:B

* carry element, N1 = !CO: sign(A + B + CI - 2)
MPA    N1  A   VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MPE1   N1  VSS VDD VDD sg13_lv_pmos w=0.15u l=0.3u  ng=1
MNB    N1  B   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
MNC    N1  CI  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1

* N1 stack !A . (!B + !CI)
MPU1   U1  B   VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPU2   U1  CI  VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPU3   N1  A   U1  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* N1 term !B . !CI
MPX1   F1  B   VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPX2   N1  CI  F1  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* CO inverter on N1
MNO    CO  N1  VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPO    CO  N1  VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1

* private restore of !CO from N1
MNQ    Q   N1  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
MPQ    Q   N1  VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1
MNR    COB Q   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
MPR    COB Q   VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1

* sum element, N2 = !S: sign(A + B + CI + 2 !CO - 3)
MPW_1  N2  COB VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1
MPW_2  N2  COB VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1
MPE2   N2  VSS VDD VDD sg13_lv_pmos w=0.15u l=0.3u  ng=1
MNSA   N2  A   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
MNSB   N2  B   VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1
MNSC   N2  CI  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1

* N2 stack CO . (!A + !B + !CI)
MPV1   U2  A   VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPV2   U2  B   VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPV3   U2  CI  VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPV4   N2  COB U2  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* N2 term !A . !B . !CI
MPY1   F2  A   VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPY2   F3  B   F2  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MPY3   N2  CI  F3  VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* noise-suppression stack A . B . CI, two stacks of one finger each
MNT1_1 N2  A   T1  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
MNT2_1 T1  B   T2  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
MNT3_1 T2  CI  VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
MNT1_2 N2  A   T3  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
MNT2_2 T3  B   T4  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
MNT3_2 T4  CI  VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1

* S inverter on N2
MNS    S   N2  VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPS    S   N2  VDD VDD sg13_lv_pmos w=1.11u l=0.13u ng=1
.ENDS
