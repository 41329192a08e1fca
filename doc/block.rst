===========================
muthra demonstration block
===========================

1. Design
=========

muthra_demo places the library's cells in a real block on the ihp-sg13g2 platform of OpenROAD-flow-scripts. Its top holds an 8-bit ripple adder built from eight muthra_fa_1 and one bit slice of a 4:2 compressor, whose first full adder is a muthra_fa_1 and whose second is muthra_xor3_1 for the sum and muthra_maj3_1 for the carry. Every input and output passes through a kit register (sg13g2_dfrbpq_1), so every timed path inside the block runs from register to register. The netlist, block/muthra_demo/muthra_demo.v, is structural Verilog. The ports are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 10 50

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - clock of all 34 registers
   * - rst_n
     - input
     - asynchronous reset, active low
   * - a[7:0], b[7:0], ci
     - input
     - adder operands and carry in
   * - s[7:0], co
     - output
     - adder sum and carry out
   * - x[3:0], cin
     - input
     - compressor slice inputs and incoming lateral carry
   * - sum, carry, cout
     - output
     - compressor slice sum, carry and outgoing lateral carry

The flow reads the views that ``make library`` writes: build/lef/muthra.lef as ADDITIONAL_LEFS, build/gds/muthra.gds as ADDITIONAL_GDS, and one Liberty file for each flow corner through ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS. CORNERS is set to typ, slow and fast, so every step from synthesis on reads all three files and repairs against all three corners. The die is 120 um square with the core from 20 to 100 um, because the platform's TopMetal2 straps need a core over 60 um wide and the 20 um margin keeps the output pins clear of the ring's via stacks. Placement density is 0.55. The fill cells are sg13g2_fill_1 and sg13g2_fill_2 alone, because the decap cells break rule M1.b beside the flow's rails. Every tool runs on one thread (NUM_CORES = 1) with OR_SEED = 1.

The muthra instances are marked dont_touch after synthesis, so that neither the floorplan's buffer removal nor any repair step can resize, replace or remove them. An instance marked dont_touch is skipped by the flow's global_connect (warning ODB-0383), which would leave its VDD and VSS pins off the supply nets in the database while the rails join them in the layout, and LVS of the routed block then fails. block/muthra_demo/release_muthra.tcl therefore lifts the mark before the power grid is made, and keep_muthra.tcl sets it again right after, through the flow's PRE_PDN_TCL and POST_PDN_TCL hooks. No repair step runs between the two. The planted fault release_dropped takes the release away, and signoff's routed item then fails on the unmatched supply nets of all eleven instances.

2. Clock period
===============

The clock period is 3.0 ns, with 20 % of it as input and output delay. It was chosen from the typical Liberty: the worst register-to-register path of the routed block needs 1.518 ns at typ (the period less the slack, ``make block-report``), and the slow Liberty stretches the path's cells by 1.60 to 1.61 times (muthra_fa_1 CI to CO 0.2253 against 0.1407 ns, sg13g2_dfrbpq_1 CLK to Q 0.2995 against 0.1857 ns on the same path). The period is 1.8 times the typical need, rounded up to the next 0.5 ns, which leaves 0.549 ns of setup slack at slow. Hold slack is 0.181 ns at worst, at the fast corner.

3. Results
==========

