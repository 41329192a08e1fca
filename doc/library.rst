=====================
muthra library rules
=====================

1. Scope
========

The library follows its architecture plan. This document holds the rules that the project has added to that plan for parts that are not built yet, each with the run that showed the need for it. A part that is built takes its rule from here, and the rule leaves this document when the part's own view or test carries it. Every part named here stands as an open row in signoff/pending. Sections 7 and 8 record why the static adder cells and muthra_fat_1 are drawn as they are.

2. Threshold cells in synthesis
===============================

Every threshold cell (muthra_fat_1, muthra_cla2t_1) is written to Liberty with ``dont_use : true``. A design that wants one instantiates it by name, and the adder map of the block maps only onto static cells. The attribute is needed because abc maps by area and delay and never reads leakage, so a threshold cell with the function of a kit cell and less area is chosen for ordinary logic.

The case was shown by ``benches/review/dont_use.py``, which synthesises an 8-bit carry chain (c[i + 1] = g[i] | p[i] & c[i]) against the kit's typical Liberty with a stand-in muthra_cla2t_1 at 6 sites (the kit's a21o_1 tables under the cell's pin names). The results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Stand-in
     - muthra_cla2t_1 chosen
     - sg13g2_a21o_1 chosen
   * - plain
     - 8
     - 0
   * - ``dont_use : true``
     - 0
     - 8

muthra/liberty.py writes the attribute from cells/CELL/cell.toml, and the Liberty of muthra_fat_1 carries it at all three timed corners.

3. Sum restore of muthra_fat_1
==============================

The weight-2 pull-up of the sum element is driven from the carry node N1 through two inverters of its own, and the CO pin has its own output inverter on N1. The load on CO is then outside the S path, so a single S table indexed by S load is true for any CO load. The cell has 20 devices against 18 with the restore taken from the CO pin. N1 now drives two inverter gates, which slows its rise through eps, and with it CO fall and S rise on the ripple-carry path, so the implementability study sizes the cell with both inverters on N1 and weighs that delay.

The second round of the study (Implementability of the threshold cells, section 4) adds the pull-up noise-suppression stacks on N1 and N2 and chooses the variant with the extra terms !B . !CI and !A . !B . !CI, so the cell to be drawn has 32 devices, 12 nMOS and 20 pMOS. With fingers no wider than those of sg13g2_inv_1 they take 15 nMOS and 23 pMOS gate columns, so the cell is at least 23 sites wide against the 12-site limit. The drawn cell is 27 sites wide (section 8).

The case was shown by ``benches/review/run_cases.py --case 2`` on the schematics tests/cases/fat_review.cdl (restore from CO) and tests/cases/fat_review_n1_fix.cdl (restore from N1), at tt, 1.20 V, 25 C, with a provisional sizing that is not the study's. B toggles with A = 1 and CI = 0, S carries 10 fF, and the CO load is varied. B rising gives S fall and CO rise, and B falling gives S rise and CO fall, which waits for N1 to rise through eps. Delays are in ps.

.. list-table::
   :header-rows: 1

   * - CO load
     - S fall, from CO
     - S fall, from N1
     - S rise, from CO
     - S rise, from N1
     - CO fall, from CO
     - CO fall, from N1
   * - 0 fF
     - 336.9
     - 350.5
     - 791.6
     - 1135.5
     - 610.0
     - 823.5
   * - 20 fF
     - 476.5
     - 347.5
     - 1015.9
     - 1037.5
     - 814.2
     - 1187.2
   * - 100 fF
     - 925.9
     - 347.4
     - 1449.7
     - 1025.2
     - 1207.5
     - 1665.1

With the study's sizing the drawn and extracted cell holds the rule, and its figures are given in section 8.

4. Input levels of threshold cells
==================================

A threshold cell is judged with its inputs driven at the worst output levels that a muthra cell holds, not only at the rails. The margin bench carries the rule as spec rows for the output levels, the margins with degraded inputs and the closure of the two (muthra internal margins, sections 1 and 2). ``levels`` stays out of the cell's [[cell]] entry, because signoff would then drive the arcs, leakage and capacitance of the cell from those levels too, while the characteriser drives from the rails as the kit does. The implementability study adds a chain of six cells, each CO driving the next cell's A with B = 1 and CI = 0, at every corner.

