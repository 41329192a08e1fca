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
+ fn=1e6 fp=1e6
.if (direct == 1)
XMN out node vss vss sg13_lv_nmos w={wn*1u} l=0.13u ng={max(1,ceil(wn/fn-1e-6))}
XMP out node vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u ng={max(1,ceil(wp/fp-1e-6))}
.else
BG  gate vss v=(v(lnk)*v(node)+v(brk)*v(frc))/(v(lnk)+v(brk))
XMN out gate vss vss sg13_lv_nmos w={wn*1u} l=0.13u ng={max(1,ceil(wn/fn-1e-6))}
XMP out gate vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u ng={max(1,ceil(wp/fp-1e-6))}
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
* muthra_fat_1 with pull-up stacks on N1 and N2; devices wider than the
* kit's inv_1 fingers (fn, fp) are split into fingers as in the layout
* ------------------------------------------------------------------------------

.subckt fat_stack_study a b ci co s vdd vss lnk brk frc
+ wn=0.4 wpc=0.72 we=0.15 le=1 wpw=1.6 ws=1.2 wq=1.5 wr=2.0 wno=0.74 wpo=1.12
+ wnq=0.3 wpq=0.45 wnr=0.3 wpr=0.6 stack=1 pq=1 pr=1 direct=0 fn=0.74 fp=1.12

* carry element
XMPA  n1 a   vdd vdd sg13_lv_pmos w={wpc*1u} l=0.13u ng={max(1,ceil(wpc/fp-1e-6))}
XMPE1 n1 vss vdd vdd sg13_lv_pmos w={we*1u}  l={le*1u}
XMNB  n1 b   vss vss sg13_lv_nmos w={wn*1u}  l=0.13u ng={max(1,ceil(wn/fn-1e-6))}
XMNC  n1 ci  vss vss sg13_lv_nmos w={wn*1u}  l=0.13u ng={max(1,ceil(wn/fn-1e-6))}

* N1 stack !A . (!B + !CI)
.if (pq == 1)
XMPU1 u1 b   vdd vdd sg13_lv_pmos w={wq*1u}  l=0.13u ng={max(1,ceil(wq/fp-1e-6))}
XMPU2 u1 ci  vdd vdd sg13_lv_pmos w={wq*1u}  l=0.13u ng={max(1,ceil(wq/fp-1e-6))}
XMPU3 n1 a   u1  vdd sg13_lv_pmos w={wq*1u}  l=0.13u ng={max(1,ceil(wq/fp-1e-6))}
.endif

* carry out and private restore of !CO
XIO   n1 co vdd vss lnk brk frc study_reader wn={wno} wp={wpo} direct={direct} fn={fn} fp={fp}
XIQ   n1 q  vdd vss lnk brk frc study_reader wn={wnq} wp={wpq} direct={direct} fn={fn} fp={fp}
XMNR  cob q vss vss sg13_lv_nmos w={wnr*1u} l=0.13u
XMPR  cob q vdd vdd sg13_lv_pmos w={wpr*1u} l=0.13u

* sum element
XMPW  n2 cob vdd vdd sg13_lv_pmos w={wpw*1u} l=0.13u ng={max(1,ceil(wpw/fp-1e-6))}
XMPE2 n2 vss vdd vdd sg13_lv_pmos w={we*1u}  l={le*1u}
XMNSA n2 a   vss vss sg13_lv_nmos w={wn*1u}  l=0.13u ng={max(1,ceil(wn/fn-1e-6))}
XMNSB n2 b   vss vss sg13_lv_nmos w={wn*1u}  l=0.13u ng={max(1,ceil(wn/fn-1e-6))}
XMNSC n2 ci  vss vss sg13_lv_nmos w={wn*1u}  l=0.13u ng={max(1,ceil(wn/fn-1e-6))}

* N2 stack CO . (!A + !B + !CI)
.if (pr == 1)
XMPV1 u2 a   vdd vdd sg13_lv_pmos w={wr*1u}  l=0.13u ng={max(1,ceil(wr/fp-1e-6))}
XMPV2 u2 b   vdd vdd sg13_lv_pmos w={wr*1u}  l=0.13u ng={max(1,ceil(wr/fp-1e-6))}
XMPV3 u2 ci  vdd vdd sg13_lv_pmos w={wr*1u}  l=0.13u ng={max(1,ceil(wr/fp-1e-6))}
XMPV4 n2 cob u2  vdd sg13_lv_pmos w={wr*1u}  l=0.13u ng={max(1,ceil(wr/fp-1e-6))}
.endif

* noise-suppression stack A . B . CI
.if (stack == 1)
XMNT1 n2 a   t1  vss sg13_lv_nmos w={ws*1u}  l=0.13u ng={max(1,ceil(ws/fn-1e-6))}
XMNT2 t1 b   t2  vss sg13_lv_nmos w={ws*1u}  l=0.13u ng={max(1,ceil(ws/fn-1e-6))}
XMNT3 t2 ci  vss vss sg13_lv_nmos w={ws*1u}  l=0.13u ng={max(1,ceil(ws/fn-1e-6))}
.endif

* sum out
XIS   n2 s vdd vss lnk brk frc study_reader wn={wno} wp={wpo} direct={direct} fn={fn} fp={fp}
.ends fat_stack_study

* ------------------------------------------------------------------------------
* muthra_fat_1 with the stacks and the extra terms !B . !CI on N1 and
* !A . !B . !CI on N2, at the widths of the stacks on the same node
* ------------------------------------------------------------------------------