The table below gives the figures of the routed block beside the same RTL built from kit cells alone (block/muthra_demo/muthra_demo_kit.v, in which each full adder is ``assign {co, s} = a + b + ci;`` as the flow's synthesis maps it) through the same flow, floorplan and clock. The muthra column was made by ``make block`` and ``make block-report``, the kit column by ``make block-kit``, on an 8-core machine with every tool on one thread. Timing is OpenSTA's, on the final database with its extracted parasitics and the project's Liberty beside the kit's. Power is OpenSTA's report_power at typ with the flow's default activity.

.. list-table::
   :header-rows: 1
   :widths: 40 18 18

   * - Figure
     - muthra cells
     - kit cells alone
   * - adder and slice logic after synthesis (cells, um2)
     - 11, 315.7
     - 72, 783.7
   * - standard-cell area (um2)
     - 2435
     - 2903
   * - core utilisation
     - 40 %
     - 48 %
   * - worst register-to-register path at typ: arrival, slack (ns)
     - 1.614, 1.482
     - 1.184, 1.907
   * - worst register-to-register path at slow: arrival, slack (ns)
     - 2.589, 0.549
     - 1.909, 1.219
   * - worst hold slack (ns)
     - 0.181
     - 0.187
   * - total power at typ (uW)
     - 916.0
     - 943.1
   * - routed wirelength (um)
     - 2548
     - 3406
   * - vias
     - 515
     - 832
   * - detailed-route violations per iteration
     - 18, 1, 1, 0
     - 74, 1, 0
   * - Metal2 resources of the global router
     - 4447
     - 4521
   * - antenna check (check_antennas after detailed route)
     - 0 nets, 0 pins
     - 0 nets, 0 pins

The muthra block is smaller and routes with less wire, but its worst path is 36 % longer at typ. The path runs from ra0 through the whole carry chain (fa0 A to CO, then CI to CO of fa1 to fa6) to S of fa7, and muthra_fa_1 takes 0.141 to 0.148 ns a carry stage at typ. The synthesis maps the kit-built adder across the bit boundaries, and its worst path, from b[0] to s[6], passes seven gates (a21oi, nor3, a21o, and2, a21oi, a21oi, xnor2) where the muthra path passes eight carry stages and a sum. This agrees with the slower carry of muthra_fa_1 found in the design review (todo:case:review5-1).

The figures were compared by hand at one point each (tests/test_block_report.py). Each muthra_fa_1 arc of the worst typical path equals the typical Liberty's table, interpolated at the path's own input slew and load, within 0.5 %, and the rise and fall tables of CI to CO differ by 9 % there, so a swapped edge would show. The clock group's switching power (95.7 uW) equals C V^2 f summed over the nets that the clock buffers drive, with their pin load from OpenSTA and their wire load from the SPEF, at 1.2 V and 333 MHz. The standard-cell area equals the sum of every placed master's area but fill.

4. Pin access on the flow's tracks
==================================

The flow's tracks differ from the technology LEF's grid that ``make pins`` counts on (Metal2 tracks 0.42 um apart in x, Metal1 tracks 0.48 um apart in y). The detailed router's access points per pin, stored in the final database and read by muthra/pin_access.tcl through ``make block-report``, are given in the table below for each muthra pin over all its instances, with the kit register beside them.

.. list-table::
   :header-rows: 1
   :widths: 20 10 12 10 10

   * - Cell
     - Pin
     - Instances
     - Least
     - Most
   * - muthra_fa_1
     - A, B, CI, CO, S
     - 9
     - 3, 4, 4, 3, 3
     - 3, 9, 12, 4, 5
   * - muthra_maj3_1
     - A, B, C, X
     - 1
     - 3, 8, 3, 3
     - 3, 8, 3, 3
   * - muthra_xor3_1
     - A, B, C, X
     - 1
     - 4, 4, 3, 3
     - 4, 4, 3, 3
   * - sg13g2_dfrbpq_1
     - CLK, D, Q, RESET_B
     - 34
     - 3, 3, 3, 5
     - 17, 3, 6, 8

Every muthra pin has at least three access points in every instance, and the router logged no pin without one. The C pin of muthra_maj3_1, which offers one Via1 position on the technology LEF's grid (todo:pins:muthra_maj3_1.C), has three on the flow's tracks.

The Metal2 jumper of muthra_fa_1 and the other cells' Metal2 take 74 of the global router's 4521 Metal2 resources (1.6 %). The muthra block needs one more detailed-route iteration than the kit-only block, but the violation that it carries through iterations 1 and 2 is a Metal2 spacing fault on net9, over the kit input buffer input9, and no violation of any iteration that the router wrote out touches a muthra cell. The router writes no report of iteration 0, so the 18 Metal2 spacing violations of that iteration are counted but not placed.

5. Sign-off
===========

``signoff run`` checks the block in its routed item on build/block's 6_final.odb and 6_final.gds. The block uses every row cell as now drawn, the kit's KLayout DRC deck finds no violation in the merged GDS, and LVS matches 1580 devices. Antennas, timing and density are not judged there, so the antenna result of the flow's check_antennas is stated in section 3 and ``make block-report`` fails on any antenna violation. ``make block-cells`` reads the routed database and fails unless each of the three cells is placed and each of the eleven muthra instances of the netlist is there under its name, with dont_touch set and its VDD and VSS pins on the supply nets.

The flow's wall time per step is given in the table below for the run of section 3. Every tool ran on one thread.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15

   * - Step
     - muthra cells (s)
     - kit cells alone (s)
   * - synth
     - 4
     - 4
   * - floorplan
     - 7
     - 7
   * - place
     - 9
     - 10
   * - cts
     - 7
     - 7
   * - route
     - 70
     - 98
   * - finish
     - 10
     - 12
   * - total
     - 107
     - 138
