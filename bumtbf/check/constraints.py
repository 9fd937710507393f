import argparse
import json
import sys
import time
from dataclasses import replace
from pathlib import Path

from .. import files, kit, logic
from ..bench import Bench
from ..measure import capture
from ..measure.clear import asynchronous_pins
from ..measure.constraint import ConstraintBench, ReleaseBench, sensitising_states
from ..measure.latch import HISTORIES, LatchConstraints
from ..measure.non_seq import NonSeqBench
from ..measure.pulse import PulseBench, pulses
from ..measure.waveform import MeasureError
from ..spice import Session, SpiceError
from .common import InputError, Stop, cell_names, check_corner, held, output_file, run_folder

EDGES = ("rise", "fall")
TABLES = kit.CONSTRAINT_TABLES
EDGE_OF = {name: edge for edge, name in TABLES.items()}

# kinds published as the boundary offset, the others as its negation
AHEAD = ("setup", "recovery")

# kinds that --kinds may name
KINDS = ("setup", "hold", "recovery", "removal", "min_pulse_width", "non_seq_setup",
         "non_seq_hold")

CHECK_KEYS = ("entries", "pulse_entries", "error_pct", "error_ps", "tolerance_ps")

# bracket step from the published value, doubled on each probe
BRACKET_PS = 4.0
BRACKET_DOUBLINGS = 9
# evaluation cap of one search
STEPS = 40


class CheckError(RuntimeError):
    pass


def expected_arcs(cell):
    """Arcs that the check measures, each with the table edges it must hold (empty for either)."""
    if cell.kind == "ff":
        data_edge = "rising"
    elif cell.kind == "latch":
        data_edge = "falling"
    else:
        raise CheckError(f"{cell.name}: no constraints are measured for a {cell.kind}")

    expected = {}
    for pin in logic.launch_pins(cell):
        for kind in ("setup", "hold"):
            expected[(f"{kind}_{data_edge}", pin, cell.clock_pin)] = set(EDGES)
    found = asynchronous_pins(cell)
    if sorted(key for key, _, _ in found) == ["clear", "preset"]:
        # the release of the pin that wins while both are active is constrained against the
        # other's, the winner being the one that clear_preset_var1 names for IQ
        pins = {key: pin for key, pin, _ in found}
        winner = {"H": "preset", "L": "clear"}.get(cell.storage.get("clear_preset_var1"))
        if winner is None:
            raise CheckError(f"{cell.name}: clear_preset_var1 is "
                             f"{cell.storage.get('clear_preset_var1')!r}, not H or L")
        loser = "clear" if winner == "preset" else "preset"
        for kind in ("setup", "hold"):
            expected[(f"non_seq_{kind}_rising", pins[winner], pins[loser])] = set()
    for _, pin, _ in found:
        if cell.kind != "ff":
            raise CheckError(f"{cell.name}: recovery and removal of {pin} are measured on "
                             f"flip-flops only")
        for kind in ("recovery", "removal"):
            expected[(f"{kind}_rising", pin, cell.clock_pin)] = set()
    for pin, table in pulses(cell):
        expected.setdefault(("min_pulse_width", pin, pin), set()).add(EDGE_OF[table])
    return expected


def coverage(cell, written, kit_found):
    """The arcs to measure, or an error naming every arc and table that the cell lacks
    against the check and the kit's Liberty, and every written arc that the check cannot
    measure."""
    expected = expected_arcs(cell)
    required = {key: set(edges) for key, edges in expected.items()}
    for key, edges in kit_found.items():
        required.setdefault(key, set()).update(edges)

    problems = []
    for key, edges in required.items():
        if key not in written:
            problems.append(f"no {kit.arc_name(key)}")
            continue
        missing = [TABLES[edge] for edge in EDGES if edge in edges - set(written[key])]
        problems += [f"{kit.arc_name(key)} has no {name}" for name in missing]
        if not missing and not written[key]:
            problems.append(f"{kit.arc_name(key)} has no table")
    problems += [f"{kit.arc_name(key)} is not measured by this check"
                 for key in written if key not in expected]
    if problems:
        raise CheckError(f"{cell.name}: " + "; ".join(problems))
    return expected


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


