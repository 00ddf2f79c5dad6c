import re
from dataclasses import dataclass, field
from pathlib import Path

from itsy import ItsyError, read_text, writable, write_text
from itsy import waveform

DELAY_TEMPLATE = "delay_7x7"
POWER_TEMPLATE = "power_7x7"
CONSTRAINT_TEMPLATE = "constraint_4x4"
PULSE_TEMPLATE = "pulse_width_4"
PASSIVE_TEMPLATE = "passive_power_7"
WAVEFORM_TEMPLATE = "driver_waveform"
WAVEFORMS = {"itsy_rise": True, "itsy_fall": False}
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINTS = ("rise_constraint", "fall_constraint")
POWERS = ("rise_power", "fall_power")
DELAY_TYPES = ("combinational", "rising_edge", "falling_edge")
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "min_pulse_width")
STORAGE_KEYS = {"latch": ("enable", "data_in"), "ff": ("clocked_on", "clocked_on_also", "next_state")}


@dataclass(frozen=True)
class Table:
    """Values in rows of index_1 and columns of index_2: input slew (ns) and output load (pF) for delays, constrained
    and related pin slew (ns) for constraints. A table of one variable has index_2 None and its values in one row."""

    index_1: tuple
    index_2: tuple
    values: tuple

    def __post_init__(self):
        if self.index_2 is None:
            if len(self.values) != 1 or len(self.values[0]) != len(self.index_1):
                raise ItsyError(f"a table of {len(self.index_1)} points holds {[len(row) for row in self.values]} values a row")
        elif len(self.values) != len(self.index_1) or any(len(row) != len(self.index_2) for row in self.values):
            raise ItsyError(f"a table of {len(self.index_1)} x {len(self.index_2)} points holds "
                            f"{[len(row) for row in self.values]} values a row")

    def extremes(self):
        flat = [value for row in self.values for value in row]
        return min(flat), max(flat)

    def point(self, first, second=None):
        """The value at index values that the table holds; any other point is an error, never a guess."""
        i = _position(self.index_1, first, "index_1")
        if self.index_2 is None:
            if second is not None:
                raise ItsyError("a table of one variable has no index_2")
            return self.values[0][i]
        if second is None:
            raise ItsyError("a table of two variables needs both index values")
        return self.values[i][_position(self.index_2, second, "index_2")]


def _position(index, value, name):
    for at, given in enumerate(index):
        if abs(given - value) <= 1e-9 * max(1.0, abs(value)):
            return at
    raise ItsyError(f"{name} holds {', '.join(map(number, index))}, not {number(value)}")


@dataclass
class Timing:
    related_pin: str
    timing_sense: str = None
    cell_rise: Table = None
    rise_transition: Table = None
    cell_fall: Table = None
    fall_transition: Table = None
    timing_type: str = "combinational"
    rise_constraint: Table = None  # the constrained pin rising, or a high pulse
    fall_constraint: Table = None


@dataclass
class Power:
    related_pin: str  # None for an input pin's own energy
    rise_power: Table
    fall_power: Table
    when: str = None


@dataclass
class Pin:
    name: str
    direction: str
    function: str = None
    capacitance: float = None  # pF
    rise_capacitance: float = None
    fall_capacitance: float = None
    max_transition: float = None  # ns
    max_capacitance: float = None  # pF
    timing: list = field(default_factory=list)
    internal_power: list = field(default_factory=list)
    clock: bool = False


@dataclass
class Cell:
    name: str
    area: float  # um2
    kind: str = "logic"  # logic, tap or fill
    leakage: dict = field(default_factory=dict)  # {when: pW}; a cell with no inputs has one state, under ""
    pins: list = field(default_factory=list)
    storage: dict = None  # {"group": latch or ff, "states": (IQ, IQN), and the group's attributes}
    bank: list = field(default_factory=list)  # a multi-bit cell's storage groups, one a bit, in place of storage

    @property
    def storages(self):
        return self.bank or ([self.storage] if self.storage else [])

    @property
    def cell_leakage(self):
        return sum(self.leakage.values()) / len(self.leakage) if self.leakage else None


