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


def side_states(cell):
    """Levels of the side pins under which the data pin alone sets the next state.

    Clear and preset must be inactive and the next state must follow the data pin.
    The first such assignment in pin order is taken, so a run is fully named by its inputs.
    """
    next_key = "next_state" if cell.kind == "ff" else "data_in"
    side = [name for name, pin in cell.pins.items()
            if pin.direction == "input" and name not in (cell.clock_pin, cell.data_pin)]
    for levels in itertools.product((1, 0), repeat=len(side)):
        values = dict(zip(side, levels))
        if any(evaluate(cell.storage[key], values | {cell.data_pin: 0, cell.clock_pin: 0})
               for key in ("clear", "preset") if key in cell.storage):
            continue
        follows = all(evaluate(cell.storage[next_key], values | {cell.data_pin: level}) == level
                      for level in (0, 1))
        if follows:
            return values
    raise LogicError(f"{cell.name}: no side-pin state lets {cell.data_pin} set the next state")


def output_level(cell, pin_name, state):
    """Level of an output for a stored state 0 or 1 (function IQ or IQN)."""
    function = cell.pins[pin_name].function
    names = {cell.state[0]: state}
    if len(cell.state) > 1:
        names[cell.state[1]] = 1 - state
    return evaluate(function, names)
