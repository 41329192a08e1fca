muthra_fat_1 sum delay against the load on CO
* ------------------------------------------------------------------------------
* fat_co_load.sp   muthra_fat_1 sum delay against the load on CO
* ------------------------------------------------------------------------------
* Filled in by run_cases.py: process, vdd, temp, half, netlist.

.lib cornerMOSlv.lib mos_{{process}}
.include {{netlist}}
.temp {{temp}}

* A = 1, CI = 0, B rises at 0.2 ns (S falls, CO rises) and falls at 2.2 ns.
* The ramp is 83.3 ps from rail to rail, 50 ps from 20 % to 80 %.
vdd vdd 0 {{vdd}}
va  a   0 {{vdd}}
vc  ci  0 0
vb  b   0 pulse(0 {{vdd}} 200p 83.33p 83.33p 2n 10n)

* one cell for each CO load, S loaded by 10 fF
x0   co0   s0   a b ci vdd 0 muthra_fat_1
x20  co20  s20  a b ci vdd 0 muthra_fat_1
x100 co100 s100 a b ci vdd 0 muthra_fat_1
cs0   s0   0 10f
cs20  s20  0 10f
cs100 s100 0 10f
cco20  co20  0 20f
cco100 co100 0 100f

.control
set num_threads=1
tran 1p 4n
foreach load 0 20 100
  meas tran s_fall_$load trig v(b) val={{half}} rise=1 targ v(s$load) val={{half}} fall=1
  meas tran s_rise_$load trig v(b) val={{half}} fall=1 targ v(s$load) val={{half}} rise=1
  meas tran co_rise_$load trig v(b) val={{half}} rise=1 targ v(co$load) val={{half}} rise=1
  meas tran co_fall_$load trig v(b) val={{half}} fall=1 targ v(co$load) val={{half}} fall=1
end
.endc
.end
