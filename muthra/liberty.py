# ------------------------------------------------------------------------------
# muthra/liberty.py   Liberty files from the characteriser's runs
# ------------------------------------------------------------------------------

import argparse
import json
import re
import sys
from pathlib import Path

from muthra import char, logic

ROOT = Path(__file__).resolve().parent.parent
LEF_DIR = ROOT / "build" / "lef"
OUT = ROOT / "build" / "lib"

MAX_TRANSITION = 2.5074
MAX_CAPACITANCE = 0.3
MIN_CAPACITANCE = 0.001

HEADER = """\
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : {max_capacitance};
  default_max_fanout : 8;
  default_max_transition : {max_transition};
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : {temp};
  nom_voltage : {vdd};
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions ({name}) {{
    process : 1;
    temperature : {temp};
    voltage : {vdd};
  }}
  default_operating_conditions : {name};
  lu_table_template ({delay}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
  power_lut_template ({power}) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
"""


class LibertyError(RuntimeError):
    pass


def number(value):
    return f"{value:.6g}"


def template(kind):
    """Name of the delay or power template: delay_7x5 for 7 slews and 5 loads."""
    return f"{kind}_{len(char.SLEWS)}x{len(char.LOADS)}"


def numbers(values):
    return ", ".join(number(value) for value in values)


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

def load_run(folder, corner, cell_name):
    path = Path(folder) / corner / f"{cell_name}.json"
    if not path.is_file():
        raise LibertyError(f"no characterisation of {cell_name} at {corner}: {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: {error}") from None
    if data.get("cell") != cell_name or data.get("corner") != corner:
        raise LibertyError(f"{path} holds {data.get('cell')} at {data.get('corner')}")
    if data.get("slews_ns") != list(char.SLEWS) or data.get("loads_pf") != list(char.LOADS):
        raise LibertyError(f"{path}: grid differs from the characteriser's")
    return data


def area(cell_name, lef_dir=LEF_DIR):
    path = Path(lef_dir) / f"{cell_name}.lef"
    if not path.is_file():
        raise LibertyError(f"no LEF for {cell_name}: {path}")
    sizes = re.findall(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.MULTILINE)
    if len(sizes) != 1:
        raise LibertyError(f"{path}: expected one SIZE line, found {len(sizes)}")
    width, height = (float(value) for value in sizes[0])
    return round(width * height, 4)


def table(records, output, way, figure):
    """Values of one grid run (rows: input slew, columns: load)."""
    expected = {f"{i},{j}" for i in range(len(char.SLEWS)) for j in range(len(char.LOADS))}
    extra = sorted(set(records) - expected)
    if extra:
        raise LibertyError(f"grid point {extra[0]} lies outside the {len(char.SLEWS)} x {len(char.LOADS)} table")
    missing = sorted(expected - set(records))
    if missing:
        raise LibertyError(f"grid point {missing[0]} was not run")
    rows = []
    for i in range(len(char.SLEWS)):
        row = []
        for j in range(len(char.LOADS)):
            try:
                value = records[f"{i},{j}"]["outputs"][output][way][figure]
            except KeyError:
                raise LibertyError(f"grid point {i},{j}: no {output} {way} {figure}") from None
            if not isinstance(value, (int, float)):
                raise LibertyError(f"grid point {i},{j}: {output} {way} {figure} is {value!r}")
            row.append(value)
        rows.append(row)
    return rows


def mean(values):
    values = list(values)
    if not values:
        raise LibertyError("mean of nothing")
    return sum(values) / len(values)


def capacitances(cell_, data, pin):
    """Rise and fall input capacitance (pF) of every run of pin, charge over swing."""
    found = {"rise": [], "fall": []}
    for name, records in data["grids"].items():
        if name.split()[0] != pin:
            continue
        for record in records.values():
            found["rise"].append(record["charge"]["rise"] / data["vdd"])
            found["fall"].append(-record["charge"]["fall"] / data["vdd"])
    for way, values in found.items():
        if not values:
            raise LibertyError(f"{cell_.name}: no run of pin {pin}")
        if min(values) <= 0:
            raise LibertyError(f"{cell_.name}: pin {pin} {way} charge is not positive")
    return found


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def values_block(indent, rows):
    lines = [f'{indent}values ( \\']
    for index, row in enumerate(rows):
        tail = ", \\" if index < len(rows) - 1 else " \\"
        lines.append(f'{indent}  "{numbers(row)}"{tail}')
    lines.append(f"{indent});")
    return lines


