import math
import re
from pathlib import Path

from . import logic
from .files import write_whole
from .liberty import DELAY_TYPES, LARGEST_TIME, LibertyError, table_index, timing_arcs
from .table import interpolate, interpolate_1d

# template variables by [specify] setting
TRANSITIONS = {"input_net_transition", "constrained_pin_transition", "related_pin_transition"}
LOADS = {"total_output_net_capacitance"}

EDGES = {"rising": "posedge", "falling": "negedge"}
TABLE_EDGES = {"rise_constraint": "rise", "fall_constraint": "fall"}
WIDTH_EDGES = {"rise_constraint": "posedge", "fall_constraint": "negedge"}

# limit pairs and their timing checks
PAIRS = {"setup": ("setup", "hold"), "hold": ("setup", "hold"),
         "recovery": ("recovery", "removal"), "removal": ("recovery", "removal")}
CHECKS = {("setup", "hold"): "$setuphold", ("setup",): "$setup", ("hold",): "$hold",
          ("recovery", "removal"): "$recrem", ("recovery",): "$recovery",
          ("removal",): "$removal"}

# clear_preset_var levels
LEVELS = {"L": "1'b0", "H": "1'b1", "X": "1'bx"}

INDENT = "  "
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class VerilogError(ValueError):
    pass


def _tokens(text, where):
    try:
        tokens = logic.function_tokens(text)
    except logic.LogicError as error:
        raise VerilogError(f"{where}: {error}") from None
    if not tokens:
        raise VerilogError(f"{where}: empty function")
    return tokens


def expression(text, names, where):
    """A Liberty boolean function as a Verilog expression, grouped as logic.evaluate reads it."""
    tokens = _tokens(text, where)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position == len(tokens):
            raise VerilogError(f"{where}: function {text!r} ends early")
        position += 1
        return tokens[position - 1]

    # parts are (text, operator), with None for an operand that needs no parentheses
    def join(left, operator, right):
        parts = [part if part[1] in (None, operator) else (f"({part[0]})", None)
                 for part in (left, right)]
        return f"{parts[0][0]} {operator} {parts[1][0]}", operator

    def either():
        value = both()
        while peek() in ("+", "|"):
            take()
            value = join(value, "|", both())
        return value

    def both():
        value = one()
        while peek() is not None and peek() not in ("+", "|", ")"):
            operator = "^" if peek() == "^" else "&"
            if peek() in ("*", "&", "^"):
                take()
            value = join(value, operator, one())
        return value

    def one():
        token = take()
        if token == "!":
            inner = one()
            value = (f"~{inner[0]}" if inner[1] is None else f"~({inner[0]})", None)
        elif token == "(":
            value = either()
            if take() != ")":
                raise VerilogError(f"{where}: unbalanced parentheses in {text!r}")
        elif token in ("0", "1"):
            value = (f"1'b{token}", None)
        elif token in names:
            value = (token, None)
        else:
            raise VerilogError(f"{where}: {token!r} in {text!r} is no pin or state")
        while peek() == "'":
            take()
            value = (f"~{value[0]}" if value[1] is None else f"~({value[0]})", None)
        return value

    result = either()
    if position != len(tokens):
        raise VerilogError(f"{where}: unreadable function {text!r}")
    return result[0]


def single_pin(text, pins, where):
    """The pin of a one-pin function and the level at which the function is true."""
    names = {token for token in _tokens(text, where) if _NAME.fullmatch(token)}
    if len(names) != 1 or next(iter(names)) not in pins:
        raise VerilogError(f"{where}: {text!r} is not a function of one input pin")
    name = names.pop()
    try:
        levels = [logic.evaluate(text, {name: level}) for level in (0, 1)]
    except logic.LogicError as error:
        raise VerilogError(f"{where}: {error}") from None
    if levels not in ([0, 1], [1, 0]):
        raise VerilogError(f"{where}: {text!r} does not follow {name}")
    return name, levels[1]


def nanoseconds(value, where):
    if not math.isfinite(value) or abs(value) > LARGEST_TIME:
        raise VerilogError(f"{where} is {value:g} s: not a time in seconds")
    text = f"{value * 1e9:.3f}"
    return "0.000" if text == "-0.000" else text


def template_variables(header):
    return {name: tuple(str(group[key]) for key in ("variable_1", "variable_2", "variable_3")
                        if key in group)
            for name, group in header.templates.items()}


