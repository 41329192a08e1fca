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

The flow reads the views that ``make library`` writes: build/lef/muthra.lef as ADDITIONAL_LEFS, build/gds/muthra.gds as ADDITIONAL_GDS, and one Liberty file for each flow corner through ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS. CORNERS is set to typ, slow and fast, so every step from synthesis on reads all three files and repairs against all three corners. The die is 120 um square with the core from 20 to 100 um, because the platform's TopMetal2 straps need a core over 60 um wide and the 20 um margin keeps the output pins clear of the ring's via stacks. Placement density is 0.55, and the platform's own fill and decap cells fill the rows. Every tool runs on one thread (NUM_CORES = 1) with OR_SEED = 1. A hook before detailed routing sets the router's report level so that it writes its violations after every iteration, the first included.

The muthra instances are marked dont_touch after synthesis, so that neither the floorplan's buffer removal nor any repair step can resize, replace or remove them. An instance marked dont_touch is skipped by the flow's global_connect (warning ODB-0383), which would leave its VDD and VSS pins off the supply nets in the database while the rails join them in the layout, and LVS of the routed block then fails. block/muthra_demo/release_muthra.tcl therefore lifts the mark before the power grid is made, and keep_muthra.tcl sets it again right after, through the flow's PRE_PDN_TCL and POST_PDN_TCL hooks. No repair step runs between the two, and ``make block-cells`` finds every muthra instance marked in the databases of synthesis, floorplan, placement, clock tree and global route as well as in the final one. The planted fault release_dropped takes the release away, and signoff's routed item then fails on the unmatched supply nets of all eleven instances.

2. Clock period
===============

The clock period is 3.0 ns, with 20 % of it as input and output delay. It was chosen from the typical Liberty: the worst register-to-register path of the routed block needs 1.518 ns at typ (the period less the slack, ``make block-report``), and the slow Liberty stretches the path's cells by 1.60 to 1.61 times (muthra_fa_1 CI to CO 0.2253 against 0.1407 ns, sg13g2_dfrbpq_1 CLK to Q 0.2995 against 0.1857 ns on the same path). The period is 1.8 times the typical need, rounded up to the next 0.5 ns, which leaves 0.549 ns of setup slack at slow. Hold slack is 0.181 ns at worst, at the fast corner.

3. Results
==========

