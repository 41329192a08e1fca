=========================================
Implementability of the threshold cells
=========================================

1. Method
=========

The implementability condition of the beta-driven threshold element (Beta-Driven Threshold Elements, section 3) was derived for 5 V devices with a 750 mV gap. This study measures it again for sg13_lv_nmos and sg13_lv_pmos at 1.2 V and chooses the sizing of muthra_fat_1 and muthra_cla2t_1 from it. Every figure on this page was made by ``make study`` (``python -m muthra.study run``), which writes study/report.json, the tables of section 6 and both sizing files. ``make study`` ends by comparing what it built with the committed files and fails on any difference.

1.1 Bench
---------

benches/implementability.sp holds each cell as it will be wired, on schematic devices with L = 0.13 um. muthra_fat_1 is the carry element with its eps device, the CO output inverter, the private restore of !CO from N1 through two inverters (doc/library.rst, section 3), and the sum element with eps, the weight-2 pull-up on the restored !CO and the A . B . CI stack, followed by the S output inverter. muthra_cla2t_1 is the element sign(2 G1 + P1 + G0 - 1.5), with the pull-up on G1, pull-downs G1 (weight 2), P1 and G0, the P1 . G0 stack and the output inverter. The sweep parameters map onto the devices as in the table below. Widths are in um and lie on the 10 nm grid.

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
   * - ratio
     - pMOS over nMOS of MNO/MPO, MNS/MPS (nMOS 0.74) and MNQ/MPQ (nMOS 0.30)
     - pMOS over nMOS of MNX/MPX (nMOS 0.74)

The second restore inverter (MNR/MPR) is fixed at 0.30/0.60 um, because it reads a full-swing node.

Each run deck holds up to 24 sizings as separate instances on shared inputs. One DC sweep steps the inputs through every state and records N1, N2, the restore nodes, both outputs and the supply current of each instance. Every inverter that reads a threshold node has its input on a pair of switches. A second DC sweep opens the link to the node and drives all those inputs from one source, so the switching point (input equal to output) is measured on the very devices that read the node, each with its own mismatch draw in the mismatch runs. An open switch leaks 1 nA, which moved no level by more than 0.09 mV in the run that set it.

1.2 Conditions and margins
--------------------------

Each sizing is judged at the seven corners of the plan (architecture, section 7). The margins are defined in the table below, against the switching point of each inverter that reads the node. For N1 of muthra_fat_1 two inverters read the node (CO out and the first restore), so its high margin is taken against the higher switching point and its low margin against the lower one.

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

A sizing is implementable when, for every node and side, the least margin over the seven corners, less 5 sigma, is positive. Sigma comes from 30 samples of the kit's mismatch models (cornerMOSlv.lib, the _mismatch sections) at the sizing's worst corner, with the fixed seed of the report. For muthra_fat_1 the six-cell carry chain of doc/library.rst, section 4, must also hold at every corner: each CO drives the next cell's A with B = 1 and CI = 0, and every stage's CO must lie within 10 % of the supply of its rail, with the first A at 0 and at the supply. The implementable sizings are then run over the rest of the range, 1.08, 1.20 and 1.32 V at -40, 25 and 125 C for all five model sets (45 conditions in all), and the least margin there is reported beside the corner figures.

1.3 Current, delay and choice
-----------------------------

The mean static current is the mean over the input states of the DC supply current at tt, 1.20 V, 25 C. The worst delay is the greatest 50 % to 50 % delay of any output over a walk of the inputs through all 24 single-input changes (each held 5 ns, 100 ps ramps), at typ_1p20V_25C and slow_1p08V_125C, with each output loaded by 4 times the input capacitance of sg13g2_inv_1 in the kit's Liberty of that corner (11.5 fF at typ). Every output must settle within 10 % of its rail before the next change, or the run fails. The kit-built function is run through the same walk at the same load, on the netlists that ``signoff extract`` writes for the kit cells: two sg13g2_xor2_1, sg13g2_a22oi_1 and sg13g2_inv_1 for the full adder, and sg13g2_a21o_1 for muthra_cla2t_1. The study's own cells are schematics, so the comparison leaves out their wiring capacitance. Among implementable sizings the one with the least product of mean static current and worst delay is chosen.

The power limits of the specification are the worst of the seven corners of the chosen sizing times 1.10, rounded up to 10 uA or 10 uW. They become spec rows once the cells are drawn, and the margin after extraction is measured then by benches/margin.sp.

1.4 Checks of the figures
-------------------------

pytest runs the following checks on every CI run, against the committed report.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second computation
   * - margins of the chosen sizings
     - a fresh run at tt and at the worst corner, within 0.1 mV
   * - dVout/dalpha of the carry element at alpha = 1
     - the square-law estimate with the kit's threshold voltages (section 3), within a ratio of 0.75 to 1.33
   * - supply current of state 011 of muthra_fat_1 at tt
     - the sum of the drain currents of every pMOS from VDD in a separate deck, within 1 %
   * - switching point of the S inverter at tt
     - an operating point of the inverter alone at that input, output within 2 mV of the input
   * - delay of A falling to S falling from state 100 at tt
     - ngspice's own measure in a separate deck, within 2 %
   * - committed tables and sizing files
     - rebuilt from the committed report
