import hashlib
import json
import math
from pathlib import Path
from typing import NamedTuple

from . import __version__, kit, logic
from .files import write_whole
from .liberty import (CONSTRAINT_TABLES, CONSTRAINT_TYPES, DELAY_PAIRS, DELAY_TABLES,
                      DELAY_TYPES, LARGEST_CAPACITANCE, LARGEST_TIME, TIMING_SENSES)
from .table import check_table

PACKAGE = kit.PACKAGE


class Reads(NamedTuple):
    sections: tuple
    decks: tuple
    modules: tuple


# inputs of each family besides the shared ones below, so that a change redoes only the
# families that read it
CONSTRAINT = Reads(("constraint",), ("capture.sp",),
                   ("measure/constraint.py", "measure/capture.py", "measure/latch.py",
                    "table.py"))
FAMILIES = {
    "delay": Reads(("delay",), ("delay.sp", "transparent.sp"),
                   ("measure/delay.py", "measure/latch.py", "table.py")),
    **{f"constraint_{kind}_{edge}": CONSTRAINT for kind in ("setup", "hold")
       for edge in ("rise", "fall")},
    "capacitance": Reads(("capacitance",), ("capacitance.sp",), ("measure/capacitance.py",)),
    "metastability": Reads(
        ("metastability", "balance"), ("capture.sp", "delay.sp", "balance.sp"),
        ("measure/metastability.py", "measure/balance.py", "measure/capture.py",
         "measure/delay.py", "fit.py", "netlist.py", "table.py")),
    "balance": Reads(("balance",), ("balance.sp",), ("measure/balance.py", "netlist.py")),
    "scan_metastability": Reads(
        ("metastability", "balance"), ("capture.sp", "delay.sp", "balance.sp"),
        ("measure/scan_metastability.py", "measure/metastability.py", "measure/balance.py",
         "measure/capture.py", "measure/delay.py", "fit.py", "netlist.py", "table.py")),
    "clear": Reads(("clear", "delay"), ("clear.sp",),
                   ("measure/clear.py", "measure/delay.py", "table.py")),
    **{f"constraint_{kind}": Reads(("constraint",), ("release.sp",),
                                   ("measure/constraint.py", "measure/capture.py",
                                    "measure/clear.py", "table.py"))
       for kind in ("recovery", "removal")},
    "pulse": Reads(("pulse",), ("pulse.sp",),
                   ("measure/pulse.py", "measure/capture.py", "measure/clear.py")),
    "non_seq": Reads(("constraint", "non_seq"), ("non_seq.sp",),
                     ("measure/non_seq.py", "measure/constraint.py", "measure/capture.py",
                      "measure/clear.py")),
}

# shared inputs: settings sections besides the corner's, engine code and kit files
SECTIONS = ("kit", "simulation")
ENGINE = ("spice.py", "bench.py", "kit.py", "logic.py", "measure/waveform.py")
KIT_FILES = ("models", "spiceinit", "lef")

# the constraint family runs as one part for each timing type and data edge
CONSTRAINT_PARTS = {
    "constraint_setup_rise": ("setup", "rise"),
    "constraint_setup_fall": ("setup", "fall"),
    "constraint_hold_rise": ("hold", "rise"),
    "constraint_hold_fall": ("hold", "fall"),
}
GROUPS = {"constraint": tuple(CONSTRAINT_PARTS)}

# recovery and removal of the clear and preset pins, each a timing family of its own
RELEASES = {"constraint_recovery": "recovery", "constraint_removal": "removal"}

# the timing types that each timing family may hold
TIMING_TYPES = {
    "clear": {"clear", "preset"},
    "constraint_recovery": {"recovery_rising", "recovery_falling"},
    "constraint_removal": {"removal_rising", "removal_falling"},
    "pulse": {"min_pulse_width"},
    "non_seq": {f"non_seq_{kind}_{edge}" for kind in ("setup", "hold")
                for edge in ("rising", "falling")},
}


# families that only a cell with an asynchronous clear or preset has, and those that only a
# cell with both has
ASYNCHRONOUS = ("clear", "constraint_recovery", "constraint_removal")
BOTH_ASYNCHRONOUS = ("non_seq",)


def cell_families(cell):
    """The families that apply to a kit cell, in the order of FAMILIES."""
    found = [key for key in ("clear", "preset") if key in cell.storage]
    scan = len(logic.data_inputs(cell)) > 1
    return [family for family in FAMILIES
            if (found or family not in ASYNCHRONOUS)
            and (len(found) == 2 or family not in BOTH_ASYNCHRONOUS)
            and (scan or family != "scan_metastability")]


