import math
import re
from dataclasses import dataclass

# OpenSTA's write_sdf writes no non_seq_setup or non_seq_hold, so emit adds them as SETUP and
# HOLD entries of the constrained pin against the related one, in CELL entries of their own
KEYWORDS = {"setup": "SETUP", "hold": "HOLD"}
EDGES = {"^": "posedge", "v": "negedge"}
LINE = re.compile(r"bumtbf non_seq (setup|hold) ([v^]) (\S+) ([v^]) (\S+) (\S+) (\S+) ([01]) "
                  r"(\S+) (\S+)")
PLAIN = re.compile(r"[A-Za-z0-9_]")


class CheckError(ValueError):
    pass


@dataclass(frozen=True)
class Check:
    role: str
    related_edge: str
    related: str
    constrained_edge: str
    constrained: str
    low: float
    high: float
    annotated: bool
    cell: str
    instance: str

    @property
    def key(self):
        return (self.instance, self.role, self.related_edge, self.related,
                self.constrained_edge, self.constrained)


def parse(line):
    """The check of one line that the script prints, or None for another line."""
    if not line.startswith("bumtbf non_seq"):
        return None
    match = LINE.fullmatch(line.strip())
    if not match:
        raise CheckError(f"unparsed non_seq line {line.strip()!r}")
    role, related_edge, related, constrained_edge, constrained, low, high, flag, cell, \
        instance = match.groups()
    values = []
    for text in (low, high):
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CheckError(f"non_seq {role} of {instance} is {text!r}, not a finite time")
        values.append(value)
    return Check(role, related_edge, related, constrained_edge, constrained, *values,
                 flag == "1", cell, instance)


def sdf_name(instance):
    """An instance's full name as an SDF identifier: every character other than a letter, a
    digit or an underscore escaped, and the hierarchy separator kept as the divider."""
    parts, part, escaped = [], "", False
    for character in instance:
        if escaped:
            part += "\\" + character
            escaped = False
        elif character == "\\":
            escaped = True
        elif character == "/":
            parts.append(part)
            part = ""
        elif PLAIN.fullmatch(character):
            part += character
        else:
            part += "\\" + character
    if escaped or not part or not all(parts):
        raise CheckError(f"instance name {instance!r} has an empty or unfinished part")
    return "/".join(parts + [part])


def number(value, digits):
    text = f"{value:.{digits}f}"
    return text[1:] if float(text) == 0 and text.startswith("-") else text


def entries(checks, digits):
    """CELL entries that hold the checks, one for each instance, in the order of the names."""
    by_instance = {}
    for check in checks:
        by_instance.setdefault(check.instance, []).append(check)
    lines = []
    for instance in sorted(by_instance):
        found = sorted(by_instance[instance], key=lambda check: check.key)
        if len({check.cell for check in found}) != 1:
            raise CheckError(f"instance {instance} is given two cells")
        lines += [" (CELL", f'  (CELLTYPE "{found[0].cell}")', f"  (INSTANCE {sdf_name(instance)})",
                  "  (TIMINGCHECK"]
        for check in found:
            lines.append(f"    ({KEYWORDS[check.role]} ({EDGES[check.constrained_edge]} "
                         f"{check.constrained}) ({EDGES[check.related_edge]} {check.related}) "
                         f"({number(check.low, digits)}::{number(check.high, digits)}))")
        lines += ["  )", " )"]
    return lines


def add(text, checks, digits):
    """The SDF with the checks added ahead of the closing parenthesis of its DELAYFILE."""
    if not checks:
        return text
    body = text.rstrip()
    if not body.endswith(")"):
        raise CheckError("the SDF does not end with the DELAYFILE's closing parenthesis")
    return body[:-1].rstrip() + "\n" + "\n".join(entries(checks, digits)) + "\n)\n"


def compare(written, read, digits):
    """Every check written must be read back annotated with its written values, and none
    beside them."""
    written = {check.key: check for check in written}
    read_back = {}
    for check in read:
        if check.key in read_back:
            raise CheckError(f"non_seq {check.role} of {check.instance} is read twice")
        read_back[check.key] = check
    problems = [f"{key[1]} {key[0]}/{key[3]} -> {key[0]}/{key[5]} not read back"
                for key in sorted(set(written) - set(read_back))]
    problems += [f"{key[1]} {key[0]}/{key[3]} -> {key[0]}/{key[5]} read back but not written"
                 for key in sorted(set(read_back) - set(written))]
    step = 10.0 ** -digits
    for key in sorted(set(written) & set(read_back)):
        check, found = written[key], read_back[key]
        where = f"{key[1]} {key[0]}/{key[3]} -> {key[0]}/{key[5]}"
        if not found.annotated:
            problems.append(f"{where} not annotated by the SDF")
            continue
        for value, got in ((check.low, found.low), (check.high, found.high)):
            expected = float(number(value, digits))
            # the script prints six decimals of the unit
            if abs(got - expected) > 0.6e-6 or abs(got - value) > 0.5 * step + 1e-9:
                problems.append(f"{where} read back as {got:g}, written {expected:g}")
    if problems:
        more = f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""
        raise CheckError(f"non_seq checks: {problems[0]}{more}")
