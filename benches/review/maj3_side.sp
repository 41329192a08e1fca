muthra_maj3_1 delay per arc and side state
* ------------------------------------------------------------------------------
* maj3_side.sp   muthra_maj3_1 delay per arc and side state
* ------------------------------------------------------------------------------
* Filled in by run_cases.py: process, vdd, temp, half, low, high, netlist.

.lib cornerMOSlv.lib mos_{{process}}
.include {{netlist}}
.temp {{temp}}

* The switching input rises at 0.2 ns and falls at 1.7 ns, 83.3 ps from
* rail to rail (50 ps from 20 % to 80 %).
vdd  vdd 0 {{vdd}}
vlow low 0 0
vin  in  0 pulse(0 {{vdd}} 200p 83.33p 83.33p 1.5n 10n)

* one cell per arc and side state, named by the switching pin and the
* other two pins in order
xa10 out_a10 in  vdd low vdd 0 muthra_maj3_1
xa01 out_a01 in  low vdd vdd 0 muthra_maj3_1
xb10 out_b10 vdd in  low vdd 0 muthra_maj3_1
xb01 out_b01 low in  vdd vdd 0 muthra_maj3_1
xc10 out_c10 vdd low in  vdd 0 muthra_maj3_1
xc01 out_c01 low vdd in  vdd 0 muthra_maj3_1
ca10 out_a10 0 10f
ca01 out_a01 0 10f
cb10 out_b10 0 10f
cb01 out_b01 0 10f
cc10 out_c10 0 10f
cc01 out_c01 0 10f

.control
set num_threads=1
tran 1p 3.2n
foreach arc a10 a01 b10 b01 c10 c01
  meas tran rise_$arc trig v(in) val={{half}} rise=1 targ v(out_$arc) val={{half}} rise=1
  meas tran fall_$arc trig v(in) val={{half}} fall=1 targ v(out_$arc) val={{half}} fall=1
  meas tran slew_rise_$arc trig v(out_$arc) val={{low}} rise=1 targ v(out_$arc) val={{high}} rise=1
  meas tran slew_fall_$arc trig v(out_$arc) val={{high}} fall=1 targ v(out_$arc) val={{low}} fall=1
end
.endc
.end