class StoreError(RuntimeError):
    pass


def family_path(build, corner, cell, family):
    return Path(build) / "char" / corner / cell / f"{family}.json"


def _reads(family):
    if family is None:
        chosen = list(FAMILIES.values())
    elif family in FAMILIES:
        chosen = [FAMILIES[family]]
    else:
        raise StoreError(f"unknown family {family!r}")
    return [sorted({name for reads in chosen for name in getattr(reads, field)})
            for field in Reads._fields]


def _feed(digest, name, data):
    digest.update(f"{name} {len(data)}\n".encode())
    digest.update(data)


def inputs_hash(cell, corner_name, family=None, settings_path=kit.SETTINGS):
    """Hash of everything that a family's numbers depend on; family None covers them all."""
    sections, decks, modules = _reads(family)
    settings = kit.load_settings(settings_path)
    corner = kit.corner(corner_name, settings)
    chosen = {name: settings.get(name) for name in (*SECTIONS, *sections)}
    chosen["corner"] = {corner.name: settings["corner"][corner.name]}

    digest = hashlib.sha256()
    _feed(digest, "family", str(family).encode())
    _feed(digest, "settings", json.dumps(chosen, sort_keys=True).encode())
    for name in decks:
        _feed(digest, name, (kit.DECKS / name).read_bytes())
    for name in (*ENGINE, *modules):
        _feed(digest, name, (PACKAGE / name).read_bytes())
    for key in KIT_FILES:
        _feed(digest, key, kit.kit_path(key, settings=settings).read_bytes())
    _feed(digest, "liberty", kit.kit_path("liberty", corner, settings).read_bytes())
    _feed(digest, "netlist", kit.read_subckt(cell, settings).encode())
    _feed(digest, "version", __version__.encode())
    return digest.hexdigest()


def write(path, record):
    """Write a family file whole or not at all."""
    return write_whole(path, json.dumps(record, indent=1, sort_keys=True) + "\n")


def _kind(value):
    if value is None:
        return "null"
    if isinstance(value, bool):
        return "a boolean"
    if isinstance(value, (int, float)):
        return "a number"
    if isinstance(value, str):
        return "a string"
    if isinstance(value, list):
        return "a list"
    return "an object"


def _check_arcs(result, family):
    part = CONSTRAINT_PARTS.get(family)
    arcs = result.get("arcs")
    if not isinstance(arcs, list) or not arcs:
        raise ValueError("the result has no arcs")
    seen = set()
    for number, arc in enumerate(arcs):
        if not isinstance(arc, dict):
            raise ValueError(f"arc {number} is {_kind(arc)}, not an object")
        where = f"arc {arc.get('related_pin')}->{arc.get('pin')} {arc.get('timing_type')}"
        for key in ("pin", "related_pin", "timing_type", "template"):
            if not isinstance(arc.get(key), str) or not arc[key]:
                raise ValueError(f"{where} has no {key}")
        if "index_1" not in arc:
            raise ValueError(f"{where} has no index_1")
        tables = arc.get("tables")
        if not isinstance(tables, dict) or not tables:
            raise ValueError(f"{where} has no tables")

        timing_type = arc["timing_type"]
        if family in TIMING_TYPES and timing_type not in TIMING_TYPES[family]:
            raise ValueError(f"{where}: the {family} family holds "
                             f"{', '.join(sorted(TIMING_TYPES[family]))} arcs alone")
        if timing_type in DELAY_TYPES:
            if arc.get("timing_sense") not in TIMING_SENSES:
                raise ValueError(f"{where} has timing_sense {arc.get('timing_sense')!r}")
            for first, second in DELAY_PAIRS:
                if (first in tables) != (second in tables):
                    raise ValueError(f"{where} has only one of {first} and {second}")
            names = DELAY_TABLES
        elif timing_type in CONSTRAINT_TYPES:
            if "timing_sense" in arc:
                raise ValueError(f"{where}: a constraint arc has no timing_sense")
            names = CONSTRAINT_TABLES
        else:
            raise ValueError(f"{where}: unknown timing_type")
        unknown = sorted(set(tables) - set(names))
        if unknown:
            raise ValueError(f"{where}: unknown tables {', '.join(unknown)}")

        if part is not None:
            kind, edge = part
            if not timing_type.startswith(f"{kind}_"):
                raise ValueError(f"{where}: the {kind} {edge} part holds {kind} arcs alone")
            if set(tables) != {f"{edge}_constraint"}:
                raise ValueError(f"{where} has {', '.join(sorted(tables))}, but the {kind} {edge} "
                                 f"part holds {edge}_constraint alone")

        when = arc.get("when")
        if when is not None:
            if not isinstance(when, str) or not when or not isinstance(arc.get("sdf_cond"), str) \
                    or not arc["sdf_cond"]:
                raise ValueError(f"{where} has a when without its sdf_cond, or either empty")
            where += f" when {when}"
        elif "sdf_cond" in arc:
            raise ValueError(f"{where} has an sdf_cond without a when")

        for name, values in tables.items():
            axis_1, axis_2, rows = check_table(arc["index_1"], arc.get("index_2"), values,
                                               f"{where} {name}")
            _check_table_figures(where, name, timing_type, axis_1, axis_2, rows)
        key = (arc["pin"], arc["related_pin"], timing_type, when)
        if key in seen:
            raise ValueError(f"{where} given twice")
        seen.add(key)