@dataclass
class Library:
    name: str
    voltage: float
    temperature: float
    slews: tuple
    loads: tuple
    cells: list
    constraint_slews: tuple = ()
    notes: tuple = ()  # lines of the header comment after the first


# Writer

def number(value):
    return f"{value:.6g}"


def _index(values):
    return '"' + ", ".join(map(number, values)) + '"'


def _table(kind, template, table, indent):
    pad = " " * indent
    rows = [f'{pad}    "{", ".join(map(number, row))}"' for row in table.values]
    indices = [f"{pad}  index_1 ({_index(table.index_1)});"]
    if table.index_2 is not None:
        indices.append(f"{pad}  index_2 ({_index(table.index_2)});")
    return [f"{pad}{kind} ({template}) {{", *indices,
            f"{pad}  values ( \\", *(row + (", \\" if at < len(rows) - 1 else " \\") for at, row in enumerate(rows)), f"{pad}  );", f"{pad}}}"]


def _timing(timing):
    lines = ["      timing () {", f'        related_pin : "{timing.related_pin}";']
    if timing.timing_sense:
        lines.append(f"        timing_sense : {timing.timing_sense};")
    lines.append(f"        timing_type : {timing.timing_type};")
    if timing.timing_type in DELAY_TYPES:
        if missing := [kind for kind in TABLES if getattr(timing, kind) is None]:
            raise ItsyError(f"the {timing.timing_type} arc from {timing.related_pin} has no {', '.join(missing)}")
        for kind in TABLES:
            lines += _table(kind, DELAY_TEMPLATE, getattr(timing, kind), 8)
    elif timing.timing_type in CONSTRAINT_TYPES:
        tables = [kind for kind in CONSTRAINTS if getattr(timing, kind) is not None]
        if not tables:
            raise ItsyError(f"the {timing.timing_type} of {timing.related_pin} has no table")
        template = PULSE_TEMPLATE if timing.timing_type == "min_pulse_width" else CONSTRAINT_TEMPLATE
        for kind in tables:
            lines += _table(kind, template, getattr(timing, kind), 8)
    else:
        raise ItsyError(f"timing_type {timing.timing_type} is not written")
    return lines + ["      }"]


def _pin(pin):
    lines = [f"    pin ({pin.name}) {{", f"      direction : {pin.direction};"]
    if pin.clock:
        lines.append("      clock : true;")
    if pin.function is not None:
        lines.append(f'      function : "{pin.function}";')
    for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance"):
        if getattr(pin, key) is not None:
            lines.append(f"      {key} : {number(getattr(pin, key))};")
    for timing in pin.timing:
        lines += _timing(timing)
    for power in pin.internal_power:
        lines += ["      internal_power () {"] + [f'        related_pin : "{power.related_pin}";'] * (power.related_pin is not None)
        lines += [f'        when : "{power.when}";'] * (power.when is not None)
        for kind in POWERS:
            table = getattr(power, kind)
            lines += _table(kind, PASSIVE_TEMPLATE if table.index_2 is None else POWER_TEMPLATE, table, 8)
        lines.append("      }")
    return lines + ["    }"]


def _storage(storage):
    group = storage["group"]
    if group not in STORAGE_KEYS:
        raise ItsyError(f"storage group {group} is not written")
    lines = [f"    {group} ({', '.join(storage['states'])}) {{"]
    lines += [f'      {key} : "{storage[key]}";' for key in STORAGE_KEYS[group] if key in storage]
    return lines + ["    }"]


def _cell(cell):
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(cell.area)};"]
    if cell.kind in ("tap", "fill"):
        # Placement tools put these in, and synthesis and sizing must leave them alone.
        lines += ["    dont_touch : true;", "    dont_use : true;"] + ["    is_filler_cell : true;"] * (cell.kind == "fill")
        return lines + ["  }"]
    lines += [f'    driver_waveform_{edge} : "{name}";' for name, edge in zip(WAVEFORMS, ("rise", "fall"))]
    if cell.leakage:
        lines.append(f"    cell_leakage_power : {number(cell.cell_leakage)};")
        for when, value in cell.leakage.items():
            if when:
                lines += ["    leakage_power () {", f"      value : {number(value)};", f'      when : "{when}";', "    }"]
    for pin in cell.pins:
        lines += _pin(pin)
    for storage in cell.storages:
        lines += _storage(storage)
    return lines + ["  }"]


