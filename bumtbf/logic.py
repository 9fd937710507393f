import itertools
import re

_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_\[\]]*|[()!'*&+|^]|[01])")


class LogicError(ValueError):
    pass


def function_tokens(text):
    """Names, operators and constants of a Liberty boolean function."""
    position = 0
    found = []
    text = str(text).strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise LogicError(f"unreadable function {text!r} at {text[position:]!r}")
        found.append(match.group(1))
        position = match.end()
    return found


def evaluate(text, values):
    """Value of a Liberty boolean function for a dict of pin values (0 or 1)."""
    tokens = function_tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = tokens[position]
        position += 1
        return token

    def expression():
        value = term()
        while peek() in ("+", "|"):
            take()
            value = value | term()
        return value

    def term():
        value = factor()
        while peek() is not None and peek() not in ("+", "|", ")"):
            if peek() in ("*", "&"):
                take()
                value = value & factor()
            elif peek() == "^":
                take()
                value = value ^ factor()
            else:
                # juxtaposition is an AND in Liberty
                value = value & factor()
        return value

    def factor():
        token = take() if peek() is not None else None
        if token is None:
            raise LogicError(f"function {text!r} ends early")
        if token == "!":
            value = 1 - factor()
        elif token == "(":
            value = expression()
            if peek() != ")":
                raise LogicError(f"unbalanced parentheses in {text!r}")
            take()
        elif token in ("0", "1"):
            value = int(token)
        elif token in values:
            value = int(values[token])
        else:
            raise LogicError(f"{token!r} in {text!r} has no value")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    result = expression()
    if position != len(tokens):
        raise LogicError(f"unreadable function {text!r}")
    return result


def _storage_pins(cell):
    """Inputs read by the clear and preset functions."""
    names = set()
    for key in ("clear", "preset"):
        if key in cell.storage:
            names.update(function_tokens(cell.storage[key]))
    return names


def _follows(cell, pin, values):
    """Whether the next state equals pin's level under values, clear and preset inactive."""
    next_key = "next_state" if cell.kind == "ff" else "data_in"
    if any(evaluate(cell.storage[key], values | {pin: 0, cell.clock_pin: 0})
           for key in ("clear", "preset") if key in cell.storage):
        return False
    return all(evaluate(cell.storage[next_key], values | {pin: level}) == level
               for level in (0, 1))


def _side_pins(cell, pin):
    return [name for name, entry in cell.pins.items()
            if entry.direction == "input" and name not in (cell.clock_pin, pin)]


def side_states(cell, pin=None):
    """Levels of the other inputs under which pin (the data pin by default) alone sets the
    next state, and sets it to its own level.

    Clear and preset must be inactive. The first such assignment in pin order, each pin
    tried high first, is taken, so a run is fully named by its inputs.
    """
    pin = pin or cell.data_pin
    side = _side_pins(cell, pin)
    for levels in itertools.product((1, 0), repeat=len(side)):
        values = dict(zip(side, levels))
        if _follows(cell, pin, values):
            return values
    raise LogicError(f"{cell.name}: no side-pin state lets {pin} set the next state")


def condition(cell, pin):
    """The side pins, with their levels, on which it depends whether pin sets the next state.

    A side pin belongs to the condition where flipping it alone, in the side states of pin,
    stops pin from setting the next state. Clear and preset pins are left out.
    """
    values = side_states(cell, pin)
    asynchronous = _storage_pins(cell)
    return {name: level for name, level in values.items()
            if name not in asynchronous and not _follows(cell, pin, values | {name: 1 - level})}


def launch_pins(cell):
    """Inputs that can set the next state, the data pin first, then in pin order."""
    found = [cell.data_pin]
    asynchronous = _storage_pins(cell)
    for name, entry in cell.pins.items():
        if entry.direction != "input" or name in found or name == cell.clock_pin \
                or name in asynchronous:
            continue
        try:
            side_states(cell, name)
        except LogicError:
            continue
        found.append(name)
    return found


def data_inputs(cell):
    """The inputs through which a clock edge launches data: every launch pin but those on
    which it depends whether the data pin sets the next state (SCE of a scan cell)."""
    selecting = condition(cell, cell.data_pin)
    return [pin for pin in launch_pins(cell) if pin not in selecting]


def allows(cell, when, pin):
    """Whether a when condition holds in the side states of pin and reads only the pins of
    its condition, so that the arc of that condition is measured through pin."""
    if when is None:
        return True
    needed = condition(cell, pin)
    names = {token for token in function_tokens(when) if token in cell.pins}
    if not names <= set(needed):
        return False
    return evaluate(when, needed) == 1


def output_level(cell, pin_name, state):
    """Level of an output for a stored state 0 or 1 (function IQ or IQN)."""
    function = cell.pins[pin_name].function
    names = {cell.state[0]: state}
    if len(cell.state) > 1:
        names[cell.state[1]] = 1 - state
    return evaluate(function, names)