def _largest(name, values, largest, verb="reaches"):
    worst = max(abs(value) for value in values)
    if worst > largest:
        raise ValueError(f"{name} {verb} {worst:.7g}, above {largest:g}: not in SI units")


def _check_table_figures(where, name, timing_type, axis_1, axis_2, rows):
    values = rows if axis_2 is None else [value for row in rows for value in row]
    indices = [("index_1", axis_1, LARGEST_TIME, "transition")]
    if axis_2 is not None:
        indices.append(("index_2", axis_2, LARGEST_CAPACITANCE, "load")
                       if timing_type in DELAY_TYPES
                       else ("index_2", axis_2, LARGEST_TIME, "transition"))

    # transitions and loads are positive, and an index rises, so its first point is checked
    for index, axis, largest, kind in indices:
        _largest(f"{where} {index}", axis, largest)
        if not axis[0] > 0:
            raise ValueError(f"{where} {index} holds {axis[0]:g}, not a positive {kind}")
    _largest(f"{where} {name} values", values, LARGEST_TIME, "reach")

    # delays, transitions and pulse widths must be positive, while hold and removal can be
    # negative
    if timing_type in DELAY_TYPES or timing_type == "min_pulse_width":
        least = min(values)
        if not least > 0:
            raise ValueError(f"{where} {name} holds {least:g}, not a positive time")


def _check_pins(result):
    pins = result.get("pins")
    if not isinstance(pins, dict) or not pins:
        raise ValueError("the result has no pins")
    for name, entry in pins.items():
        if not isinstance(entry, dict):
            raise ValueError(f"pin {name} is {_kind(entry)}, not an object")
        for key in ("rise_capacitance", "fall_capacitance"):
            if key not in entry:
                raise ValueError(f"pin {name} has no {key}")
            value = entry[key]
            if not _positive(value):
                raise ValueError(f"pin {name} {key} is {value!r}")
            if value > LARGEST_CAPACITANCE:
                raise ValueError(f"pin {name} {key} is {value!r}, above "
                                 f"{LARGEST_CAPACITANCE:g}: not in farads")


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float))


def _finite(value):
    return _number(value) and math.isfinite(value)


def _positive(value):
    return _finite(value) and value > 0


def _not_negative(value):
    return _finite(value) and value >= 0


def _count(value):
    return not isinstance(value, bool) and isinstance(value, int) and value > 0


def _tally(value):
    return not isinstance(value, bool) and isinstance(value, int) and value >= 0


def _nothing(value):
    return value is None


def _reason(value):
    return value is None or (isinstance(value, str) and bool(value))


def _name(value):
    return isinstance(value, str) and bool(value)


def _boolean(value):
    return isinstance(value, bool)


# figure tests by the words that name them in a refusal
KINDS = {_number: "a number", _finite: "a finite number", _positive: "a positive number",
         _not_negative: "a finite number of zero or more",
         _count: "a count", _tally: "a count of zero or more", _nothing: "null",
         _reason: "a reason or null", _name: "a name",
         _boolean: "a boolean"}


def _figure(entry, key, test, where, group=None):
    name = key if group is None else f"{group} {key}"
    if key not in entry:
        raise ValueError(f"{where} has no {name}")
    value = entry[key]
    if not test(value):
        raise ValueError(f"{where} {name} is {value!r}, not {KINDS[test]}")
    return value


def _group(entry, key, where):
    if key not in entry:
        raise ValueError(f"{where} has no {key}")
    if not isinstance(entry[key], dict):
        raise ValueError(f"{where} {key} is {_kind(entry[key])}, not an object")
    return entry[key]


