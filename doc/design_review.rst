=====================
muthra design review
=====================

1. First round
==============

The plan was read against the requirements by reviewers who had no part in it, and each fault was worked through with a concrete case on the kit's models. The table below gives each finding with its failing case, its severity, the fix taken into the plan and the test or run that covers it. A finding whose part is not built yet names the test that will cover it, and its part stands as an open row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The muthra_fat_1 sum element fed from the carry node N1. N1's low level moves with the input state (0.04 V in state 111, 0.27 to 0.38 V in state 011), so no width of the weight-2 pull-up separates the sum's states and S is wrong in 011, 101 and 110.
     - high
     - !CO is restored by an inverter before it reaches the weight-2 gate, and the study benches the whole chained cell.
     - The node-fed variant, tests/cases/fat_n1_fed.sp, fails at every weight-2 width in ``make study`` (Implementability of the threshold cells, section 4) and is an expected failure in tests/test_study.py. signoff logic on the built cell waits for it (todo:cell:muthra_fat_1).
   * - 2
     - The restored-!CO sum element without a pull-down stack has a best worst-corner margin of -23 mV, because N2 spreads by 0.36 V between fs and sf against 0.06 V of inverter shift.
     - high
     - The stack A . B . CI is part of the baseline sum element.
     - Margins per condition and the stack's gain in ``make study`` (252.0 mV on the low side of N2 for the chosen sizing, Implementability of the threshold cells, section 4). The spec rows n2_high_margin and n2_low_margin on the extracted cell (muthra internal margins, section 2).
   * - 3
     - A gap above its minimum does not place the inverter's switching point inside it. At sf, 1.08 V, 125 C the carry gap was +0.287 V, but the inverter switched at 0.581 V, below the highest 0 at 0.612 V, and CO read 0.18 V in state 011.
     - high
     - High and low margins are taken against the output inverter's own switching point at every corner, and logic is judged at all seven locked corners.
     - signoff logic at the eight locked corners. The spec margin rows of muthra_fat_1 at every corner, against each reading inverter's switching point measured on the extracted devices (muthra internal margins, sections 1 and 2). The rows of muthra_cla2t_1 wait for the cell (todo:spec:margins).
   * - 4
     - Characterising every side state on a 7 x 7 grid takes 22,834 transients at release 0.3, about 77 minutes on two cores, over the CI limit.
     - high
     - Side states are screened at two grid points and the full grid runs for the slowest, on 5 x 5 tables, within 2,000 transients per timed corner.
     - ``make char``: 948 transients a timed corner for the three drawn cells (muthra characterisation, section 6). The two-point screen was later dropped because it grouped states 14.7 % apart (section 3 there).
   * - 5
     - A 99.7 % yield judged on 300 samples passes a cell exactly at target 41 % of the time, and mismatch was run only at tt.
     - high
     - Margin over sigma of at least 5 at tt and at the worst skew corner as spec rows with 30 samples, and a 300-sample yield report from make mc.
     - The spec rows n1_high_spread to n2_low_spread (30 samples, sigma/mean at most 0.2) at typ_1p20V_25C and fs_1p08V_25C, and ``make mc`` with 300 samples at both (muthra internal margins, section 5).
   * - 6
     - The platform builds LIB_FILES from the kit's library and ADDITIONAL_TYP_LIBS only, so a muthra Liberty given as ADDITIONAL_LIBS never reaches synthesis.
     - high
     - ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS, one file each, from build/.
     - ``make block`` reads the three files in every flow step, and a slow Liberty that OpenSTA refuses stops the synthesis step (tests/test_block.py). signoff routed on the block in every CI run (muthra demonstration block, section 5).
   * - 7
     - With MATCH_CELL_FOOTPRINT = 1 and no footprints, the resizer can exchange muthra_fat_1 for muthra_fa_1, and the last copy of a cell can vanish from the block.
     - medium
     - A cell_footprint per cell, don't-touch on the demo's instances, and a test that every muthra cell is placed in 6_final.
     - cell_footprint in lib/muthra_CORNER.lib (tests/test_liberty.py). ``make block-cells`` on the routed block in every CI run, with a removed and a renamed instance in tests/test_block_cells.py.
   * - 8
     - Threshold cells draw 0.2 uA to 602 uA by state, and the plan had no power budget.
     - medium
     - Power rows per threshold cell, sizing for least current that meets delay, static cells as the synthesis default, and the energy arc of muthra_fat_1 compared early.
     - The study chooses by mean current, delay and width and writes the power limits from the chosen sizing (Implementability of the threshold cells, sections 4 and 5). The spec rows state_current and static_power of muthra_fat_1 (muthra internal margins, section 2). Those of muthra_cla2t_1 wait for the cell (todo:spec:power).
   * - 9
     - With no area budget an XOR3 in sky130's proportions would be 19 % larger than the two kit cells it replaces.
     - medium
     - A maximum width per cell, below its kit-built equivalent, as a goal on CELL.area_um2.
     - signoff goals. muthra_maj3_1 measures 14.515 um2 (8 sites) against its limit of 14.52 um2. The goals of the cells not drawn stand as open rows.
   * - 10
     - The template had the substrate-tap pSD at y = -0.07 to 0.18, which leaves Activ from -0.15 to -0.07 uncovered.
     - low
     - The template is measured from the kit's cells (y = -0.18 to 0.18, 0.07 past each side).
     - tests/test_template.py, on sg13g2_inv_1 and sg13g2_xor2_1 read from the kit.
   * - 11
     - Leakage written as the DC current instead of VDD times the current is off by 1.08 to 1.32, inside signoff's factor of 1.35 and inside an own check that shares the definition.
     - low
     - Leakage is VDD times the current in the Liberty's power unit, with a hand calculation in the tests.
     - Not built (todo:check:leakage-per-state).
   * - 12
     - The machine's environment has PDK=sky130A, and a bench run without PDK=ihp-sg13g2 or without the kit's .spiceinit in its folder cannot find cornerMOSlv.lib.
     - low
     - Every run folder gets PDK=ihp-sg13g2 and the kit's .spiceinit.
     - muthra/spice.py and tests/test_spice.py; the Makefile exports PDK; .ci/run runs with an empty HOME.