class Point:
    """The input transition and load at which every specify value is read."""

    def __init__(self, specify):
        try:
            self.transition = float(specify["transition_ps"]) * 1e-12
            self.load = float(specify["load_ff"]) * 1e-15
        except (KeyError, TypeError, ValueError) as error:
            raise VerilogError(f"settings [specify] needs transition_ps and load_ff: "
                               f"{error}") from None
        if not (math.isfinite(self.transition) and math.isfinite(self.load)
                and self.transition > 0 and self.load > 0):
            raise VerilogError("settings [specify] transition_ps and load_ff must be positive")


def table_value(arc, name, templates, point, where):
    """The arc's table interpolated at the point, in seconds."""
    where = f"{where} {name}"
    at = []
    for variable in templates[arc["template"]]:
        if variable in TRANSITIONS:
            at.append(point.transition)
        elif variable in LOADS:
            at.append(point.load)
        else:
            raise VerilogError(f"{where}: template variable {variable} has no specify setting")
    index_1, index_2 = table_index(arc, name)
    if index_2 is None:
        value = interpolate_1d(index_1, arc["tables"][name], *at)
    else:
        value = interpolate(index_1, index_2, arc["tables"][name], *at)
    nanoseconds(value, where)
    return value


def delay_path(cell, arc, templates, point, where):
    timing_type, related, pin = arc["timing_type"], arc["related_pin"], arc["pin"]
    if timing_type.startswith("three_state"):
        raise VerilogError(f"{where}: three-state paths are not modelled")
    rise, fall = (table_value(arc, name, templates, point, where)
                  if name in arc["tables"] else None for name in ("cell_rise", "cell_fall"))

    # the tables are positive, but the specify point may lie off their grid
    for name, value in (("cell_rise", rise), ("cell_fall", fall)):
        if value is not None and value <= 0:
            raise VerilogError(f"{where} {name} is {value:g} s at the specify point")

    inverted = False
    if timing_type in ("rising_edge", "falling_edge"):
        edge = EDGES[timing_type.split("_")[0]]
        try:
            levels = [logic.output_level(cell, pin, state) for state in (0, 1)]
        except (logic.LogicError, KeyError):
            levels = None
        # yosys reads -: as an indexed part select, so an inverted output gets no polarity
        polarity = "+" if levels == [0, 1] else ""
        inverted = levels == [1, 0]
        source = f"{edge} {related} => ({pin} {polarity}: {cell.data_pin})"
    elif (rise is None or fall is None) and arc["timing_sense"] != "non_unate":
        # single-edge clear, preset or combinational path
        level = 1 if fall is None else 0
        follows = arc["timing_sense"] == "positive_unate"
        edge = "posedge" if (level == 1) == follows else "negedge"
        source = f"{edge} {related} => ({pin} +: 1'b{level})"
    else:
        polarity = {"positive_unate": " +", "negative_unate": " -"}.get(arc["timing_sense"], "")
        source = f"{related}{polarity} => {pin}"

    values = [nanoseconds(value, where) for value in (rise, fall) if value is not None]
    delays = f"({values[0]}, {values[1]})" if len(values) == 2 else values[0]
    return f"({source}) = {delays};", inverted


def _limits(arc, templates, point, where):
    """{edge of the constrained pin: seconds} of a constraint arc's tables."""
    return {TABLE_EDGES[name]: table_value(arc, name, templates, point, where)
            for name in ("rise_constraint", "fall_constraint") if name in arc["tables"]}


def timing_check(pair, group, templates, point):
    """One timing check of a setup and hold or recovery and removal pair, or of a lone limit."""
    (pin, related, edge), found = pair, {}
    for kind, (where, arc) in group.items():
        found[kind] = _limits(arc, templates, point, where)

    # data edge and larger limits
    edges = {edge for limits in found.values() for edge in limits}
    event = f"{'posedge' if edges == {'rise'} else 'negedge'} {pin}" if len(edges) == 1 else pin
    values, notes = [], []
    for kind, limits in found.items():
        taken = max(limits, key=lambda edge: limits[edge])
        values.append(nanoseconds(limits[taken], f"{group[kind][0]} {taken}_constraint"))
        if len(limits) == 2:
            other = "fall" if taken == "rise" else "rise"
            if limits[taken] == limits[other]:
                notes.append(f"{kind} alike on both edges")
            else:
                notes.append(f"{kind} from its {taken} ({other} gives "
                             f"{nanoseconds(limits[other], group[kind][0])})")

    # clock edge first in $setuphold and $hold
    kinds = tuple(found)
    reference = f"{edge} {related}"
    events = [reference, event] if kinds in (("setup", "hold"), ("hold",)) else [event, reference]
    line = f"{CHECKS[kinds]}({', '.join(events + values)});"
    note = f"// larger edge of {pin} kept: {', '.join(notes)}" if notes else None
    negative = any(value.startswith("-") for value in values)
    return line, note, negative


