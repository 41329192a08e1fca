* ------------------------------------------------------------------------------
* fat_n1_fed.sp   muthra_fat_1 with the weight-2 gate on N1
* ------------------------------------------------------------------------------
* The variant that the plan rules out: the sum element's weight-2 pull-up is
* driven by the carry node N1 itself, with no restoring inverters. Same ports
* and parameters as fat_study in benches/implementability.sp, which must be
* included first for study_reader.

.subckt fat_n1_fed a b ci co s vdd vss lnk brk frc
+ wn=0.5 wpc=1.2 we=0.15 le=1 wpw=2.6 ws=1.5 wno=0.74 wpo=1.12
+ wnq=0.3 wpq=0.45 wnr=0.3 wpr=0.6 stack=1 direct=0

* carry element
XMPA  n1 a   vdd vdd sg13_lv_pmos w={wpc*1u} l=0.13u
XMPE1 n1 vss vdd vdd sg13_lv_pmos w={we*1u}  l={le*1u}
XMNB  n1 b   vss vss sg13_lv_nmos w={wn*1u}  l=0.13u
XMNC  n1 ci  vss vss sg13_lv_nmos w={wn*1u}  l=0.13u

* carry out
XIO   n1 co vdd vss lnk brk frc study_reader wn={wno} wp={wpo} direct={direct}

* sum element, weight 2 on N1
XMPW  n2 n1  vdd vdd sg13_lv_pmos w={wpw*1u} l=0.13u
XMPE2 n2 vss vdd vdd sg13_lv_pmos w={we*1u}  l={le*1u}
XMNSA n2 a   vss vss sg13_lv_nmos w={wn*1u}  l=0.13u
XMNSB n2 b   vss vss sg13_lv_nmos w={wn*1u}  l=0.13u
XMNSC n2 ci  vss vss sg13_lv_nmos w={wn*1u}  l=0.13u

.if (stack == 1)
XMNT1 n2 a   t1  vss sg13_lv_nmos w={ws*1u}  l=0.13u
XMNT2 t1 b   t2  vss sg13_lv_nmos w={ws*1u}  l=0.13u
XMNT3 t2 ci  vss vss sg13_lv_nmos w={ws*1u}  l=0.13u
.endif

* sum out
XIS   n2 s vdd vss lnk brk frc study_reader wn={wno} wp={wpo} direct={direct}
.ends fat_n1_fed