.subckt fat_extra_study a b ci co s vdd vss lnk brk frc
+ wn=0.4 wpc=0.72 we=0.15 le=1 wpw=1.6 ws=1.2 wq=1.5 wr=2.0 wno=0.74 wpo=1.12
+ wnq=0.3 wpq=0.45 wnr=0.3 wpr=0.6 stack=1 pq=1 pr=1 direct=0 fn=0.74 fp=1.12 xq=1 xr=1

* carry element
XMPA  n1 a   vdd vdd sg13_lv_pmos w={wpc*1u} l=0.13u ng={max(1,ceil(wpc/fp-1e-6))}
XMPE1 n1 vss vdd vdd sg13_lv_pmos w={we*1u}  l={le*1u}
XMNB  n1 b   vss vss sg13_lv_nmos w={wn*1u}  l=0.13u ng={max(1,ceil(wn/fn-1e-6))}
XMNC  n1 ci  vss vss sg13_lv_nmos w={wn*1u}  l=0.13u ng={max(1,ceil(wn/fn-1e-6))}

* N1 stack !A . (!B + !CI), and the term !B . !CI
.if (pq == 1)
XMPU1 u1 b   vdd vdd sg13_lv_pmos w={wq*1u}  l=0.13u ng={max(1,ceil(wq/fp-1e-6))}
XMPU2 u1 ci  vdd vdd sg13_lv_pmos w={wq*1u}  l=0.13u ng={max(1,ceil(wq/fp-1e-6))}
XMPU3 n1 a   u1  vdd sg13_lv_pmos w={wq*1u}  l=0.13u ng={max(1,ceil(wq/fp-1e-6))}
.endif
.if (xq == 1)
XMPX1 f1 b   vdd vdd sg13_lv_pmos w={wq*1u}  l=0.13u ng={max(1,ceil(wq/fp-1e-6))}
XMPX2 n1 ci  f1  vdd sg13_lv_pmos w={wq*1u}  l=0.13u ng={max(1,ceil(wq/fp-1e-6))}
.endif

* carry out and private restore of !CO
XIO   n1 co vdd vss lnk brk frc study_reader wn={wno} wp={wpo} direct={direct} fn={fn} fp={fp}
XIQ   n1 q  vdd vss lnk brk frc study_reader wn={wnq} wp={wpq} direct={direct} fn={fn} fp={fp}
XMNR  cob q vss vss sg13_lv_nmos w={wnr*1u} l=0.13u
XMPR  cob q vdd vdd sg13_lv_pmos w={wpr*1u} l=0.13u

* sum element
XMPW  n2 cob vdd vdd sg13_lv_pmos w={wpw*1u} l=0.13u ng={max(1,ceil(wpw/fp-1e-6))}
XMPE2 n2 vss vdd vdd sg13_lv_pmos w={we*1u}  l={le*1u}
XMNSA n2 a   vss vss sg13_lv_nmos w={wn*1u}  l=0.13u ng={max(1,ceil(wn/fn-1e-6))}
XMNSB n2 b   vss vss sg13_lv_nmos w={wn*1u}  l=0.13u ng={max(1,ceil(wn/fn-1e-6))}
XMNSC n2 ci  vss vss sg13_lv_nmos w={wn*1u}  l=0.13u ng={max(1,ceil(wn/fn-1e-6))}

* N2 stack CO . (!A + !B + !CI), and the term !A . !B . !CI
.if (pr == 1)
XMPV1 u2 a   vdd vdd sg13_lv_pmos w={wr*1u}  l=0.13u ng={max(1,ceil(wr/fp-1e-6))}
XMPV2 u2 b   vdd vdd sg13_lv_pmos w={wr*1u}  l=0.13u ng={max(1,ceil(wr/fp-1e-6))}
XMPV3 u2 ci  vdd vdd sg13_lv_pmos w={wr*1u}  l=0.13u ng={max(1,ceil(wr/fp-1e-6))}
XMPV4 n2 cob u2  vdd sg13_lv_pmos w={wr*1u}  l=0.13u ng={max(1,ceil(wr/fp-1e-6))}
.endif
.if (xr == 1)
XMPY1 f2 a   vdd vdd sg13_lv_pmos w={wr*1u}  l=0.13u ng={max(1,ceil(wr/fp-1e-6))}
XMPY2 f3 b   f2  vdd sg13_lv_pmos w={wr*1u}  l=0.13u ng={max(1,ceil(wr/fp-1e-6))}
XMPY3 n2 ci  f3  vdd sg13_lv_pmos w={wr*1u}  l=0.13u ng={max(1,ceil(wr/fp-1e-6))}
.endif

* noise-suppression stack A . B . CI
.if (stack == 1)
XMNT1 n2 a   t1  vss sg13_lv_nmos w={ws*1u}  l=0.13u ng={max(1,ceil(ws/fn-1e-6))}
XMNT2 t1 b   t2  vss sg13_lv_nmos w={ws*1u}  l=0.13u ng={max(1,ceil(ws/fn-1e-6))}
XMNT3 t2 ci  vss vss sg13_lv_nmos w={ws*1u}  l=0.13u ng={max(1,ceil(ws/fn-1e-6))}
.endif

* sum out
XIS   n2 s vdd vss lnk brk frc study_reader wn={wno} wp={wpo} direct={direct} fn={fn} fp={fp}
.ends fat_extra_study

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
