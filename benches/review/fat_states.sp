muthra_fat_1 levels and chains
* ------------------------------------------------------------------------------
* fat_states.sp   muthra_fat_1 levels and chains
* ------------------------------------------------------------------------------
* Filled in by run_cases.py: process, vdd, temp, half, netlist.

.lib cornerMOSlv.lib mos_{{process}}
.include {{netlist}}
.temp {{temp}}

* Off stack nodes float in DC and leave the matrix singular, so every node
* gets 1e15 ohm to ground (1 fA at 1 V).
.options rshunt=1e15

vdd  vdd 0 {{vdd}}
vlow low 0 0

* ------------------------------------------------------------------------------
* Single cell
* ------------------------------------------------------------------------------

va a  0 0
vb b  0 0
vc ci 0 0
xdut co s a b ci vdd 0 muthra_fat_1

* ------------------------------------------------------------------------------
* Chains: CO of a first cell drives A of a second, B = 1, CI = 0
* ------------------------------------------------------------------------------

* first cell in each state, named by A B CI
xf000 co000 sf000 low low low vdd 0 muthra_fat_1
xf001 co001 sf001 low low vdd vdd 0 muthra_fat_1
xf010 co010 sf010 low vdd low vdd 0 muthra_fat_1
xf100 co100 sf100 vdd low low vdd 0 muthra_fat_1
xf011 co011 sf011 low vdd vdd vdd 0 muthra_fat_1
xf101 co101 sf101 vdd low vdd vdd 0 muthra_fat_1
xf110 co110 sf110 vdd vdd low vdd 0 muthra_fat_1
xf111 co111 sf111 vdd vdd vdd vdd 0 muthra_fat_1

xs000 cs000 ss000 co000 vdd low vdd 0 muthra_fat_1
xs001 cs001 ss001 co001 vdd low vdd 0 muthra_fat_1
xs010 cs010 ss010 co010 vdd low vdd 0 muthra_fat_1
xs100 cs100 ss100 co100 vdd low vdd 0 muthra_fat_1
xs011 cs011 ss011 co011 vdd low vdd 0 muthra_fat_1
xs101 cs101 ss101 co101 vdd low vdd 0 muthra_fat_1
xs110 cs110 ss110 co110 vdd low vdd 0 muthra_fat_1
xs111 cs111 ss111 co111 vdd low vdd 0 muthra_fat_1

* ripple through A: the first cell in state 001, then CO to A, B = 1, CI = 0
xr1 cor1 sor1 low  low vdd vdd 0 muthra_fat_1
xr2 cor2 sor2 cor1 vdd low vdd 0 muthra_fat_1
xr3 cor3 sor3 cor2 vdd low vdd 0 muthra_fat_1
xr4 cor4 sor4 cor3 vdd low vdd 0 muthra_fat_1
xr5 cor5 sor5 cor4 vdd low vdd 0 muthra_fat_1
xr6 cor6 sor6 cor5 vdd low vdd 0 muthra_fat_1

* second cell with ideal A
xi0 coi0 soi0 low vdd low vdd 0 muthra_fat_1
xi1 coi1 soi1 vdd vdd low vdd 0 muthra_fat_1

.control
set num_threads=1
let supply = {{vdd}}

* levels in every state
foreach a 0 1
  foreach b 0 1
    foreach c 0 1
      let level = $a * supply
      alter va dc = $&level
      let level = $b * supply
      alter vb dc = $&level
      let level = $c * supply
      alter vc dc = $&level
      op
      let n1_$a$b$c = v(xdut.n1)
      let n2_$a$b$c = v(xdut.n2)
      let co_$a$b$c = v(co)
      let s_$a$b$c = v(s)
      print n1_$a$b$c n2_$a$b$c co_$a$b$c s_$a$b$c
      destroy
    end
  end
end

* chains
op
foreach state 000 001 010 100 011 101 110 111
  let first_co_$state = v(co$state)
  set probe = "xs{$state}.n1"
  let second_n1_$state = v($probe)
  let second_co_$state = v(cs$state)
  let second_s_$state = v(ss$state)
  print first_co_$state second_n1_$state second_co_$state second_s_$state
end
let ideal_n1_0 = v(xi0.n1)
let ideal_co_0 = v(coi0)
let ideal_n1_1 = v(xi1.n1)
let ideal_co_1 = v(coi1)
print ideal_n1_0 ideal_co_0 ideal_n1_1 ideal_co_1
foreach stage 1 2 3 4 5 6
  let ripple_co_$stage = v(cor$stage)
  let ripple_s_$stage = v(sor$stage)
  print ripple_co_$stage ripple_s_$stage
end
destroy

.endc
.end