def lut(indent, kind, name, rows):
    return [f"{indent}{kind} ({name}) {{",
            f'{indent}  index_1 ("{numbers(char.SLEWS)}");',
            f'{indent}  index_2 ("{numbers(char.LOADS)}");',
            *values_block(indent + "  ", rows),
            f"{indent}}}"]


def side_state(text):
    return {item.split("=")[0]: int(item.split("=")[1]) for item in text.split()}


def sdf_condition(states):
    """Verilog condition of a set of side states, as the specify blocks and SDF spell it."""
    terms = [" && ".join(pin if value else f"!{pin}" for pin, value in state.items()) for state in states]
    return terms[0] if len(terms) == 1 else " || ".join(f"({term})" for term in terms)


def arc_classes(cell_, data, output):
    """Timing groups of one output: side states that share both their rise and their fall group.

    Each class is written as one combinational timing group, so that its
    ``when``, its sdf_cond and the Verilog path condition agree, and its
    tables hold the greatest figure over its own states at every grid point.
    """
    found = []
    for pin in cell_.inputs:
        others = [name for name in cell_.inputs if name != pin]
        entries = [entry for entry in data["tables"] if entry["output"] == output and entry["pin"] == pin]
        for sense in (1, -1):
            groups = {way: [entry for entry in entries if entry["sense"] == sense and entry["edge"] == way]
                      for way in ("rise", "fall")}
            members = {way: [set(entry["members"]) for entry in groups[way]] for way in groups}
            states = sorted(set().union(*members["rise"], *members["fall"]),
                            key=lambda key: [side_state(key)[name] for name in others])
            classes = {}
            for state in states:
                place = []
                for way in ("rise", "fall"):
                    holding = [index for index, group in enumerate(members[way]) if state in group]
                    if len(holding) != 1:
                        raise LibertyError(f"{cell_.name}: {pin} to {output} in {state} lies in "
                                           f"{len(holding)} {way} groups")
                    place.append(holding[0])
                classes.setdefault(tuple(place), []).append(state)
            for keys in classes.values():
                found.append({"pin": pin, "sense": sense, "states": keys,
                              "tables": {way: {figure: slowest(cell_, data, pin, output, way, keys, figure)
                                               for figure in ("delay", "slew")}
                                         for way in ("rise", "fall")}})
    return found


def timing_groups(cell_, data, output):
    lines = []
    for item in arc_classes(cell_, data, output):
        states = [side_state(key) for key in item["states"]]
        sense = "positive_unate" if item["sense"] > 0 else "negative_unate"
        lines += ["      timing () {",
                  f'        related_pin : "{item["pin"]}";',
                  f"        timing_sense : {sense};",
                  "        timing_type : combinational;",
                  f'        when : "{logic.when(states)}";',
                  f'        sdf_cond : "{sdf_condition(states)}";']
        for way in ("rise", "fall"):
            lines += [*lut("        ", f"cell_{way}", template("delay"), item["tables"][way]["delay"]),
                      *lut("        ", f"{way}_transition", template("delay"), item["tables"][way]["slew"])]
        lines.append("      }")
    return lines


def slowest(cell_, data, pin, output, way, states, figure):
    """Greatest figure over the side states at every grid point."""
    tables = []
    for state in states:
        records = data["grids"].get(f"{pin} {state}")
        if records is None:
            raise LibertyError(f"{cell_.name}: no grid run of {pin} {state}")
        tables.append(table(records, output, way, figure))
    return [[max(grid[i][j] for grid in tables) for j in range(len(char.LOADS))]
            for i in range(len(char.SLEWS))]


def power_groups(cell_, data, output):
    """One internal_power group per side state of each pin, and the mean under no when."""
    lines = []
    for pin in cell_.inputs:
        states = {}
        for entry in data["tables"]:
            if entry["output"] != output or entry["pin"] != pin:
                continue
            for member in entry["members"]:
                records = data["grids"].get(f"{pin} {member}")
                if records is None:
                    raise LibertyError(f"{cell_.name}: no grid run of {pin} {member}")
                states.setdefault(member, {})[entry["edge"]] = table(records, output, entry["edge"], "energy")
        if not states:
            continue
        for member, energies in states.items():
            if set(energies) != {"rise", "fall"}:
                raise LibertyError(f"{cell_.name}: {pin} to {output} in {member} has energy for one edge only")
        order = sorted(states, key=lambda member: [side_state(member)[name] for name in cell_.inputs if name != pin])
        for member in order + [None]:
            lines += ["      internal_power () {", f'        related_pin : "{pin}";']
            if member is not None:
                lines.append(f'        when : "{logic.term(side_state(member))}";')
            for way in ("rise", "fall"):
                tables = [states[member][way]] if member is not None else [states[key][way] for key in order]
                rows = [[mean(grid[i][j] for grid in tables) for j in range(len(char.LOADS))]
                        for i in range(len(char.SLEWS))]
                lines += lut("        ", f"{way}_power", template("power"), rows)
            lines.append("      }")
    return lines


