# ------------------------------------------------------------------------------
# rules/extract_rules.py   rule table from the kit's DRC deck
# ------------------------------------------------------------------------------

import argparse
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from muthra.rules import KIT, TABLE, RuleError, kit_root, update  # noqa: E402

DECK = Path("libs.tech/klayout/tech/drc/rule_decks")
VALUES = "sg13g2_tech_default.json"

# ------------------------------------------------------------------------------
# Deck text patterns
# ------------------------------------------------------------------------------

NAME = r"([A-Za-z][A-Za-z0-9]*\.[A-Za-z0-9_.]*[A-Za-z0-9])"
OUTPUT = [
    re.compile(r"""\.output\(\s*['"]""" + NAME + r"""['"]"""),
    re.compile(r"""^\s*['"]""" + NAME + r"""['"],\s*$""", re.M),
]
HEADER = [
    re.compile(r"#\s*Rule\s+" + NAME + r"\s*:"),
    re.compile(r"^\s*#\s*" + NAME + r"\s*:", re.M),
    re.compile(r"Executing rules?\s+" + NAME),
    re.compile(r"Executing rules\s+\S+\s+and\s+" + NAME),
]
CALL = re.compile(r"\.output\(|^\s*output_\w+\(", re.M)
TIE = re.compile(r"(\w+)\s*=\s*drc_rules\['(\w+)'\]")
INCLUDE = re.compile(r"^#\s*%include\s+(\S+)", re.M)
READ = re.compile(r"drc_rules\['(\w+)'\]")
MESSAGE = re.compile(
    r"""\.output\(\s*(["'])""" + NAME + r"""\1\s*,\s*(["'])((?:(?!\3)[^\\]|\\.)*)\3""")
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(?![=~>])(.*)$", re.M)
MEASURE = r"\b(width|space|notch|enclosure|extension|overlap|length|distance)\b"

AREA = r"(?:µm²|μm²|um²|µm2|μm2|um2|µm\^2|um\^2)"
LENGTH = r"(?:µm|μm|um)(?![²2^\w])"


class ExtractError(Exception):
    pass


def normal(name):
    return name.replace(".", "_")


# ------------------------------------------------------------------------------
# Deck reading
# ------------------------------------------------------------------------------

