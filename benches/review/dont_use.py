# ------------------------------------------------------------------------------
# benches/review/dont_use.py   does abc pick a threshold AO21 cell?
# ------------------------------------------------------------------------------

"""Synthesises a small carry chain twice against the kit's typical Liberty plus a
stand-in muthra_cla2t_1 (the kit's a21o_1 tables, renamed, at 6 sites), once
plain and once with dont_use, and counts the cells that abc chose."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SITE_AREA = 0.48 * 3.78

RTL = """
module carry8 (input [7:0] g, input [7:0] p, input c0, output [8:0] c);
  assign c[0] = c0;
  genvar i;
  for (i = 0; i < 8; i = i + 1) begin : chain
    assign c[i + 1] = g[i] | (p[i] & c[i]);
  end
endmodule
"""


def group(text, name):
    start = text.index(f"  cell ({name}) {{")
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index + 1]
    raise SystemExit(f"cell {name} is not closed in the kit Liberty")


def stand_in(kit_text, dont_use):
    cell = group(kit_text, "sg13g2_a21o_1")
    for old, new in (("A1", "P1"), ("A2", "G0"), ("B1", "G1")):
        cell = re.sub(rf"\b{old}\b", new, cell)
    cell = cell.replace("cell (sg13g2_a21o_1)", "cell (muthra_cla2t_1)")
    cell = re.sub(r'cell_footprint : "a21o";', 'cell_footprint : "cla2t";', cell)
    cell = re.sub(r"area : [0-9.]+;", f"area : {6 * SITE_AREA:.4f};", cell, count=1)
    if dont_use:
        cell = cell.replace("    area :", "    dont_use : true;\n    area :", 1)
    body = kit_text.rstrip()
    if not body.endswith("}"):
        raise SystemExit("kit Liberty does not end in a closing brace")
    return body[:-1] + cell + "\n}\n"


def count(work, liberty):
    (work / "carry8.v").write_text(RTL)
    script = (f"read_verilog carry8.v; synth -flatten -top carry8; "
              f"dfflibmap -liberty {liberty}; abc -liberty {liberty}; stat -liberty {liberty}")
    result = subprocess.run(["yosys", "-q", "-p", script + "; tee -o stat.txt stat"],
                            cwd=work, capture_output=True, text=True)
    if result.returncode:
        raise SystemExit(f"yosys failed:\n{result.stderr[-2000:]}")
    stat = (work / "stat.txt").read_text()
    cells = dict((name, int(number)) for number, name in re.findall(r"^\s+(\d+)\s+(\S+)\s*$", stat, re.M)
                 if name.startswith(("sg13g2_", "muthra_")))
    if not cells:
        raise SystemExit(f"no cell counts in yosys stat:\n{stat}")
    return cells


def main():
    kit_text = (Path(os.environ["PDK_ROOT"]) / KIT_LIB).read_text()
    for dont_use in (False, True):
        with tempfile.TemporaryDirectory() as folder:
            work = Path(folder)
            liberty = work / "with_stand_in.lib"
            liberty.write_text(stand_in(kit_text, dont_use))
            cells = count(work, liberty.name)
        label = "dont_use" if dont_use else "plain"
        print(f"{label:9s} muthra_cla2t_1 = {cells.get('muthra_cla2t_1', 0)}  "
              + "  ".join(f"{name} = {number}" for name, number in sorted(cells.items())))


if __name__ == "__main__":
    sys.exit(main())
