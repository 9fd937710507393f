import argparse
import json
import sys
import tempfile
import time
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from .. import kit
from ..bench import Bench
from ..measure.constraint import ConstraintBench
from ..measure.waveform import MeasureError
from ..spice import Session, SpiceError
from ..table import check_table

KINDS = ("setup", "hold")
EDGES = ("rise", "fall")
TABLES = {"rise": "rise_constraint", "fall": "fall_constraint"}

# bracket probes step away from the published offset by this much, doubling each time
BRACKET_PS = 4.0
BRACKET_DOUBLINGS = 9
# evaluations of one search, bracket included
STEPS = 40


class CheckError(RuntimeError):
    pass


def _one(groups, what):
    if not groups:
        raise CheckError(f"no {what}")
    if len(groups) > 1:
        raise CheckError(f"{what} given {len(groups)} times")
    return groups[0]


def _array(group, key, where):
    """Rows of numbers of an index or values attribute, ragged rows kept for the table check."""
    strings = group.get(key)
    if strings is None:
        raise CheckError(f"{where} has no {key}")
    rows = []
    for text in strings if isinstance(strings, list) else [strings]:
        text = str(getattr(text, "value", text))
        try:
            rows.append([float(part) for part in text.split(",")])
        except ValueError:
            raise CheckError(f"{where} {key} holds a value that is not a number: "
                             f"{text!r}") from None
    return rows


def read_tables(path, cell_name, data_pin, clock_pin):
    """Setup and hold tables of one cell in a written Liberty, indices and values in seconds.

    Index 1 is the constrained (data) transition and index 2 the related (clock) transition.
    """
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no Liberty file {path}")
    try:
        library = parse_liberty(path.read_text())
    except (LibertyParserError, ValueError) as error:
        raise CheckError(f"{path} is not readable Liberty: {error}") from None

    unit = kit.clean(library.get("time_unit"))
    if unit is None:
        raise CheckError(f"{path} has no time_unit")
    try:
        scale = kit._unit(unit)
    except kit.KitError as error:
        raise CheckError(f"{path}: {error}") from None

    cells = [group for group in library.get_groups("cell") if kit.clean(group.args[0]) == cell_name]
    cell = _one(cells, f"cell {cell_name} in {path}")
    pins = [group for group in cell.get_groups("pin") if kit.clean(group.args[0]) == data_pin]
    pin = _one(pins, f"pin {data_pin} in cell {cell_name}")

    tables = {}
    for kind in KINDS:
        timing_type = f"{kind}_rising"
        arcs = [group for group in pin.get_groups("timing")
                if kit.clean(group.get("timing_type")) == timing_type
                and kit.clean(group.get("related_pin")) == clock_pin]
        arc = _one(arcs, f"{timing_type} arc {clock_pin}->{data_pin} in {cell_name}")

        found = {}
        for edge in EDGES:
            name = TABLES[edge]
            where = f"{cell_name} {timing_type} {name}"
            table = _one(arc.get_groups(name), where)
            index_1 = _array(table, "index_1", where)
            index_2 = _array(table, "index_2", where)
            values = _array(table, "values", where)
            if len(index_1) != 1 or len(index_2) != 1:
                raise CheckError(f"{where}: an index is not one list")
            try:
                axis_1, axis_2, rows = check_table(index_1[0], index_2[0], values, where)
            except ValueError as error:
                raise CheckError(str(error)) from None
            found[edge] = ([x * scale for x in axis_1], [y * scale for y in axis_2],
                           [[value * scale for value in row] for row in rows])

        if found["rise"][:2] != found["fall"][:2]:
            raise CheckError(f"{cell_name} {timing_type}: rise and fall tables have other indices")
        tables[kind] = {"index_1": found["rise"][0], "index_2": found["rise"][1],
                        "rise": found["rise"][2], "fall": found["fall"][2]}
    return tables


def widest_entry(rise, fall):
    """Entry where the rise and fall values differ most, the first in row order on a tie."""
    widest, entry = -1.0, None
    for i, (rise_row, fall_row) in enumerate(zip(rise, fall)):
        for j, (rise_value, fall_value) in enumerate(zip(rise_row, fall_row)):
            difference = abs(rise_value - fall_value)
            if difference > widest:
                widest, entry = difference, (i, j)
    if entry is None:
        raise CheckError("empty constraint table")
    return entry


def entries(fixed, table):
    """Fixed entries of the settings, then the widest entry of the table if it is not one."""
    rows, columns = len(table["rise"]), len(table["rise"][0])
    chosen = []
    for entry in fixed:
        if len(entry) != 2 or not all(isinstance(x, int) for x in entry):
            raise CheckError(f"entry {entry!r} is not two indices")
        i, j = entry
        if not (0 <= i < rows and 0 <= j < columns):
            raise CheckError(f"entry [{i},{j}] is outside the {rows}x{columns} table")
        if (i, j) not in chosen:
            chosen.append((i, j))
    widest = widest_entry(table["rise"], table["fall"])
    if widest not in chosen:
        chosen.append(widest)
    return chosen


def bound(measured_ps, check):
    return max(check["error_pct"] / 100 * abs(measured_ps), check["error_ps"])


def judge(published_ps, measured_ps, check):
    limit = bound(measured_ps, check)
    return limit, abs(published_ps - measured_ps) <= limit


