===========================
muthra demonstration block
===========================

1. Design
=========

muthra_demo places the library's cells in a real block on the ihp-sg13g2 platform of OpenROAD-flow-scripts. Its top holds an 8-bit ripple adder built from eight muthra_fa_1 and one bit slice of a 4:2 compressor. The slice's first full adder (cfa) is the threshold full adder muthra_fat_1, 27 sites wide, and its second is muthra_xor3_1 for the sum and muthra_maj3_1 for the carry. The block therefore holds eleven muthra instances of four cells. muthra_fat_1 is dont_use in the Liberty, so synthesis never chooses it, and the netlist instantiates it by name like every other muthra cell. Every input and output passes through a kit register (sg13g2_dfrbpq_1), so every timed path inside the block runs from register to register. The netlist, block/muthra_demo/muthra_demo.v, is structural Verilog. The ports are given in the table below.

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

The clock period is 3.0 ns, with 20 % of it as input and output delay. It was chosen from the typical Liberty. The worst register-to-register path of the routed block runs from ra0 through the adder's carry chain to rs7 and needs 1.550 ns at typ (the period less the slack, ``make block-report``). It does not pass the compressor slice, so muthra_fat_1 does not set the period. The slow Liberty stretches the path's cells by 1.60 to 1.62 times (on the same path, muthra_fa_1 CI to CO 0.2331 against 0.1454 ns in fa6 and CI to S 0.3341 against 0.2061 ns in fa7, sg13g2_dfrbpq_1 CLK to Q 0.3005 against 0.1862 ns). The period is 1.8 times the typical need, rounded up to the next 0.5 ns, which leaves 0.496 ns of setup slack at slow. Hold slack is 0.174 ns at worst, at the fast corner, on the path from rcin through muthra_xor3_1 to rsum.

3. Results
==========

