import re
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path


class DesignError(RuntimeError):
    pass


@dataclass(frozen=True)
class Instance:
    module: str
    name: str
    line: int


# Only what choosing the top and checking module definitions needs: OpenSTA reads and
# links the netlist itself. Escaped identifiers come first, so that a comment marker or a
# semicolon inside one is taken as part of the name.
_TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?(?:\*/|\Z))
  | (?P<attribute>\(\*.*?(?:\*\)|\Z))
  | (?P<string>"(?:\\.|[^"\\\n])*")
  | (?P<escaped>\\\S+)
  | (?P<number>\d[\d_]*(?:\s*'[sS]?[bBoOdDhH]\s*[\w?]+)?|'[sS]?[bBoOdDhH]\s*[\w?]+)
  | (?P<name>[A-Za-z_][\w$]*)
  | (?P<other>.)
""", re.VERBOSE | re.DOTALL)
_SKIPPED = {"space", "comment", "attribute"}
_KEYWORDS = {"input", "output", "inout", "wire", "reg", "tri", "wand", "wor", "supply0",
             "supply1", "assign", "parameter", "localparam", "defparam", "integer", "genvar",
             "real", "time", "always", "initial", "function", "task", "specify", "generate",
             "module", "macromodule", "endmodule"}


def tokens(text):
    """(kind, text, line) of every token that is not space, a comment or an attribute."""
    newlines = [match.start() for match in re.finditer("\n", text)]
    for match in _TOKEN.finditer(text):
        if match.lastgroup not in _SKIPPED:
            yield match.lastgroup, match.group(), bisect_right(newlines, match.start()) + 1


def identifier(kind, text):
    """A Verilog name as OpenSTA keeps it: an escaped name without its backslash."""
    if kind == "escaped":
        return text[1:]
    if kind == "name" and text not in _KEYWORDS:
        return text
    return None


def statements(text):
    """Statements as token lists, split at semicolons outside parentheses.

    endmodule ends a statement of its own, because it takes no semicolon.
    """
    current, depth = [], 0
    for token in tokens(text):
        kind, value, _ = token
        if not current and depth == 0 and value == "endmodule":
            yield [token]
            continue
        current.append(token)
        if value in "([{" and kind == "other":
            depth += 1
        elif value in ")]}" and kind == "other":
            depth = max(0, depth - 1)
        elif value == ";" and kind == "other" and depth == 0:
            yield current
            current, depth = [], 0
    if current:
        yield current


def _group_end(statement, start):
    """Index just past the bracketed group that opens at start."""
    depth = 0
    for index in range(start, len(statement)):
        kind, value, _ = statement[index]
        if kind == "other" and value in "([{":
            depth += 1
        elif kind == "other" and value in ")]}":
            depth -= 1
            if depth == 0:
                return index + 1
    return len(statement)


def instantiations(statement):
    """Instances of one statement of the form TYPE [#(...)] NAME [range] (...), ..."""
    if len(statement) < 3:
        return []
    module = identifier(*statement[0][:2])
    if module is None:
        return []
    index = 1
    if statement[index][1] == "#":
        if index + 1 >= len(statement) or statement[index + 1][1] != "(":
            return []
        index = _group_end(statement, index + 1)

    found = []
    while index < len(statement):
        kind, value, line = statement[index]
        name = identifier(kind, value)
        if name is None:
            return found
        index += 1
        if index < len(statement) and statement[index][1] == "[":
            index = _group_end(statement, index)
        if index >= len(statement) or statement[index][1] != "(":
            return found
        found.append(Instance(module, name, line))
        index = _group_end(statement, index)
        if index >= len(statement) or statement[index][1] != ",":
            return found
        index += 1
    return found


def read_netlist(path):
    """Modules of a mapped Verilog netlist in file order, each with its instances."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no netlist file {path}")
    modules, current = {}, None
    for statement in statements(path.read_text(errors="replace")):
        first = statement[0][1]
        if first in ("module", "macromodule"):
            name = identifier(*statement[1][:2]) if len(statement) > 1 else None
            if name is None:
                raise DesignError(f"{path} line {statement[0][2]}: module without a name")
            current = modules.setdefault(name, [])
        elif first == "endmodule":
            current = None
        elif current is not None:
            current.extend(instantiations(statement))
    if not modules:
        raise DesignError(f"{path} holds no module")
    return modules


def current_designs(path):
    """(name, line) of every current_design in an SDC that names a design."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no SDC file {path}")
    found = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split("#", 1)[0].split() if not line.lstrip().startswith("#") else []
        if not words or words[0] != "current_design" or len(words) == 1:
            continue
        name = words[1].strip("{}\"")
        if len(words) > 2 or not name or re.search(r"[\[\]$;{}\"]", name):
            raise DesignError(f"{path} line {number}: current_design is not read beyond a "
                              f"plain module name: {line.strip()}")
        found.append((name.removeprefix("\\"), number))
    return found


def choose_top(modules, netlist, sdc, top=None):
    """The top: --top, else the SDC's current_design, else the one uninstantiated module."""
    named = current_designs(sdc)
    if top is not None and top not in modules:
        raise DesignError(f"--top {top} names no module of {netlist}")
    if top is None and named:
        name, line = named[0]
        if name not in modules:
            raise DesignError(f"{sdc} line {line}: current_design {name} names no module of "
                              f"{netlist}")
        top = name
    if top is None:
        instantiated = {instance.module for instances in modules.values()
                        for instance in instances}
        tops = [module for module in modules if module not in instantiated]
        if len(tops) != 1:
            raise DesignError(f"{netlist} has {len(tops)} top modules "
                              f"({', '.join(tops or modules)}), and neither --top nor the "
                              f"SDC's current_design names one")
        top = tops[0]
    for name, line in named:
        if name != top:
            raise DesignError(f"{sdc} line {line}: current_design {name} is not the top {top}")
    return top


def undefined(modules, top, cells):
    """The first instance under the top whose module neither the netlist nor a cell defines.

    Gives (parent module, instance) or None.
    """
    seen, pending = {top}, [top]
    while pending:
        parent = pending.pop(0)
        for instance in modules[parent]:
            if instance.module in modules:
                if instance.module not in seen:
                    seen.add(instance.module)
                    pending.append(instance.module)
            elif instance.module not in cells:
                return parent, instance
    return None


# names in OpenSTA's output

def unescape(name):
    """One part of a name as OpenSTA prints it, without its backslash escapes."""
    return re.sub(r"\\(.)", r"\1", name, flags=re.DOTALL)


def path_name(text):
    """A pin or instance path as OpenSTA's reports print it, as a tuple of its levels.

    The reports escape a divider, a bracket or a backslash inside a name (r\\/a\\[0\\]),
    and separate the levels with a bare divider.
    """
    parts, current, escaped = [], [], False
    for character in text:
        if escaped:
            current.append(character)
            escaped = False
        elif character == "\\":
            escaped = True
        elif character == "/":
            parts.append("".join(current))
            current = []
        else:
            current.append(character)
    parts.append("".join(current))
    if escaped or "" in parts:
        raise DesignError(f"OpenSTA name {text!r} cannot be split into its levels")
    return tuple(parts)
