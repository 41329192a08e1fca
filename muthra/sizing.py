# ------------------------------------------------------------------------------
# muthra/sizing.py   device widths: sizing.json against CDL and layout
# ------------------------------------------------------------------------------

import json
import re
import sys
from collections import Counter
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


class SizingError(ValueError):
    pass


def _length(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e-?[0-9]+)?)([unm]?)", text.lower())
    if not match:
        raise SizingError(f"{where}: cannot read length {text!r}")
    value = float(match.group(1)) * SCALE[match.group(2)]
    if not match.group(2):
        value *= 1e6
    return round(value, 4)


def read_sizing(path):
    path = Path(path)
    try:
        sizing = json.loads(path.read_text())
        devices = sizing["devices"]
        return {name: (device["model"], round(float(device["w"]), 4)) for name, device in devices.items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SizingError(f"{path}: cannot read sizing ({error})") from None


def _mos_lines(path, prefix):
    """(where, name, model, params) of every MOS device line of a netlist."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SizingError(f"{path}: {error}") from None
    found, names = [], set()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0].upper().startswith(prefix):
            continue
        where = f"{path}:{number}"
        models = [word for word in words if word in MODELS]
        if len(models) != 1:
            raise SizingError(f"{where}: device without a known model")
        if words[0] in names:
            raise SizingError(f"{where}: device {words[0]} given twice")
        names.add(words[0])
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        found.append((where, words[0], models[0], params))
    if not found:
        raise SizingError(f"{path}: no MOS device found")
    return found


def read_devices(path, prefix):
    """MOS devices of a netlist: name -> (model, w in um)."""
    devices = {}
    for where, name, model, params in _mos_lines(path, prefix):
        if "w" not in params:
            raise SizingError(f"{where}: device without w=")
        devices[name] = (model, _length(params["w"], where))
    return devices


def read_geometry(path, prefix):
    """MOS devices of a netlist: name -> (model, w, l in um).

    Extraction writes each finger as a device of its own, so a multiplier or
    finger count other than 1 is refused rather than counted.
    """
    devices = {}
    for where, name, model, params in _mos_lines(path, prefix):
        if "w" not in params or "l" not in params:
            raise SizingError(f"{where}: device without w= and l=")
        for key in ("m", "nf", "ng"):
            try:
                count = float(params.get(key, "1"))
            except ValueError:
                raise SizingError(f"{where}: cannot read {key}={params[key]}") from None
            if count != 1:
                raise SizingError(f"{where}: {key}={params[key]}, a multiplier or fingers "
                                  f"other than 1")
        devices[name] = (model, _length(params["w"], where), _length(params["l"], where))
    return devices


def compare_schematic(sizing_path, cdl_path):
    sizing = read_sizing(sizing_path)
    schematic = read_devices(cdl_path, "M")
    faults = []
    for name in sorted(set(sizing) | set(schematic)):
        if name not in schematic:
            faults.append(f"{name} is in sizing.json but not in the CDL")
        elif name not in sizing:
            faults.append(f"{name} is in the CDL but not in sizing.json")
        elif sizing[name] != schematic[name]:
            faults.append(f"{name}: sizing.json {sizing[name]} against CDL {schematic[name]}")
    return faults


def compare_layout(sizing_path, extracted_path):
    sizing = Counter(read_sizing(sizing_path).values())
    layout = Counter(read_devices(extracted_path, "X").values())
    faults = []
    for key in sorted(set(sizing) | set(layout)):
        if sizing[key] != layout[key]:
            faults.append(f"{key[0]} w={key[1]}: {sizing[key]} in sizing.json, {layout[key]} in the layout")
    return faults


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    faults = []
    for cell_dir in map(Path, argv):
        cell = cell_dir.name
        faults += compare_schematic(cell_dir / "sizing.json", cell_dir / f"{cell}.cdl")
    for fault in faults:
        print(fault)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
