characterisation transient cost on extracted netlists
* ------------------------------------------------------------------------------
* char_cost.sp   characterisation transient cost on extracted netlists
* ------------------------------------------------------------------------------
* Filled in by run_cases.py: process, vdd, temp, includes, circuit, start,
* stop, tmax, runs, measures.

.lib cornerMOSlv.lib mos_{{process}}
{{includes}}
.temp {{temp}}
.param cload=10f

* The switching input ramps 83.3 ps from rail to rail (50 ps from 20 % to
* 80 %), and falls 3 ns later.
vdd  vdd 0 {{vdd}}
vlow low 0 0
vin  in  0 pulse(0 {{vdd}} {{start}} 83.33p 83.33p 3n 20n)

{{circuit}}

* One operating point, then one transient per run, each after alterparam
* and reset as a characteriser stepping through its grid would.
.control
set num_threads=1
op
destroy
foreach run {{runs}}
  alterparam cload = 10f
  reset
  tran 1p {{stop}} 0 {{tmax}}
{{measures}}
  destroy
end
.endc
.end
