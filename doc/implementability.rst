=========================================
Implementability of the threshold cells
=========================================

1. Method
=========

The implementability condition of the beta-driven threshold element (Beta-Driven Threshold Elements, section 3) was derived for 5 V devices with a 750 mV gap. This study measures it again for sg13_lv_nmos and sg13_lv_pmos at 1.2 V and chooses the sizing of muthra_fat_1 and muthra_cla2t_1 from it. Every figure on this page was made by ``make study`` (``python -m muthra.study run``), which writes study/report.json, the tables of section 6 and both sizing files. ``make study`` ends by comparing what it built with the committed files and fails on any difference. Its run on a clean clone of the committed sources took 9185 s at ``-j 7`` on an 8-core machine and ended with the built sizing and report equal to the committed ones.

1.1 Bench
---------

benches/implementability.sp holds each cell as it will be wired, on schematic devices with L = 0.13 um. muthra_fat_1 is the carry element with its eps device, the CO output inverter, the private restore of !CO from N1 through two inverters (muthra library rules, section 3), and the sum element with eps, the weight-2 pull-up on the restored !CO and the A . B . CI stack, followed by the S output inverter. It is studied in three variants, each a subcircuit of the bench.

.. list-table::
   :header-rows: 1

   * - Variant
     - Subcircuit
     - Pull-up networks
   * - plain
     - fat_study
     - MPA (gate A) and eps on N1, MPW (gate on the restored !CO) and eps on N2, each device one finger
   * - stacked
     - fat_stack_study
     - as plain, and the stack !A . (!B + !CI) on N1 (MPU1 on B and MPU2 on CI in parallel from VDD to the inner node u1, then MPU3 on A to N1) and the stack CO . (!A + !B + !CI) on N2 (MPV1 to MPV3 on A, B and CI in parallel from VDD to u2, then MPV4 on the restored !CO to N2)
   * - extra
     - fat_extra_study
     - as stacked, and the terms !B . !CI on N1 (MPX1 on B to f1, then MPX2 on CI) and !A . !B . !CI on N2 (MPY1 on A to f2, MPY2 on B to f3, then MPY3 on CI), at the widths of the stack on the same node

