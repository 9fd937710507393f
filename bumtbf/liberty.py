import math
import re

from . import logic
from .files import write_whole

REQUIRED_FAMILIES = ("delay", "constraint", "capacitance")
TIMING_FAMILIES = ("delay", "clear", "constraint", "constraint_recovery", "constraint_removal",
                   "pulse", "non_seq")

DELAY_TYPES = {"rising_edge", "falling_edge", "combinational", "combinational_rise",
               "combinational_fall", "clear", "preset", "three_state_enable",
               "three_state_disable"}
CONSTRAINT_TYPES = {"setup_rising", "setup_falling", "hold_rising", "hold_falling",
                    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
                    "non_seq_setup_rising", "non_seq_setup_falling", "non_seq_hold_rising",
                    "non_seq_hold_falling", "min_pulse_width"}
TIMING_SENSES = {"positive_unate", "negative_unate", "non_unate"}

# tables in the order they are written, and the pairs that must come together
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DELAY_PAIRS = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

# largest magnitudes taken as SI, far below a table in ns, ps or fF
LARGEST_TIME = 1e-6
LARGEST_CAPACITANCE = 1e-9

# header attributes that name a group, written after the groups so that readers can resolve them
AFTER_GROUPS = {"default_operating_conditions"}

INDENT = "  "
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class LibertyError(ValueError):
    pass


def number(value):
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"non-finite value {value}")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def format_attribute(name, value):
    if isinstance(value, (list, tuple)):
        return f"{name} ({', '.join(str(part) for part in value)});"
    if isinstance(value, bool):
        return f"{name} : {'true' if value else 'false'};"
    return f"{name} : {value};"


def format_index(name, values, scale):
    texts = [number(value / scale) for value in values]

    # points closer than the written precision would collapse into one
    for lower, upper in zip(texts, texts[1:]):
        if not float(upper) > float(lower):
            raise LibertyError(f"{name} points {lower} and {upper} are not distinct when written")
    return f'{name} ("{", ".join(texts)}");'


def format_values(values, scale):
    """A 1-D row or a 2-D table as a Liberty values attribute, scaled into library units."""
    if values and not isinstance(values[0], (list, tuple)):
        return [f'values ("{", ".join(number(value / scale) for value in values)}");']
    lines = ["values ( \\"]
    for i, row in enumerate(values):
        end = ", \\" if i < len(values) - 1 else " \\"
        lines.append(f'{INDENT}"{", ".join(number(value / scale) for value in row)}"{end}')
    lines.append(");")
    return lines


def format_group(head, lines):
    return [f"{head} {{"] + [INDENT + line for line in lines] + ["}"]


def format_table(name, template, index_1, index_2, values, index_scales, value_scale):
    """One table group; index_2 None gives a 1-D table."""
    body = [format_index("index_1", index_1, index_scales[0])]
    if index_2 is not None:
        body.append(format_index("index_2", index_2, index_scales[1]))
    body += format_values(values, value_scale)
    return format_group(f"{name} ({template})", body)


def timing_arcs(cell, families, header):
    """(family, where, arc) of every timing family, held against the cell's pins and the
    kit's templates, which the store cannot know."""
    arcs, seen = [], set()
    for family in TIMING_FAMILIES:
        for arc in families.get(family, {"arcs": []})["arcs"]:
            where = f"{cell.name} {family} arc {arc['related_pin']}->{arc['pin']} " \
                    f"{arc['timing_type']}"
            if arc.get("when") is not None:
                where += f" when {arc['when']}"
            for key in ("pin", "related_pin"):
                if arc[key] not in cell.pins:
                    raise LibertyError(f"{where}: {cell.name} has no pin {arc[key]}")
            if cell.pins[arc["related_pin"]].direction != "input":
                raise LibertyError(f"{where}: related pin {arc['related_pin']} is not an input")

            pin = cell.pins[arc["pin"]]
            kind, wanted = ("delay", "output") if arc["timing_type"] in DELAY_TYPES \
                else ("constraint", "input")
            if pin.direction != wanted:
                raise LibertyError(f"{where}: a {kind} arc must end on an {wanted}, {pin.name} "
                                   f"is {pin.direction}")

            template = header.templates.get(arc["template"])
            if template is None:
                raise LibertyError(f"{where}: template {arc['template']} is not in the kit's "
                                   f"Liberty header")
            dimensions = sum(1 for key in ("variable_1", "variable_2", "variable_3")
                             if key in template)
            if dimensions != (1 if arc.get("index_2") is None else 2):
                raise LibertyError(f"{where}: template {arc['template']} has {dimensions} "
                                   f"variables")

            key = (arc["pin"], arc["related_pin"], arc["timing_type"], arc.get("when"))
            if key in seen:
                raise LibertyError(f"{where} given twice")
            seen.add(key)
            arcs.append((family, where, arc))
    return arcs