def common_grid(tables):
    """The index points that the rise and fall tables of a setup or hold both hold, and the
    two tables on them. The two data edges are refined apart, so each may hold points of its
    own."""
    (rise_1, rise_2, _), (fall_1, fall_2, _) = tables["rise"], tables["fall"]
    axis_1 = [x for x in rise_1 if x in fall_1]
    axis_2 = [y for y in rise_2 if y in fall_2]
    if not axis_1 or not axis_2:
        raise CheckError("the rise and fall tables share no index point")
    common = {}
    for edge, (index_1, index_2, rows) in tables.items():
        common[edge] = [[rows[index_1.index(x)][index_2.index(y)] for y in axis_2]
                        for x in axis_1]
    return axis_1, axis_2, common


def entries(fixed, table, widest=True):
    """Fixed entries of the settings, then, with widest, the entry where the table's rise and
    fall values differ most if it is not one of them.

    table maps edges to values, rows of them or one row for a 1-D table, whose entries are
    then single indices, bare or in a list.
    """
    values = next(iter(table.values()))
    flat = not isinstance(values[0], list)
    shape = (len(values),) if flat else (len(values), len(values[0]))
    chosen = []
    for entry in fixed:
        if flat and isinstance(entry, int):
            entry = [entry]
        if not isinstance(entry, list) or len(entry) != len(shape) \
                or not all(isinstance(x, int) and not isinstance(x, bool) for x in entry):
            raise CheckError(f"entry {entry!r} is not {len(shape)} indices")
        if not all(0 <= x < size for x, size in zip(entry, shape)):
            raise CheckError(f"entry {entry} is outside the "
                             f"{'x'.join(str(size) for size in shape)} table")
        if tuple(entry) not in chosen:
            chosen.append(tuple(entry))
    if widest:
        found = widest_entry(table["rise"], table["fall"])
        if found not in chosen:
            chosen.append(found)
    return chosen


def bound(measured_ps, check):
    return max(check["error_pct"] / 100 * abs(measured_ps), check["error_ps"])


def judge(published_ps, measured_ps, check):
    limit = bound(measured_ps, check)
    return limit, abs(published_ps - measured_ps) <= limit


def bisect(passes, start, passing_side, tolerance, width, doublings, cap, floor=None):
    """Boundary between passing and failing offsets, by bisection on the outcome.

    passing_side is +1 where offsets above the boundary pass and -1 where those below do.
    The bracket walks away from start by width, doubling, until the outcome changes. No
    offset below floor is tried, and where the floor passes too it is the boundary.
    """
    count = 0

    def probe(offset):
        nonlocal count
        if count >= cap:
            raise CheckError(f"search reached its cap of {cap} steps")
        count += 1
        return bool(passes(offset))

    # bracket
    if floor is not None:
        start = max(start, floor)
    first = probe(start)
    direction = -passing_side if first else passing_side
    if floor is not None and start == floor and direction < 0:
        if first:
            return floor
        raise CheckError(f"no change of outcome down to {floor:.4g}")
    previous, step = start, width
    for _ in range(doublings + 1):
        offset = start + direction * step
        if floor is not None:
            offset = max(offset, floor)
        if probe(offset) != first:
            break
        if offset == floor:
            if first:
                return floor
            raise CheckError(f"no change of outcome down to {floor:.4g}")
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