Each stack is the function that its node must read as 1, less the states that the node already reaches with no nMOS on, as the mirrored noise-suppression stack of Ultra-Fast Noise Immune CMOS Threshold Logic Gates (section II, equation 5). The N1 stack conducts in 000, 001 and 010, the N2 stack in 011, 101 and 110, and the extra terms in 000 and 100 (N1) and in 000 (N2). In the stacked and extra variants every device wider than the fingers of sg13g2_inv_1 (0.74 um nMOS, 1.12 um pMOS) is split into that many fingers (the kit model's ``ng``), as the layout will draw it, because the model gives a single wide finger much less current than the same width in fingers. The plain variant is kept exactly as the first round of the study had it, single fingers included, so that its figures still compare with that round.

muthra_cla2t_1 is the element sign(2 G1 + P1 + G0 - 1.5), with the pull-up on G1, pull-downs G1 (weight 2), P1 and G0, the P1 . G0 stack and the output inverter. The sweep parameters map onto the devices as in the table below. Widths are in um and lie on the 10 nm grid.

.. list-table::
   :header-rows: 1

   * - Parameter
     - muthra_fat_1
     - muthra_cla2t_1
   * - wn (unit)
     - MNB, MNC, MNSA, MNSB, MNSC
     - MNP1, MNG0, and MNG1 at 2 wn
   * - wpc
     - MPA, carry pull-up of weight 1
     - none
   * - wpu
     - none
     - MPU, pull-up on G1
   * - we, le
     - MPE1, MPE2 (eps)
     - none
   * - wpw
     - MPW, weight-2 pull-up
     - none
   * - ws
     - MNT1 to MNT3, stack A . B . CI
     - MNT1, MNT2, stack P1 . G0
   * - wq, wr
     - MPU1 to MPU3 (and MPX1, MPX2) on N1, MPV1 to MPV4 (and MPY1 to MPY3) on N2
     - none
   * - ratio
     - pMOS over nMOS of MNO/MPO, MNS/MPS (nMOS 0.74) and MNQ/MPQ (nMOS 0.30)
     - pMOS over nMOS of MNX/MPX (nMOS 0.74)

The second restore inverter (MNR/MPR) is fixed at 0.30/0.60 um, because it reads a full-swing node. The plain variant and muthra_cla2t_1 are swept over the grid of the first round. Both stacked variants are swept over one grid, given in the table below as multiples of wn, 1728 sizings each.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Values
   * - wn
     - 0.30, 0.40, 0.60, 0.80 um
   * - wpc
     - 1.4 and 1.8 wn
   * - we / le
     - 0.15 / 0.30 and 0.30 / 0.30 um
   * - wpw
     - 3.5, 4.0 and 4.5 wn
   * - ws
     - 3 and 4 wn
   * - ratio
     - 1.5 and 2.0
   * - wq
     - 2.5, 3.75 and 5 wn
   * - wr
     - 3.75, 5 and 6.25 wn

Each run deck holds up to 24 sizings as separate instances on shared inputs, and one DC sweep does all the work, so that every point starts from the last. The inputs ramp from state to state over four points, and the levels of N1, N2, the restore nodes, the inner nodes of the pull-up stacks, both outputs and the supply current of each instance are taken at the points of the eight states. Every inverter that reads a threshold node takes its gate from a controlled source, which follows the node during the states. Over the next points the source moves onto a common input that then climbs from 0.3 to 0.7 of the supply in steps of at most 5 mV. The switching point (input equal to output, interpolated) is so measured on the very devices that read the node, each with its own mismatch draw in the mismatch runs. The controlled source hides the inverter's gate from the node, so the transients and the carry chain use the same subcircuits with the gates on the nodes. Every node carries a 1e15 ohm shunt, and the first point starts from the logic levels of state 000 (the inner nodes of the stacks at the supply, since every pMOS of a stack conducts there), because without them single points of mismatch runs at fs needed gmin or source stepping.

1.2 Conditions and margins
--------------------------

Each sizing is run at the eight locked corners of the plan (architecture, section 7), and the sizings that hold there are run over the rest of the range: 1.08, 1.20 and 1.32 V at -40, 25 and 125 C for all five model sets, 45 conditions in all. Implementability is judged over all 45. The first round of the study found the worst condition of several sizings at fs, 1.08 V and 25 C, which was then added to the locked corners. The margins are defined in the table below, against the switching point of each inverter that reads the node. Two inverters read N1 of muthra_fat_1 (CO out and the first restore), so its high margin is taken against the higher switching point and its low margin against the lower one.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - high margin
     - lowest level of the node in a state where it must read 1, less the switching point
   * - low margin
     - switching point, less the highest level of the node in a state where it must read 0
   * - gap
     - high margin plus low margin, the lowest 1 less the highest 0

A sizing holds at a condition when both margins of every node are positive and every output lies within 10 % of the supply of its rail in every state. Up to 40 sizings of each variant that hold everywhere are sampled with the kit's mismatch models (cornerMOSlv.lib, the _mismatch sections), 30 samples with the first fixed seed of the report, at the condition where each side of each node has its least nominal margin. The first 20 are those with the widest least margin. The other 20 are those with the least estimated product (mean static current at tt times the width estimate of section 1.3, before any transient) among the sizings whose least margin on every side is at least 5 x 1.28 times the median sigma that the first 20 show on that side, because the choice of section 1.3 is by product, and a sizing with less than that margin is not expected to keep it. The kit's draw for a given seed depends on the order of devices in the deck, so every sizing that keeps margin at the first seed is sampled again at the two other seeds, and each side is judged by the least that any of the three leaves. Each pair of a state and a reading inverter keeps its own sample mean and sigma, because the least over states has a narrower spread than the pair that binds and a mean below nominal. A side keeps margin when, for every pair, the sample mean less 5 x 1.28 sigma is positive. The factor 1.28 is the 95 % upper bound on sigma from 30 samples (the square root of 29 over 17.708, the 5 % point of chi-square with 29 degrees of freedom), because the sigma of 30 samples moved from 23.5 to 33.5 mV between five seeds in the review of this method. A sizing is implementable when every side keeps margin at all three seeds, no sample of any seed fails to hold, and, for muthra_fat_1, the six-cell carry chain of the library rules (section 4) holds at all 45 conditions: each CO drives the next cell's A with B = 1 and CI = 0, and every stage's CO lies within 10 % of the supply of its rail, with the first A at 0 and at the supply.

1.3 Current, delay and choice
-----------------------------

The mean static current is the mean over the input states of the DC supply current at tt, 1.20 V, 25 C. The worst delay is the greatest 50 % to 50 % delay of any output over a walk of the inputs through all 24 single-input changes (each held 5 ns), at typ_1p20V_25C and slow_1p08V_125C. Each input is driven by an sg13g2_inv_1 of its own from a 100 ps ramp, and each output is loaded by 4 times the input capacitance of sg13g2_inv_1 in the kit's Liberty of that corner (11.5 fF at typ). Every output must settle within 10 % of its rail before the next change, or the run fails. The kit-built function is run through the same walk, drivers and load, on the netlists that ``signoff extract`` writes for the kit cells: two sg13g2_xor2_1, sg13g2_a22oi_1 and sg13g2_inv_1 for the full adder, and sg13g2_a21o_1 for muthra_cla2t_1. muthra_fa_1 is run the same way on its netlist from ``signoff extract``, the one that lib/ is characterised from. The study's own cells are schematics, so the comparison leaves out their wiring capacitance.

The width of a sizing is estimated in gate columns: each device takes one column per finger no wider than those of sg13g2_inv_1, a long eps device as many as its length and a contact space need, and the larger of the nMOS and pMOS counts bounds the cell's width in sites from below. The kit-built function and muthra_fa_1 are counted the same way from their extracted netlists, beside their drawn widths from the LEF. Among the implementable sizings of both stacked variants of muthra_fat_1, and among those of muthra_cla2t_1, the one with the least product of mean static current, worst delay and estimated width in sites is chosen. The plain variant is not a candidate. If none is implementable, the sampled sizing with the most margin after mismatch is written, marked as such, and the cell stands as an open row.

The power limits of the specification are the worst of the eight corners of the chosen sizing times 1.10, rounded up to 10 uA or 10 uW. They are spec rows of the drawn cells, and the margins after extraction are measured by the margin bench (muthra internal margins).

1.4 Stacks
----------

The gain of each stack is measured on the chosen sizing of each variant: the least margin of the node that the stack serves, over all 45 conditions, with every stack in place and with that stack alone cut, each with the condition where it is least. The nMOS stack A . B . CI serves N2, the N1 stack and the term !B . !CI serve N1, and the N2 stack and the term !A . !B . !CI serve N2.

An inner node of a pull-up stack floats in the states where every device beside it is off, and the charge it holds there reaches N1 or N2 when its series device turns on. For each inner node, the study runs a transient at the chosen sizing's worst condition through every pair of states in which that device turns on (16 pairs a node, and 12 for f2, which reaches N2 through MPY2 and MPY3 both), each pair as state 000, the first state and the second state, held 5 ns each, with all changing inputs switching together through the kit drivers of section 1.3. State 000 charges every inner node to the supply. The inner node's level just before the change is recorded, and the largest move of the served node and of each output past both its starting and its settled level, towards the other rail. A move counts only where the net keeps its value in every state between the two of the pair (hazard-free), so that it comes from the inner node and the wiring and not from passing through a state of the other value. A second figure takes every pair in which the served node keeps its value, logic hazards included.

1.5 Checks of the figures
-------------------------

pytest runs the following checks on every CI run, against the committed report.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second computation
   * - margins of the chosen sizings
     - a fresh run of the sizing alone at tt and at its worst condition, within 0.5 mV (the report runs it among 23 others, and the solver tolerance moves levels by up to 0.2 mV)
   * - dVout/dalpha of the carry element at alpha = 1, and its balance width
     - the square-law estimate with the kit's threshold voltages (section 3), and the width at which the betas of the two devices are equal, each within a ratio of 0.75 to 1.33
   * - supply current of state 011 of muthra_fat_1 at tt
     - the sum of the drain currents of every pMOS whose source is on VDD, the list read from the bench's subcircuit and its readers, in a separate deck, within 1 %; the N2 stack must carry more than a tenth of it
   * - gain of each stack of the chosen muthra_fat_1
     - its least margins with the stack and cut, read by hand off fresh runs at the conditions that the report names, within 1 mV
   * - conduction of each pull-up stack and extra term
     - the stack's devices taken from the bench and run alone against 100 kohm in every input state at tt: they drive the node above half the supply exactly in the states of section 1.1, all of which must read 1
   * - switching point of the S inverter at tt
     - an operating point of the inverter alone at that input, output within 2 mV of the input
   * - delay of A falling to S falling from state 100 at tt
     - ngspice's own measure in a separate deck with the same drivers, load and input history (state 000, then 100, then A falls), within 2 %. The history matters: the inner nodes of the !A . !B . !CI term are still settling 5 ns after 100 is entered, and a deck that starts in 100 gives a delay 2.6 % longer
   * - committed tables and sizing files, and the choice
     - rebuilt from the committed report, and the chosen variant's product the least of the two

2. Bound of the beta-driven element
===================================

The paper bounds min(T - 1, sum(w) - T + 1), the number of weight units open at the working point, by the gap that the output inverter needs and the spread of beta. The study measures the same bound on a generic element (``beta_study`` in the bench): m unit nMOS always on and one more on the input, against one pMOS pull-up, read by an inverter, so that the node must read 1 with m units on and 0 with m + 1. For each m from 1 to 5 and each unit width (0.4, 0.8 and 1.6 um), the pull-up and inverter ratio with the best least nominal margin over the 45 conditions is sampled for mismatch, and the unit width with the most margin left is kept. The budget of each m, in the table of section 6, runs from half the gap at tt, less half the loss of gap at the worst condition, less the inverter's shift from the middle of the gap there, to the nominal margin, and then less the mismatch allowance to the margin that remains.

With the kit's mismatch models and all 45 conditions, no m keeps a positive margin, so the SG13G2 value of the bound at 1.2 V is 0 by this rule (``make study``). The best case is m = 1 with 1.6 um units: half the tt gap is 270.6 mV, the corners take 79.3 mV of it and the inverter's shift 87.9 mV, which leaves 103.4 mV at sf 1.08 V 125 C, and the mismatch allowance of 178.9 mV (sigma 27.9 mV) leaves -72.1 mV. From m = 2 on even the nominal margin is negative at some condition, because the skew corners move the node one way and the inverter's switching point the other. The paper's estimate for 10 % beta variation was 1 (Beta-Driven Threshold Elements, section 3). A threshold cell of the library therefore needs more than the plain element, and the noise-suppression stack is what supplies it: it turns the state that must read 0 into a strong 0, as the stack rows of section 6 show.

3. Square-law point
===================

The paper's slope dVout/dalpha at alpha = 1 assumes both devices in the linear region and equal thresholds. With the kit's thresholds at 1.2 V (linear extrapolation at the greatest transconductance, 50 mV drain bias) the pull-down saturates before the balance, so the estimate is redone with each device taking its saturated current past its own overdrive, and alpha = 1 is placed at the level where the two square-law currents are equal. The simulated slope comes from the carry element's pull-up MPA against a pull-down of stepped width, with alpha taken as the pull-down width over the width that puts the node at that level. The chosen MPA of muthra_fat_1 (0.42 um) balances a pull-down of 0.10 um, below the kit's least width of 0.15 um, where the square law does not hold (ratio 0.78 on the slope and 0.64 on the width in a trial at that width). The study therefore takes MPA at the least whole multiple of its width whose estimated balance width is at least 0.3 um, the least unit width of the sweeps, measuring the betas again at each multiple: 3 times, 1.26 um. At tt the thresholds are then 0.564 V (nMOS) and 0.468 V (pMOS), the balance level is 0.830 V, and the estimate is -0.560 V against -0.566 V simulated (ratio 1.01). The balance width from the measured linear-region betas is 0.417 um against 0.483 um simulated (ratio 1.16). Both are checked by pytest, so a factor of 2 in the bench's widths or a swapped sense would show.

4. muthra_fat_1
===============

Both stacked variants are implementable (``make study``); the plain variant is not. The chosen sizing is of the variant with the extra terms: wn 0.3, wpc 0.42, eps 0.15/0.3, wpw 1.2, ws 0.9, ratio 1.5, wq 1.12 and wr 1.12 um. The same sizing is the least product of the stacked variant, and the extra terms win on delay alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - plain
     - stacked
     - extra (chosen)
   * - sizings swept
     - 1728
     - 1728
     - 1728
   * - hold at the eight corners / at all 45 conditions
     - 249 / 243
     - 1728 / 1728
     - 1728 / 1728
   * - sampled for mismatch / keep margin at three seeds with the carry chain
     - 20 / 0
     - 40 / 22
     - 40 / 22
   * - least remaining margin over the seeds, its side, condition, pair and seed
     - -134.2 mV, N1 high, fs 1.08 V 25 C, 010 read by the first restore inverter, first seed
     - 14.5 mV, N2 high, fs 1.08 V 25 C, 101 read by the S inverter, seed 20263
     - 28.3 mV, N2 high, fs 1.08 V 25 C, 011 read by the S inverter, seed 20261
   * - least remaining margin of the other node
     - -64.4 mV (N2 high)
     - 102.5 mV (N1 high)
     - 95.7 mV (N1 high)
   * - mean / highest state current at tt
     - 474 uA / 1.03 mA
     - 169.5 uA / 324.8 uA
     - 169.5 uA / 324.8 uA
   * - worst delay at typ / slow
     - 751 / 1342 ps (A falling from 100, S falls)
     - 476 / 825 ps (CI rising from 101, S rises)
     - 362 / 565 ps (B falling from 100, S falls)
   * - gate columns, nMOS / pMOS (sites at least)
     - 26 / 16 (26)
     - 15 / 18 (18)
     - 15 / 23 (23)
   * - product of current, slow delay and sites
     - not a candidate
     - 2.518e-12 A s
     - 2.202e-12 A s

Each side of the chosen sizing is judged by the least of the three seeds: N2 high leaves 28.3 mV (nominal 221.2 mV, sigma 29.8 mV of the binding pair), N2 low 93.0 mV (seed 20262), N1 high 95.7 mV and N1 low 244.8 mV. No sample of any seed fails to hold. The six-cell carry chain holds at all 45 conditions, every stage's CO within 2.35 mV of its rail at worst.

The stacks are what make the cell implementable. Cut from the chosen sizing, the N1 stack !A . (!B + !CI) leaves a least high margin of N1 of -229.7 mV (fs 1.20 V 25 C) against 293.2 mV with it, a gain of 522.9 mV; the N2 stack CO . (!A + !B + !CI) leaves -57.7 mV on the high side of N2 against 221.2 mV, a gain of 278.9 mV; and the nMOS stack A . B . CI takes the least low margin of N2 from 4.7 mV (sf 1.08 V -40 C) to 256.7 mV, a gain of 252.0 mV. The extra terms !B . !CI and !A . !B . !CI change no DC margin (gain 0.0 mV): they conduct in 000 and 100 on N1 and in 000 on N2, and the high margins are least in 001 on N1 and 011 on N2. They act on the rises, and take the worst delay at slow from 825 ps (stacked) to 565 ps at the same sizing. They cost 5 pMOS gate columns, and the pMOS row sets the width in both stacked variants (18 and 23 columns against 15 nMOS).

At fs 1.08 V 25 C the inner nodes of the stacks range from 0.17 V (f3 in 010 and 100, f1 in 110, each joined through pMOS to a node at 0) to the supply, in the tables of section 6. In the disturbance runs at fs 1.08 V 25 C, the chosen sizing's worst condition, the highest level of an inner node just before the change is 1.29 to 1.32 V for u1, f1, f2 and f3, above the 1.08 V supply, and 1.08 V for u2. The largest hazard-free move of a served node is 44.9 mV on N1, when u1 is joined to N1 as A falls from 100 to 000, and 16.8 mV on N1 from f1 (001 to 000); N2 does not move past its levels for any pair. The outputs move by 7.0 mV on CO at most and not at all on S. Where the served node passes through a state of the other value (logic hazards included), it moves up to 811.3 mV (f3, 111 to 010), which is the hazard and not the inner node. These moves are on schematic devices, with no wiring capacitance on the inner nodes.

The chosen sizing's highest state current at the eight corners is 551 uA (fast 1.32 V -40 C) and its highest mean static power 378 uW, so the power limits for the specification's rows, times 1.10 and rounded up, are 610 uA and 420 uW.

The plain variant's figures differ from the first round of the study because fs 1.08 V 25 C is now one of the eight corners that every sizing must hold before the 45 conditions, which leaves 249 of 1728 there against 348 at seven corners, and the widest of those that are sampled changed. The split code reproduced the first round's figures before the variants and the new corner were added. Against the first round, the stacks take the least remaining margin from -134.2 mV to 28.3 mV, the mean current at tt from 474 to 170 uA, the slow delay from 1342 to 565 ps and the estimated width from 26 to 23 sites.

Against the kit-built adder (two sg13g2_xor2_1, sg13g2_a22oi_1 and sg13g2_inv_1: 0.37 nA mean, 285 ps at typ and 448 ps at slow, 15 gate columns, 25 sites drawn) and muthra_fa_1 (0.26 nA, 257 ps and 415 ps, 14 gate columns, 17 sites), the chosen threshold adder is 27 % slower at typ and 26 % slower at slow than the kit-built adder and draws 169.5 uA of static current in place of a fraction of a nanoampere. At 23 sites at least it misses the specification's 12-site limit for muthra_fat_1, which stays a listed miss (todo:case:review3-4).

The variant whose sum element is fed from N1 (tests/cases/fat_n1_fed.sp, design review finding 1), run on the plain variant's closest sizing, fails at every weight-2 width from 1.6 to 6 um: the N2 gap at tt is negative (-4.4 to -29.9 mV), the least high margin of N2 is -474 to -654 mV, and S reads wrong at tt in state 011 at every width. It is kept as a case and as an expected failure in tests/test_study.py, not as a design option.

5. muthra_cla2t_1
=================

muthra_cla2t_1 is implementable (``make study``). Of 135 sizings, 66 hold at all 45 conditions. The 20 with the widest margin and 7 more of the least estimated product are sampled, and 18 keep margin at the three seeds with no failing sample. The chosen sizing is unchanged from the first round: wn 0.4, wpu 1.28, ws 0.8 and ratio 1.5, with the least product of mean static current (68.5 uA at tt), worst delay (231 ps at slow, 159 ps at typ, G1 falling from state 110) and width (9 sites at least). Its least nominal margin is 241.3 mV on the high side at fs 1.08 V 25 C, and after 5 x 1.28 sigma (sigma 34.0 mV, pair state 001) 20.8 mV remain, at the first seed; the low side leaves 89.1 mV (seed 20263). The kit's sg13g2_a21o_1 takes 125 ps at tt and 195 ps at slow at 0.1 nA. The stack P1 . G0 adds 352 mV to the least low margin: cut, that margin is -81.0 mV, which is what the fault cla2t_nsl_cut is to show once the cell is drawn. With fingers no wider than those of sg13g2_inv_1 the sizing takes 9 nMOS gate columns against the 7-site limit (todo:study:cla2t-area).

The power limits for the specification's rows, from the eight corners of this sizing times 1.10 and rounded up, are 490 uA for the highest state current and 170 uW for the mean static power.

6. Tables
=========

The tables below are generated by ``make study`` from study/report.json.

.. include:: implementability_tables.rst