def cell_group(cell_, data, lef_dir=LEF_DIR):
    leakage = data["leakage_w"]
    expected = [logic.key(state) for state in logic.states(cell_.inputs)]
    if sorted(leakage) != sorted(expected):
        raise LibertyError(f"{cell_.name}: leakage states differ from the cell's inputs")
    lines = [f"  cell ({cell_.name}) {{",
             f"    area : {number(area(cell_.name, lef_dir))};",
             f'    cell_footprint : "{cell_.footprint}";']
    if cell_.dont_use:
        lines.append("    dont_use : true;")
    powers = [leakage[key] * 1e12 for key in expected]
    lines.append(f"    cell_leakage_power : {number(mean(powers))};")
    for state, power in zip(logic.states(cell_.inputs), powers):
        lines += ["    leakage_power () {",
                  f"      value : {number(power)};",
                  f'      when : "{logic.term(state)}";',
                  "    }"]
    for output in cell_.outputs:
        lines += [f"    pin ({output}) {{",
                  '      direction : "output";',
                  f'      function : "{cell_.functions[output]}";',
                  f"      min_capacitance : {number(MIN_CAPACITANCE)};",
                  f"      max_capacitance : {number(MAX_CAPACITANCE)};",
                  *timing_groups(cell_, data, output),
                  *power_groups(cell_, data, output),
                  "    }"]
    for pin in cell_.inputs:
        found = capacitances(cell_, data, pin)
        rise, fall = mean(found["rise"]), mean(found["fall"])
        lines += [f"    pin ({pin}) {{",
                  '      direction : "input";',
                  f"      max_transition : {number(MAX_TRANSITION)};",
                  f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};",
                  f"      rise_capacitance_range ({number(min(found['rise']))}, {number(max(found['rise']))});",
                  f"      fall_capacitance : {number(fall)};",
                  f"      fall_capacitance_range ({number(min(found['fall']))}, {number(max(found['fall']))});",
                  "    }"]
    lines.append("  }")
    return lines


def library(corner, cells_, folder=char.OUT, lef_dir=LEF_DIR):
    name = f"muthra_{corner.name}"
    lines = ["/* muthra add-on cells for IHP SG13G2, generated by muthra/liberty.py",
             "   from the runs of muthra/char.py on the extracted netlists (make char) */",
             "",
             f"library ({name}) {{",
             '  comment : "muthra, characterised with ngspice on signoff extract netlists";',
             HEADER.format(name=name, temp=number(corner.temp), vdd=number(corner.vdd),
                           slews=numbers(char.SLEWS), loads=numbers(char.LOADS),
                           delay=template("delay"), power=template("power"),
                           max_transition=number(MAX_TRANSITION),
                           max_capacitance=number(MAX_CAPACITANCE)).rstrip("\n")]
    for cell_ in cells_:
        data = load_run(folder, corner.name, cell_.name)
        lines += cell_group(cell_, data, lef_dir)
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write Liberty from the characteriser's runs")
    parser.add_argument("--char", default=str(char.OUT))
    parser.add_argument("--out-dir", default=str(OUT))
    parser.add_argument("--corners", nargs="*", default=list(char.TIMED))
    args = parser.parse_args(argv)
    try:
        known = char.corners()
        cells_ = [char.cell(name) for name in char.library_cells()]
        out = Path(args.out_dir)
        out.mkdir(parents=True, exist_ok=True)
        for name in args.corners:
            if name not in known:
                raise LibertyError(f"unknown corner {name}")
            path = out / f"muthra_{name}.lib"
            path.write_text(library(known[name], cells_, Path(args.char)))
            print(f"wrote {path}")
    except (LibertyError, char.CharError, logic.LogicError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