def outcome(searches, kind, edge, transition_constrained, transition_related, latch=False):
    """Pass or fail of one offset, from the characteriser's criteria."""
    transitions = (transition_constrained, transition_related)
    if kind == "recovery":
        criterion = searches.recovery_criterion(*transitions)
        return lambda offset: criterion(offset) <= 0
    if kind == "removal":
        criterion = searches.removal_criterion(*transitions)
        return lambda offset: criterion(offset) > 0

    # a latch follows the old data while it is open, so its hold is the disturbance alone,
    # with either value stored at the previous closing edge
    if latch:
        if kind == "setup":
            criterion = searches.data_pushout(edge, *transitions)
            return lambda offset: criterion(offset) <= 0
        criteria = [searches.disturbance(edge, *transitions, history) for history in HISTORIES]
        return lambda offset: all(criterion(offset) > 0 for criterion in criteria)

    # the pushout criterion is positive on the failing side for setup and on the passing side
    # for hold, where the kept output must also stay below its disturbance limit
    pushout = searches.pushout(kind, edge, *transitions)
    if kind == "setup":
        return lambda offset: pushout(offset) <= 0
    disturbance = searches.disturbance(edge, *transitions)
    return lambda offset: pushout(offset) >= 0 and disturbance(offset) > 0


def measure(searches, kind, edge, transition_constrained, transition_related, published,
            tolerance, latch=False):
    """Setup, hold, recovery or removal in seconds, hold and removal as the negated offset."""
    passes = outcome(searches, kind, edge, transition_constrained, transition_related, latch)
    if kind in AHEAD:
        return bisect(passes, published, 1, tolerance, BRACKET_PS * 1e-12, BRACKET_DOUBLINGS,
                      STEPS)
    return -bisect(passes, -published, -1, tolerance, BRACKET_PS * 1e-12, BRACKET_DOUBLINGS,
                   STEPS)


def pulse_width(searches, chosen, transition, ramp, published, tolerance):
    """Minimum pulse width of one table entry, the widest over the pulses of the table.

    No width is tried below the full ramp, since a narrower pulse does not reach the far rail.
    """
    if not chosen:
        raise CheckError("no pulse to measure")
    widths = []
    for pulse in chosen:
        def passes(width, pulse=pulse):
            return searches.passes(pulse, transition, width)
        widths.append(bisect(passes, published, 1, tolerance, BRACKET_PS * 1e-12,
                             BRACKET_DOUBLINGS, STEPS, floor=ramp))
    return max(widths)


def item_name(item):
    entry = ",".join(str(x) for x in item["entry"])
    return f"{item['kind']} {item['pin']} {item['table']} [{entry}]"


def item_line(item):
    verdict = "passed" if item["passed"] else "FAILED"
    return (f"{item_name(item)}: published {item['published_ps']:.2f} ps, "
            f"measured {item['measured_ps']:.2f} ps, error {item['error_ps']:+.2f} ps, "
            f"bound {item['bound_ps']:.2f} ps, {verdict} ({item['runs']} runs)")


def kind_of(timing_type):
    if timing_type == "min_pulse_width":
        return timing_type
    if timing_type.startswith("non_seq_"):
        return timing_type.rpartition("_")[0]
    return timing_type.split("_")[0]


def non_seq_boundary(searches, kind, transitions, published, tolerance):
    """non_seq setup or hold, the larger over the two clock levels as the family writes it.

    The family's criterion is positive below the boundary offset: setup fails there, hold
    passes there, and hold is the negated boundary.
    """
    found = []
    for clock in (0, 1):
        criterion = searches.criterion(kind, clock, *transitions)
        if kind == "setup":
            found.append(bisect(lambda offset: criterion(offset) < 0, published, 1, tolerance,
                                BRACKET_PS * 1e-12, BRACKET_DOUBLINGS, STEPS))
        else:
            found.append(-bisect(lambda offset: criterion(offset) > 0, -published, -1,
                                 tolerance, BRACKET_PS * 1e-12, BRACKET_DOUBLINGS, STEPS))
    return max(found)


