import os
import re
import tomllib
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty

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


def _group_text(text, start):
    """Text of the group whose header starts at index start, through its closing brace."""
    depth = 0
    index = text.index("{", start)
    while index < len(text):
        char = text[index]
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return text[start:index + 1]
        index += 1
    raise KitError("unbalanced braces in Liberty")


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

    time_unit = _unit(str(values["time_unit"]).strip('"'))
    load = values["capacitive_load_unit"]
    capacitance_unit = float(load[0]) * _UNITS[str(load[1]).lower()]
    return Header(str(library.args[0]), attributes, groups, thresholds, time_unit,
                  capacitance_unit, templates)


def _unit(text):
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
    text = _liberty_text(str(path))
    match = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(name)}\"?\s*\)", text, re.MULTILINE)
    if not match:
        raise KitError(f"unknown cell {name!r}: not in {path.name}")
    group = parse_liberty("library (cell) {\n" + _group_text(text, match.start()) + "\n}\n")
    cell = group.get_groups("cell")[0]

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