The output inverters do reach the rails closely, but the A input of the carry element tolerates little. With the provisional sizing of section 3, every output lies within 24.2 mV of its rail at sf and fs, 1.08 V, 125 C. At fs the output CO flips once A rises to 60 mV with one of B and CI high, and a single cell there still has 109 mV of margin on N1 against its inverter's switching point (0.624 V against 0.515 V). In a chain each stage adds to the error of the last, and the run ``benches/review/run_cases.py --case 4`` gives the levels in the table below.

.. list-table::
   :header-rows: 1

   * - Stage
     - CO at fs (should be 0), V
     - CO at sf (should be 0), V
   * - 1
     - 0.0242
     - 0.0015
   * - 2
     - 0.0526
     - 0.0015
   * - 3
     - 0.3182
     - 0.0015
   * - 4
     - 1.0799
     - 0.0015

The chain fails at fs from its fourth stage with that provisional sizing. With the sizing that the second round of the implementability study chose, the six-cell chain holds at all 45 conditions, every stage's CO within 2.35 mV of its rail (``make study``, on schematic devices). On the extracted muthra_fat_1 the chain holds at all eight locked corners (section 8), and the degraded-input and closure rows of the margin bench pass at every corner.

5. Side states in timing tables
===============================

The characteriser now carries this rule (muthra characterisation, section 3, and tests/test_char.py), with one change. Every sensitising side state is run over the full grid and grouped on all 25 points, because a two-point screen grouped states that lie 14.7 % apart elsewhere on the grid. The third review round ran OpenSTA on a small Liberty with two such arcs and found that it takes the greater for setup and the lesser for hold when the side input is not constant.

On the schematic of muthra_maj3_1 at tt, 1.20 V, 25 C, with a 50 ps input and 10 fF, the two side states of each arc differ by at most 4.1 % (B to X falling, 145.8 ps against 151.8 ps), from ``benches/review/run_cases.py --case 3``.

6. Characterisation budget
==========================

A transient of the characteriser measures every output and both edges. Its step limit and the change against a 1 ps limit are given in the muthra characterisation, section 2. ``make char`` prints the number of transients and their ngspice CPU seconds for every timed corner, and fails above its cap, never cutting runs silently. The cap is set from the measured cost of two-edge transients on extracted adder- and compressor-sized netlists, averaged over the grid, so that the worst case fits the 960 core-seconds that each of three timed corners has in CI (24 minutes on two cores). Every timed corner is characterised in every CI run, because the committed Liberty of each must equal one built in the same run and the block reads all three.

One transient of one edge at one grid point (a 50 ps input and 10 fF) on extracted kit netlists, in ngspice CPU seconds on one thread, was measured by ``benches/review/run_cases.py --case 5`` as in the table below. The adder is two xor2_1 and an a22oi_1, and the compressor two such adders.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Devices
     - Step limit 1 ps
     - Step limit 10 ps
   * - xor2_1
     - 10
     - 0.58 to 0.71
     - 0.06 to 0.17
   * - adder
     - 28
     - 1.28 to 1.64
     - 0.24 to 0.34
   * - compressor
     - 56
     - 2.46 to 3.52
     - 0.44 to 0.57

The lower figure of each range comes from a run with two workers and the higher from one with four on the same machine. Delays changed by at most 0.7 ps between the two step limits at this point. A two-edge transient costs about twice a one-edge one, and the largest grid point about five times the smallest, so these figures are a lower bound for the characteriser. At a 10 ps limit 2,000 two-edge transients of the compressor take about 1,760 to 2,280 core-seconds, against 960. The slowest-state full grids of release 0.3 alone come to an estimated 1,200 to 1,700 two-edge transients per corner (counted from the arcs and side states of the ten cells, not run), so the plan's 2,000 transients per timed corner cannot hold the screening and the tables of section 5 within 960 core-seconds. The characteriser must cut its cost before release 0.3, by screening at the grid's four corner points, by stringing several arcs into one transient or by a coarser step where the output is slow, and the case stays open as todo:case:review2-5. A screen at the two grid points of section 5 is not sound, while one at the grid's four corner points grouped no pair of states wrongly in the three drawn cells (muthra characterisation, section 3). The three drawn cells take 948 transients a corner (muthra characterisation, section 6).

