* ------------------------------------------------------------------------------
* implementability.sp   threshold cells as wired, for the DC study
* ------------------------------------------------------------------------------
* Subcircuits only. muthra/study.py writes the run deck around them: corner
* library, temperature, supply, input sources, one instance a sizing.
* Widths and lengths are in um. Every inverter that reads a threshold node
* takes its input from a controlled source: with lnk at the supply and brk at
* 0 it follows the node, with lnk at 0 and brk at the supply it follows the
* shared source frc. The switching point of that very inverter (with its own
* mismatch draw) is then swept without a copy. The controlled source hides
* the inverter's gate from the node, so transients set direct=1, which puts
* the gate on the node itself.

* ------------------------------------------------------------------------------
* inverter reading a threshold node
* ------------------------------------------------------------------------------

.subckt study_reader node out vdd vss lnk brk frc wn=0.74 wp=1.12 direct=0
.if (direct == 1)
XMN out node vss vss sg13_lv_nmos w={wn*1u} l=0.13u
XMP out node vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u
.else
BG  gate vss v=(v(lnk)*v(node)+v(brk)*v(frc))/(v(lnk)+v(brk))
XMN out gate vss vss sg13_lv_nmos w={wn*1u} l=0.13u
XMP out gate vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u
.endif
.ends study_reader

* ------------------------------------------------------------------------------
* muthra_fat_1: carry N1 = !CO, private restore from N1, sum N2 = !S
* ------------------------------------------------------------------------------

.subckt fat_study a b ci co s vdd vss lnk brk frc
+ wn=0.5 wpc=1.2 we=0.15 le=1 wpw=2.6 ws=1.5 wno=0.74 wpo=1.12
+ wnq=0.3 wpq=0.45 wnr=0.3 wpr=0.6 stack=1 direct=0

* carry element
XMPA  n1 a   vdd vdd sg13_lv_pmos w={wpc*1u} l=0.13u
XMPE1 n1 vss vdd vdd sg13_lv_pmos w={we*1u}  l={le*1u}
XMNB  n1 b   vss vss sg13_lv_nmos w={wn*1u}  l=0.13u
XMNC  n1 ci  vss vss sg13_lv_nmos w={wn*1u}  l=0.13u

* carry out
XIO   n1 co vdd vss lnk brk frc study_reader wn={wno} wp={wpo} direct={direct}

* private restore of !CO
XIQ   n1 q  vdd vss lnk brk frc study_reader wn={wnq} wp={wpq} direct={direct}
XMNR  cob q vss vss sg13_lv_nmos w={wnr*1u} l=0.13u
XMPR  cob q vdd vdd sg13_lv_pmos w={wpr*1u} l=0.13u

* sum element
XMPW  n2 cob vdd vdd sg13_lv_pmos w={wpw*1u} l=0.13u
XMPE2 n2 vss vdd vdd sg13_lv_pmos w={we*1u}  l={le*1u}
XMNSA n2 a   vss vss sg13_lv_nmos w={wn*1u}  l=0.13u
XMNSB n2 b   vss vss sg13_lv_nmos w={wn*1u}  l=0.13u
XMNSC n2 ci  vss vss sg13_lv_nmos w={wn*1u}  l=0.13u

* noise-suppression stack A . B . CI
.if (stack == 1)
XMNT1 n2 a   t1  vss sg13_lv_nmos w={ws*1u}  l=0.13u
XMNT2 t1 b   t2  vss sg13_lv_nmos w={ws*1u}  l=0.13u
XMNT3 t2 ci  vss vss sg13_lv_nmos w={ws*1u}  l=0.13u
.endif

* sum out
XIS   n2 s vdd vss lnk brk frc study_reader wn={wno} wp={wpo} direct={direct}
.ends fat_study

* ------------------------------------------------------------------------------
* muthra_cla2t_1: node N1 = !X, sign(2 G1 + P1 + G0 - 1.5)
* ------------------------------------------------------------------------------

.subckt cla2t_study g1 p1 g0 x vdd vss lnk brk frc
+ wn=0.5 wg=1.0 wpu=1.2 ws=1.0 wno=0.74 wpo=1.12 stack=1 direct=0

* threshold element
XMPU  n1 g1 vdd vdd sg13_lv_pmos w={wpu*1u} l=0.13u
XMNG1 n1 g1 vss vss sg13_lv_nmos w={wg*1u}  l=0.13u
XMNP1 n1 p1 vss vss sg13_lv_nmos w={wn*1u}  l=0.13u
XMNG0 n1 g0 vss vss sg13_lv_nmos w={wn*1u}  l=0.13u

* noise-suppression stack P1 . G0
.if (stack == 1)
XMNT1 n1 p1 t1  vss sg13_lv_nmos w={ws*1u}  l=0.13u
XMNT2 t1 g0 vss vss sg13_lv_nmos w={ws*1u}  l=0.13u
.endif

* output
XIX   n1 x vdd vss lnk brk frc study_reader wn={wno} wp={wpo} direct={direct}
.ends cla2t_study

* ------------------------------------------------------------------------------
* generic beta-driven element: units pull-down devices always on, one more
* on x, against one pull-up; it must read 1 with x low and 0 with x high
* ------------------------------------------------------------------------------

.subckt beta_study x y vdd vss lnk brk frc
+ units=1 wn=0.4 wp=1.0 wno=0.74 wpo=1.12 direct=0

XMP   n  vss vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u
XMNX  n  x   vss vss sg13_lv_nmos w={wn*1u} l=0.13u
XMN1  n  vdd vss vss sg13_lv_nmos w={wn*1u} l=0.13u
.if (units >= 2)
XMN2  n  vdd vss vss sg13_lv_nmos w={wn*1u} l=0.13u
.endif
.if (units >= 3)
XMN3  n  vdd vss vss sg13_lv_nmos w={wn*1u} l=0.13u
.endif
.if (units >= 4)
XMN4  n  vdd vss vss sg13_lv_nmos w={wn*1u} l=0.13u
.endif
.if (units >= 5)
XMN5  n  vdd vss vss sg13_lv_nmos w={wn*1u} l=0.13u
.endif

XIY   n  y vdd vss lnk brk frc study_reader wn={wno} wp={wpo} direct={direct}
.ends beta_study