def read_values(deck):
    path = deck / VALUES
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise ExtractError(f"rule values file {path} is missing") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ExtractError(f"rule values file {path} is not valid JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise ExtractError(f"rule values file {path} has no 'drc_rules' table")
    if not data["drc_rules"]:
        raise ExtractError(f"rule values file {path} has an empty 'drc_rules' table")
    return data["drc_rules"]


def check_includes(folder):
    mains = sorted(folder.glob("*.drc"))
    if not mains:
        raise ExtractError(f"no main DRC deck in {folder}")
    count = 0
    for main in mains:
        for match in INCLUDE.finditer(main.read_text(encoding="utf-8")):
            count += 1
            if not (folder / match.group(1)).is_file():
                raise ExtractError(f"deck file {match.group(1)} included by {main.name} is missing")
    if not count:
        raise ExtractError(f"main DRC deck in {folder} includes no rule deck files")


def read_deck(deck):
    files = {}
    for path in sorted(deck.rglob("*.drc")):
        files[path.relative_to(deck).as_posix()] = path.read_text(encoding="utf-8")
    if not files:
        raise ExtractError(f"no .drc files under {deck}")
    return files


def assignments(text):
    found = {}
    for match in ASSIGNMENT.finditer(text):
        found.setdefault(match.group(1), match.group(2))
    return found


class Deck:
    def __init__(self, files):
        self.files = files
        self.outputs = defaultdict(set)
        self.headers = defaultdict(list)
        self.ties = defaultdict(list)
        self.reads = defaultdict(set)
        for rel, text in files.items():
            for pattern in OUTPUT:
                for match in pattern.finditer(text):
                    self.outputs[match.group(1)].add(rel)
            for pattern in HEADER:
                for match in pattern.finditer(text):
                    self.headers[rel].append((match.start(), match.group(1)))
            self.headers[rel].sort()
            for match in TIE.finditer(text):
                self.ties[match.group(2)].append((rel, match.group(1), match.start()))
            for match in READ.finditer(text):
                self.reads[match.group(1)].add(rel)
        self.assignments = {rel: assignments(text) for rel, text in files.items()}
        self.messages = defaultdict(list)
        for rel, text in files.items():
            for match in MESSAGE.finditer(text):
                begin = text.rfind(".output(", 0, match.start() - 1)
                begin = text.find("\n", begin) + 1 if begin >= 0 else 0
                self.messages[match.group(2)].append((rel, match.group(4), text[begin:match.start()]))
        self.names = defaultdict(set)
        for name, rels in self.outputs.items():
            self.names[name] |= rels
        for rel, headers in self.headers.items():
            for _, name in headers:
                self.names[name].add(rel)

    def spellings(self, key):
        exact = sorted(name for name in self.names if normal(name) == key)
        if exact:
            return exact
        return sorted(name for name in self.names if normal(name).lower() == key.lower())

    def header_before(self, rel, position):
        found = None
        for start, name in self.headers[rel]:
            if start > position:
                break
            found = name
        return found

    def owners(self, ties):
        # Setup lines often sit above the rule's header comment, so a parameter is
        # credited to the rule of the next check call and of every message that prints it.
        names = set()
        for rel, variable, position in ties:
            text = self.files[rel]
            call = CALL.search(text, position)
            places = [call.start()] if call else []
            for match in re.finditer(r"#\{[^}]*\b" + re.escape(variable) + r"\b[^}]*\}", text):
                places.append(match.start())
            for place in places:
                owner = self.header_before(rel, place)
                if owner is None:
                    return set()
                names.add(owner)
        return names

    def block(self, rel, position):
        text = self.files[rel]
        starts = [start for start, _ in self.headers[rel]]
        begin = max([start for start in starts if start <= position], default=0)
        end = min([start for start in starts if start > position], default=len(text))
        begin = text.rfind("\n", 0, begin) + 1
        return text[begin:end]


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

def unit_after(text):
    if re.match(r"\s*" + AREA, text):
        return "um2"
    if re.match(r"\s*" + LENGTH, text):
        return "um"
    if re.match(r"\s*%", text):
        return ""
    return None


def unit_before(text):
    tail = text[-80:]
    if "[%]" in tail or "%" in tail:
        return ""
    if re.search(r"\(" + AREA + r"\)", tail):
        return "um2"
    if re.search(r"\b(ratio|number)\b", tail, re.I):
        return ""
    return None


def number_forms(value):
    forms = {repr(value), str(value)}
    if isinstance(value, float):
        forms |= {f"{value:.2f}", f"{value:.1f}", f"{value:g}"}
        if value == int(value):
            forms.add(str(int(value)))
    return sorted(forms, key=len, reverse=True)


def unit_of_variable(text, variable):
    found = set()
    for match in re.finditer(r"#\{([^}]*)\}", text):
        if not re.search(r"\b" + re.escape(variable) + r"\b", match.group(1)):
            continue
        line_start = text.rfind("\n", 0, match.start()) + 1
        line_end = text.find("\n", match.end())
        before = text[line_start:match.start()]
        after = text[match.end():line_end if line_end >= 0 else len(text)]
        if "percent" in match.group(1):
            found.add("")
            continue
        # "#{side} x #{side} µm2" states a square window, so each side is a length
        if re.match(r"\s*x\s*#\{[^}]*\}\s*" + AREA, after) or \
                (re.search(r"#\{[^}]*\}\s*x\s*$", before) and re.match(r"\s*" + AREA, after)):
            found.add("um")
            continue
        unit = unit_after(after)
        if unit is None:
            unit = unit_before(before)
        if unit is not None:
            found.add(unit)
    if not found:
        if re.search(r"\b" + re.escape(variable) + r"\.um2\b", text):
            found.add("um2")
        elif re.search(r"\b" + re.escape(variable) + r"\.um\b", text):
            found.add("um")
    return found


def unit_of_number(text, value):
    found = set()
    for form in number_forms(value):
        pattern = r"(?<![\w.])" + re.escape(form) + r"(?![\w.]*\d)"
        for match in re.finditer(pattern, text):
            after = text[match.end():match.end() + 12]
            code = re.match(r"\.(um2|um)\b", after)
            unit = code.group(1) if code else unit_after(after)
            if unit is not None:
                found.add(unit)
    return found


def single(found, subject):
    if len(found) == 1:
        return found.pop()
    if not found:
        raise ExtractError(f"unit of {subject} cannot be read from the deck")
    raise ExtractError(f"unit of {subject} is ambiguous in the deck: {sorted(found)}")


# ------------------------------------------------------------------------------
# Entries
# ------------------------------------------------------------------------------

def numeric(key, value, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ExtractError(f"value of {key} in {path} is not a number: {value!r}")
    return value


def tied_entry(deck, key, value):
    ties = deck.ties[key]
    rels = sorted({rel for rel, _, _ in ties})
    spellings = deck.spellings(key)
    if len(spellings) > 1:
        raise ExtractError(f"key {key} matches several deck rule names: {spellings}")

    if spellings:
        name = spellings[0]
        home = [rel for rel in rels if rel in deck.names[name]]
        if not home:
            raise ExtractError(
                f"key {key} is read in {rels} but rule {name} is named only in "
                f"{sorted(deck.names[name])}")
        entry = {"key": key, "value": value, "deck": home[0]}
    else:
        owners = sorted(deck.owners(ties))
        if not owners:
            raise ExtractError(f"key {key} is read by the deck but no rule name for it is found")
        name = key
        entry = {"key": key, "value": value, "deck": rels[0],
                 "parameter": True, "of": owners}

    found = set()
    for rel, variable, _ in ties:
        found |= unit_of_variable(deck.files[rel], variable)
    if not found:
        for rel, _, position in ties:
            found |= unit_of_number(deck.block(rel, position), value)
    entry["unit"] = single(found, f"rule {name} (key {key})")
    return name, entry


def definitions(known, code, depth=3):
    seen = set()
    for _ in range(depth):
        added = ""
        for identifier in set(re.findall(r"\b[A-Za-z_]\w*\b", code)) - seen:
            seen.add(identifier)
            if identifier in known:
                added += "\n" + known[identifier]
        if not added:
            break
        code += added
    return code


def named_entry(deck, key, value, values_path):
    spellings = deck.spellings(key)
    if len(spellings) > 1:
        raise ExtractError(f"key {key} matches several deck rule names: {spellings}")
    name = spellings[0]
    rels = sorted(deck.outputs.get(name, ()))
    if len(rels) != 1:
        raise ExtractError(f"rule {name} (key {key}) is checked in {rels or 'no file'}, "
                           f"expected exactly one")
    rel = rels[0]

    checks = []
    for source, message, code in deck.messages[name]:
        if source != rel:
            continue
        stated = re.search(r"=\s*(-?[0-9.]+)\s*$", message)
        checks.append((message, float(stated.group(1)) if stated else None, code))
    if not checks:
        raise ExtractError(f"rule {name} (key {key}) has no readable message in {rel}")
    if all(number is None for _, number, _ in checks):
        return name, None

    numeric(key, value, values_path)
    found = set()
    for message, number, code in checks:
        statement = message.rsplit("=", 1)[0]
        if re.search(r"\(" + AREA + r"\)", statement):
            found.add("um2")
        elif re.search(r"\[%\]|%|\b(ratio|number)\b", statement, re.I):
            found.add("")
        else:
            unit = unit_of_number(definitions(deck.assignments[rel], code), number)
            if not unit and re.search(MEASURE, statement, re.I):
                unit = {"um"}
            found |= unit
    entry = {"key": key, "value": value, "deck": rel}
    entry["unit"] = single(found, f"rule {name} (key {key})")

    stated = sorted({number for _, number, _ in checks if number is not None})
    if stated != [float(value)]:
        entry["deck_value"] = stated[0] if len(stated) == 1 else stated
    return name, entry


def extract(kit_path):
    deck_path = kit_path / DECK
    if not deck_path.is_dir():
        raise ExtractError(f"DRC rule deck folder {deck_path} is missing")
    check_includes(deck_path.parent)
    values = read_values(deck_path)
    deck = Deck(read_deck(deck_path))
    values_path = deck_path / VALUES

    rules = {}
    unused = {}
    errors = []
    for key in sorted(values):
        value = values[key]
        try:
            if deck.reads.get(key):
                if key not in deck.ties:
                    raise ExtractError(f"key {key} is read by the deck in a form that cannot be parsed")
                name, entry = tied_entry(deck, key, numeric(key, value, values_path))
            elif deck.spellings(key):
                name, entry = named_entry(deck, key, value, values_path)
                if entry is None:
                    unused[key] = f"checked by {name} without a value"
                    continue
            else:
                unused[key] = "not read or named by the deck"
                continue
            if name in rules:
                raise ExtractError(f"rule {name} is given by both {rules[name]['key']} and {key}")
            rules[name] = entry
        except ExtractError as error:
            errors.append(str(error))
    if errors:
        raise ExtractError("\n".join(errors))
    return rules, unused


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy the kit's DRC rule values into the rule table.")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--out", type=Path, default=TABLE)
    args = parser.parse_args(argv)
    try:
        rules, unused = extract(kit_root(args.kit))
        update({"kit": args.kit, "rules": rules, "unused": unused}, args.out)
    except (ExtractError, RuleError) as error:
        print(f"extract_rules: {error.args[0]}", file=sys.stderr)
        return 1
    print(f"extract_rules: {len(rules)} rules, {len(unused)} unused keys, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