The two mult8 syntheses are run to synthesis and OpenSTA only, without place and route, inside the block step's 8 minutes.

7. Static adder cells
=====================

muthra_xor3_1 is built from two static XOR2 stages of the form that the kit's xor2_1 uses. A NOR2 and an AOI21 give P = A ^ B, and a second pair gives X = P ^ C. X is therefore driven by a complementary AOI21, so the output is restored and every input pin reaches gates only. Two choices make the 20 devices fit 10 gate columns with a single break, in the pMOS row. The NOR nMOS and the AOI pMOS of the same input share a poly column, so the series nodes of the two stacks meet at uncontacted diffusion. In each AOI21 pull-up the pMOS gated by the NOR output sits at VDD, above the parallel pair, which leaves only one pMOS break. The cell is 13 sites wide, against 16 for two kit xor2_1.

The alternatives are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Devices
     - Reason not taken
   * - complementary, one stage
     - about 30
     - needs the complement of every input
   * - mirror sum stage with its carry
     - 26
     - the full adder less its CO inverter, wider than 13 sites
   * - transmission-gate multiplexer on C
     - 20
     - C and its complement cross between the nMOS and pMOS rows, which costs width in a row wired in Metal1 alone, and the multiplexer node is driven through pass devices
   * - the kit's pairing, each gate's nMOS and pMOS on one column
     - 20
     - two diffusion breaks instead of one

muthra_fa_1 is the 28-device mirror adder. Its carry stage is that of muthra_maj3_1, with CI on the devices next to the node XN, and it is drawn by the same functions (muthra/mirror.py). In the sum stage the device gated by XN sits at the rail and the parallel devices A, B and CI above it. That order has the same function as the textbook one and lets the sum's XN gate be reached by a poly jog from the CO inverter's gate, under the CO strap. A and B join their carry and sum columns by the poly bars over the pMOS and under the nMOS. CI has no bar left, and every Metal1 path from the carry's CI gate to the sum's CI gates would cross the XN strap, the A pad and the CO strap, so CI crosses on one Metal2 jumper over the pMOS. The LEF gives that Metal2 as an obstruction, and `make pins` does not count a pin position where a router via would meet it. The jumper's horizontal leg blocks the vertical Metal2 tracks over the cell from x = 1.44 to 4.32 um, so a router leaves the A and CO pins downward on Metal2. In the routed demonstration block the muthra cells' Metal2 takes 1.4 % of the global router's Metal2 resources, and every pin of the cell has three access points or more on the flow's tracks (muthra demonstration block, section 4).

The cell is 17 sites wide, one more than the area goal. Its 14 gate columns with one break need 7.46 um of row at minimum pitch, which leaves 0.115 um in 16 sites, and the CO and S straps on the routing grid, the poly contacts of the A pad and of the CO inverter's gate in the channel, and the CI landing add 0.29 um (both figures from tests/test_cells.py). Open row: muthra:goals:muthra_fa_1.area_um2.

Both cells trade speed for area against their kit-built equivalents (two xor2_1, an a22oi_1 and an inv_1 for the adder, two xor2_1 for the XOR3). The carry node XN of muthra_fa_1 drives the CO inverter and the sum stage, and S follows XN through the sum stage, so CI to S takes three stages. muthra_xor3_1 drives X from an AOI21 whose nMOS are 0.54 um wide, against 0.74 um in the kit's xor2_1, because its nMOS row is raised to make room for the B pin and the poly contacts under it. The delays in ps from ``benches/review/adder_delay.py`` (extracted netlists, a 50 ps input, A = 1 and B = 0 for the adder arcs, the other inputs at 0 for the XOR3 arcs) are given in the table below.