The table below gives the figures of the routed block beside the same RTL built from kit cells alone (the KIT_ONLY branch of the netlist, in which each full adder is ``assign {co, s} = a + b + ci;`` as the flow's synthesis maps it) through the same flow, floorplan and clock. The muthra column was made by ``make block`` and ``make block-report`` on the netlist with muthra_fat_1, the kit column by an earlier ``make block-kit``, both on an 8-core machine with every tool on one thread. The KIT_ONLY branch did not change with the slice, so the kit run was not repeated. The synthesis figures of the muthra column are those of synth_stat.txt in build/block's reports. Timing is OpenSTA's, on the final database with its extracted parasitics and the project's Liberty beside the kit's. Power is OpenSTA's report_power at typ with the flow's default activity.

.. list-table::
   :header-rows: 1
   :widths: 40 18 18

   * - Figure
     - muthra cells
     - kit cells alone
   * - adder and slice logic after synthesis (cells, um2)
     - 11, 333.8
     - 72, 783.7
   * - standard-cell area (um2)
     - 2448
     - 2903
   * - core utilisation
     - 41 %
     - 48 %
   * - worst register-to-register path at typ: arrival, slack (ns)
     - 1.644, 1.450
     - 1.184, 1.907
   * - worst register-to-register path at slow: arrival, slack (ns)
     - 2.638, 0.496
     - 1.909, 1.219
   * - worst hold slack (ns)
     - 0.174
     - 0.187
   * - total power at typ (uW)
     - 1119.5
     - 943.3
   * - routed wirelength (um)
     - 2623
     - 3406
   * - vias
     - 506
     - 832
   * - detailed-route violations per iteration
     - 30, 1, 1, 0
     - 74, 1, 0
   * - Metal2 resources of the global router
     - 4459
     - 4521
   * - antenna check (check_antennas after detailed route)
     - 0 nets, 0 pins
     - 0 nets, 0 pins

The muthra block is smaller and routes with less wire, but its worst path is 39 % longer at typ. The path runs from ra0 through the whole carry chain (fa0 A to CO, then CI to CO of fa1 to fa6) to S of fa7, and muthra_fa_1 takes 0.145 to 0.154 ns a carry stage at typ. The synthesis maps the kit-built adder across the bit boundaries, and its worst path, from b[0] to s[6], passes seven gates (a21oi, nor3, a21o, and2, a21oi, a21oi, xnor2) where the muthra path passes eight carry stages and a sum. This agrees with the slower carry of muthra_fa_1 found in the design review (todo:case:review5-1).

The muthra block draws 19 % more power at typ than the kit block, because muthra_fat_1 draws DC current in every input state but 000. The cell's cell_leakage_power in the typical Liberty is 203.4 uW, nearly all of the block's 203.6 uW of leakage in report_power.

The figures were compared by hand at one point each (tests/test_block_report.py). Each muthra_fa_1 arc of the worst typical path equals the typical Liberty's table, interpolated at the path's own input slew and load, within 0.5 %, and the rise and fall tables of CI to CO differ by about 9 % there, so a swapped edge would show. The clock group's switching power (95.9 uW) equals C V^2 f summed over the nets that the clock buffers drive, with their pin load from OpenSTA and their wire load from the SPEF, at 1.2 V and 333 MHz. The standard-cell area equals the sum of every placed master's area but fill. Before timing, the report requires every master with signal pins to have a cell in each corner's own Liberty files, because OpenSTA would otherwise time a cell missing at slow with another corner's tables and report a slack that is too large.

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
     - 8
     - 3, 4, 4, 3, 3
     - 3, 8, 12, 4, 5
     - 1, 0, 0, 1, 6
   * - muthra_fat_1
     - A, B, CI, CO, S
     - 1
     - 8, 3, 3, 3, 5
     - 8, 3, 3, 3, 5
     - 0, 0, 0, 1, 0
   * - muthra_maj3_1
     - A, B, C, X
     - 1
     - 3, 4, 6, 5
     - 3, 4, 6, 5
     - 1, 0, 0, 0
   * - muthra_xor3_1
     - A, B, C, X
     - 1
     - 12, 3, 6, 4
     - 12, 3, 6, 4
     - 0, 0, 0, 0
   * - sg13g2_dfrbpq_1
     - CLK, D, Q, RESET_B
     - 34
     - 3, 3, 3, 5
     - 17, 3, 6, 8
     - 0, 14, 4, 0

Every muthra pin has at least three access points in every instance, and the router logged no pin without one. ``make block-report`` fails on a muthra pin with none, and on a pin of the library's LEF that the listing leaves out. Ten of the 53 muthra pins are reached off the Metal2 tracks (A, CO and S of muthra_fa_1, CO of muthra_fat_1 and A of muthra_maj3_1). They are pins narrower than the 0.42 um track pitch (0.21 to 0.29 um in the LEF), so whether a track crosses them depends on the cell's site offset from the die origin, and the kit register's D pin is reached off track in 14 of 34 instances for the same reason. The C pin of muthra_maj3_1, which offers one Via1 position on the technology LEF's grid (todo:pins:muthra_maj3_1.C), has six access points here, and its preferred one lies on a Metal2 track. Off-track access is legal. In the design review's run (design review, section 8) it gave three same-net Metal2 spacing violations at muthra pins in iteration 0 (fa2 CO, fa5 A and fa6 S), which iteration 1 cleared. In the current run none of the 30 violations of iteration 0 touches a muthra cell. The narrow pins stand as todo:case:review8-1.

The router's violations per iteration, and how many of them touch a muthra cell, are given in the table below (``make block-report`` and ``make block-kit``).

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 22

   * - Iteration
     - muthra cells: all
     - muthra cells: touching one
     - kit cells alone: all
   * - 0
     - 30
     - 0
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

The muthra block needs one more detailed-route iteration than the kit-only block. The violation that it carries through iterations 1 and 2 is a Metal2 short between VSS and net11, which joins the kit input buffer input11 to rb2, on the rail at y = 45.36 um beside input11. It touches no muthra cell.

The muthra cells' Metal2 obstructions, the jumper of each muthra_fa_1 and the four jumpers of muthra_fat_1, take 62 of the global router's 4521 Metal2 resources (1.4 %). The 4521 are those of the kit-only block, and Metal4, which has the Metal2 pitch and direction, has 4521 in this run too (5_1_grt.log). The share of muthra_fat_1 alone was not measured. In a run of the design review on the earlier netlist, with nine muthra_fa_1 and no muthra_fat_1, the jumper's obstruction taken out of the LEF gave 4521 Metal2 resources and the block still routed in four iterations (19 violations in iteration 0), so the jumper of muthra_fa_1 costs tracks but no iteration. The current block, with the four jumpers of muthra_fat_1 added, also routes in four iterations, at 5.6 % Metal2 usage after global routing (230 of 4117 derated resources). It was not routed without the obstructions.

5. Sign-off
===========

``signoff run`` checks the block in its routed item on build/block's 6_final.odb and 6_final.gds. The block uses every row cell as now drawn, the kit's KLayout DRC deck finds no violation in the merged GDS, and LVS matches 2142 devices. Antennas, timing and density are not judged there, so the antenna result of the flow's check_antennas is stated in section 3 and ``make block-report`` fails on any antenna violation. ``make block-cells`` reads the routed database and fails unless each of the four cells is placed and each of the eleven muthra instances of the netlist is there under its name, with dont_touch set and its VDD and VSS pins on the supply nets, and reads the databases of the earlier steps for the instances and their marks.

The flow's wall time per step is given in the table below for the runs of section 3. Every tool ran on one thread. The muthra column gives the times that ``make block`` printed, and for route and finish the spans between the step logs in build/block/logs. The kit column is from the earlier run. The muthra run was also slower in steps that the slice hardly changes (floorplan 16 against 7 s), so the two columns do not measure the cost of the cells.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15

   * - Step
     - muthra cells (s)
     - kit cells alone (s)
   * - synth
     - 10
     - 4
   * - floorplan
     - 16
     - 7
   * - place
     - 18
     - 9
   * - cts
     - 9
     - 7
   * - route
     - 98
     - 92
   * - finish
     - 10
     - 10
   * - total
     - 161
     - 130