def plan(cell, written, expected, check):
    """Items to measure, grouped by the bench that runs them: the data pin, each clear or
    preset pin, then the pulses."""
    releases = {pin: ("release", key, pin, active) for key, pin, active in asynchronous_pins(cell)}
    groups = {**{("data", pin): [] for pin in logic.launch_pins(cell)},
              **{group: [] for group in releases.values()}, "pulse": [], "non_seq": []}

    for timing_type, pin, related_pin in expected:
        kind = kind_of(timing_type)
        tables = written[(timing_type, pin, related_pin)]
        if kind in ("setup", "hold"):
            try:
                axis_1, axis_2, common = common_grid(tables)
            except CheckError as error:
                raise CheckError(f"{cell.name} {timing_type}: {error}") from None
            i, j = widest_entry(common["rise"], common["fall"])
            widest = (axis_1[i], axis_2[j])

        for edge, (index_1, index_2, rows) in tables.items():
            if kind in ("setup", "hold"):
                group = ("data", pin)
                chosen = entries(check["entries"], {edge: rows}, False)
                at = (index_1.index(widest[0]), index_2.index(widest[1]))
                if at not in chosen:
                    chosen.append(at)
            elif kind == "min_pulse_width":
                group, chosen = "pulse", entries(check["pulse_entries"], {edge: rows}, False)
            elif kind.startswith("non_seq_"):
                group, chosen = "non_seq", entries(check["entries"], {edge: rows}, False)
            else:
                group, chosen = releases[pin], entries(check["entries"], {edge: rows}, False)
            for entry in chosen:
                if index_2 is None:
                    published, transitions = rows[entry[0]], [index_1[entry[0]]]
                else:
                    published = rows[entry[0]][entry[1]]
                    transitions = [index_1[entry[0]], index_2[entry[1]]]
                groups[group].append({"kind": kind, "pin": pin, "related_pin": related_pin,
                                      "table": edge, "entry": list(entry),
                                      "transitions": transitions, "published": published})
    return [(group, items) for group, items in groups.items() if items]


def parse_kinds(text):
    """The kinds that --kinds names, or None for all of them."""
    if text is None:
        return None
    kinds = list(dict.fromkeys(name.strip() for name in text.split(",") if name.strip()))
    unknown = [name for name in kinds if name not in KINDS]
    if not kinds or unknown:
        raise InputError(f"--kinds {text!r} names {', '.join(unknown) or 'no kind'}, where "
                         f"{', '.join(KINDS)} are known")
    return kinds


def only_kinds(planned, kinds, cell_name):
    """The planned groups with the items of the given kinds alone; every kind named must have
    an item."""
    if kinds is None:
        return planned
    chosen = [(group, [item for item in items if item["kind"] in kinds])
              for group, items in planned]
    found = {item["kind"] for _, items in chosen for item in items}
    missing = [kind for kind in kinds if kind not in found]
    if missing:
        raise CheckError(f"{cell_name} has no {', '.join(missing)} table to measure")
    return [(group, items) for group, items in chosen if items]


def open_searches(bench, group):
    """The bench of one group, its deck loaded into the session."""
    if group[0] == "data":
        if bench.cell.kind == "latch":
            return LatchConstraints(bench.through(group[1]))
        # one search bench per sensitising state
        return [ConstraintBench(replace(bench.through(group[1]), side=side), inverted)
                for side, inverted in sensitising_states(bench.cell, group[1])]
    if group == "pulse":
        return PulseBench(bench)
    if group == "non_seq":
        searches = NonSeqBench(bench)
        searches.choose_dominant(searches.both_active())
        return searches
    _, key, pin, active = group
    return ReleaseBench(bench, key, pin, active)


def measure_item(searches, item, bench, tolerance):
    cell = bench.cell
    if item["kind"] == "min_pulse_width":
        chosen = pulses(cell)[(item["pin"], TABLES[item["table"]])]
        transition = item["transitions"][0]
        return pulse_width(searches, chosen, transition, bench.ramp(transition),
                           item["published"], tolerance)
    if isinstance(searches, list):
        # the table holds the stricter of the pin's sensitising states
        found = []
        for option in searches:
            if len(searches) > 1:
                capture.load_deck(option.bench)
            found.append(measure(option, item["kind"], item["table"], *item["transitions"],
                                 item["published"], tolerance))
        return max(found)
    if item["kind"].startswith("non_seq_"):
        return non_seq_boundary(searches, item["kind"][len("non_seq_"):],
                                item["transitions"], item["published"], tolerance)
    return measure(searches, item["kind"], item["table"], *item["transitions"],
                   item["published"], tolerance, latch=cell.kind == "latch")