.. list-table::
   :header-rows: 1

   * - Condition
     - Arc
     - muthra rise
     - muthra fall
     - kit-built rise
     - kit-built fall
   * - tt, 10 fF
     - CI to CO
     - 135.6
     - 148.2
     - 109.7
     - 123.7
   * - tt, 10 fF
     - CI to S
     - 236.0
     - 228.9
     - 85.6
     - 107.2
   * - tt, 10 fF
     - C to X
     - 151.5
     - 133.6
     - 136.7
     - 118.8
   * - tt, 30 fF
     - CI to CO
     - 202.4
     - 202.0
     - 166.4
     - 171.9
   * - tt, 30 fF
     - C to X
     - 277.6
     - 195.7
     - 250.5
     - 165.6
   * - ss, 10 fF
     - CI to CO
     - 208.6
     - 227.0
     - 167.1
     - 188.7

Which cells the adder map prefers is decided on the characterised Liberty. Open rows: todo:case:review5-1 and review5-2.

The pin count of `make pins` stands for the routing grid of the kit's technology LEF (x pitch 0.48 um, y pitch 0.42 um), which the row template measures. The block flow's track file for ihp-sg13g2 sets Metal2 tracks 0.42 um apart in x and Metal1 tracks 0.48 um apart in y, so a router meets the pins at other points. Open row: todo:case:review5-3.

8. Threshold full adder
=======================

muthra_fat_1 is drawn with the study's sizing (cells/muthra_fat_1/sizing.json) on 21 gate columns. Every column carries a pMOS, 15 of them an nMOS, and the pMOS row has two diffusion breaks. The order, from left to right, is the CO inverter, the carry element with MPE1, MPA, the !B . !CI term (X1, X2) over the carry nMOS MNB and MNC and the !A . (!B + !CI) stack (U3, U1, U2), then the private restore MPQ and MPR with MNQ and MNR, then the sum element with the two fingers of MPW, the !CO . (!A + !B + !CI) stack (V4 to V1), the !A . !B . !CI term (Y1 to Y3), MPE2 and the S inverter. The two A . B . CI stacks lie under the V and Y columns, in the orders CI, B, A and A, B, CI, so they share their poly and their inner nodes are plain diffusion, like the series nodes of the X, U and Y terms. The nMOS under the MPW fingers and V4 are the sum's weight-1 devices MNSC, MNSA and MNSB, with their gates split from the pMOS columns, which take !CO from a short poly bar over the row. B runs in the poly bar under the nMOS, A and CI in two Metal1 tracks across the channel, and N2 and Q in a third. Q, !CO, N2 and the nMOS side of N1 cross those tracks on four Metal2 jumpers, which the LEF gives as obstructions.

The study estimated at least 23 sites from 15 nMOS and 23 pMOS gate columns at inv_1 finger widths. The drawn row is 27 sites (12.96 um) wide, and its parts are given in the table below (tests/test_cells.py).

.. list-table::
   :header-rows: 1

   * - Part
     - Row (um)
   * - 21 gate columns and two breaks at minimum pitch
     - 11.74
   * - MPE1 and MPE2 at 0.3 um, and the Activ around their 0.15 um contacts
     - 0.46
   * - CO and S straps on the routing grid, clear of the N1 and N2 contacts beside them
     - 0.43
   * - Activ half space to the cell edge
     - 0.105

The parts add up to 12.735 um, which 27 sites hold and 26 (12.48 um) do not.

The area goal of 12 sites stays open as muthra:goals:muthra_fat_1.area_um2.

The S delay of the extracted cell does not follow the CO load beyond the arcs limit. ``benches/fat_s_delay.py`` on build/extracted/muthra_fat_1.spice at tt, 1.20 V, 25 C, with a 50 ps input and 10 fF on S, gives the figures in the table below for the case of section 3 (B switching, A = 1, CI = 0). Delays are in ps.