The table below gives the figures of the routed block beside the same RTL built from kit cells alone (the KIT_ONLY branch of the netlist, in which each full adder is ``assign {co, s} = a + b + ci;`` as the flow's synthesis maps it) through the same flow, floorplan and clock. The muthra column was made by ``make block`` and ``make block-report``, the kit column by ``make block-kit``, on an 8-core machine with every tool on one thread. Timing is OpenSTA's, on the final database with its extracted parasitics and the project's Liberty beside the kit's. Power is OpenSTA's report_power at typ with the flow's default activity.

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
     - 916.2
     - 943.3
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

The figures were compared by hand at one point each (tests/test_block_report.py). Each muthra_fa_1 arc of the worst typical path equals the typical Liberty's table, interpolated at the path's own input slew and load, within 0.5 %, and the rise and fall tables of CI to CO differ by 9 % there, so a swapped edge would show. The clock group's switching power (95.7 uW) equals C V^2 f summed over the nets that the clock buffers drive, with their pin load from OpenSTA and their wire load from the SPEF, at 1.2 V and 333 MHz. The standard-cell area equals the sum of every placed master's area but fill. Before timing, the report requires every master with signal pins to have a cell in each corner's own Liberty files, because OpenSTA would otherwise time a cell missing at slow with another corner's tables and report a slack that is too large.

4. Pin access on the flow's tracks
==================================

The flow's tracks differ from the technology LEF's grid that ``make pins`` counts on (Metal2 tracks 0.42 um apart in x, Metal1 tracks 0.48 um apart in y). The detailed router's access points per pin, stored in the final database and read by muthra/pin_access.tcl through ``make block-report``, are given in the table below for each muthra pin over all its instances, with the kit register beside them. The last column counts the instances whose preferred access point, the one the router connects to, lies off the Metal2 tracks.

.. list-table::
   :header-rows: 1
   :widths: 18 16 10 14 14 16

   * - Cell
     - Pin
     - Instances
     - Least
     - Most
     - Off track
   * - muthra_fa_1
     - A, B, CI, CO, S
     - 9
     - 3, 4, 4, 3, 3
     - 3, 9, 12, 4, 5
     - 4, 0, 0, 2, 3
   * - muthra_maj3_1
     - A, B, C, X
     - 1
     - 3, 8, 3, 3
     - 3, 8, 3, 3
     - 0, 0, 1, 0
   * - muthra_xor3_1
     - A, B, C, X
     - 1
     - 4, 4, 3, 3
     - 4, 4, 3, 3
     - 0, 0, 0, 0
   * - sg13g2_dfrbpq_1
     - CLK, D, Q, RESET_B
     - 34
     - 3, 3, 3, 5
     - 17, 3, 6, 8
     - 0, 14, 6, 0

Every muthra pin has at least three access points in every instance, and the router logged no pin without one. ``make block-report`` fails on a muthra pin with none, and on a pin of the library's LEF that the listing leaves out. Ten of the 52 muthra pins are reached off the Metal2 tracks. They are the pins narrower than the 0.42 um track pitch, so whether a track crosses them depends on the cell's site offset from the die origin, and the kit register's D pin is reached off track in 14 of 34 instances for the same reason. The C pin of muthra_maj3_1, which offers one Via1 position on the technology LEF's grid (todo:pins:muthra_maj3_1.C), has three access points here, and its preferred one lies half a track off (x = 89.67 um). Off-track access is legal, but in iteration 0 it gave three same-net Metal2 spacing violations at pins of muthra cells (fa2 CO, fa5 A and fa6 S), which iteration 1 cleared. The narrow pins stand as todo:case:review8-1.

The router's violations per iteration, and how many of them touch a muthra cell, are given in the table below (``make block-report`` and ``make block-kit``).

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 22

   * - Iteration
     - muthra cells: all
     - muthra cells: touching one
     - kit cells alone: all
   * - 0
     - 18
     - 3
     - 74
   * - 1
     - 1
     - 0
     - 1
   * - 2
     - 1
     - 0
     - 0
   * - 3
     - 0
     - 0
     - (done)

The muthra block needs one more detailed-route iteration than the kit-only block. The violation that it carries through iterations 1 and 2 is a Metal2 spacing fault on net9, over the kit input buffer input9, and touches no muthra cell. The Metal2 jumper of muthra_fa_1 takes 74 of the global router's 4521 Metal2 resources (1.6 %), about eight for each of the nine instances. In a run of the design review with the jumper's obstruction taken out of the LEF the block had 4521 Metal2 resources and still routed in four iterations (19 violations in iteration 0), so the jumper costs tracks but no iteration at this block's use of Metal2, 5.3 % of its resources after global routing.

5. Sign-off
===========

``signoff run`` checks the block in its routed item on build/block's 6_final.odb and 6_final.gds. The block uses every row cell as now drawn, the kit's KLayout DRC deck finds no violation in the merged GDS, and LVS matches 2150 devices. Antennas, timing and density are not judged there, so the antenna result of the flow's check_antennas is stated in section 3 and ``make block-report`` fails on any antenna violation. ``make block-cells`` reads the routed database and fails unless each of the three cells is placed and each of the eleven muthra instances of the netlist is there under its name, with dont_touch set and its VDD and VSS pins on the supply nets, and reads the databases of the earlier steps for the instances and their marks.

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
     - 8
     - 7
   * - place
     - 10
     - 9
   * - cts
     - 8
     - 7
   * - route
     - 66
     - 92
   * - finish
     - 11
     - 10
   * - total
     - 106
     - 130