def remeasure(liberty_path, cell, corner, run_dir, settings=None, session=None, on_item=None,
              kinds=None):
    """Every constraint of a cell in a written Liberty, or those of the given kinds, measured
    again on the kit's own netlist file."""
    settings = settings or kit.load_settings()
    check = settings.get("check", {})
    missing = [name for name in CHECK_KEYS if name not in check]
    if missing:
        raise CheckError(f"settings [check] has no {', '.join(missing)}")
    liberty_path = Path(liberty_path).resolve()
    run_dir = Path(run_dir).resolve()
    try:
        check_corner(liberty_path, corner, settings)
    except (InputError, kit.KitError) as error:
        raise CheckError(str(error)) from None
    bench = Bench.create(cell, corner, run_dir, settings, kit_netlist=True)
    try:
        written = kit.read_constraint_tables(liberty_path, cell)
        kit_found = kit.kit_constraint_arcs(cell, bench.corner, settings)
    except kit.KitError as error:
        raise CheckError(str(error)) from None
    expected = coverage(bench.cell, written, kit_found)
    planned = only_kinds(plan(bench.cell, written, expected, check), kinds, cell)

    # the session moves the process into the run folder, so every path is resolved above
    bench.session = session or Session(run_dir, kit.pdk_root(),
                                       kit.kit_path("spiceinit", settings=settings))
    tolerance = check["tolerance_ps"] * 1e-12

    items = []
    for group, group_items in planned:
        searches = open_searches(bench, group)
        for item in group_items:
            start = bench.runs
            try:
                measured = measure_item(searches, item, bench, tolerance)
            except (CheckError, MeasureError, SpiceError) as error:
                raise CheckError(f"{item_name(item)}: {error}") from error
            published_ps, measured_ps = item["published"] * 1e12, measured * 1e12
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
        description="Measure the constraints of a written Liberty again and compare.")
    parser.add_argument("liberty")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--report", help="JSON file for the items")
    parser.add_argument("--run-dir", help="folder kept for the decks (default: a temporary one)")
    parser.add_argument("--kinds", help=f"measure only these kinds, comma separated, of "
                                        f"{', '.join(KINDS)}")
    args = parser.parse_args(argv)
    liberty = Path(args.liberty).resolve()

    def show(item):
        print(item_line(item), flush=True)

    with Stop("constraints") as stop:
        # every argument and output path before the first run
        try:
            cell = cell_names(args.cell, "--cell", single=True)[0]
            kinds = parse_kinds(args.kinds)
            report = None if args.report is None else output_file(args.report, "--report",
                                                                   [args.liberty])
            run_dir = stop.run_folder(run_folder(args.run_dir), "bumtbf_check_")
            started = time.monotonic()
            items = remeasure(liberty, cell, args.corner, run_dir, on_item=show, kinds=kinds)
        except (CheckError, InputError, MeasureError, SpiceError, kit.KitError,
                OSError) as error:
            print(f"constraints: cannot run: {error}", file=sys.stderr)
            return 2
        seconds = time.monotonic() - started

        status = 0
        failed = [item for item in items if not item["passed"]]
        if report:
            text = json.dumps({"liberty": str(liberty), "cell": cell, "corner": args.corner,
                               "runs": sum(item["runs"] for item in items),
                               "seconds": round(seconds, 1), "items": items}, indent=1) + "\n"
            try:
                with held():
                    files.write_whole(report, text)
            except OSError as error:
                print(f"constraints: --report {args.report} cannot be written "
                      f"({error.strerror or error})", file=sys.stderr)
                status = 2
        for item in failed:
            print(f"constraints: {item_name(item)} is off by {item['error_ps']:+.2f} ps, "
                  f"beyond {item['bound_ps']:.2f} ps", file=sys.stderr)
        print(f"constraints: {len(items) - len(failed)} passed, {len(failed)} failed")
    return status or (1 if failed else 0)


if __name__ == "__main__":
    sys.exit(main())