def pulse_widths(arc, templates, point, where):
    lines = []
    for name, edge in WIDTH_EDGES.items():
        if name in arc["tables"]:
            value = table_value(arc, name, templates, point, where)
            if value <= 0:
                raise VerilogError(f"{where} {name} is {value:g} s at the specify point")
            lines.append(f"$width({edge} {arc['pin']}, {nanoseconds(value, where)});")
    return lines


def specify_block(cell, families, header, point):
    templates = template_variables(header)
    try:
        arcs = timing_arcs(cell, families, header)
    except LibertyError as error:
        raise VerilogError(str(error)) from None

    paths, checks, widths = [], [], []
    pairs = {}
    inverted = negative = conditional = False
    for _, where, arc in arcs:
        timing_type = arc["timing_type"]

        # the path without a condition carries the slowest of the conditional arcs
        if arc.get("when") is not None:
            conditional = True
            continue
        if timing_type in DELAY_TYPES:
            line, flipped = delay_path(cell, arc, templates, point, where)
            paths.append(line)
            inverted |= flipped
            continue
        if timing_type == "min_pulse_width":
            widths += pulse_widths(arc, templates, point, where)
            continue
        name, _, edge = timing_type.rpartition("_")
        kind = name.removeprefix("non_seq_")
        key = (arc["pin"], arc["related_pin"], EDGES[edge], PAIRS[kind], kind != name)
        pairs.setdefault(key, {})[kind] = (where, arc)

    for (pin, related, edge, order, non_seq), group in pairs.items():
        ordered = {kind: group[kind] for kind in order if kind in group}
        line, note, below = timing_check((pin, related, edge), ordered, templates, point)
        if non_seq:
            checks.append(f"// non_seq: {pin} against {edge} {related}, both asynchronous")
        checks += [note, line] if note else [line]
        negative |= below

    lines = [f"// values at {point.transition * 1e12:g} ps input transition and "
             f"{point.load * 1e15:g} fF load"]
    if inverted:
        lines.append("// yosys reads -: as a part select, so inverted outputs carry no polarity")
    if conditional:
        lines.append("// arcs with a when condition are left to the Liberty; each path below is "
                     "the slowest that its conditions allow")
    lines += paths
    if negative:
        lines.append("// negative limits: vcs and xcelium keep them only with +neg_tchk, and "
                     "zero them otherwise")
    lines += checks + widths
    return ["specify"] + [INDENT + line for line in lines] + ["endspecify"]


def _assignments(states, values):
    return [f"{state} <= {value};" for state, value in zip(states, values) if value is not None]


def _branches(branches):
    """An if chain of (condition, assignments), a last condition None standing for else."""
    lines = []
    for number, (condition, assigned) in enumerate(branches):
        if condition is None:
            head = "begin" if number == 0 else "end else begin"
        else:
            head = f"{'if' if number == 0 else 'end else if'} ({condition}) begin"
        lines += [head] + [INDENT + line for line in assigned]
    return lines + ["end"]


def _complement(value):
    if value in ("1'b0", "1'b1"):
        return "1'b1" if value == "1'b0" else "1'b0"
    if value == "1'bx":
        return value
    return f"~{value}" if _NAME.fullmatch(value) else f"~({value})"


