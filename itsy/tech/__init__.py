import csv
import io
import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from itsy import ItsyError, read_text

KIT = "ihp-sg13g2"
RULES = Path(__file__).with_name("sg13g2_rules.csv")
COLUMNS = ["rule", "part", "value", "unit", "bound", "layers", "use"]
BOUNDS = {"min", "max", "multiple"}
UNITS = {"um", "um2"}


def check_kit(kit):
    if kit != KIT:
        raise ItsyError(f"unknown kit '{kit}': ITSY draws for {KIT} only")
    return kit


def kit_root(kit=KIT):
    check_kit(kit)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ItsyError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    path = Path(root, kit)
    if not path.is_dir():
        raise ItsyError(f"PDK_ROOT={root} has no {kit} folder")
    return path


def deck_folder(kit=KIT):
    return kit_root(kit) / "libs.tech/klayout/tech/drc"


@dataclass(frozen=True)
class Rule:
    rule: str
    part: str
    value: float
    unit: str
    bound: str
    layers: str
    use: str
    line: int

    @property
    def key(self):
        return self.rule + (f".{self.part}" if self.part else "")

    @property
    def deck_key(self):
        return self.key.replace(".", "_")


class Rules:
    """The rule table, in um; nm() gives integer nanometres for drawing."""

    def __init__(self, rows, path):
        self.path = Path(path)
        self.rows = {row.key: row for row in rows}

    def __getitem__(self, key):
        try:
            return self.rows[key].value
        except KeyError:
            raise ItsyError(f"{self.path}: no rule {key}") from None

    def nm(self, key):
        return round(self[key] * 1000)

    def __iter__(self):
        return iter(self.rows.values())

    def replaced(self, **values):
        """A copy with some values changed (keys with '_' for '.'), for tests and sizing."""
        rows = dict(self.rows)
        for name, value in values.items():
            key = next((key for key in rows if key.replace(".", "_") == name), None)
            if key is None:
                raise ItsyError(f"{self.path}: no rule {name}")
            old = rows[key]
            rows[key] = Rule(old.rule, old.part, value, old.unit, old.bound, old.layers, old.use, old.line)
        return Rules(rows.values(), self.path)