def table_index(arc, name):
    """index_1 and index_2 of one table of an arc. The setup, hold, recovery and removal
    tables of the two data edges are refined apart, so a joined arc may give each table an
    index of its own."""
    found = arc.get("indices", {}).get(name)
    if found is not None:
        return found
    return arc["index_1"], arc.get("index_2")


def format_arc(arc, header, where):
    """One timing group of an arc that the store and timing_arcs have checked."""
    timing_type = arc["timing_type"]
    tables = arc["tables"]
    if timing_type in DELAY_TYPES:
        names = DELAY_TABLES
        scales = (header.time_unit, header.capacitance_unit)
    else:
        names = CONSTRAINT_TABLES
        scales = (header.time_unit, header.time_unit)

    body = [f'related_pin : "{arc["related_pin"]}";']
    if timing_type in DELAY_TYPES:
        body.append(f"timing_sense : {arc['timing_sense']};")
    body.append(f"timing_type : {timing_type};")
    if arc.get("when") is not None:
        body += [f'when : "{arc["when"]}";', f'sdf_cond : "{arc["sdf_cond"]}";']
    for name in names:
        if name in tables:
            try:
                body += format_table(name, arc["template"], *table_index(arc, name),
                                     tables[name], scales, header.time_unit)
            except ValueError as error:
                raise LibertyError(f"{where}: {error}") from None
    return format_group("timing ()", body)


def _capacitances(cell, family):
    pins = family["pins"]
    for name in pins:
        if name not in cell.pins:
            raise LibertyError(f"{cell.name}: capacitance given for unknown pin {name}")
        if cell.pins[name].direction != "input":
            raise LibertyError(f"{cell.name}: capacitance given for {name}, which is not an input")

    result = {}
    for pin in cell.pins.values():
        if pin.direction != "input":
            continue
        entry = pins.get(pin.name)
        if entry is None:
            raise LibertyError(f"{cell.name}: no capacitance for input {pin.name}")
        result[pin.name] = {key: entry[key] for key in ("rise_capacitance", "fall_capacitance")}
    return result


def _attributes(cell, families):
    attributes = families.get("attributes", {})
    if not isinstance(attributes, dict):
        raise LibertyError(f"{cell.name}: attributes family is not a mapping")
    result = {}
    for name, value in attributes.items():
        if not IDENTIFIER.fullmatch(name):
            raise LibertyError(f"{cell.name}: attribute name {name!r} is not an identifier")
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise LibertyError(f"{cell.name}: attribute {name} is {value!r}, not a finite number")
        result[name] = float(value)
    return result


def check_both_active(cell, families):
    """Outputs measured with clear and preset both active, against the levels that the ff
    group's clear_preset_var1 and clear_preset_var2 give them."""
    if not all(key in cell.storage for key in ("clear", "preset")):
        return
    where = f"{cell.name} with clear and preset both active"
    states = {}
    for number, state in enumerate(cell.state, 1):
        level = cell.storage.get(f"clear_preset_var{number}")
        if level not in ("L", "H"):
            raise LibertyError(f"{where}: clear_preset_var{number} is {level!r}, and only L "
                               f"and H can be held to a measurement")
        states[state] = 1 if level == "H" else 0

    runs = families.get("non_seq", {}).get("both_active")
    if not runs:
        raise LibertyError(f"{where}: no measurement of the outputs")
    for run in runs:
        for pin in cell.outputs:
            expected = logic.evaluate(pin.function, states)
            found = run["levels"].get(pin.name)
            if found != expected:
                measured = run["shares"].get(pin.name)
                if measured is None:
                    shown = "is not measured"
                elif found is None:
                    shown = f"is between the rails at {measured:.3f} VDD"
                else:
                    shown = f"reads {found} at {measured:.3f} VDD"
                raise LibertyError(f"{where} ({run['first']} first, clock {run['clock']}): "
                                   f"{pin.name} {shown}, but the ff group gives {expected}")