def storage_body(cell):
    """The register or latch of the ff or latch group, as always blocks."""
    where = f"{cell.name} {cell.kind} group"
    storage, states = cell.storage, list(cell.state)
    inputs = [name for name, pin in cell.pins.items() if pin.direction == "input"]
    if len(states) not in (1, 2):
        raise VerilogError(f"{where}: {len(states)} state variables")
    clash = sorted(set(states) & set(cell.pins))
    if clash:
        raise VerilogError(f"{where}: state {', '.join(clash)} is also a pin")
    for key in ("clocked_on_also", "power_down_function"):
        if key in storage:
            raise VerilogError(f"{where}: {key} is not modelled")

    data_key, clock_key = ("next_state", "clocked_on") if cell.kind == "ff" \
        else ("data_in", "enable")
    if data_key not in storage or clock_key not in storage:
        raise VerilogError(f"{where}: no {data_key} or {clock_key}")
    data = expression(storage[data_key], set(inputs) | set(states), f"{where} {data_key}")

    def both(value):
        return [value, _complement(value)][:len(states)]

    controls = [(key, storage[key]) for key in ("clear", "preset") if key in storage]
    branches = []
    if len(controls) == 2:
        condition = expression(f"({controls[0][1]}) * ({controls[1][1]})", set(inputs),
                               f"{where} clear and preset")
        values = []
        for number in range(len(states)):
            level = storage.get(f"clear_preset_var{number + 1}")
            if level not in (*LEVELS, "N", "T"):
                raise VerilogError(f"{where}: clear_preset_var{number + 1} is {level!r}")
            values.append(LEVELS.get(level, None if level == "N" else f"~{states[number]}"))
        branches.append((condition, _assignments(states, values)))
    for key, text in controls:
        level = "1'b0" if key == "clear" else "1'b1"
        branches.append((expression(text, set(inputs), f"{where} {key}"),
                         _assignments(states, both(level))))

    if cell.kind == "latch":
        enable = expression(storage["enable"], set(inputs), f"{where} enable")
        branches.append((enable, _assignments(states, both(data))))
        return ["always @*"] + [INDENT + line for line in _branches(branches)]

    clock, level = single_pin(storage["clocked_on"], inputs, f"{where} clocked_on")
    events = [f"{'posedge' if level else 'negedge'} {clock}"]
    releases = []
    for key, text in controls:
        pin, active = single_pin(text, inputs, f"{where} {key}")
        events.append(f"{'posedge' if active else 'negedge'} {pin}")
        releases.append(f"{'negedge' if active else 'posedge'} {pin}")
    branches.append((None, _assignments(states, both(data))))
    lines = [f"always @({' or '.join(events)})"]
    lines += [INDENT + line for line in _branches(branches)]
    if len(controls) == 2:
        # the release of one control while the other holds is no edge of the list above, so
        # a second block lets the other take over. yosys proc refuses it and simulators do not
        lines += ["", "// the other control takes over when one is released",
                  f"always @({' or '.join(releases)})"]
        lines += [INDENT + line for line in _branches(branches[1:3])]
    return lines


def format_model(cell, families, header, specify, corner_name, generator):
    inputs = [pin for pin in cell.pins.values() if pin.direction == "input"]
    outputs = [pin for pin in cell.pins.values() if pin.direction == "output"]
    others = [pin.name for pin in cell.pins.values() if pin.direction not in ("input", "output")]
    if others:
        raise VerilogError(f"{cell.name}: pins {', '.join(others)} are neither input nor output")
    point = Point(specify)

    ports = [f"output {pin.name}" for pin in outputs] + [f"input {pin.name}" for pin in inputs]
    body = [f"reg {state};" for state in cell.state] + [""]
    body += storage_body(cell) + [""]
    names = set(cell.state) | {pin.name for pin in inputs}
    for pin in outputs:
        if not pin.function:
            raise VerilogError(f"{cell.name}: output {pin.name} has no function")
        body.append(f"assign {pin.name} = "
                    f"{expression(pin.function, names, f'{cell.name} pin {pin.name}')};")
    body += [""] + specify_block(cell, families, header, point)

    lines = [f"// generated by {generator} from the ngspice runs of bumtbf, corner {corner_name}",
             "`timescale 1ns/1ps", "", f"module {cell.name} ("]
    lines += [f"{INDENT}{port}{',' if number < len(ports) - 1 else ''}"
              for number, port in enumerate(ports)]
    lines += [");"] + [INDENT + line if line else "" for line in body] + ["endmodule"]
    return "\n".join(lines) + "\n"


def write_models(folder, entries, header, specify, corner_name, generator):
    """One model for each (cell, families) entry, all checked before any is written."""
    texts = [(cell.name, format_model(cell, families, header, specify, corner_name, generator))
             for cell, families in entries]
    return [write_whole(Path(folder) / f"{name}.v", text) for name, text in texts]
