=========================
muthra internal margins
=========================

1. Method
=========

A threshold cell holds its logic value on a ratioed node, whose level depends on the input state, and an inverter restores it. The cell reads right only while every level that must read 1 lies above the switching point of each inverter that reads the node, and every level that must read 0 lies below it. The margin bench measures these distances on the netlist that ``signoff extract`` writes, for muthra_fat_1 at every locked corner, and the same code measures the inner nodes of the mirror adder and of two kit cells for comparison.

The bench is benches/margin.sp, one DC deck, written by ``benches/margin.py deck`` from the cell descriptions in muthra/margin_bench.py. It is a [[bench]] of signoff/muthra.toml, whose post step ``benches/margin.py post`` reads the sweep files of each run and prints the figures. ``make margins`` runs the same deck outside signoff, with the same model and supply lines, on muthra_fat_1, muthra_fa_1, sg13g2_a21o_1 and sg13g2_xor2_1 at all eight corners, and writes the tables of sections 3 and 4. The deck runs the following steps.

1. Every input state is set in each of the 8 mixes of rail and degraded input levels, the first with every input at its rail. The node levels, the output levels and the supply current are recorded.
2. Each input is swept alone from 0 to VDD in 120 steps, in every state of the other inputs, for the input level at which each output that should switch crosses VDD/2 (the trip level).
3. The nodes are then joined to a swept source through a switch of 0.01 ohm. The source runs from 0.3 to 0.7 of VDD in steps of 0.25 % of VDD, and the switching point of each reader is the source level at which the reader's output equals its input.

The readers are given in the table below. A reader is swept in each state in which its output follows the node, and a node with several readers or states is judged against the highest switching point for its 1s and the lowest for its 0s.

.. list-table::
   :header-rows: 1

   * - Cell
     - Node
     - Readers
     - Swept in
   * - muthra_fat_1
     - N1, carry
     - CO inverter, private restore inverter (Q)
     - 000
   * - muthra_fat_1
     - N2, sum
     - S inverter
     - 000
   * - muthra_fa_1
     - mirror carry node
     - CO inverter
     - 000
   * - sg13g2_a21o_1
     - AOI node
     - X inverter
     - 000
   * - sg13g2_xor2_1
     - NOR node
     - output AOI stage
     - 00, 01, 10

The figures are defined in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - high margin
     - lowest level that must read 1, less the highest switching point of the node's readers
   * - low margin
     - lowest switching point of the node's readers, less the highest level that must read 0
   * - gap
     - lowest level that must read 1, less the highest level that must read 0
   * - degraded margins
     - as the margins, with each state's worst level over the 8 mixes
   * - output levels
     - highest 0 above VSS and lowest 1 below VDD of CO and S, inputs at the rails
   * - closure
     - the same over every mix of rail and degraded inputs
   * - trip levels
     - lowest trip level of any input above VSS, and highest below VDD

The degraded levels are one pair for all corners, 10 mV above VSS for a 0 and 10 mV below VDD for a 1. Over the eight corners the outputs stay within 1.68 mV of their rails with the inputs at the rails, and within 2.07 mV with degraded inputs (section 2). The pair therefore lies outside that envelope, and the closure rows hold every output inside the pair, so a chain of cells sees no worse inputs than the bench. Mismatch moves the output levels more than the corners do, because the 0 of S rises steeply as the high margin of N2 falls. The closure rows are judged without mismatch, and ``make mc`` reports the same levels over its samples (section 5).

2. Specification rows
=====================

The rows below are [[spec]] rows of signoff/muthra.toml. Each holds at all eight locked corners, except the spread rows, which are run with 30 mismatch samples at typ_1p20V_25C and at fs_1p08V_25C, where the high margins of the threshold nodes are least. The worst figure of each is given from ``signoff run signoff/muthra.toml --only spec`` on this machine, with the input states (A B CI) that set the nominal margins from ``make margins``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - At
   * - n1_high_margin
     - at least 50 mV
     - 293.2 mV
     - fs_1p08V_25C, states 001 and 010
   * - n1_low_margin
     - at least 50 mV
     - 361.4 mV
     - sf_1p08V_125C, state 011
   * - n2_high_margin
     - at least 50 mV
     - 221.2 mV
     - fs_1p08V_25C, states 011, 101 and 110
   * - n2_low_margin
     - at least 50 mV
     - 256.7 mV
     - sf_1p08V_125C, state 111
   * - n1_high_spread
     - sigma/mean at most 0.2
     - 0.0713
     - fs_1p08V_25C
   * - n1_low_spread
     - sigma/mean at most 0.2
     - 0.0258
     - typ_1p20V_25C
   * - n2_high_spread
     - sigma/mean at most 0.2
     - 0.1120
     - fs_1p08V_25C
   * - n2_low_spread
     - sigma/mean at most 0.2
     - 0.0302
     - typ_1p20V_25C
   * - n1_high_degraded
     - at least 50 mV
     - 284.8 mV
     - fs_1p08V_25C
   * - n1_low_degraded
     - at least 50 mV
     - 353.2 mV
     - sf_1p08V_125C
   * - n2_high_degraded
     - at least 50 mV
     - 219.7 mV
     - fs_1p08V_25C
   * - n2_low_degraded
     - at least 50 mV
     - 241.1 mV
     - sf_1p08V_125C
   * - co_output_low, co_output_high
     - at most 10 mV
     - 0.44 mV, 0.12 mV
     - fs_1p08V_125C, sf_1p08V_125C
   * - s_output_low, s_output_high
     - at most 10 mV
     - 1.68 mV, 1.44 mV
     - fs_1p08V_125C, sf_1p08V_125C
   * - closure_low, closure_high
     - at most 10 mV
     - 1.72 mV, 2.07 mV
     - fs_1p08V_125C, sf_1p08V_125C
   * - state_current
     - at most 610 uA
     - 550.8 uA
     - fast_1p32V_m40C
   * - static_power
     - at most 420 uW
     - 377.7 uW
     - fast_1p32V_m40C