def _check_edge(edge, where, tcq0):
    """The figures of one data edge that the model, the report and the checks read.

    Their values are the model's to judge, so a number of any sign passes here.
    """
    _figure(edge, "delta0", _finite, where)

    # each side fails with its lag, or is bounded by its output's latest crossing
    sides = _group(edge, "sides", where)
    if sorted(sides) != ["capture", "other"]:
        raise ValueError(f"{where} sides are {sorted(sides)}, not capture and other")
    for name, entry in sides.items():
        if not isinstance(entry, dict):
            raise ValueError(f"{where} {name} side is {_kind(entry)}, not an object")
        if _figure(entry, "fails", _boolean, where, f"{name} side"):
            _figure(entry, "lag", _finite, where, f"{name} side")
        elif "bound" in entry:
            _figure(entry, "bound", _positive, where, f"{name} side")
    if not any(entry["fails"] for entry in sides.values()):
        raise ValueError(f"{where} has no failing side")

    if _figure(edge, "rejected", _reason, where) is not None:
        return

    for key in ("tau", "window", "d_min", "d_max"):
        _figure(edge, key, _number, where)
    if _figure(edge, "tcq0", _number, where) != tcq0:
        raise ValueError(f"{where} tcq0 {edge['tcq0']:.4g} s is not the cell's "
                         f"{tcq0:.4g} s")

    # steepest side, its fit and its lag
    side = _figure(edge, "side", _name, where)
    chosen = sides.get(side)
    if not isinstance(chosen, dict) or not isinstance(chosen.get("fit"), dict):
        raise ValueError(f"{where} side {side!r} has no fit")
    if not chosen["fails"]:
        raise ValueError(f"{where} side {side!r} is no failing side with a fit")
    # the claimed range and the log region that the law was fitted on
    _figure(chosen["fit"], "points", _count, where, "fit")
    _figure(chosen["fit"], "region_points", _count, where, "fit")
    for key in ("region_d_min", "region_d_max"):
        _figure(chosen["fit"], key, _positive, where, "fit")
    if _figure(edge, "lag", _finite, where) != chosen["lag"]:
        raise ValueError(f"{where} lag {edge['lag']!r} s is not the {side} side's "
                         f"{chosen['lag']!r} s")

    # the model judges these figures, so no passed flag is kept beside them
    for group in ("unseen", "q_check"):
        found = _group(edge, group, where)
        for key in ("error", "error_relative"):
            _figure(found, key, _not_negative, where, group)

    # the output's own crossing at the unseen points, with no figure where it never crosses
    unseen = edge["unseen"]
    offsets = _figure(unseen, "offsets", _count, where, "unseen")
    missing = _figure(unseen, "output_missing", _tally, where, "unseen")
    if missing > offsets:
        raise ValueError(f"{where} unseen output_missing {missing} is more than its {offsets} "
                         f"offsets")
    for key in ("output_error", "output_error_relative"):
        _figure(unseen, key, _nothing if missing == offsets else _not_negative, where, "unseen")

    check = _group(edge, "window_check", where)
    for key in ("tau", "window"):
        _figure(check, key, _number, where, "window_check")


def _check_edges(result):
    edges = result.get("edges")
    if not isinstance(edges, dict) \
            or not all(isinstance(edges.get(edge), dict) for edge in ("rise", "fall")):
        raise ValueError("the result has no rise and fall edges")
    cell = result.get("cell")
    if not isinstance(cell, str) or not cell:
        raise ValueError("the result names no cell")
    tcq0 = _figure(result, "tcq0", _number, "the result")
    for edge in ("rise", "fall"):
        _check_edge(edges[edge], f"data {edge}", tcq0)


def _check_balance(result):
    if "tau" not in result:
        raise ValueError("the result has no tau")
    if not _positive(result["tau"]):
        raise ValueError(f"tau is {result['tau']!r}")
    directions = result.get("directions")
    if not isinstance(directions, dict) \
            or not all(isinstance(directions.get(name), dict) for name in ("up", "down")):
        raise ValueError("the result has no up and down directions")
    for name in ("up", "down"):
        value = directions[name].get("tau")
        if not _positive(value):
            raise ValueError(f"direction {name} tau is {value!r}")


