# ------------------------------------------------------------------------------
# muthra/liberty_tables.py   Liberty cells and tables through liberty-parser
# ------------------------------------------------------------------------------

import functools
import math
from pathlib import Path

import numpy
from liberty.parser import parse_liberty

from muthra import rules

KIT_LIB = Path("libs.ref") / "sg13g2_stdcell" / "lib"
KIT_LEF = Path("libs.ref") / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"

# datasheet reference load: fanout of four sg13g2_inv_1 at typ
REFERENCE_CELL = "sg13g2_inv_1"
REFERENCE_PIN = "A"
REFERENCE_CORNER = "typ_1p20V_25C"
FANOUT = 4


UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW", "capacitive_load_unit": "1,pf"}

# first and second variable of every table that is read
VARIABLES = {"cell_rise": ("input_net_transition", "total_output_net_capacitance"),
             "cell_fall": ("input_net_transition", "total_output_net_capacitance"),
             "rise_transition": ("input_net_transition", "total_output_net_capacitance"),
             "fall_transition": ("input_net_transition", "total_output_net_capacitance"),
             "rise_power": ("input_transition_time", "total_output_net_capacitance"),
             "fall_power": ("input_transition_time", "total_output_net_capacitance")}


class TableError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Files and groups
# ------------------------------------------------------------------------------

def read(path):
    """Top library group of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such Liberty file")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:  # the parser's errors have no common base class
        raise TableError(f"{path}: cannot read Liberty ({str(error).splitlines()[0]})") from None
    library.path = path
    _units(library)
    return library


def _units(library):
    """The figures are read in ns, pF and pW, the units of the kit and of the project."""
    found = {"time_unit": text(library.get("time_unit", "")),
             "leakage_power_unit": text(library.get("leakage_power_unit", "")),
             "capacitive_load_unit": ",".join(str(item).strip('"').lower()
                                              for item in library.get("capacitive_load_unit", []) or [])}
    for key, value in found.items():
        if value != UNITS[key]:
            raise TableError(f"{library.path}: {key} {value or 'missing'}, not {UNITS[key]}")


def kit_liberty(corner):
    return rules.kit_root() / KIT_LIB / f"sg13g2_stdcell_{corner}.lib"


def text(value):
    return str(value).strip('"')


def cell(library, name):
    found = [group for group in library.get_groups("cell") if text(group.args[0]) == name]
    if len(found) != 1:
        state = "no cell" if not found else f"{len(found)} cells"
        raise TableError(f"{library.path}: {state} {name} in the Liberty")
    return found[0]


def pin(cell_group, name, where):
    found = [group for group in cell_group.get_groups("pin") if text(group.args[0]) == name]
    if len(found) != 1:
        raise TableError(f"{where}: no single pin {name}")
    return found[0]


def number(group, key, where):
    if key not in group:
        raise TableError(f"{where}: no {key}")
    value = group[key]
    try:
        figure = float(value)
    except (TypeError, ValueError):
        raise TableError(f"{where}: {key} {value!r} is not a number") from None
    if not math.isfinite(figure):
        raise TableError(f"{where}: {key} {value!r} is not a number")
    return figure


# ------------------------------------------------------------------------------
# Lookup tables
# ------------------------------------------------------------------------------

class Table:
    def __init__(self, index_1, index_2, values, where):
        self.index_1 = index_1
        self.index_2 = index_2
        self.values = values
        self.where = where

    def at(self, first, second):
        """Bilinear interpolation inside the index range, as a timer does."""
        return _interpolate(self.index_1, self.index_2, self.values, first, second, self.where)


def _vector(group, key, where):
    try:
        array = group.get_array(key)
    except Exception:
        raise TableError(f"{where}: {key} cannot be read as numbers") from None
    array = numpy.asarray(array, dtype=float)
    if array.ndim == 2 and array.shape[0] == 1:
        array = array[0]
    if array.ndim != 1 or array.size < 2 or not numpy.all(numpy.isfinite(array)):
        raise TableError(f"{where}: {key} is not a row of numbers")
    if not numpy.all(numpy.diff(array) > 0):
        raise TableError(f"{where}: {key} does not rise")
    return array


def table(library, group, kind, where):
    """The single kind table (cell_rise, rise_power, ...) of a timing or power group."""
    found = group.get_groups(kind)
    if len(found) != 1:
        raise TableError(f"{where}: {len(found)} {kind} tables, not one")
    lut = found[0]
    where = f"{where} {kind}"
    templates = [item for item in library.get_groups("lu_table_template") + library.get_groups("power_lut_template")
                 if lut.args and text(item.args[0]) == text(lut.args[0])]
    if len(templates) != 1:
        raise TableError(f"{where}: no single template {text(lut.args[0]) if lut.args else ''}")
    variables = tuple(text(templates[0].get(key, "")) for key in ("variable_1", "variable_2"))
    if variables != VARIABLES[kind]:
        raise TableError(f"{where}: template variables {', '.join(variables)}, not {', '.join(VARIABLES[kind])}")
    indices = []
    for key in ("index_1", "index_2"):
        if key in lut:
            indices.append(_vector(lut, key, where))
        elif key in templates[0]:
            indices.append(_vector(templates[0], key, f"{where} template"))
        else:
            raise TableError(f"{where}: no {key}")
    if "values" not in lut:
        raise TableError(f"{where}: no values")
    try:
        values = numpy.asarray(lut.get_array("values"), dtype=float)
    except Exception:
        raise TableError(f"{where}: values cannot be read as numbers") from None
    shape = (indices[0].size, indices[1].size)
    if values.shape != shape or not numpy.all(numpy.isfinite(values)):
        raise TableError(f"{where}: values of shape {values.shape}, not {shape}")
    return Table(indices[0], indices[1], values, where)


def _bracket(index, value, where):
    if not index[0] <= value <= index[-1]:
        raise TableError(f"{where}: {value:g} outside the index {index[0]:g} to {index[-1]:g}")
    upper = int(numpy.searchsorted(index, value, side="left"))
    upper = min(max(upper, 1), index.size - 1)
    return upper - 1, upper


def _interpolate(index_1, index_2, values, first, second, where):
    i0, i1 = _bracket(index_1, first, where)
    j0, j1 = _bracket(index_2, second, where)
    u = (first - index_1[i0]) / (index_1[i1] - index_1[i0])
    v = (second - index_2[j0]) / (index_2[j1] - index_2[j0])
    return float((1 - u) * (1 - v) * values[i0, j0] + u * (1 - v) * values[i1, j0]
                 + (1 - u) * v * values[i0, j1] + u * v * values[i1, j1])


# ------------------------------------------------------------------------------
# Reference load
# ------------------------------------------------------------------------------

def input_capacitance(library, cell_name, pin_name):
    where = f"{library.path}: {cell_name} {pin_name}"
    return number(pin(cell(library, cell_name), pin_name, where), "capacitance", where)


@functools.cache
def _kit_reference():
    return FANOUT * input_capacitance(read(kit_liberty(REFERENCE_CORNER)), REFERENCE_CELL, REFERENCE_PIN)


def reference_load(library=None):
    """Four times the input capacitance of sg13g2_inv_1 in the kit's typ Liberty (pF)."""
    if library is None:
        return _kit_reference()
    return FANOUT * input_capacitance(library, REFERENCE_CELL, REFERENCE_PIN)
