# muthra

muthra is an open add-on cell library for IHP SG13G2. It supplies the arithmetic cells that sg13g2_stdcell lacks (majority, full adders, XOR3, a threshold full adder, a threshold carry-lookahead cell and a 4:2 compressor), drawn in the kit's 3.78 um rows on the 0.48 um CoreSite, so that open shuttle designs can synthesise adders and multipliers from real cells. Every cell uses the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos and is drawn from source by a klayout.db script.

## 1. Cells

The cells built so far are listed in the table below, with the width that `signoff run` measures (figure CELL.area_um2 over the 3.78 um row and 0.48 um site). The rest of the plan stands as open rows in signoff/pending.

| Cell | Function | Width (sites) |
|---|---|---|
| muthra_maj3_1 | X = maj(A, B, C) | 8 |
| muthra_fa_1 | S = A ^ B ^ CI, CO = maj(A, B, CI) | 17 |
| muthra_xor3_1 | X = A ^ B ^ C | 13 |
| muthra_fat_1 | S = A ^ B ^ CI, CO = maj(A, B, CI), threshold logic, `dont_use` | 27 |

## 2. Building and testing

Two commands set up and run everything on a fresh machine, from the checkout's root:

    make library     # Python environment, every cell's GDS, the LEF, the extracted netlists, Liberty and Verilog
    make check       # the block, pytest, pin access, leakage, then signoff run signoff/muthra.toml, then the open rows

`.ci/run` installs what is missing and runs both. The kit is read from `$PDK_ROOT/ihp-sg13g2`. Other targets are `make rules` (rebuilds the rule table and row template from the kit), `make cells`, `make lef`, `make extract`, `make test` (whose block tests read the routed block, so `make block` must have run) and `make pins`. `make pins` prints the Via1 positions that every signal pin offers on the routing grid and fails on a pin with fewer than two that signoff/pending does not list; `make check` runs it too.

`make char -j N` characterises the extracted cells with N ngspice processes at once (two if N is not given) and writes build/lib/muthra_CORNER.lib for typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C, with build/verilog/ models whose specify delays come from the typical tables. It prints the transients and ngspice CPU seconds of each corner and fails above 2,000 transients a corner. `make library` runs it. The committed lib/ and verilog/muthra.v must equal the built files. The method and its figures are in doc/characterisation.rst.

`make check-leakage` runs a fresh DC operating point for every input state of every cell in lib/muthra_*.lib, one ngspice process per cell and corner on the extracted netlist. It fails when a Liberty `leakage_power` figure is more than 10 % away from VDD times the current that the state draws from VDD and from the inputs held high, when a state is missing or given twice, or when a file cannot be read. `make check` runs it.

`make block` places and routes the demonstration block muthra_demo (an 8-bit ripple adder and a 4:2 compressor slice with kit registers, block/muthra_demo/) in the OpenROAD flow's ihp-sg13g2 platform, on the LEF, GDS and three Liberty corners that `make library` wrote, and prints the wall time of every flow step. It fails with the missing view named when the library is not built, and with the failing step and its log otherwise. `make block-cells` fails unless every muthra cell is placed in the routed block and every muthra instance of the netlist is still there, with dont_touch set and its supply pins on VDD and VSS. `make block-report` times the routed block with OpenSTA on the project's Liberty and prints its area, worst paths, power, wirelength, router violations, antenna result and pin access points, failing on negative slack, a violation left by the router, an antenna violation or a muthra pin without an access point. `make check` builds the library, then the block, then runs all three with the tests and `signoff run`, whose routed item checks the block's GDS with the kit's DRC and LVS. `make block-kit` builds the same RTL from kit cells alone for comparison, outside CI. The figures are in doc/block.rst.

The implementability study that sizes the threshold cells runs apart from CI, as `make study -j N` (N ngspice processes at once). It writes build/study/ and fails unless the sizing files, study/report.json and doc/implementability_tables.rst that it built equal the committed ones; `make study-install` copies a new result into place. The reproduction of the committed result on a clean clone took 9185 s at `-j 7` on an 8-core machine. pytest re-runs the chosen sizings at tt and at their worst conditions on every CI run.

## 3. Tools

The project needs the sign-off command `signoff`, with KLayout, Magic, Netgen and ngspice, the kit ihp-sg13g2 under `$PDK_ROOT`, and OpenROAD-flow-scripts in `$FLOW_HOME` with OpenROAD and Yosys for the block. `signoff run signoff/muthra.toml` judges the library. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed items, every one of which is listed with its reason in signoff/pending.

## 4. Layout

| Path | Content |
|---|---|
| rules/ | rule table generated from the kit's DRC deck, and the measured row template |
| muthra/ | drawing primitives, the mirror carry stage shared by the adder cells, LEF writer, GDS merge, sizing, pin-access and leakage checks, ngspice runner, characteriser, Liberty and Verilog writers, margins, the implementability study, and the block's flow runner, cell check and report |
| block/ | the ORFS design muthra_demo: configuration, constraints, structural netlist with its kit-only branch, and the flow hooks |
| benches/ | the implementability bench, the S-delay and chain benches of muthra_fat_1, and benches/review/ with the design review cases |
| study/ | the implementability study's report, generated by `make study` |
| cells/CELL/ | layout.py, CELL.cdl, CELL.v (functional model), sizing.json and cell.toml (Liberty function and footprint) of each cell |
| lef/ | committed LEF, equal to the one built |
| lib/ | committed Liberty of the three timed corners, generated by `make char` |
| verilog/ | committed models with specify delays, generated by `make char` |
| signoff/ | sign-off configuration, locked limits and the open rows |
| doc/ | design review record, the library rules added to the plan, the implementability study and the characterisation |
| tests/ | pytest tests, with project-written cases in tests/cases/ |
