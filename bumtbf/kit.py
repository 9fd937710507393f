import os
import re
import tomllib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from .liberty import CONSTRAINT_TYPES
from .table import check_table

PACKAGE = Path(__file__).resolve().parent
SETTINGS = PACKAGE / "settings.toml"
DECKS = PACKAGE / "decks"
KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def load_settings(path=SETTINGS):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    if not (Path(root) / KIT).is_dir():
        raise KitError(f"PDK_ROOT={root} holds no {KIT}")
    return Path(root)


def check_pdk(name):
    if name != KIT:
        raise KitError(f"unknown kit {name!r}: bumtbf characterises {KIT} only")
    return name


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float
    liberty_name: str


def corner(name, settings=None):
    settings = settings or load_settings()
    table = settings["corner"]
    if name not in table:
        raise KitError(f"unknown corner {name!r} (known: {', '.join(table)})")
    entry = table[name]
    return Corner(name, entry["section"], float(entry["vdd"]), float(entry["temperature"]),
                  entry["liberty"])


def kit_path(key, corner_=None, settings=None):
    settings = settings or load_settings()
    relative = settings["kit"][key]
    if corner_ is not None:
        relative = relative.format(corner_liberty=corner_.liberty_name)
    path = pdk_root() / KIT / relative
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


def check_section(corner_, settings=None):
    """The MOS section must exist in cornerMOSlv."""
    text = kit_path("models", settings=settings).read_text()
    if not re.search(rf"^\.LIB\s+{corner_.section}\s*$", text, re.MULTILINE | re.IGNORECASE):
        raise KitError(f"cornerMOSlv has no section {corner_.section}")


_HEADER_NUMBER = r"^[ \t]*{name}\s*:\s*([-+0-9.eE]+)\s*;"


def check_liberty_corner(text, corner_, path):
    """A Liberty's nominal supply and temperature must be the corner's."""
    for name, expected in (("nom_voltage", corner_.vdd), ("nom_temperature", corner_.temperature)):
        match = re.search(_HEADER_NUMBER.format(name=name), text, re.MULTILINE)
        if not match:
            raise KitError(f"Liberty {path} has no {name}")
        value = float(match.group(1))
        if abs(value - expected) > 1e-9 * max(1.0, abs(expected)):
            raise KitError(f"Liberty {path} has {name} {value:g}, corner {corner_.name} "
                           f"has {expected:g}")


CELL_HEADER = r"^[ \t]*cell\s*\(\s*\"?{name}\"?\s*\)"
_BRACES = re.compile(r"[{}]")


def group_text(text, start):
    """Text of the group whose header starts at index start, through its closing brace."""
    opening = text.find("{", start)
    if opening < 0:
        raise KitError("unbalanced braces in Liberty")
    depth = 0
    for brace in _BRACES.finditer(text, opening):
        depth += 1 if brace.group() == "{" else -1
        if depth == 0:
            return text[start:brace.end()]
    raise KitError("unbalanced braces in Liberty")


def cell_groups(text):
    """Group text of every cell of a Liberty text by name, in file order."""
    groups = {}
    for header in re.finditer(CELL_HEADER.format(name=r"([^\s\"()]+)"), text, re.MULTILINE):
        name = header.group(1)
        if name in groups:
            raise KitError(f"cell {name} is given twice")
        try:
            groups[name] = group_text(text, header.start())
        except KitError as error:
            raise KitError(f"cell {name}: {error}") from None
    return groups


def without_cells(text, cells, generator):
    """The kit's Liberty text without the groups of the named cells, its generator first."""
    spans = []
    for name in cells:
        headers = list(re.finditer(CELL_HEADER.format(name=re.escape(name)), text, re.MULTILINE))
        if not headers:
            raise KitError(f"cell {name} is not in the kit's Liberty")
        if len(headers) > 1:
            raise KitError(f"cell {name} is given twice in the kit's Liberty")
        start = headers[0].start()
        try:
            end = start + len(group_text(text, start))
        except KitError as error:
            raise KitError(f"cell {name} in the kit's Liberty: {error}") from None

        # the rest of the closing line goes with the group
        line_end = text.find("\n", end)
        if line_end >= 0 and not text[end:line_end].strip():
            end = line_end + 1
        spans.append((start, end))

    kept, position = [], 0
    for start, end in sorted(spans):
        kept.append(text[position:start])
        position = end
    kept.append(text[position:])
    return f"/* {generator} */\n" + "".join(kept)