def _check_both_active(result):
    runs = result.get("both_active")
    if not isinstance(runs, list) or not runs:
        raise ValueError("the result has no runs with both clear and preset active")
    for number, run in enumerate(runs):
        if not isinstance(run, dict):
            raise ValueError(f"both-active run {number} is {_kind(run)}, not an object")
        shares, levels = run.get("shares"), run.get("levels")
        if not isinstance(shares, dict) or not isinstance(levels, dict) or not shares \
                or set(shares) != set(levels):
            raise ValueError(f"both-active run {number} has no shares and levels of one "
                             f"set of outputs")
        if not isinstance(run.get("first"), str) or not run["first"]:
            raise ValueError(f"both-active run {number} names no first pin")
        if run.get("clock") not in (0, 1) or isinstance(run.get("clock"), bool):
            raise ValueError(f"both-active run {number} has the clock level "
                             f"{run.get('clock')!r}")
        for name, value in shares.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise ValueError(f"both-active run {number} gives {name} as {value!r}")
            if levels[name] not in (0, 1, None) or isinstance(levels[name], bool):
                raise ValueError(f"both-active run {number} gives {name} the level "
                                 f"{levels[name]!r}")


def check_result(family, result):
    """The keys, types and units of a family's result that the writers and checks read."""
    if not isinstance(result, dict):
        raise ValueError(f"the result is {_kind(result)}, not an object")
    if family == "capacitance":
        _check_pins(result)
    elif family == "metastability":
        _check_edges(result)
    elif family == "balance":
        _check_balance(result)
    elif family == "scan_metastability":
        for key in ("metastability", "balance"):
            if not isinstance(result.get(key), dict):
                raise ValueError(f"the result has no {key}")
        _check_edges(result["metastability"])
        _check_balance(result["balance"])
    else:
        _check_arcs(result, family)
    if family == "non_seq":
        _check_both_active(result)


def read(path, expected_hash=None):
    """The record of a family file, checked against its place, its inputs and its shape."""
    path = Path(path)
    family, cell, corner = path.stem, path.parent.name, path.parent.parent.name
    if family not in FAMILIES:
        raise StoreError(f"family file {path} is of no known family")
    if not path.exists():
        raise StoreError(f"missing family file {path}")
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as error:
        raise StoreError(f"unreadable family file {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise StoreError(f"family file {path} is not UTF-8 text") from None
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise StoreError(f"garbled family file {path}: {error}") from None

    if not isinstance(record, dict):
        raise StoreError(f"family file {path} holds {_kind(record)}, not a record")
    for key in ("cell", "corner", "family", "hash", "result"):
        if key not in record:
            raise StoreError(f"family file {path} has no {key}")
    found = (record["family"], record["cell"], record["corner"])
    if found != (family, cell, corner):
        raise StoreError(f"family file {path} holds {found[0]} of {found[1]} at {found[2]}, "
                         f"not {family} of {cell} at {corner}")
    if expected_hash is not None and record["hash"] != expected_hash:
        raise StoreError(f"stale family file {path}: its inputs have changed")
    try:
        check_result(family, record["result"])
    except ValueError as error:
        raise StoreError(f"family file {path}: {error}") from None

    # the figures of a metastability run name their cell too
    result = record["result"]
    if family == "scan_metastability":
        result = result["metastability"]
    if family in ("metastability", "scan_metastability") and result["cell"] != cell:
        raise StoreError(f"family file {path} holds the metastability figures of "
                         f"{result['cell']}, not of {cell}")
    return record


def is_current(path, expected_hash):
    try:
        read(path, expected_hash)
    except StoreError:
        return False
    return True


def merge_constraint(parts):
    """The constraint family as the writer takes it: each arc with the tables of its parts,
    each table with the index that its part refined."""
    arcs = {}
    for name in CONSTRAINT_PARTS:
        for arc in parts[name]["arcs"]:
            key = (arc["pin"], arc["related_pin"], arc["timing_type"])
            where = f"{key[1]}->{key[0]} {key[2]}"
            index = [arc["index_1"], arc.get("index_2")]
            if key not in arcs:
                arcs[key] = dict(arc, tables=dict(arc["tables"]),
                                 indices={table: index for table in arc["tables"]})
                arcs[key].pop("points_added", None)
                continue
            merged = arcs[key]
            if arc.get("template") != merged.get("template"):
                raise StoreError(f"constraint parts give {where} other template values")
            if (arc.get("index_2") is None) != (merged.get("index_2") is None):
                raise StoreError(f"constraint parts give {where} tables of other dimensions")
            for table, values in arc["tables"].items():
                if table in merged["tables"]:
                    raise StoreError(f"constraint parts give {where} {table} twice")
                merged["tables"][table] = values
                merged["indices"][table] = index
    return {"arcs": list(arcs.values())}