def bisect(passes, start, passing_side, tolerance, width, doublings, cap):
    """Boundary between passing and failing offsets, by bisection on the outcome.

    passing_side is +1 where offsets above the boundary pass and -1 where those below do.
    The bracket walks away from start by width, doubling, until the outcome changes.
    """
    count = 0

    def probe(offset):
        nonlocal count
        if count >= cap:
            raise CheckError(f"search reached its cap of {cap} steps")
        count += 1
        return bool(passes(offset))

    # bracket
    first = probe(start)
    direction = -passing_side if first else passing_side
    previous, step = start, width
    for _ in range(doublings + 1):
        offset = start + direction * step
        if probe(offset) != first:
            break
        previous = offset
        step *= 2
    else:
        raise CheckError(f"no change of outcome within {step / 2:.4g} of {start:.4g}")

    # bisection
    passing, failing = (previous, offset) if first else (offset, previous)
    while abs(passing - failing) > tolerance:
        middle = 0.5 * (passing + failing)
        if probe(middle):
            passing = middle
        else:
            failing = middle
    return 0.5 * (passing + failing)


def outcome(searches, kind, edge, transition_data, transition_clock):
    """Pass or fail of one offset, from the characteriser's criteria."""
    pushout = searches.pushout(kind, edge, transition_data, transition_clock)

    # the pushout criterion is positive on the failing side for setup and on the passing side
    # for hold, where the kept output must also stay below its disturbance limit
    if kind == "setup":
        return lambda offset: pushout(offset) <= 0
    disturbance = searches.disturbance(edge, transition_data, transition_clock)
    return lambda offset: pushout(offset) >= 0 and disturbance(offset) > 0


def measure(searches, kind, edge, transition_data, transition_clock, published, tolerance):
    """Setup or hold in seconds; hold is the negated boundary offset."""
    passes = outcome(searches, kind, edge, transition_data, transition_clock)
    if kind == "setup":
        return bisect(passes, published, 1, tolerance, BRACKET_PS * 1e-12, BRACKET_DOUBLINGS,
                      STEPS)
    return -bisect(passes, -published, -1, tolerance, BRACKET_PS * 1e-12, BRACKET_DOUBLINGS,
                   STEPS)


def item_name(item):
    i, j = item["entry"]
    return f"{item['kind']} {item['edge']} [{i},{j}]"


def item_line(item):
    verdict = "passed" if item["passed"] else "FAILED"
    return (f"{item_name(item)}: published {item['published_ps']:.2f} ps, "
            f"measured {item['measured_ps']:.2f} ps, error {item['error_ps']:+.2f} ps, "
            f"bound {item['bound_ps']:.2f} ps, {verdict} ({item['runs']} runs)")


def remeasure(liberty_path, cell, corner, run_dir, settings=None, session=None, on_item=None):
    """Setup and hold of a written Liberty measured again on the kit's own netlist file."""
    settings = settings or kit.load_settings()
    check = settings["check"]
    liberty_path = Path(liberty_path).resolve()
    run_dir = Path(run_dir).resolve()
    bench = Bench.create(cell, corner, run_dir, settings, kit_netlist=True)
    tables = read_tables(liberty_path, cell, bench.cell.data_pin, bench.cell.clock_pin)
    plan = [(kind, entry) for kind in KINDS for entry in entries(check["entries"], tables[kind])]

    # the session moves the process into the run folder, so every path is resolved above
    bench.session = session or Session(run_dir, kit.pdk_root(),
                                       kit.kit_path("spiceinit", settings=settings))
    searches = ConstraintBench(bench)
    tolerance = check["tolerance_ps"] * 1e-12

    items = []
    for kind, (i, j) in plan:
        table = tables[kind]
        for edge in EDGES:
            item = {"kind": kind, "edge": edge, "entry": [i, j]}
            published = table[edge][i][j]
            start = bench.runs
            try:
                measured = measure(searches, kind, edge, table["index_1"][i],
                                   table["index_2"][j], published, tolerance)
            except (CheckError, MeasureError, SpiceError) as error:
                raise CheckError(f"{item_name(item)}: {error}") from error
            published_ps, measured_ps = published * 1e12, measured * 1e12
            limit, passed = judge(published_ps, measured_ps, check)
            item.update(published_ps=published_ps, measured_ps=measured_ps,
                        error_ps=published_ps - measured_ps, bound_ps=limit, passed=passed,
                        runs=bench.runs - start)
            items.append(item)
            if on_item:
                on_item(item)
    return items


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m bumtbf.check.constraints",
        description="Measure setup and hold of a written Liberty again and compare.")
    parser.add_argument("liberty")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--report", help="JSON file for the items")
    parser.add_argument("--run-dir", help="folder kept for the decks (default: a temporary one)")
    args = parser.parse_args(argv)
    liberty = Path(args.liberty).resolve()
    report = Path(args.report).resolve() if args.report else None

    def show(item):
        print(item_line(item), flush=True)

    started = time.monotonic()
    try:
        with tempfile.TemporaryDirectory(prefix="bumtbf_check_") as scratch:
            items = remeasure(liberty, args.cell, args.corner, args.run_dir or scratch,
                              on_item=show)
    except (CheckError, MeasureError, SpiceError, kit.KitError, OSError) as error:
        print(f"constraints: cannot run: {error}", file=sys.stderr)
        return 2
    seconds = time.monotonic() - started

    failed = [item for item in items if not item["passed"]]
    if report:
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(json.dumps(
            {"liberty": str(liberty), "cell": args.cell,
             "corner": args.corner, "runs": sum(item["runs"] for item in items),
             "seconds": round(seconds, 1), "items": items}, indent=1) + "\n")
    for item in failed:
        print(f"constraints: {item_name(item)} is off by {item['error_ps']:+.2f} ps, "
              f"beyond {item['bound_ps']:.2f} ps", file=sys.stderr)
    print(f"constraints: {len(items) - len(failed)} passed, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
