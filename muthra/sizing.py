# ------------------------------------------------------------------------------
# muthra/sizing.py   device widths: sizing.json against CDL and layout
# ------------------------------------------------------------------------------

import json
import math
import re
import sys
from collections import Counter
from pathlib import Path

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}

# widest finger, as in sg13g2_inv_1; a wider device is drawn as equal fingers
FINGER = {"sg13_lv_nmos": 0.74, "sg13_lv_pmos": 1.12}
FINGER_NAME = re.compile(r"(.+)_([1-9][0-9]*)")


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
    """sizing.json devices: name -> (model, w, l in um)."""
    path = Path(path)
    try:
        sizing = json.loads(path.read_text())
        devices = sizing["devices"]
        length = sizing.get("l", 0.13)
        return {name: (device["model"], round(float(device["w"]), 4), round(float(device.get("l", length)), 4))
                for name, device in devices.items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SizingError(f"{path}: cannot read sizing ({error})") from None


def fingers(model, width):
    """Equal fingers that a device of this width is drawn as."""
    if model not in FINGER:
        raise SizingError(f"no finger width for model {model}")
    count = max(1, math.ceil(width / FINGER[model] - 1e-6))
    part = round(width / count, 4)
    if abs(part * 1000 - round(part * 100) * 10) > 1e-6:
        raise SizingError(f"{model} w={width} does not split into {count} fingers on the 10 nm grid")
    return count, part


def drawn(sizing):
    """(model, w, l) of every finger that the layout must hold."""
    found = Counter()
    for model, width, length in sizing.values():
        count, part = fingers(model, width)
        found[(model, part, length)] += count
    return found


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
    """MOS devices of a netlist: name -> (model, w, l in um)."""
    devices = {}
    for where, name, model, params in _mos_lines(path, prefix):
        if "w" not in params or "l" not in params:
            raise SizingError(f"{where}: device without w= and l=")
        devices[name] = (model, _length(params["w"], where), _length(params["l"], where))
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


def _key(device):
    model, width, length = device
    return f"{model} w={width:g} l={length:g}"


def compare_schematic(sizing_path, cdl_path):
    """Each sizing.json device is in the CDL under its name, or as NAME_1 .. NAME_n
    fingers of equal width where it is wider than one finger."""
    sizing = read_sizing(sizing_path)
    schematic = read_devices(cdl_path, "M")
    faults = []
    claimed = set()
    for name, (model, width, length) in sorted(sizing.items()):
        count, part = fingers(model, width)
        names = [name] if count == 1 else [f"{name}_{index}" for index in range(1, count + 1)]
        for finger in names:
            if finger not in schematic:
                faults.append(f"{finger} is in sizing.json but not in the CDL"
                              + ("" if count == 1 else f" ({name} is {count} fingers)"))
                continue
            claimed.add(finger)
            if schematic[finger] != (model, part, length):
                faults.append(f"{finger}: sizing.json {_key((model, part, length))} against CDL "
                              f"{_key(schematic[finger])}")
    for name in sorted(set(schematic) - claimed):
        match = FINGER_NAME.fullmatch(name)
        if name in sizing or (match and match.group(1) in sizing):
            faults.append(f"{name} is in the CDL but not among the fingers of sizing.json")
        else:
            faults.append(f"{name} is in the CDL but not in sizing.json")
    return faults


def compare_layout(sizing_path, extracted_path):
    sizing = drawn(read_sizing(sizing_path))
    layout = Counter(read_devices(extracted_path, "X").values())
    faults = []
    for key in sorted(set(sizing) | set(layout)):
        if sizing[key] != layout[key]:
            faults.append(f"{_key(key)}: {sizing[key]} in sizing.json, {layout[key]} in the layout")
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