@lru_cache(maxsize=8)
def _liberty_text(path):
    return Path(path).read_text()


@dataclass
class Header:
    name: str
    attributes: list          # (name, value text) in the kit's order
    groups: list              # operating_conditions and table templates, as text
    thresholds: dict
    time_unit: float          # seconds
    capacitance_unit: float   # farads
    templates: dict = field(default_factory=dict)


_UNITS = {"ns": 1e-9, "ps": 1e-12, "us": 1e-6, "pf": 1e-12, "ff": 1e-15, "nf": 1e-9}
# header attributes that describe the kit's release or its wire loads, not the units and conditions
_HEADER_SKIP = {"comment", "date", "revision", "default_wire_load", "default_wire_load_selection",
                "default_wire_load_area", "default_wire_load_capacitance",
                "default_wire_load_mode", "default_wire_load_resistance"}


def read_header(corner_, settings=None):
    path = kit_path("liberty", corner_, settings)
    text = _liberty_text(str(path))
    first_cell = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    if not first_cell:
        raise KitError(f"no cell in {path}")
    library = parse_liberty(text[:first_cell.start()] + "\n}\n")

    attributes = []
    for attribute in library.attributes:
        if attribute.name in _HEADER_SKIP:
            continue
        attributes.append((attribute.name, attribute.value))

    groups = []
    templates = {}
    for group in library.groups:
        if group.group_name in ("operating_conditions", "lu_table_template", "power_lut_template"):
            groups.append(group)
        if group.group_name in ("lu_table_template", "power_lut_template"):
            templates[str(group.args[0])] = group

    values = {name: value for name, value in attributes}
    thresholds = {}
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "slew_derate_from_library"):
        if key not in values:
            raise KitError(f"kit Liberty header has no {key}")
        thresholds[key] = float(values[key])

    time_unit = parse_unit(str(values["time_unit"]).strip('"'))
    load = values["capacitive_load_unit"]
    capacitance_unit = float(load[0]) * _UNITS[str(load[1]).lower()]
    return Header(str(library.args[0]), attributes, groups, thresholds, time_unit,
                  capacitance_unit, templates)


def parse_unit(text):
    match = re.fullmatch(r"(\d+(?:\.\d*)?)\s*([a-zA-Z]+)", text)
    if not match or match.group(2).lower() not in _UNITS:
        raise KitError(f"unreadable unit {text!r}")
    return float(match.group(1)) * _UNITS[match.group(2).lower()]


def template_index(header, name):
    group = header.templates.get(name)
    if group is None:
        raise KitError(f"kit Liberty has no template {name}")
    indices = []
    for key in ("index_1", "index_2"):
        if key in group:
            value = group[key]
            indices.append([float(x) for x in str(value[0] if isinstance(value, list) else value)
                            .strip('"').split(",")])
    return indices


# unit of each template variable, by the header's field
_VARIABLE_UNITS = {"input_net_transition": "time_unit", "constrained_pin_transition": "time_unit",
                   "related_pin_transition": "time_unit",
                   "total_output_net_capacitance": "capacitance_unit"}


def index_values(header, name):
    """The template's indices in seconds and farads, each by its variable."""
    group = header.templates.get(name)
    values = []
    for number, index in enumerate(template_index(header, name), start=1):
        variable = clean(group.get(f"variable_{number}"))
        if variable not in _VARIABLE_UNITS:
            raise KitError(f"template {name}: variable_{number} {variable!r} has no known unit")
        unit = getattr(header, _VARIABLE_UNITS[variable])
        values.append([x * unit for x in index])
    return values