def load_rules(path=RULES):
    path = Path(path)
    if not path.is_file():
        raise ItsyError(f"rule table {path} is missing")
    try:
        text = read_text(path)
    except OSError as error:
        raise ItsyError(f"cannot read rule table {path}: {error.strerror}") from None
    rows = []
    with io.StringIO(text, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise ItsyError(f"{path}:1: header must be {','.join(COLUMNS)}")
        for number, fields in enumerate(reader, start=2):
            if not fields or all(not field.strip() for field in fields):
                continue
            if len(fields) != len(COLUMNS):
                raise ItsyError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
            rule, part, value, unit, bound, layers, use = (field.strip() for field in fields)
            if not re.fullmatch(r"[A-Za-z][A-Za-z0-9]*(\.[A-Za-z0-9]+)*", rule):
                raise ItsyError(f"{path}:{number}: '{rule}' is not a rule name")
            try:
                number_value = float(value)
            except ValueError:
                raise ItsyError(f"{path}:{number}: value '{value}' of {rule} is not a number") from None
            if not math.isfinite(number_value) or number_value < 0:
                raise ItsyError(f"{path}:{number}: value '{value}' of {rule} is out of range")
            if unit not in UNITS:
                raise ItsyError(f"{path}:{number}: unit '{unit}' of {rule} is not one of {', '.join(sorted(UNITS))}")
            if bound not in BOUNDS:
                raise ItsyError(f"{path}:{number}: bound '{bound}' of {rule} is not one of {', '.join(sorted(BOUNDS))}")
            row = Rule(rule, part, number_value, unit, bound, layers, use, number)
            if any(old.key == row.key for old in rows):
                raise ItsyError(f"{path}:{number}: {row.key} is given twice")
            rows.append(row)
    if not rows:
        raise ItsyError(f"{path}: the rule table has no rows")
    return Rules(rows, path)


def deck_values(kit=KIT):
    """The deck's rule values by key (M1_e_w) and the names it prints (M1.e, Mn.a spelt M2.a)."""
    folder = deck_folder(kit)
    values_path = folder / "rule_decks/sg13g2_tech_default.json"
    if not values_path.is_file():
        raise ItsyError(f"the DRC deck's rule values {values_path} are missing")
    try:
        values = json.loads(values_path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise ItsyError(f"{values_path}: can't read the rule values ({error!r})") from None
    if not isinstance(values, dict):
        raise ItsyError(f"{values_path}: drc_rules is not a table of values")
    names = set()
    decks = sorted(folder.rglob("*.drc"))
    if not decks:
        raise ItsyError(f"no DRC deck under {folder}")
    for deck in decks:
        names.update(re.findall(r"""output\(\s*['"]([A-Za-z][\w.]*)['"]""", deck.read_text(errors="replace")))
    return values, names


def check_against_deck(rules, kit=KIT):
    """Rows that the deck lacks or that are looser than the deck: a list of messages."""
    values, names = deck_values(kit)
    faults = []
    for row in rules:
        printed = row.rule in names or (row.bound == "multiple" and row.rule == row.deck_key)
        if row.deck_key not in values or not printed:
            faults.append(f"{rules.path}:{row.line}: the deck has no rule {row.key}")
            continue
        try:
            deck = float(values[row.deck_key])
        except (TypeError, ValueError):
            raise ItsyError(f"the deck's value of {row.deck_key}, {values[row.deck_key]!r}, is not a number") from None
        if row.bound == "min" and row.value < deck - 1e-9:
            faults.append(f"{rules.path}:{row.line}: {row.key} = {row.value} is below the deck's {deck}")
        elif row.bound == "max" and row.value > deck + 1e-9:
            faults.append(f"{rules.path}:{row.line}: {row.key} = {row.value} is above the deck's {deck}")
        elif row.bound == "multiple" and abs(row.value / deck - round(row.value / deck)) > 1e-9:
            faults.append(f"{rules.path}:{row.line}: {row.key} = {row.value} is not a multiple of the deck's {deck}")
    return faults


class Recording(Rules):
    """A rule table that notes each key read from it. A key that the table lacks reads the deck's value, so that one
    pass finds every missing row."""

    def __init__(self, rules, deck):
        super().__init__(rules, rules.path)
        self.deck = deck
        self.read = set()

    def __getitem__(self, key):
        self.read.add(key)
        if key in self.rows:
            return self.rows[key].value
        try:
            return float(self.deck[key.replace(".", "_")])
        except (KeyError, TypeError, ValueError):
            raise ItsyError(f"{self.path}: no rule {key}, and the kit's deck has no value for it") from None


# A rule key in the code. Some keys are read only by sizes that no default drawing takes (M1.e past a long run
# beside a rail, for one), so the code is searched for them as well.
NAMED = re.compile(r"""(?:\b(?:nm|half|area)\(|rules\[)\s*["']([A-Za-z][A-Za-z0-9]*(?:\.[A-Za-z0-9]+)*)["']""")


def rows_in_use(rules, deck):
    """{key: [readers]} of the rows that the package names, or that drawing every known cell and setting up the
    bank's flow read."""
    from itsy import block, cells
    from itsy.layout.template import Template

    readers = {}
    for name, module in cells.known().items():
        recording = Recording(rules, deck)
        try:
            module.draw(Template(recording))
        except ItsyError as error:
            raise ItsyError(f"{name} cannot be drawn with {rules.path}: {error}") from None
        for key in recording.read:
            readers.setdefault(key, []).append(name)
    recording = Recording(rules, deck)
    block.tap_distance(recording)
    for key in recording.read:
        readers.setdefault(key, []).append("the bank's flow")
    package = Path(__file__).resolve().parents[1]
    for path in sorted(package.rglob("*.py")):
        for key in dict.fromkeys(NAMED.findall(path.read_text())):
            readers.setdefault(key, []).append(f"itsy/{path.relative_to(package)}")
    return readers


def missing_rows(rules, kit=KIT):
    """Rows that the generator or the flow reads and the table lacks: a list of messages."""
    values, _ = deck_values(kit)
    readers = rows_in_use(rules, values)
    return [f"{rules.path}: no row {key}, which {', '.join(readers[key])} {'reads' if len(readers[key]) == 1 else 'read'}"
            for key in sorted(readers) if key not in rules.rows]
