import math
import re
from dataclasses import dataclass

from .design import unescape

# OpenSTA's write_sdf writes no non_seq_setup or non_seq_hold, so emit adds them as SETUP and
# HOLD entries of the constrained pin against the related one, in CELL entries of their own
KEYWORDS = {"setup": "SETUP", "hold": "HOLD"}
EDGES = {"^": "posedge", "v": "negedge"}
LINE = re.compile(r"bumtbf non_seq (setup|hold) ([v^]) (\S+) ([v^]) (\S+) (\S+) (\S+) ([01]) "
                  r"(\S+) (\S+(?: \S+)*)")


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
    instance: tuple           # levels of the instance path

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
        levels = match.groups()
    instance = tuple(unescape(level) for level in levels.split())
    values = []
    for text in (low, high):
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CheckError(f"non_seq {role} of {'/'.join(instance)} is {text!r}, not a finite "
                             f"time")
        values.append(value)
    return Check(role, related_edge, related, constrained_edge, constrained, *values,
                 flag == "1", cell, instance)


def number(value, digits):
    text = f"{value:.{digits}f}"
    return text[1:] if float(text) == 0 and text.startswith("-") else text


def entries(checks, digits, path):
    """CELL entries that hold the checks, one for each instance in the order of the names, with
    path giving the SDF path of an instance's levels."""
    by_instance = {}
    for check in checks:
        by_instance.setdefault(check.instance, []).append(check)
    lines = []
    for instance in sorted(by_instance):
        found = sorted(by_instance[instance], key=lambda check: check.key)
        if len({check.cell for check in found}) != 1:
            raise CheckError(f"instance {'/'.join(instance)} is given two cells")
        lines += [" (CELL", f'  (CELLTYPE "{found[0].cell}")', f"  (INSTANCE {path(instance)})",
                  "  (TIMINGCHECK"]
        for check in found:
            lines.append(f"    ({KEYWORDS[check.role]} ({EDGES[check.constrained_edge]} "
                         f"{check.constrained}) ({EDGES[check.related_edge]} {check.related}) "
                         f"({number(check.low, digits)}::{number(check.high, digits)}))")
        lines += ["  )", " )"]
    return lines


def add(text, checks, digits, path):
    """The SDF with the checks added ahead of the closing parenthesis of its DELAYFILE."""
    if not checks:
        return text
    body = text.rstrip()
    if not body.endswith(")"):
        raise CheckError("the SDF does not end with the DELAYFILE's closing parenthesis")
    return body[:-1].rstrip() + "\n" + "\n".join(entries(checks, digits, path)) + "\n)\n"


def arc(key):
    instance = "/".join(key[0])
    return f"{key[1]} {instance}/{key[3]} -> {instance}/{key[5]}"


def compare(written, read, digits):
    """Every check written must be read back annotated with its written values, and none
    beside them."""
    written = {check.key: check for check in written}
    read_back = {}
    for check in read:
        if check.key in read_back:
            raise CheckError(f"{arc(check.key)} is read twice")
        read_back[check.key] = check
    problems = [f"{arc(key)} not read back" for key in sorted(set(written) - set(read_back))]
    problems += [f"{arc(key)} read back but not written"
                 for key in sorted(set(read_back) - set(written))]
    step = 10.0 ** -digits
    for key in sorted(set(written) & set(read_back)):
        check, found = written[key], read_back[key]
        where = arc(key)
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