2. Second round
===============

A second reading of the plan raised the five cases below. Each was run as the shortest simulation that shows it, on schematics or extracted kit cells, and the rule taken from it is written in the library rules document (doc/library.rst). The table gives the result of each case.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - abc chooses a threshold AO21 cell for ordinary logic because it ignores leakage. An 8-bit carry chain mapped all 8 terms onto a 6-site stand-in muthra_cla2t_1.
     - high
     - ``dont_use : true`` on every threshold cell in Liberty (section 2 of the rules). With it the same run chose 8 sg13g2_a21o_1.
     - benches/review/dont_use.py. Not built in the Liberty yet (todo:case:review2-1).
   * - 2
     - The S delay of muthra_fat_1 follows the CO load when the weight-2 gate is restored from the CO pin. S fall rose from 337 ps to 926 ps as CO went from 0 to 100 fF.
     - high
     - The weight-2 gate is driven from N1 through two private inverters (section 3 of the rules). S fall stayed at 347 to 351 ps, at a cost of two devices.
     - benches/review/run_cases.py case 2 on tests/cases/fat_review.cdl and fat_review_n1_fix.cdl. Not built in the cell yet (todo:case:review2-2).
   * - 3
     - A table of the slowest side state only makes hold analysis optimistic. On muthra_maj3_1 the spread between side states was at most 4.1 %, inside the arcs limit, so the case is small for that cell.
     - medium
     - A side state faster than the arcs limit gets its own table under its own ``when`` (section 5 of the rules).
     - benches/review/run_cases.py case 3. ``make char`` writes the second table where states differ (tests/test_char.py), and signoff arcs judges each table against the slowest state of its ``when``.
   * - 4
     - A threshold cell that passes its margins alone can fail when driven by another. The output inverters were within 24.2 mV of the rails, so the stated mechanism was not seen, but at fs the A input of the carry element flips CO at 60 mV and a chain of six cells (CO to the next A) read wrong from its fourth stage.
     - high
     - Inputs are judged at the worst output levels of the library, with ``levels`` on each threshold cell, and the study runs the six-cell chain at every corner (section 4 of the rules).
     - benches/review/run_cases.py case 4, which fails with the provisional sizing. On the drawn cell, the degraded-input and closure spec rows of the margin bench (muthra internal margins, section 2) and benches/fat_chain.py at the eight locked corners.
   * - 5
     - The CI budget for characterisation holds only if every cell simulates as fast as an xor2_1. The extracted compressor-sized netlist took 2.46 to 3.52 s a transient at a 1 ps step limit, so 2,000 transients take 4,900 to 7,000 core-seconds against 960.
     - high
     - A 10 ps step limit (0.44 to 0.57 s, delays within 0.7 ps), every output and both edges in each transient, and a cap that make char enforces (section 6 of the rules). The release 0.3 grid still does not fit, by estimate.
     - benches/review/run_cases.py case 5. Still open (todo:case:review2-5).

3. Third round
==============

