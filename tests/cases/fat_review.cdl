* ------------------------------------------------------------------------------
* fat_review.cdl   muthra_fat_1 schematic, sum fed from restored CO
* ------------------------------------------------------------------------------
* Provisional review sizing: nMOS unit 0.5 um, pMOS weight 1 1.2 um,
* weight 2 2.6 um, stack 1.5 um, eps 0.15/1 um, inverters 0.5/0.75 um.

.SUBCKT muthra_fat_1 CO S A B CI VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:B VSS:B

* carry element, N1 = !CO
XMPA  N1  A   VDD VDD sg13_lv_pmos w=1.2u  l=0.13u
XMPE1 N1  VSS VDD VDD sg13_lv_pmos w=0.15u l=1u
XMNB  N1  B   VSS VSS sg13_lv_nmos w=0.5u  l=0.13u
XMNC  N1  CI  VSS VSS sg13_lv_nmos w=0.5u  l=0.13u

* carry out and restored !CO
XMNO  CO  N1  VSS VSS sg13_lv_nmos w=0.5u  l=0.13u
XMPO  CO  N1  VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XMNR  COB CO  VSS VSS sg13_lv_nmos w=0.5u  l=0.13u
XMPR  COB CO  VDD VDD sg13_lv_pmos w=0.75u l=0.13u

* sum element, N2 = !S
XMPW  N2  COB VDD VDD sg13_lv_pmos w=2.6u  l=0.13u
XMPE2 N2  VSS VDD VDD sg13_lv_pmos w=0.15u l=1u
XMNSA N2  A   VSS VSS sg13_lv_nmos w=0.5u  l=0.13u
XMNSB N2  B   VSS VSS sg13_lv_nmos w=0.5u  l=0.13u
XMNSC N2  CI  VSS VSS sg13_lv_nmos w=0.5u  l=0.13u
XMNT1 N2  A   T1  VSS sg13_lv_nmos w=1.5u  l=0.13u
XMNT2 T1  B   T2  VSS sg13_lv_nmos w=1.5u  l=0.13u
XMNT3 T2  CI  VSS VSS sg13_lv_nmos w=1.5u  l=0.13u

* sum out
XMNS  S   N2  VSS VSS sg13_lv_nmos w=0.5u  l=0.13u
XMPS  S   N2  VDD VDD sg13_lv_pmos w=0.75u l=0.13u
.ENDS muthra_fat_1