The least margin is on the high side of N2 at fs_1p08V_25C, in the states with two inputs high (011, 101 and 110), where the weight-2 pull-up and the stack hold N2 against two nMOS. Its spread row gives a margin of 8.9 sigma. The power limits are those that the implementability study wrote (Implementability of the threshold cells, sections 4 and 5).

The [[fault]] sum_weight widens the weight-1 pull-downs of the sum element, MNSA, MNSB and MNSC, from 0.3 um to 0.39 um in sizing.json and the CDL, and the layout follows. signoff must then fail n2_high_margin. A probe that widened the same three devices in the extracted netlist left 38.1 mV of N2 high margin at fs_1p08V_25C, with S within 71 mV of its rails in every state, inside the 10 % of VDD that the logic check allows.

3. muthra_fat_1 at every corner
===============================

The tables of this section and the next are written by ``make margins`` into build/doc/margins_tables.rst, and the committed copy must equal it (a [[rebuilt]] entry of signoff/muthra.toml). The trip levels are reported and not judged, because the specification sets no limit on them. A trips lowest, with B or CI high, because the carry element takes A on its pull-up side only (muthra library rules, section 8). Its trip level falls to 167 mV at fs_1p08V_25C, more than 16 times the degraded 0-level. The trip levels are found to the sweep's step of VDD/120 (9 to 11 mV), and a hand deck with 1 mV steps agrees within 5 mV at typ_1p20V_25C (tests/test_margin_bench.py).

.. include:: margins_tables.rst

4. Comparison with static cells
===============================

The last three node columns of the gap and least-margin tables above are static cells. Their inner nodes are driven rail to rail by complementary networks and draw no DC current, so the gap equals VDD at every corner, and the least margin is the distance from a rail to the reader's switching point. The threshold nodes of muthra_fat_1 keep 54 % to 70 % of VDD as their gap, and the least margin of N2 is 43 % (fs_1p08V_25C) to 62 % (sf_1p32V_m40C) of the least margin of any of the static nodes at the same corner. The static cells' margins are reported for comparison and are not spec rows.

5. Mismatch
===========

The spread rows of section 2 run in every CI run. ``make mc`` draws 300 mismatch samples of the extracted muthra_fat_1 at typ_1p20V_25C and at fs_1p08V_25C, with seeds 1 to 300 and one ngspice process in one thread for each sample. A sample reads right when every output lies within 10 % of VDD of its rail in every input state, with the inputs at the rails, and every input sweep of section 1 switches every output that should switch. The target of the plan is 300 of 300 at each corner, which shows a yield of at least 99.0 % at 95 % confidence. The implied failure rate is the normal tail beyond each margin's mean over its sigma, summed over the four margins. The draw also gives the spread of the output levels with degraded inputs, and counts the samples in which they pass the 10 mV of the closure rows. CI runs a draw of 10 samples in tests/test_margin_bench.py, which checks the report's form and not its yield.

``make mc -j 6`` on this machine took 121 s, and every one of the 300 samples read right at both corners, which meets the target. The least margin of any sample was 118.4 mV, on the high side of N2 at fs_1p08V_25C, where that margin has a mean of 8.4 times its sigma. The highest 0 with degraded inputs reached 7.26 mV there, inside the 10 mV of the closure rows. The report that ``make mc`` wrote follows.

.. include:: margins_mc.rst

6. Not measured
===============

muthra_cla2t_1 is not drawn, and its margin, spread and power rows wait for it (todo:spec:margins and todo:spec:power in signoff/pending). The static cells were not run with mismatch. The trip levels are measured in DC only, and noise on an input in a transient is not simulated.
