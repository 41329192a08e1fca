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
"""

TEMPLATES = {"delay": ("lu_table_template", "input_net_transition"),
             "power": ("power_lut_template", "input_transition_time")}


class LibertyError(RuntimeError):
    pass


def number(value):
    return f"{value:.6g}"


def template(kind, slews=char.SLEWS, loads=char.LOADS):
    """Name of the delay or power template: delay_7x5 for 7 slews and 5 loads."""
    return f"{kind}_{len(slews)}x{len(loads)}"


def numbers(values):
    return ", ".join(number(value) for value in values)


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

def load_run(folder, corner, cell_):
    cell_name = cell_.name
    path = Path(folder) / corner / f"{cell_name}.json"
    if not path.is_file():
        raise LibertyError(f"no characterisation of {cell_name} at {corner}: {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: {error}") from None
    if data.get("cell") != cell_name or data.get("corner") != corner:
        raise LibertyError(f"{path} holds {data.get('cell')} at {data.get('corner')}")
    slews, loads = char.axes(cell_)
    if data.get("slews_ns") != list(slews) or data.get("loads_pf") != list(loads):
        raise LibertyError(f"{path}: grid differs from the characteriser's")
    if not isinstance(data.get("runs"), dict):
        raise LibertyError(f"{path}: no index of the grid runs")
    return data


def run_index(data, pin, state, output):
    """Slew and load indices of one grid run."""
    found = data.get("runs", {}).get(f"{pin} {state} {output}")
    if (not isinstance(found, list) or len(found) != 2
            or not all(isinstance(part, list) and len(part) >= 2 for part in found)):
        raise LibertyError(f"{data.get('cell')}: no index of the run {pin} {state} {output}")
    for part, axis in zip(found, (data["slews_ns"], data["loads_pf"])):
        if part != sorted(set(part)) or part[0] < 0 or part[-1] >= len(axis):
            raise LibertyError(f"{data.get('cell')}: run {pin} {state} {output} has a garbled index {part}")
    return found


def area(cell_name, lef_dir=LEF_DIR):
    path = Path(lef_dir) / f"{cell_name}.lef"
    if not path.is_file():
        raise LibertyError(f"no LEF for {cell_name}: {path}")
    sizes = re.findall(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.MULTILINE)
    if len(sizes) != 1:
        raise LibertyError(f"{path}: expected one SIZE line, found {len(sizes)}")
    width, height = (float(value) for value in sizes[0])
    return round(width * height, 4)


def table(records, output, way, figure, index=None):
    """Values of one grid run (rows: input slew, columns: load).

    index: the run's slew and load indices, by default the grid's.
    """
    slews, loads = index or (list(range(len(char.SLEWS))), list(range(len(char.LOADS))))
    expected = {f"{i},{j}" for i in slews for j in loads}
    timed = {point for point, record in records.items() if output in record.get("outputs", {})}
    extra = sorted(timed - expected)
    if extra:
        raise LibertyError(f"grid point {extra[0]} lies outside the {len(slews)} x {len(loads)} table")
    missing = sorted(expected - timed)
    if missing:
        raise LibertyError(f"grid point {missing[0]} was not run")
    rows = []
    for i in slews:
        row = []
        for j in loads:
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
    """Rise and fall input capacitance (pF) of every run of pin, charge over swing.

    Only the grid's points count, so that runs with added points weigh no more than the others.
    """
    found = {"rise": [], "fall": []}
    grid = {f"{i},{j}" for i, slew in enumerate(data["slews_ns"]) if slew in char.SLEWS
            for j, load in enumerate(data["loads_pf"]) if load in char.LOADS}
    for name, records in data["grids"].items():
        if name.split()[0] != pin:
            continue
        for record in (record for point, record in records.items() if point in grid):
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


def lut(indent, kind, template_kind, rows, axes=(char.SLEWS, char.LOADS)):
    slews, loads = axes
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{kind}: values do not fit the {len(slews)} x {len(loads)} index")
    return [f"{indent}{kind} ({template(template_kind, slews, loads)}) {{",
            f'{indent}  index_1 ("{numbers(slews)}");',
            f'{indent}  index_2 ("{numbers(loads)}");',
            *values_block(indent + "  ", rows),
            f"{indent}}}"]


def values_of(data, index):
    """Slews and loads (ns, pF) of a run index."""
    return ([data["slews_ns"][i] for i in index[0]], [data["loads_pf"][j] for j in index[1]])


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
                indices = [run_index(data, pin, key, output) for key in keys]
                if any(index != indices[0] for index in indices):
                    raise LibertyError(f"{cell_.name}: {pin} to {output} shares one table between "
                                       f"{' and '.join(keys)}, whose runs hold different points")
                found.append({"pin": pin, "sense": sense, "states": keys,
                              "axes": values_of(data, indices[0]),
                              "tables": {way: {figure: slowest(cell_, data, pin, output, way, keys, figure,
                                                               indices[0])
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
            lines += [*lut("        ", f"cell_{way}", "delay", item["tables"][way]["delay"], item["axes"]),
                      *lut("        ", f"{way}_transition", "delay", item["tables"][way]["slew"], item["axes"])]
        lines.append("      }")
    return lines


def slowest(cell_, data, pin, output, way, states, figure, index=None):
    """Greatest figure over the side states at every point of their runs."""
    tables = []
    for state in states:
        records = data["grids"].get(f"{pin} {state}")
        if records is None:
            raise LibertyError(f"{cell_.name}: no grid run of {pin} {state}")
        tables.append(table(records, output, way, figure, index))
    return [[max(grid[i][j] for grid in tables) for j in range(len(tables[0][0]))]
            for i in range(len(tables[0]))]


def power_groups(cell_, data, output):
    """One internal_power group per side state of each pin, and the mean under no when."""
    lines = []
    for pin in cell_.inputs:
        states = {}
        indices = {}
        for entry in data["tables"]:
            if entry["output"] != output or entry["pin"] != pin:
                continue
            for member in entry["members"]:
                records = data["grids"].get(f"{pin} {member}")
                if records is None:
                    raise LibertyError(f"{cell_.name}: no grid run of {pin} {member}")
                indices[member] = run_index(data, pin, member, output)
                states.setdefault(member, {})[entry["edge"]] = table(records, output, entry["edge"], "energy",
                                                                     indices[member])
        if not states:
            continue
        for member, energies in states.items():
            if set(energies) != {"rise", "fall"}:
                raise LibertyError(f"{cell_.name}: {pin} to {output} in {member} has energy for one edge only")
        order = sorted(states, key=lambda member: [side_state(member)[name] for name in cell_.inputs if name != pin])
        # the mean over the states is taken on the points that all their runs hold
        common = [sorted(set.intersection(*(set(indices[key][axis]) for key in order))) for axis in (0, 1)]
        for member in order + [None]:
            lines += ["      internal_power () {", f'        related_pin : "{pin}";']
            if member is not None:
                lines.append(f'        when : "{logic.term(side_state(member))}";')
            index = indices[member] if member is not None else common
            for way in ("rise", "fall"):
                keys = [member] if member is not None else order
                tables = [{(i, j): states[key][way][row][column]
                           for row, i in enumerate(indices[key][0]) for column, j in enumerate(indices[key][1])}
                          for key in keys]
                rows = [[mean(grid[(i, j)] for grid in tables) for j in index[1]] for i in index[0]]
                lines += lut("        ", f"{way}_power", "power", rows, values_of(data, index))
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


def templates(groups):
    """A template for each kind and shape of table, with the index of the first table of that shape."""
    shapes = {}
    for line_number, line in enumerate(groups):
        match = re.match(r"\s*\w+ \(((delay|power)_\d+x\d+)\) \{$", line)
        if match and match.group(1) not in shapes:
            indices = [re.match(rf'\s*{key} \("(.*)"\);$', groups[line_number + offset])
                       for offset, key in ((1, "index_1"), (2, "index_2"))]
            if not all(indices):
                raise LibertyError(f"table {match.group(1)} has no index")
            shapes[match.group(1)] = (match.group(2), indices[0].group(1), indices[1].group(1))
    lines = []
    for name in sorted(shapes, key=lambda key: (key.split("_")[0], tuple(map(int, key.split("_")[1].split("x"))))):
        kind, slews, loads = shapes[name]
        group, variable = TEMPLATES[kind]
        lines += [f"  {group} ({name}) {{",
                  f"    variable_1 : {variable};",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{slews}");',
                  f'    index_2 ("{loads}");',
                  "  }"]
    return lines


def library(corner, cells_, folder=char.OUT, lef_dir=LEF_DIR):
    name = f"muthra_{corner.name}"
    groups = []
    for cell_ in cells_:
        data = load_run(folder, corner.name, cell_)
        groups += cell_group(cell_, data, lef_dir)
    lines = ["/* muthra add-on cells for IHP SG13G2, generated by muthra/liberty.py",
             "   from the runs of muthra/char.py on the extracted netlists (make char) */",
             "",
             f"library ({name}) {{",
             '  comment : "muthra, characterised with ngspice on signoff extract netlists";',
             HEADER.format(name=name, temp=number(corner.temp), vdd=number(corner.vdd),
                           max_transition=number(MAX_TRANSITION),
                           max_capacitance=number(MAX_CAPACITANCE)).rstrip("\n"),
             *templates(groups)]
    lines += groups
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