@dataclass
class Pin:
    name: str
    direction: str
    function: str = None
    clock: bool = False
    three_state: str = None


@dataclass
class Cell:
    name: str
    pins: dict
    kind: str                 # ff or latch
    state: tuple              # e.g. ('IQ', 'IQN')
    storage: dict             # the ff or latch group's attributes, as text
    area: float
    clock_pin: str
    data_pin: str
    outputs: list
    # the kit's timing groups as (pin, related_pin, timing_type, when, sdf_cond), for the
    # conditions of the arcs; no table is read from them
    arcs: list = field(default_factory=list)


def clean(value):
    return None if value is None else str(value).strip().strip('"')


def read_cell(name, corner_, settings=None):
    path = kit_path("liberty", corner_, settings)
    cell = _kit_cell(path, name)
    if cell is None:
        raise KitError(f"unknown cell {name!r}: not in {path.name}")

    pins = {}
    data_pins = []
    arcs = []
    for pin in cell.get_groups("pin"):
        pin_name = str(pin.args[0])
        pins[pin_name] = Pin(pin_name, clean(pin["direction"]), clean(pin.get("function")),
                             clean(pin.get("clock")) == "true", clean(pin.get("three_state")))
        if clean(pin.get("nextstate_type")) == "data":
            data_pins.append(pin_name)
        for timing in pin.get_groups("timing"):
            arcs.append((pin_name, clean(timing.get("related_pin")),
                         clean(timing.get("timing_type")), clean(timing.get("when")),
                         clean(timing.get("sdf_cond"))))

    storage = None
    for kind in ("ff", "latch"):
        groups = cell.get_groups(kind)
        if groups:
            storage = (kind, groups[0])
            break
    if storage is None:
        raise KitError(f"{name} has neither an ff nor a latch group")
    kind, group = storage
    attributes = {attr.name: clean(attr.value) for attr in group.attributes}
    clock_key = "clocked_on" if kind == "ff" else "enable"
    data_key = "next_state" if kind == "ff" else "data_in"
    clock_pin = attributes[clock_key]
    data_pin = data_pins[0] if len(data_pins) == 1 else attributes[data_key]
    if clock_pin not in pins or data_pin not in pins:
        raise KitError(f"{name}: {clock_key} or {data_key} is not a plain pin")

    outputs = [pin for pin in pins.values() if pin.direction == "output"]
    return Cell(name, pins, kind, tuple(str(a) for a in group.args), attributes,
                read_area(name, settings), clock_pin, data_pin, outputs, arcs)


def _kit_cell(path, name):
    text = _liberty_text(str(path))
    match = re.search(CELL_HEADER.format(name=re.escape(name)), text, re.MULTILINE)
    if not match:
        return None
    group = parse_liberty("library (cell) {\n" + group_text(text, match.start()) + "\n}\n")
    return group.get_groups("cell")[0]


# constraint tables
CONSTRAINT_TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}

# constraint timing types that may come without a table
OTHER_CONSTRAINTS = re.compile(r"(non_seq_|skew_|nochange_)")


def arc_name(key):
    timing_type, pin, related_pin = key
    return f"{timing_type} arc {related_pin}->{pin}"


def _one(groups, what):
    if not groups:
        raise KitError(f"no {what}")
    if len(groups) > 1:
        raise KitError(f"{what} given {len(groups)} times")
    return groups[0]


def _array(group, key, where):
    """Rows of numbers of an index or values attribute, ragged rows kept for the table check."""
    strings = group.get(key)
    if strings is None:
        raise KitError(f"{where} has no {key}")
    rows = []
    for text in strings if isinstance(strings, list) else [strings]:
        text = str(getattr(text, "value", text))
        try:
            rows.append([float(part) for part in text.split(",")])
        except ValueError:
            raise KitError(f"{where} {key} holds a value that is not a number: "
                           f"{text!r}") from None
    return rows