def _driver_waveforms(slews):
    """The input edges that the tables were measured with, so that a re-simulation can use them too."""
    shares = _index(waveform.levels())
    lines = [f"  lu_table_template ({WAVEFORM_TEMPLATE}) {{", "    variable_1 : input_net_transition;", "    variable_2 : normalized_voltage;",
             f"    index_1 ({_index(slews)});", f"    index_2 ({shares});", "  }"]
    for name, rising in WAVEFORMS.items():
        rows = [f'      "{", ".join(number(time * slew) for time in waveform.times(rising))}"' for slew in slews]
        lines += [f"  normalized_driver_waveform ({WAVEFORM_TEMPLATE}) {{", f'    driver_waveform_name : "{name}";',
                  f"    index_1 ({_index(slews)});", f"    index_2 ({shares});", "    values ( \\",
                  *(row + (", \\" if at < len(rows) - 1 else " \\") for at, row in enumerate(rows)), "    );", "  }"]
    return lines


def text(library):
    slews, loads = _index(library.slews), _index(library.loads)
    conditions = ["process : 1;", f"temperature : {number(library.temperature)};", f"voltage : {number(library.voltage)};"]
    corner = library.name.removeprefix("itsy_")
    lines = [
        "/* Generated by itsy.views.liberty from ngspice runs of the extracted cells (itsy.char); do not edit. */",
        *(f"/* {note} */" for note in library.notes),
        f"library ({library.name}) {{",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        *(f"  {direction}_threshold_pct_{edge} : 50;" for direction in ("input", "output") for edge in ("rise", "fall")),
        *(f"  slew_{end}_threshold_pct_{edge} : {level};" for end, level in (("lower", 20), ("upper", 80)) for edge in ("rise", "fall")),
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(library.temperature)};",
        f"  nom_voltage : {number(library.voltage)};",
        f"  operating_conditions ({corner}) {{", *(f"    {line}" for line in conditions), "  }",
        f"  default_operating_conditions : {corner};",
        f"  lu_table_template ({DELAY_TEMPLATE}) {{", "    variable_1 : input_net_transition;", "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({slews});", f"    index_2 ({loads});", "  }",
        f"  power_lut_template ({POWER_TEMPLATE}) {{", "    variable_1 : input_transition_time;", "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({slews});", f"    index_2 ({loads});", "  }",
    ]
    if any(timing.timing_type in CONSTRAINT_TYPES for cell in library.cells for pin in cell.pins for timing in pin.timing):
        if not library.constraint_slews:
            raise ItsyError(f"{library.name} has constraint tables and no constraint slews")
        constrained = _index(library.constraint_slews)
        lines += [f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{", "    variable_1 : constrained_pin_transition;",
                  "    variable_2 : related_pin_transition;", f"    index_1 ({constrained});", f"    index_2 ({constrained});", "  }",
                  f"  lu_table_template ({PULSE_TEMPLATE}) {{", "    variable_1 : related_pin_transition;", f"    index_1 ({constrained});", "  }"]
    if any(power.related_pin is None for cell in library.cells for pin in cell.pins for power in pin.internal_power):
        lines += [f"  power_lut_template ({PASSIVE_TEMPLATE}) {{", "    variable_1 : input_transition_time;", f"    index_1 ({slews});", "  }"]
    lines += _driver_waveforms(library.slews)
    for cell in library.cells:
        lines += _cell(cell)
    return "\n".join(lines + ["}", ""])


def write(library, path):
    path = Path(path)
    writable(path.parent)
    write_text(path, text(library))


# Reader

@dataclass
class Group:
    kind: str
    arguments: list
    line: int
    attributes: dict = field(default_factory=dict)  # {name: (value, line)}, the last one given
    complex: dict = field(default_factory=dict)  # {name: [arguments]}
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def get(self, key, default=None):
        return self.attributes[key][0] if key in self.attributes else default


LEXEME = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def _tokens(source, where):
    at, line = 0, 1
    while at < len(source):
        match = LEXEME.match(source, at)
        if not match:
            raise ItsyError(f"{where}:{line}: cannot read {source[at:at + 20]!r}")
        lexeme = match[0]
        if not (lexeme.isspace() or lexeme.startswith(("/*", "//", "\\"))):
            yield lexeme, line
        line += lexeme.count("\n")
        at = match.end()


def parse(source, where="liberty"):
    """The top group of Liberty text."""
    tokens = list(_tokens(source, where))
    position = 0

    def fail(message, at=None):
        at = position if at is None else at
        line = tokens[max(0, min(at, len(tokens) - 1))][1] if tokens else 1
        raise ItsyError(f"{where}:{line}: {message}")

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            fail(f"the text ends where {expected or 'more'} is due")
        token = tokens[position][0]
        if expected is not None and token != expected:
            before = repr(tokens[position - 1][0]) if position else "the start"
            fail(f"expected {expected!r} after {before}, found {token!r}", position - 1)
        position += 1
        return token

    def word(token):
        return token[1:-1] if token.startswith('"') else token

    def arguments():
        found = []
        take("(")
        while True:
            if position >= len(tokens):
                fail("an argument list is not closed")
            token = take()
            if token == ")":
                return found
            if token in ("{", "}", ";", ":", "("):
                fail(f"unexpected {token!r} in an argument list")
            if token != ",":
                found.append(word(token))

    def statement(group):
        name, line = tokens[position]
        take()
        if not re.fullmatch(r"\w+", name):
            fail(f"expected a name, found {name!r}")
        if position < len(tokens) and tokens[position][0] == ":":
            take(":")
            value = word(take())
            if value in ";{}()":
                fail(f"{name} has no value")
            group.attributes[name] = (value, line)
            take(";")
            return
        found = arguments()
        if position < len(tokens) and tokens[position][0] == "{":
            take("{")
            child = Group(name, found, line)
            while position < len(tokens) and tokens[position][0] != "}":
                statement(child)
            take("}")
            group.groups.append(child)
        else:
            take(";")
            group.complex.setdefault(name, []).append(found)

    top = Group("", [], 1)
    statement(top)
    if position != len(tokens):
        fail(f"unexpected {tokens[position][0]!r} after the library")
    if not top.groups or top.groups[0].kind != "library":
        raise ItsyError(f"{where}:1: the text holds no library group")
    return top.groups[0]


def _source(path):
    try:
        return read_text(path)
    except OSError as error:
        raise ItsyError(f"{path}: {error.strerror}") from None


def read(path):
    """The top group of a Liberty file."""
    return parse(_source(path), str(path))


def float_of(group, key, where, default=None):
    if key not in group.attributes:
        if default is not None:
            return default
        raise ItsyError(f"{where}:{group.line}: {group.kind} {group.name} has no {key}")
    value, line = group.attributes[key]
    try:
        return float(value)
    except ValueError:
        raise ItsyError(f"{where}:{line}: {key} is {value!r}, not a number") from None


def _numbers(arguments, where, line):
    try:
        return tuple(float(part) for argument in arguments for part in argument.split(","))
    except ValueError:
        raise ItsyError(f"{where}:{line}: {arguments} holds something that is not a number") from None


def read_table(group, where):
    """A table from its group. With no index_2 it is a table of one variable."""
    for key in ("index_1", "values"):
        if key not in group.complex:
            raise ItsyError(f"{where}:{group.line}: {group.kind} has no {key}")
    index_1 = _numbers(group.complex["index_1"][0], where, group.line)
    index_2 = _numbers(group.complex["index_2"][0], where, group.line) if "index_2" in group.complex else None
    rows = tuple(_numbers([row], where, group.line) for row in group.complex["values"][0])
    try:
        return Table(index_1, index_2, rows)
    except ItsyError as error:
        raise ItsyError(f"{where}:{group.line}: {group.kind}: {error}") from None


def _child(group, kind, where, needed=True):
    found = group.all(kind)
    if len(found) > 1 or needed and not found:
        raise ItsyError(f"{where}:{group.line}: {group.kind} has {len(found)} {kind} tables, not one")
    return read_table(found[0], where) if found else None


def _read_timing(group, where):
    timing_type = group.get("timing_type", "combinational")
    timing = Timing(group.get("related_pin", ""), group.get("timing_sense"), timing_type=timing_type)
    if timing_type in DELAY_TYPES:
        for kind in TABLES:
            setattr(timing, kind, _child(group, kind, where))
    elif timing_type in CONSTRAINT_TYPES:
        for kind in CONSTRAINTS:
            setattr(timing, kind, _child(group, kind, where, needed=False))
        if not timing.rise_constraint and not timing.fall_constraint:
            raise ItsyError(f"{where}:{group.line}: the {timing_type} of {timing.related_pin} has no rise_constraint or fall_constraint")
    else:
        raise ItsyError(f"{where}:{group.line}: timing_type {timing_type} is not read")
    return timing


def _read_storage(cell, where):
    """[storage] of a cell: none, one, or one a bit of a multi-bit cell, which are all of one kind with their own states."""
    groups = [group for group in cell.groups if group.kind in STORAGE_KEYS]
    states = [state for group in groups for state in group.arguments]
    if len({group.kind for group in groups}) > 1 or len(set(states)) < len(states):
        raise ItsyError(f"{where}:{cell.line}: cell {cell.name} has {len(groups)} latch and ff groups, of two kinds or "
                        "with states in common")
    return [{"group": group.kind, "states": tuple(group.arguments)}
            | {key: group.get(key) for key in STORAGE_KEYS[group.kind] if key in group.attributes} for group in groups]


def load(path):
    """A Library from a Liberty file in the form that text() writes."""
    return load_text(_source(path), str(path))


def load_text(source, where="liberty"):
    top = parse(source, where)
    templates = [group for group in top.groups if group.kind == "lu_table_template"]
    if not templates:
        raise ItsyError(f"{where}:{top.line}: no lu_table_template")
    slews, loads = (_numbers(templates[0].complex.get(key, [[]])[0], where, templates[0].line) for key in ("index_1", "index_2"))
    cells = []
    for group in top.all("cell"):
        kind = "fill" if group.get("is_filler_cell") == "true" else "tap" if group.get("dont_use") == "true" else "logic"
        cell = Cell(group.name, float_of(group, "area", where), kind)
        for leakage in group.all("leakage_power"):
            cell.leakage[leakage.get("when", "")] = float_of(leakage, "value", where)
        if not cell.leakage and "cell_leakage_power" in group.attributes:
            cell.leakage[""] = float_of(group, "cell_leakage_power", where)
        storages = _read_storage(group, where)
        if len(storages) == 1:
            cell.storage = storages[0]
        else:
            cell.bank = storages
        for pin_group in group.all("pin"):
            pin = Pin(pin_group.name, pin_group.get("direction", ""), pin_group.get("function"), clock=pin_group.get("clock") == "true")
            for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance"):
                if key in pin_group.attributes:
                    setattr(pin, key, float_of(pin_group, key, where))
            pin.timing = [_read_timing(timing, where) for timing in pin_group.all("timing")]
            for power in pin_group.all("internal_power"):
                pin.internal_power.append(Power(power.get("related_pin"), *(_child(power, kind, where) for kind in POWERS), power.get("when")))
            cell.pins.append(pin)
        cells.append(cell)
    constrained = [group for group in top.groups if group.kind == "lu_table_template" and group.name == CONSTRAINT_TEMPLATE]
    constraint_slews = _numbers(constrained[0].complex.get("index_1", [[]])[0], where, constrained[0].line) if constrained else ()
    return Library(top.name, float_of(top, "nom_voltage", where), float_of(top, "nom_temperature", where), slews, loads, cells, constraint_slews)


# Input edge of a library

DRIVER_WAVEFORM_KEYS = ("driver_waveform", "driver_waveform_rise", "driver_waveform_fall")


def _driver_waveform(group):
    """(line, what) of the first driver waveform that a group or any group inside it names, or None."""
    if group.kind == "normalized_driver_waveform":
        return group.line, "a normalized_driver_waveform group"
    for key in DRIVER_WAVEFORM_KEYS:
        if key in group.attributes:
            return group.attributes[key][1], f"{key} in {group.kind} {group.name}"
    return next(filter(None, map(_driver_waveform, group.groups)), None)


def input_edge(top, where):
    """The input edge that a library's slew index stands for. A library that names no driver waveform means a
    straight ramp whose slew runs between its slew thresholds, derated by slew_derate_from_library."""
    if named := _driver_waveform(top):
        raise ItsyError(f"{where}:{named[0]}: the library names a driver waveform ({named[1]}), which is not read here")
    spans = []
    for edge in ("rise", "fall"):
        lower, upper = (float_of(top, f"slew_{end}_threshold_pct_{edge}", where) for end in ("lower", "upper"))
        if not 0 <= lower < upper <= 100:
            raise ItsyError(f"{where}: the {edge} slew thresholds are {lower:g} and {upper:g} %, not two rising shares of 0 to 100 %")
        spans.append((upper - lower) / 100)
    return waveform.ramp(*spans, float_of(top, "slew_derate_from_library", where))


# Look-ups

def find_cell(library, name):
    found = [cell for cell in library.cells if cell.name == name]
    if len(found) != 1:
        raise ItsyError(f"{library.name} has {len(found)} cells {name}, not one")
    return found[0]


def find_pin(cell, name):
    found = [pin for pin in cell.pins if pin.name == name]
    if len(found) != 1:
        raise ItsyError(f"{cell.name} has {len(found)} pins {name}, not one")
    return found[0]


def find_timing(library, cell, pin, related, timing_type):
    """The one timing group of a pin with this related pin and type; none or several is an error."""
    found = [timing for timing in find_pin(find_cell(library, cell), pin).timing
             if timing.related_pin == related and timing.timing_type == timing_type]
    if len(found) != 1:
        raise ItsyError(f"{library.name}: pin {pin} of {cell} has {len(found)} {timing_type} groups related to {related}, not one")
    return found[0]


def constraint(library, cell, pin, related, timing_type, edge):
    """The rise_constraint (edge "rise") or fall_constraint table of a setup, hold or min_pulse_width group, in ns
    over the constrained and related pin slews (min_pulse_width: related pin slew only)."""
    if edge not in ("rise", "fall"):
        raise ItsyError(f"edge is rise or fall, not {edge!r}")
    table = getattr(find_timing(library, cell, pin, related, timing_type), f"{edge}_constraint")
    if table is None:
        raise ItsyError(f"{library.name}: the {timing_type} of {pin} to {related} in {cell} has no {edge}_constraint")
    return table


# (input rising, output rising) pairs that a combinational arc of each timing_sense carries
SENSE_EDGES = {"positive_unate": ((True, True), (False, False)), "negative_unate": ((False, True), (True, False)),
               "non_unate": ((True, True), (True, False), (False, True), (False, False))}


def edge_tables(cell, pin, related, input_rising, output_rising):
    """[(delay, transition)] of every combinational group of a pin that a timing tool takes for one edge of the
    related pin and one edge of the output, in the order of the file."""
    kinds = ("cell_rise", "rise_transition") if output_rising else ("cell_fall", "fall_transition")
    found = []
    for timing in find_pin(cell, pin).timing:
        if timing.related_pin != related or timing.timing_type != "combinational":
            continue
        if timing.timing_sense not in SENSE_EDGES:
            raise ItsyError(f"{cell.name}: the arc from {related} to {pin} has timing_sense {timing.timing_sense}, "
                            f"not one of {', '.join(SENSE_EDGES)}")
        if (input_rising, output_rising) in SENSE_EDGES[timing.timing_sense]:
            found.append(tuple(getattr(timing, kind) for kind in kinds))
    return found