.. list-table::
   :header-rows: 1

   * - CO load
     - S fall
     - S rise
     - CO rise
     - CO fall
   * - 0 fF
     - 361.6
     - 302.6
     - 110.7
     - 79.6
   * - 20 fF
     - 353.0
     - 296.3
     - 191.9
     - 142.5
   * - 100 fF
     - 351.7
     - 295.5
     - 438.5
     - 320.7

Over all three inputs, each with both unequal side states, S moves by at most 10.5 ps (3.4 %) between 0 and 100 fF on CO, most of it between 0 and 20 fF, which is inside the arcs limit of 5 % or 2 ps. S is faster with CO loaded, so the characteriser's 1 fF on the untimed output gives the slower table.

The six-cell chain of section 4 on the extracted netlist (``benches/fat_chain.py``, each CO driving the next cell's A, B = 1, CI = 0, 10 fF on every S) reads right at all eight locked corners. The figures are given in the table below, with the worst distance of any CO and any S from its rail and the delay of stage 6 alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - CO off rail (mV)
     - S off rail (mV)
     - Stage 6 rise (ps)
     - Stage 6 fall (ps)
   * - typ_1p20V_25C
     - 0.03
     - 0.13
     - 97.1
     - 170.1
   * - slow_1p08V_125C
     - 0.04
     - 0.09
     - 164.4
     - 263.3
   * - fast_1p32V_m40C
     - 0.05
     - 0.28
     - 65.0
     - 103.6
   * - sf_1p08V_125C
     - 0.22
     - 0.39
     - 147.2
     - 177.9
   * - fs_1p08V_125C
     - 0.44
     - 1.68
     - 111.2
     - 245.9
   * - sf_1p32V_m40C
     - 0.00
     - 0.01
     - 90.3
     - 115.0
   * - fs_1p32V_m40C
     - 0.01
     - 0.19
     - 69.5
     - 154.2
   * - fs_1p08V_25C
     - 0.03
     - 0.29
     - 103.2
     - 285.7

The cell is slower than the mirror adder and the kit-built adder. ``benches/review/adder_delay.py`` times A, B and CI to S and CO on the extracted netlists with a 50 ps input and 10 fF, each input with the other two unequal (B = 1, CI = 0 for A, A = 1, CI = 0 for B, A = 1, B = 0 for CI). The worst delays are given in the table below, in ps.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt, 1.20 V, 25 C
     - ss, 1.08 V, 125 C
   * - muthra_fat_1
     - 354.4 (B to S fall)
     - 557.8 (B to S fall)
   * - muthra_fa_1
     - 249.3 (A to S fall)
     - 393.5 (A to S fall)
   * - kit-built adder
     - 240.7 (A to S rise)
     - 374.0 (A to S rise)

The bench times one side state for each input, so the worst delays of the three adders over all side states are not compared here. For muthra_fat_1 the Liberty's slowest S fall from B lies in the state timed above (A&!CI).

Both elements are ratioed, so in every state but 000 a pull-down network that is on fights the weight pull-ups, the stacks and the eps devices, and the cell draws DC current. At typ the highest state, !A&B&CI, draws 324.8 uA (389.7 uW), state 000 draws 448 pW, and the mean over the eight states is 203.4 uW (lib/muthra_typ_1p20V_25C.lib). In the demonstration block this one cell carries nearly all of the block's leakage (muthra demonstration block, section 3). The spec rows state_current and static_power hold the study's limits of 610 uA and 420 uW at every corner, and the worst corner, fast_1p32V_m40C, gives 550.8 uA and 377.7 uW (muthra internal margins, section 2).

The carry element takes A on its pull-up side only, so A trips far from VDD/2 when one of B and CI is high. The design review's DC sweep on the extracted netlist found CO and S switching at A = 0.292 V at tt and at 0.168 V (15.6 % of VDD) at fs, 1.08 V, 25 C, while B and CI with A high switch at 0.59 to 0.87 V (design review, section 10). The low-level noise margin of A is therefore the cell's smallest. The margin bench reports it as the lowest trip level, 292 mV at typ_1p20V_25C and 167 mV at fs_1p08V_25C (muthra internal margins, section 3).