def constraint_arcs(cell, where):
    """Timing groups of a parsed cell that constrain a pin, by (timing_type, pin, related_pin)."""
    found = {}
    for pin in cell.get_groups("pin"):
        pin_name = clean(pin.args[0])
        for timing in pin.get_groups("timing"):
            timing_type = clean(timing.get("timing_type"))
            tables = [name for name in CONSTRAINT_TABLES.values() if timing.get_groups(name)]
            if not (tables or timing_type in CONSTRAINT_TYPES
                    or (timing_type and OTHER_CONSTRAINTS.match(timing_type))):
                continue
            key = (timing_type, pin_name, clean(timing.get("related_pin")))
            if key in found:
                raise KitError(f"{where}: {arc_name(key)} given twice")
            found[key] = timing
    return found


def read_constraint_table(group, where, scale):
    """One constraint table in seconds: index_1, index_2 (None for a 1-D table) and values."""
    index_1 = _array(group, "index_1", where)
    index_2 = _array(group, "index_2", where) if group.get("index_2") is not None else None
    values = _array(group, "values", where)
    if len(index_1) != 1 or (index_2 is not None and len(index_2) != 1):
        raise KitError(f"{where}: an index is not one list")
    if index_2 is None:
        if len(values) != 1:
            raise KitError(f"{where}: a 1-D table has {len(values)} rows of values")
        values = values[0]
    try:
        axis_1, axis_2, rows = check_table(index_1[0], index_2 and index_2[0], values, where)
    except ValueError as error:
        raise KitError(str(error)) from None
    if axis_2 is None:
        return [x * scale for x in axis_1], None, [value * scale for value in rows]
    return ([x * scale for x in axis_1], [y * scale for y in axis_2],
            [[value * scale for value in row] for row in rows])


def read_constraint_tables(path, cell_name):
    """Constraint arcs of one cell in a written Liberty, with each table edge in seconds."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"no Liberty file {path}")
    try:
        library = parse_liberty(path.read_text())
    except (LibertyParserError, ValueError) as error:
        raise KitError(f"{path} is not readable Liberty: {error}") from None

    unit = clean(library.get("time_unit"))
    if unit is None:
        raise KitError(f"{path} has no time_unit")
    try:
        scale = parse_unit(unit)
    except KitError as error:
        raise KitError(f"{path}: {error}") from None

    cells = [group for group in library.get_groups("cell") if clean(group.args[0]) == cell_name]
    cell = _one(cells, f"cell {cell_name} in {path}")

    # index_1 is the constrained pin's transition, index_2 the related pin's
    arcs = {}
    for key, timing in constraint_arcs(cell, cell_name).items():
        tables = {}
        for edge, name in CONSTRAINT_TABLES.items():
            groups = timing.get_groups(name)
            if groups:
                where = f"{cell_name} {key[0]} {key[2]}->{key[1]} {name}"
                tables[edge] = read_constraint_table(_one(groups, where), where, scale)
        arcs[key] = tables
    return arcs


def kit_constraint_arcs(cell_name, corner_, settings=None):
    """Constraint arcs of the cell in the kit's Liberty, with the table edges of each."""
    path = kit_path("liberty", corner_, settings)
    cell = _kit_cell(path, cell_name)
    if cell is None:
        raise KitError(f"{cell_name} is not in {path.name}")
    arcs = constraint_arcs(cell, f"{path.name} {cell_name}")
    return {key: {edge for edge, name in CONSTRAINT_TABLES.items() if timing.get_groups(name)}
            for key, timing in arcs.items()}


def read_area(name, settings=None):
    text = kit_path("lef", settings=settings).read_text()
    match = re.search(rf"^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}",
                      text, re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"{name} is not in the kit's LEF")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise KitError(f"{name} has no SIZE in the kit's LEF")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def read_subckt(name, settings=None, path=None):
    """The cell's subcircuit, as it stands in the kit's netlist."""
    path = Path(path) if path else kit_path("netlist", settings=settings)
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise KitError(f"{name} is not in {path.name}")
    return match.group(0) + "\n"


def subckt_ports(subckt):
    first = subckt.splitlines()[0].split()
    return first[2:]