The rules of the second round change the plan, so the plan with those rules was given to one more reviewer who had no part in either, with the requirements only. The reviewer ran OpenSTA on a small conditional Liberty, Yosys and abc on the carry chain, ngspice on a schematic xor2_1, and klayout.db on fifteen kit cells, and read signoff's own help. The findings and what was done with each are given in the table below. Findings 1 to 3 and 5 to 8 were taken into the rules. Finding 4 stays open.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``levels`` on a threshold cell's [[cell]] makes signoff drive its arcs, leakage and capacitance from the degraded levels, while the characteriser and the leakage check drive from the rails.
     - medium
     - Levels are judged by spec rows of benches/margin.sp, and ``levels`` is kept out of [[cell]] (rules, section 4).
     - The margin bench's spec rows (muthra internal margins, section 2). The [[cell]] entry of muthra_fat_1 has no ``levels``.
   * - 2
     - Driving every 0 and every 1 at the same degraded pair is not the worst case (in state A = 0, B = 1, CI = 0 a full-rail B is worse for N1), and without a closure rule a cell that passes alone lets a chain degrade (0.0242 V in, 0.0526 V out at fs, then 0.318 V and 1.08 V).
     - medium
     - All 8 rail or degraded mixes in each state, worst per state, and a closure row (rules, section 4).
     - The spec rows n1_high_degraded to n2_low_degraded and closure_low and closure_high (muthra internal margins, section 2), and tests/test_margin_bench.py.
   * - 3
     - ``levels`` takes one pair for all corners, so levels "at that corner" cannot be written.
     - low
     - One pair, the envelope over the seven corners (rules, section 4).
     - One pair, 10 mV inside each rail, above the 2.07 mV envelope of the output rows over the eight locked corners (muthra internal margins, section 1).
   * - 4
     - muthra_fat_1 with the private restore has 12 nMOS gates. From the pitch of fifteen kit cells the best single-row order needs about 14 to 15 sites against the 12-site limit.
     - medium
     - None yet. A stick diagram of the 20 devices comes before the sizing study, and the area goal stays open with the measured width if none fits (rules, section 3).
     - Open (todo:case:review3-4).
   * - 5
     - The section 3 table of the rules called the B-falling edge's figures CO fall under a case that described B rising, and left out S rise, which the fix slows (791.6 to 1135.5 ps at 0 fF).
     - low
     - Edges labelled, S rise reported, and the CO slowdown given to the study to weigh (rules, section 3).
     - benches/review/run_cases.py case 2.
   * - 6
     - A ``when`` group shared by both output edges and both senses cannot be written in one Liberty timing group, and a cap on tables per arc was missing (the compressor's S has 16 side states).
     - medium
     - Groups per sense and output edge in combinational_rise and combinational_fall timing groups, at most two tables each (rules, section 5).
     - lib/muthra_CORNER.lib, tests/test_char.py and tests/test_liberty.py, signoff liberty.
   * - 7
     - The cost table counts one edge a transient while the rule's transient has two, and the point measured is the cheapest. The remedy of fewer CI corners conflicts with rebuilt and with the block's three Liberty files.
     - medium
     - Costs stated as a lower bound, the corner remedy dropped, and the cap to be set from two-edge transients on extracted netlists over the grid (rules, section 6).
     - Open (todo:case:review3-7, todo:case:review2-5).
   * - 8
     - A fixed 10 ps step limit moved the 20 to 80 % slew of xor2_1 by 1.34 ps at the kit's smallest grid point, two thirds of the 2 ps arcs allowance.
     - low
     - The step limit is the lesser of 10 ps and a tenth of the input slew, and slew changes are reported with delays (rules, section 6).
     - The built limit follows an output slew estimate instead (muthra characterisation, section 2), and ``make char`` prints the change against 1 ps at three points of every cell.

4. Implementability study
=========================

The method of the implementability study (the bench, the margin computation and the study runner) was given to one more reviewer who had no part in it, with the issue's requirements, the plan, the first review record and the paper. The reviewer re-ran sizings of the sweep with ngspice on copies of the bench, with separate operating points, other seeds and injected width errors. The findings and what was done with each are given in the table below. S1 is the muthra_fat_1 sizing wn 0.8, wpc 1.92, we/le 0.3/0.3, wpw 4.48, ws 3.2, ratio 1.0, which the first version of the method passed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The controlled source that feeds each reading inverter hid its gate from the node in the transients. With the gate on the node S1's worst delay went from 394.7 to 466.1 ps at tt and CO fall from 150.3 to 254.6 ps, and a larger output inverter looked free.
     - high
     - The transients and the carry chain put the gates on the nodes (``direct=1``); only the DC sweep uses the source. Inputs are driven by sg13g2_inv_1, so input capacitance counts too.
     - ``make study``; tests/test_study.py, walk delay against ngspice's measure with the same drivers.
   * - 2
     - The worst condition was outside the seven corners: S1's N1 high margin was 133.6 mV at the corners and 87.1 mV at fs 1.08 V 25 C, where 5 sigma took it to -59.9 mV.
     - high
     - Implementability is judged over all 45 conditions. The locked corners of the plan (and the margin rows of signoff that will use them) miss fs at 25 C; this stays open for the plan (todo:plan:corners).
     - ``make study``, margins table over 45 conditions.
   * - 3
     - Sigma was taken at the sizing's overall worst corner and subtracted from the nominal least margin. For S1 the N1 high sigma was 12.9 mV there and 24.3 mV where that margin is least, and the binding pair (state 001, restore inverter) had sigma 30.5 mV and a mean 15.5 mV below nominal: 141.5 - 5 x 30.5 = -10.8 mV, where the method gave +7.1 mV.
     - high
     - Each side is sampled at its own worst condition, and every (state, reader) pair keeps its own mean and sigma.
     - ``make study``, budget tables.
   * - 4
     - 30 samples and one seed: S1's sigma was 24.3, 33.5, 23.5, 27.1 and 33.0 mV for five seeds, so the pass depended on the seed.
     - medium
     - The allowance uses the 95 % upper bound on sigma (1.28 x the estimate for 30 samples), and any failing sample fails the sizing. The 300-sample run is ``make mc`` (muthra internal margins, section 5).
     - ``make study``.
   * - 5
     - The square-law check could not see a width error: with the nMOS width doubled the ratio stayed at 1.045 while the balance width halved.
     - medium
     - The devices come from the sizing's device map, and the balance width is also compared with the width at which the measured betas are equal.
     - tests/test_study.py, slope against the square law.
   * - 6
     - Output levels were recorded but not judged: 242 of 590 sizings that held at the corners had an output more than 10 % off its rail somewhere.
     - low
     - A sizing holds at a condition only with every output within 10 % of its rail, in nominal runs and in every mismatch sample.
     - ``make study``.
   * - 7
     - The method text described switches and two sweeps, and cited a document by file name.
     - low
     - Rewritten to the bench as it is.
     - doc/implementability.rst, section 1.
   * - 8
     - No open row for a cell that is not implementable, no wall time, a bound value that could skip a failing smaller one, and ideal input sources.
     - low
     - Open rows written from the report, wall time in build/study/time.json, the bound is the largest unit count with every smaller one passing, and the inputs are driven by sg13g2_inv_1.
     - signoff/pending; ``make study``.

5. Static adder cells
=====================

A reviewer with no part in the drawing read the requirements of the static adder cells and the plan, with the reasons of doc/library.rst section 7, and worked cases on the extracted cells: ngspice delays against the kit-built equivalents, pin positions against the kit's technology LEF, clearances at the cell edges in every flip, and a placed and routed block of 96 instances (16 of each cell with kit buffers, inverters, xor2_1 and a22oi_1) at 72 % utilisation with OpenROAD and the flow's ihp-sg13g2 technology LEF and tracks. The block routed with no pin lacking an access point and no router violation. Its GDS was not run through the kit's DRC and LVS decks. The delays were measured again by ``benches/review/adder_delay.py``, written apart from the reviewer's deck, and the two agree to 0.1 ps at every point of the table. The findings are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - muthra_fa_1 carries more slowly than the kit-built adder: CI to CO 135.6 / 148.2 ps against 109.7 / 123.7 ps at tt and 10 fF, and 208.6 / 227.0 against 167.1 / 188.7 ps at ss. CI to S takes three stages, 236.0 / 228.9 against 85.6 / 107.2 ps. In the reviewer's four-bit ripple chain, carry devices 1.3 times wider and a 1.12 um CO pMOS still gave 435 / 487 ps against 401 / 444 ps kit-built.
     - medium
     - None in this cell: the node XN drives the CO inverter and the sum stage, which is the mirror adder's structure. The trade is recorded in doc/library.rst section 7, and the adder map's choice waits for the Liberty.
     - ``benches/review/adder_delay.py``; todo:case:review5-1.
   * - 2
     - muthra_xor3_1 is slower on every arc and weaker at X: C to X 151.5 / 133.6 ps against 136.7 / 118.8 ps at tt and 10 fF, and 277.6 / 195.7 against 250.5 / 165.6 ps at 30 fF. Its output nMOS are 0.54 um against 0.74 um in the kit's xor2_1.
     - medium
     - None in this round: the nMOS row is raised for the B pin and the poly contacts under it, and the upper C bar passes over the output pMOS, so the AOI21 cannot widen in 13 sites. Recorded in doc/library.rst section 7, to be carried by the Liberty.
     - ``benches/review/adder_delay.py``; todo:case:review5-2.
   * - 3
     - The pin count stands for the technology LEF's grid (x 0.48, y 0.42 um), while the flow's track file sets Metal2 tracks 0.42 um apart in x and Metal1 tracks 0.48 um apart in y. The router reached muthra_fa_1's B at (0.42, 1.98) and A at (2.37, 1.62), off the counted points.
     - low
     - The grid that the count stands for is stated in doc/library.rst section 7. Access on the flow's tracks is judged by the routed block.
     - ``make block-report``: every muthra pin has three access points or more on the flow's tracks (muthra demonstration block, section 4).
   * - 4
     - The Metal2 jumper of muthra_fa_1 blocks the vertical Metal2 tracks over the cell from x = 1.44 to 4.32 um, 7 of its 17 tracks on the 0.48 um grid.
     - low
     - Accepted and stated in doc/library.rst section 7. The routed block shows whether it causes congestion.
     - ``make block-report`` and ``make block-kit``: the muthra cells' Metal2 takes 62 of 4521 Metal2 resources of the global router (74 before muthra_fat_1 joined the block), and no router violation of the current run touches a muthra cell (muthra demonstration block, section 4).
   * - 5
     - The sizing note of muthra_fa_1 called its S inverter the kit's inv_1, but its nMOS is 0.73 um against 0.74 um, and the CO inverter's 0.96 um pMOS was not named as weaker than the kit's 1.12 um.
     - low
     - The note now gives both inverters' widths and reasons.
     - cells/muthra_fa_1/sizing.json; tests/test_sizing.py.

6. Characterisation
===================

A reviewer with no part in the characteriser read the requirements of the Liberty files and the plan (sections 6 and 7, and sections 5 and 6 of doc/library.rst), built the library on a clone of commit 4e4bb36 and worked cases through the Liberty as a user would. Three arcs were measured again in the reviewer's own ngspice decks on the extracted netlists, for every side state that each ``when`` allows, and agreed with the tables within 0.2 %. OpenSTA read the files with no warning, took the greater table for setup and the lesser for hold, and chose each ``when`` table under case analysis. Yosys read all three files and abc mapped a majority and an XOR3 onto the muthra cells. The findings are given in the table below. Findings 1 and 7 had been fixed in commit d8a6197 while the review ran.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The open rows muthra:liberty and muthra:arcs still stood although nothing failed under them, so ``signoff run`` ended SIGNOFF FAIL, and seven project rows named views that were built.
     - high
     - Rows removed or narrowed.
     - ``signoff run`` in CI.
   * - 2
     - Every sensitising side state runs the full grid. By the reviewer's count of arcs for the cells of release 0.3 (155 arcs, 80 of them on the compressor's S), that is about 4,090 transients a timed corner against the cap of 2,000.
     - medium
     - None for release 0.1, whose three cells take 948 of 2,000. A screen at the grid's four corner points groups no pair of states wrongly in the three cells' grids (108 pairs at three corners, from ``make char``), where the two-point screen grouped nine pairs wrongly. It is the remedy recorded for release 0.3.
     - todo:case:review2-5.
   * - 3
     - SDF written by OpenSTA from the Liberty had no COND, because rise and fall sat in separate ``combinational_rise`` and ``combinational_fall`` groups with no ``sdf_cond``. For muthra_fa_1 the last of six ``IOPATH A S`` entries held one value for every edge (0.1466 to 0.1521 ns), while the slowest A to S delay on that net was about 0.229 ns.
     - medium
     - Side states that share both their rise and their fall group form one ``combinational`` timing group with both tables, a ``when`` and an ``sdf_cond``, and the Verilog specify paths carry the same condition text.
     - tests/test_liberty.py; muthra characterisation, section 3.
   * - 4
     - S of muthra_fa_1 was timed with CO at the same load. A falling with B = 0 and CI = 1 at typ and (18.6 ps, 23.4 fF): 275.5 ps in the table against 288.8 ps with CO unloaded (+4.8 %).
     - low to medium
     - Each output is timed in a grid run of its own with every other output at 1 fF, which is the slower case for S. CO moves by less than 0.01 ps with the S load.
     - tests/test_char.py; muthra characterisation, section 2.
   * - 5
     - The falling edge starts from the state that the rising edge left, not from a DC point. CI falling with A = 1 and B = 0 at typ and (329.4 ps, 64.8 fF): S rise 473.3 ps in the table, 476.5 ps after a 200 ns hold and 481.3 ps from a DC start (+1.7 %).
     - low
     - None. The spread comes from charge left on floating stack nodes, which a real circuit also holds, and it lies within the arcs limit. A DC start for every edge would double the transients.
     - Stated in the muthra characterisation, section 2.
   * - 6
     - A state's leakage counts the current into inputs held high as well as the VDD current, so it is VDD times more than the VDD pin's current. muthra_maj3_1 in !A&B&C at typ gives 223.7 pW against 163.6 pW from VDD alone.
     - low
     - The kit's convention is kept (its inv_1 in A&!Y gives 82.47 pW against 54.0 pW from VDD alone and 78.5 pW with the input current), and signoff's check counts every source too.
     - muthra characterisation, section 4; ``make check-leakage``.
   * - 7
     - Internal power had no ``when``. muthra_fa_1 A falling with B = CI = 0 at typ and (96.6 ps, 23.4 fF) takes 19.54 fJ, and the Liberty gave 14.04 fJ (-28 %).
     - low
     - One ``internal_power`` group per side state with its ``when``, and a mean under no ``when``.
     - tests/test_liberty.py; signoff arcs (energy items).
   * - 8
     - ``dont_use`` came from an optional key that defaulted to false, and a missing footprint became an empty string, so a threshold cell described without the key would be synthesised and could be swapped.
     - low
     - cells/CELL/cell.toml must name its family (static or threshold) and its footprint, and a threshold family gives ``dont_use : true``.
     - tests/test_char.py.
   * - 9
     - At 0.3 pF the output slew passes ``max_transition``: muthra_xor3_1 C to X rises in 2.751 ns at typ and B to X in 4.211 ns at slow.
     - low
     - None. ``max_capacitance`` is 0.3 pF as in the kit's drive-1 cells, whose xor2_1 reaches 3.88 ns at slow.
     - Stated in the muthra characterisation, section 1.
   * - 10
     - After the review: 5 x 5 index read low inside 1 to 23.4 fF; muthra_fat_1 A to CO rising, typ, 96.6 ps, 6 fF: 63.1 against 68.9 ps.
     - high
     - 7 x 5 index, 6 fF load point.
     - Rows reads_CELL, tests/test_reads.py.
   * - 11
     - 7 x 5 at typ: xor3 C to X 389.2 against 414.1 ps (1779.6 ps, 11.85 fF), fat CI to CO 32.6 against 46.4 ps.
     - high
     - Per-run points for xor3. fat open, beyond CI's 60 minutes.
     - Rows reads_CELL.
   * - 12
     - Truncation control, fast, fat A to CO, 56.6 ps, 300 fF: slew 2.52 ps off 1 ps (0.059 of limit); step check one arc a cell, unbounded.
     - low
     - None. fat open beyond 0.65 ns.
     - make char step check; row reads_muthra_fat_1.