def format_cell(cell, families, header):
    missing = [name for name in REQUIRED_FAMILIES if name not in families]
    if missing:
        raise LibertyError(f"{cell.name}: missing families {', '.join(missing)}")
    check_both_active(cell, families)

    # timing groups by the pin that holds them
    timing = {name: [] for name in cell.pins}
    for _, where, arc in timing_arcs(cell, families, header):
        timing[arc["pin"]] += format_arc(arc, header, where)

    capacitances = _capacitances(cell, families["capacitance"])
    attributes = _attributes(cell, families)

    body = [f"area : {number(cell.area)};"]
    body += [f"{name} : {number(value)};" for name, value in attributes.items()]
    body += format_group("pg_pin (VDD)", ["pg_type : primary_power;", "voltage_name : VDD;"])
    body += format_group("pg_pin (VSS)", ["pg_type : primary_ground;", "voltage_name : VSS;"])
    body += format_group(f"{cell.kind} ({', '.join(cell.state)})",
                         [f'{name} : "{value}";' for name, value in cell.storage.items()])

    outputs = [pin for pin in cell.pins.values() if pin.direction == "output"]
    others = [pin for pin in cell.pins.values() if pin.direction != "output"]
    for pin in outputs + others:
        lines = [f"direction : {pin.direction};"]
        if pin.clock:
            lines.append("clock : true;")
        if pin.function:
            lines.append(f'function : "{pin.function}";')
        if pin.three_state:
            lines.append(f'three_state : "{pin.three_state}";')
        lines += ["related_power_pin : VDD;", "related_ground_pin : VSS;"]
        if pin.name in capacitances:
            rise = capacitances[pin.name]["rise_capacitance"]
            fall = capacitances[pin.name]["fall_capacitance"]
            scale = header.capacitance_unit
            lines += [f"capacitance : {number((rise + fall) / 2 / scale)};",
                      f"rise_capacitance : {number(rise / scale)};",
                      f"fall_capacitance : {number(fall / scale)};"]
        lines += timing[pin.name]
        body += format_group(f"pin ({pin.name})", lines)
    return format_group(f"cell ({cell.name})", body), attributes


def format_header(header, corner):
    lines = []
    deferred = []
    for name, value in header.attributes:
        if name in AFTER_GROUPS:
            deferred.append(format_attribute(name, value))
        else:
            lines.append(format_attribute(name, value))
    lines += [f"voltage_map (VDD, {number(corner.vdd)});", "voltage_map (VSS, 0);"]
    for group in header.groups:
        lines += str(group).splitlines()
    return lines + deferred


def format_library(header, corner, cells, generator="bumtbf emit --liberty"):
    if not cells:
        raise LibertyError("no cells to write")
    names = [cell.name for cell, _ in cells]
    if len(set(names)) != len(names):
        raise LibertyError(f"a cell is given twice: {', '.join(names)}")

    cell_lines = []
    defines = {}
    for cell, families in cells:
        lines, attributes = format_cell(cell, families, header)
        cell_lines += lines
        for name in attributes:
            defines.setdefault(name, f"define ({name}, cell, float);")

    body = format_header(header, corner) + list(defines.values()) + cell_lines
    text = [f"/* generated by {generator} from the ngspice runs of bumtbf, corner {corner.name} */"]
    text += format_group(f"library (bumtbf_{corner.name})", body)
    return "\n".join(text) + "\n"


def write_library(path, header, corner, cells, generator="bumtbf emit --liberty"):
    return write_whole(path, format_library(header, corner, cells, generator=generator))
