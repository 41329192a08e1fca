=====================
muthra library rules
=====================

1. Scope
========

The library follows its architecture plan. This document holds the rules that the project has added to that plan for parts that are not built yet, each with the run that showed the need for it. A part that is built takes its rule from here, and the rule leaves this document when the part's own view or test carries it. Every part named here stands as an open row in signoff/pending.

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

Open row: todo:view:liberty-typ (and the slow and fast files).

3. Sum restore of muthra_fat_1
==============================

The weight-2 pull-up of the sum element is driven from the carry node N1 through two inverters of its own, and the CO pin has its own output inverter on N1. The load on CO is then outside the S path, so a single S table indexed by S load is true for any CO load. The cell has 20 devices against 18 with the restore taken from the CO pin, and it keeps its 12-site limit. N1 now drives two inverter gates, which slows its rise through eps, so the implementability study sizes the cell with both inverters on N1.

The case was shown by ``benches/review/run_cases.py --case 2`` on the schematics tests/cases/fat_review.cdl (restore from CO) and tests/cases/fat_review_n1_fix.cdl (restore from N1), at tt, 1.20 V, 25 C, with a provisional sizing that is not the study's. B rises with A = 1 and CI = 0, S carries 10 fF, and the CO load is varied. Delays are in ps.

.. list-table::
   :header-rows: 1

   * - CO load
     - S fall, restore from CO
     - S fall, restore from N1
     - CO fall, restore from CO
     - CO fall, restore from N1
   * - 0 fF
     - 336.9
     - 350.5
     - 610.0
     - 823.5
   * - 20 fF
     - 476.5
     - 347.5
     - 814.2
     - 1187.2
   * - 100 fF
     - 925.9
     - 347.4
     - 1207.5
     - 1665.1

Open row: todo:cell:muthra_fat_1, todo:study:implementability.

4. Input levels of threshold cells
==================================

A threshold cell is judged with its inputs driven at the worst output levels that a muthra or kit cell holds at that corner, not at the rails. Its [[cell]] entry in signoff/muthra.toml carries ``levels`` for every input (the drive levels) and every output (highest 0 and lowest 1), so that logic holds the cell to both at every corner. benches/margin.sp drives the inputs from the same levels, and the implementability study adds a chain of six cells, each CO driving the next cell's A with B = 1 and CI = 0, at every corner.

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

The chain fails at fs from its fourth stage. The study must find a sizing for which it holds at every corner, or the cell is listed with its measured figure. Open rows: todo:case:review2-4, todo:study:implementability, todo:bench:margin.

5. Side states in timing tables
===============================

Each arc's side states are screened first. The slowest state's full table is written under a ``when`` that covers every state whose screened delay lies within the arcs limit (5 % or 2 ps) of it. A state faster than that gets a full table of its own under its own ``when``, so hold analysis reads the fastest delay and every table is that of the slowest state its condition allows. Static cells are treated alike.

On the schematic of muthra_maj3_1 at tt, 1.20 V, 25 C, with a 50 ps input and 10 fF, the two side states of each arc differ by at most 4.1 % (B to X falling, 145.8 ps against 151.8 ps), from ``benches/review/run_cases.py --case 3``. For this cell the slowest table therefore serves both states. The threshold full adder uses different networks for the two edges of one input and must be screened on its extracted netlist. Open row: todo:char:characteriser.

6. Characterisation budget
==========================

A transient of the characteriser measures every output and both edges, with a step limit of 10 ps. ``make char`` prints the number of transients and their ngspice CPU seconds for every timed corner, and fails above its cap, never cutting runs silently. The cap is set from the measured cost of the largest cell, so that the worst case fits the 960 core-seconds that each of three timed corners has in CI (24 minutes on two cores).

One transient of one edge on extracted kit netlists, in ngspice CPU seconds on one thread, was measured by ``benches/review/run_cases.py --case 5`` as in the table below. The adder is two xor2_1 and an a22oi_1, and the compressor two such adders.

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

The lower figure of each range comes from a run with two workers and the higher from one with four on the same machine. Delays changed by at most 0.7 ps between the two step limits. At a 1 ps limit 2,000 transients of the compressor take 4,900 to 7,000 core-seconds, far over the budget, and at 10 ps they take 880 to 1,140. The slowest-state full grids of release 0.3 alone come to an estimated 1,200 two-edge transients per corner (counted from the arcs and side states of the ten cells, not run), so the plan's 2,000 transients per timed corner cannot hold both edges, the screening and the extra tables of section 5 within 960 core-seconds. The characteriser must shrink its grid or its CI corners before release 0.3, and the case stays open as todo:case:review2-5.

The two mult8 syntheses are run to synthesis and OpenSTA only, without place and route, inside the block step's 8 minutes.