7. Pull-up stacks of muthra_fat_1
=================================

The plan added the mirrored noise-suppression stacks to both elements of muthra_fat_1 after the first round of the implementability study, and one reviewer who had no part in the change worked cases through it with schematic ngspice runs (the plan's record of its second review). The table below gives each finding that bears on the study or on this change of the limits, with the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The corner fs_1p08V_25C added to the project's limits file without the same change in the lock gives LOCK FAIL, so every landing fails until both agree.
     - high
     - signoff/muthra.limits.toml is copied from the lock, which now holds the corner, and the study runs the eight locked corners first.
     - ``signoff lock`` and the lock item of ``signoff run``; logic of the three drawn cells at fs_1p08V_25C (``signoff run --only logic``).
   * - 2
     - With the stacks the cell has 15 pMOS and 12 nMOS, and the contacted gaps set a lower bound near 17 sites against the 12-site goal. A choice by mean current times worst delay alone picks the variant with extra terms, which needs about 37 sites.
     - medium
     - The choice multiplies in the width estimated in gate columns, over both stacked variants. The variant with extra terms still wins, at the same sizing as the stacked one: 23 sites at least against 18, but 565 ps against 825 ps at slow, a product of 2.202e-12 against 2.518e-12 A s. The 12-site goal is kept, and the estimate of the chosen sizing stands in todo:case:review3-4.
     - ``make study``, choice and comparison table; tests/test_study.py, choice in both orders and the committed choice.
   * - 3
     - One weight device widened by 1.5 times breaks the truth table at no corner for most devices once the stacks are in, so a weight fault that shifts too little would pass logic.
     - medium
     - None in the study. The fault fat_weight widens MPA to twice its width and is added with the drawn cell.
     - The [[fault]] fat_weight, caught by logic (section 9).
   * - 4
     - A hand check of the state-011 supply current that sums a fixed list of pull-ups misses the N2 stack, which carries about a quarter of the current in that state, so it fails or passes on a bench that drops a stack.
     - low
     - The check reads every pMOS whose source is on VDD from the bench's subcircuit and its readers, and requires the N2 stack to carry more than a tenth of the current.
     - tests/test_study.py, state current against device currents.

The review did not reach mismatch on the stacked cell, the three-seed rule, the N2 stack's inner node or multi-input changes. The study now runs all of them (Implementability of the threshold cells, sections 1.2 and 1.4).

8. Demonstration block
======================

One reviewer who had no part in the block read its requirements and the plan's section 8, and worked cases through it in a copy of the project: a sweep of pin access over 224 placements of each cell (seven site offsets, eight rows and four orientations, with OpenROAD's pin_access on the flow's tracks), the flow run again with the detailed router's iteration-0 report, with the Metal2 obstruction of muthra_fa_1 taken out of its LEF, with a muthra cell renamed in one corner's Liberty, at a 1.2 ns clock that forces repair, at a higher density and with the platform's decap cells, and a dry run of ``make check`` on a clean clone. dont_touch held in every case, and the 3.0 ns period closed at slow. The findings are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Pins narrower than the 0.42 um Metal2 pitch are reached off the flow's tracks, depending on the site offset. In the sweep the preferred access point lay off track for muthra_fa_1 A in 96 of 224 placements, CO and S in 64, and muthra_maj3_1 A in 96, C in 160 and X in 64. B, CI and every pin of muthra_xor3_1 were always on track. Every pin had three access points or more, so a count of points could not show it.
     - medium
     - The report counts, for every pin, the instances whose preferred point is off track (10 of 53 muthra pins in the block, and 14 of 34 D pins of the kit register). The narrow pins are left for a later drawing.
     - ``make block-report`` (muthra demonstration block, section 4); todo:case:review8-1.
   * - 2
     - The router writes no violation report of iteration 0, so the 18 violations of that iteration were never placed. With the report level raised, 3 of them lie at muthra pins (fa2 CO, fa5 A, fa6 S), same-net Metal2 spacing at off-track access points, all cleared by iteration 1. The document had said that no written-out violation touched a muthra cell.
     - medium
     - A hook before detailed routing sets the router's report level, and the report places the violations of every iteration, the first included.
     - ``make block-report``; tests/test_block_report.py, the router's reports of iterations 0 to 3.
   * - 3
     - The Metal2 resources of the muthra block (4447) had no reference. With the jumper's obstruction taken out of the LEF there are 4521, with four router iterations either way (18 and 19 violations in iteration 0), 515 against 497 vias and 2548 against 2546 um of wire.
     - low
     - The document gives the review's run beside the kit-only block's 4521.
     - The review's run; ``make block-kit``.
   * - 4
     - A muthra cell renamed in the slow Liberty left ``make block-report`` passing with a slow slack of 1.286 ns against 0.549 ns, because OpenSTA timed the cell at slow with the typical tables. The flow itself stops at synthesis (STA-1112), but the message named only the log.
     - medium
     - The report requires every master with signal pins in each corner's own Liberty files, and the flow runner puts the step log's first error line into its message.
     - tests/test_block_report.py and tests/test_block.py, with a cell renamed in the slow Liberty.
   * - 5
     - ``make check`` on a clean clone ran the block before the library was built and failed on the missing LEF, and under -j the flow would run while characterisation wrote build/lib.
     - medium
     - ``make check`` builds the library, then the block, then runs the checks that read it, each in its own make call.
     - .ci/run on a clean clone.
   * - 6
     - The access check passed when the listing had no line for a muthra pin, or none for any muthra cell.
     - low
     - Every signal pin of the library's LEF must be listed for every placed instance of its cell.
     - tests/test_block_report.py, with the lines of a pin and of whole cells dropped.
   * - 7
     - ``make block-cells`` read only the final database, so a mark set again after the power grid would hide one lost before it, and it did not compare a muthra pin's net with the netlist.
     - low
     - The marks and instances are read in the databases of synthesis, floorplan, placement, clock tree and global route too. Nets are not compared, because a repair buffer may legitimately take over a muthra pin's net name; signoff's LVS compares the layout with the database, and at 1.2 ns the review found all 52 pin nets as in the netlist.
     - tests/test_block_cells.py, a step database missing, garbled or without the mark.
   * - 8
     - The reason given for filling with sg13g2_fill_1 and sg13g2_fill_2 alone, that decap cells break rule M1.b, did not hold: with the platform's fill list (285 decaps, 9 beside muthra cells) DRC was clean and LVS matched 2150 devices.
     - low
     - The block uses the platform's fill list.
     - signoff routed on every CI run.
   * - 9
     - The flow runner took the design folder's name for the flow's results folder, which a design with another DESIGN_NICKNAME would break.
     - low
     - The runner reads DESIGN_NICKNAME, or DESIGN_NAME, from the configuration.
     - tests/test_block.py.

The review did not route a block with muthra cells flipped about the y axis, which the placer did not choose, and did not reach a congested block, where the jumper's tracks might cost iterations.

9. Weight faults of the drawn muthra_fat_1
==========================================

Two weight devices of the drawn cell were widened to twice their width in sizing.json and the CDL, so that the layout follows and LVS passes, and ``signoff run --only logic`` judged the extracted cell at the eight locked corners. MPA is the weight-1 pull-up of the carry element and stands as the [[fault]] fat_weight. MNSA, the A device of the sum element's pull-down, was run once in a copy of the project and is not a fault entry. A DC operating point of every state at every corner on the same extracted netlists gave the same states. The results are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - Device
     - Corners where logic fails
     - States read wrong
     - Level read
   * - MPA, 0.84 um
     - sf_1p08V_125C (S and CO), sf_1p32V_m40C (CO)
     - 011
     - CO 0.113 V and S 1.080 V at sf_1p08V_125C, CO 0.979 V at sf_1p32V_m40C
   * - MNSA, 0.6 um
     - fs_1p08V_125C, fs_1p08V_25C, fs_1p32V_m40C (S)
     - 101, 110
     - S 0.932, 1.069 and 1.270 V

Logic catches both faults, each at two or three of the eight corners and never at typ, slow or fast. The plan's review caught the MPA change on the schematic at typ and four more corners, while the drawn and extracted cell shows it at the two sf corners only.


10. Drawn muthra_fat_1
======================

One reviewer who had no part in the drawing and characterisation of muthra_fat_1 read the issue's requirements and the plan, and worked cases through the committed cell in a copy of the project: signoff's drawn and model checks, both planted faults by hand, four sizing variants through the layout script, the S-delay, chain and adder-delay benches, OpenSTA on a one-cell netlist at five input slews and on the routed block, and ngspice decks of its own for DC trip levels, per-state currents at the eight locked corners, device currents in state 011 and one edge pair at three window lengths. The findings are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Internal energy took the mean static power of the two states over the whole window, so the figure followed the window and not the edge. For S from A with !B&CI at (18.6 ps, 0.3 pF) at typ, the fall edge gave +151.5, +273.1 and +380.7 fJ with windows of 5, 8.71 and 12 ns, and the rise edge the opposite, while their sum stayed at 19 fJ, the only figure that signoff's arcs check compares.
     - high
     - The static energy splits at the input's 50 % point, the start state's before and the end state's after, as a power tool charges state leakage (muthra characterisation, section 5). The three Liberty files were written again.
     - tests/test_char_hand.py, one edge pair at two window lengths within 2 fJ; tests/test_char.py, unequal states in both orders.
   * - 2
     - doc/block.rst still described the block before muthra_fat_1 joined it, with 916.2 uW at typ against 1119.5 uW in the report, and no pin row for the cell.
     - medium
     - The document was written again from ``make block`` and ``make block-report`` of the block with muthra_fat_1, with the cell's share of the leakage.
     - ``make block-report`` on every CI run.
   * - 3
     - The hand test of the leakage of muthra_fat_1 compared the characteriser's run with its own device currents and never read the Liberty, so it passed with the leakage_zero patch applied.
     - medium
     - The test reads both leakage entries by their ``when`` from the typical Liberty.
     - The [[fault]] leakage_zero_test.
   * - 4
     - A trips far below VDD/2 with one of B and CI high: CO and S switch at A = 0.292 V at tt and 0.168 V at fs, 1.08 V, 25 C, against 0.59 to 0.87 V for B and CI, and nothing judges that margin.
     - medium
     - The trip levels are stated in doc/library.rst section 8, and the margin bench is to include the trip level of A.
     - The trip figures of the margin bench, A at 292 mV at typ_1p20V_25C and 167 mV at fs_1p08V_25C, to the sweep's step of VDD/120 (``make margins``, muthra internal margins, section 3). They are reported and not judged by a row.
   * - 5
     - The layout script drew a stack of 1.0 um fingers without complaint, and DRC then failed on Act.c and Gat.d, because plain diffusion between devices of unequal height had no step.
     - low
     - Row.segments refuses plain diffusion between devices of unequal height.
     - tests/test_draw.py.
   * - 6
     - MNT2 at 0.7 um, one finger, stopped the layout script with a bare KeyError.
     - low
     - The script names the missing finger and the columns' two-finger assumption.
     - tests/test_cells.py.
   * - 7
     - The documents said that the eps devices hold N1 and N2 high, but in state 011 the weight pull-up MPW carries 143.0 of 324.8 uA, MPA 86.6 and MPV1 66.6, the two eps devices 28.5 uA, and N1 sits at 0.155 V.
     - low
     - The documents say that an on pull-down network fights the weight pull-ups, stacks and eps devices.
     - None beyond the documents.
   * - 8
     - todo:spec:power still said that the power rows wait for the drawn cells. The review's DC runs give 550.8 uA in the worst state and 377.7 uW mean at fast, inside the 610 uA and 420 uW limits.
     - low
     - The row gives the drawn cell's Liberty figures and stays open until the rows are written.
     - The spec rows state_current and static_power (muthra internal margins, section 2).
   * - 9
     - The new lower bound on delays, the input's ramp start, held for every cell, so a static cell's output read before its input crossed would pass, and at (2.5074 ns, 1 fF) the bound of -2.09 ns is looser than the -1.07 ns that the cell's own trip level gives.
     - low
     - Negative delays are accepted for threshold cells only. The bound stays at the ramp start, because a trip level per pin and state would need a measurement of its own.
     - tests/test_char.py, a static cell's negative delay.
   * - 10
     - The width table of doc/library.rst section 8 listed the row end with its 0.105 um edge as if it were a part.
     - low
     - The edge is listed as a part and the total is given apart.
     - None beyond the documents.

The review did not run the full ``signoff run`` with its faults, .ci/run or the block flow, and did not judge mismatch, SDF or house style. OpenSTA timed the negative-delay arcs sensibly (A to CO on the min path -0.374 ns at a 1.263 ns input and -0.870 ns at 2.5074 ns), and the Verilog specify delays, taken at (96.6 ps, 23.4 fF), are all positive.

11. Margin bench
================

One reviewer who had no part in the margin bench read the issue's requirements and the plan, and worked cases through the committed bench in a copy: an own DC deck of the 64 states and mixes at fs_1p08V_25C, stand-alone inverters built from the extracted device sizes, a trip sweep in 0.2 mV steps, the 600 stored samples of the first ``make mc`` run read again with the current reader, 60 further samples at fs_1p08V_125C and sf_1p08V_125C, both widths of the planted fault, and ``benches/margin.py table`` rebuilt in scratch. Every margin, gap, current and closure figure of the own deck agreed with the bench within 4 uV, and the switching points within 3 uV. The findings are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The closure rows are judged without mismatch. Over the 300 samples at fs_1p08V_25C the highest 0 with degraded inputs reached 7.26 mV (seed 111) against 0.30 mV nominal, because the 0 of S rises steeply as the high margin of N2 falls (70.6 mV at 38.1 mV of margin).
     - medium
     - ``make mc`` reports the spread of both closure levels and counts the samples over the 10 mV limit, and the documents no longer claim room for mismatch. No spec row was added, as the specification names the closure rows at the corners only.
     - ``make mc`` (muthra internal margins, section 5); the form in tests/test_margin_bench.py.
   * - 2
     - The document described a narrowed weight-2 pull-up as the planted fault, while the patch widens the sum's weight-1 pull-downs. The narrowed MPW (0.8 um) is one finger, which the layout script refuses.
     - low
     - The document describes the committed patch.
     - The [[fault]] sum_weight, caught by n2_high_margin at 38.07 mV (fs_1p08V_25C).
   * - 3
     - The committed draw report was written before its writer changed, and printed implied failure rates of 1e-126 and 0.
     - low
     - ``make mc`` was run again with the final code, and rates below 1e-15 are printed as such.
     - doc/margins_mc.rst, generated by ``make mc``.
   * - 4
     - The trip level is interpolated across a sweep step of about 9 mV, so 166.5 mV is quoted finer than it is known (167.7 mV for CO with 0.2 mV steps).
     - low
     - Trip levels are given in whole mV with the sweep's step stated.
     - tests/test_margin_bench.py, A against a hand deck with 1 mV steps.
   * - 5
     - The reader never checked the input levels of a run, and the 10 mV limits of the closure rows were not tied to the bench's degraded levels.
     - low
     - Every input at every level point must lie within 10 uV of the level the deck sets, and a test holds the row limits to the bench's levels.
     - tests/test_margin_bench.py.
   * - 6
     - ``run --seed 0`` loaded the mismatch models with seed 1 and wrote to the nominal folder.
     - low
     - Seeds below 1 are refused.
     - None beyond the script.
