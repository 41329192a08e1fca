# muthra

muthra is an open add-on cell library for IHP SG13G2. It supplies the arithmetic cells that sg13g2_stdcell lacks (majority, full adders, XOR3, a threshold full adder, a threshold carry-lookahead cell and a 4:2 compressor), drawn in the kit's 3.78 um rows on the 0.48 um CoreSite, so that open shuttle designs can synthesise adders and multipliers from real cells. Every cell uses the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos and is drawn from source by a klayout.db script.

## 1. Cells

The cells built so far are listed in the table below, with the width that `signoff run` measures (figure CELL.area_um2 over the 3.78 um row and 0.48 um site). The rest of the plan stands as open rows in signoff/pending.

| Cell | Function | Width (sites) |
|---|---|---|
| muthra_maj3_1 | X = maj(A, B, C) | 8 |

## 2. Building and testing

Two commands set up and run everything on a fresh machine, from the checkout's root:

    make library     # Python environment, every cell's GDS, the LEF and the extracted netlists
    make check       # pytest, then signoff run signoff/muthra.toml, then the open rows

`.ci/run` installs what is missing and runs both. The kit is read from `$PDK_ROOT/ihp-sg13g2`. Other targets are `make rules` (rebuilds the rule table and row template from the kit), `make cells`, `make lef`, `make extract` and `make test`.

## 3. Tools

The project needs the sign-off command `signoff`, with KLayout, Magic, Netgen and ngspice, and the kit ihp-sg13g2 under `$PDK_ROOT`. `signoff run signoff/muthra.toml` judges the library. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed items, every one of which is listed with its reason in signoff/pending.

## 4. Layout

| Path | Content |
|---|---|
| rules/ | rule table generated from the kit's DRC deck, and the measured row template |
| muthra/ | drawing primitives, LEF writer, GDS merge, sizing check, ngspice runner |
| benches/review/ | benches of the design review cases |
| cells/CELL/ | layout.py, CELL.cdl, CELL.v and sizing.json of each cell |
| lef/ | committed LEF, equal to the one built |
| signoff/ | sign-off configuration, locked limits and the open rows |
| doc/ | design review record and the library rules added to the plan |
| tests/ | pytest tests, with project-written cases in tests/cases/ |
