import argparse
import math
import sys
from pathlib import Path

from .. import fit, kit, model, store
from .pending import MEASURED, PendingError, read as read_pending


class MetastabilityCheckError(RuntimeError):
    pass


def item(name, written, measured, limit):
    """One comparison of a written figure with its measurement, relative to the measurement."""
    for value in (written, measured):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MetastabilityCheckError(f"{name}: {value!r} is not a positive number")
    difference = (written - measured) / measured
    return {"name": name, "written": written, "measured": measured, "difference": difference,
            "limit": limit, "passed": abs(difference) <= limit}


def window_items(written, metastability, settings):
    """The written model against the window check: each edge's attributes, then the cell pair
    as the synchroniser analysis reads it, against the larger measured tau and the mean
    measured window."""
    section = settings["metastability"]
    tau_limit, window_limit = section["window_check_tau"], section["window_check_window"]
    checks = {}
    for edge in model.EDGES:
        check = metastability["edges"][edge].get("window_check")
        if not isinstance(check, dict):
            raise MetastabilityCheckError(f"data {edge} has no window check")
        checks[edge] = check
    items = []
    for edge in model.EDGES:
        items.append(item(f"tau of data {edge}", written.edges[edge].tau, checks[edge]["tau"],
                          tau_limit))
        items.append(item(f"window of data {edge}", written.edges[edge].window,
                          checks[edge]["window"], window_limit))
    items.append(item("cell tau", written.tau,
                      fit.cell_tau(checks["rise"]["tau"], checks["fall"]["tau"]), tau_limit))
    items.append(item("cell window", written.window,
                      fit.cell_window(checks["rise"]["window"], checks["fall"]["window"]),
                      window_limit))
    return items


def listed(rows, cell, scope):
    """The pending row that names a cell or one of its edges with a measured figure, or None."""
    key = f"open:metastability:{cell}" + ("" if scope is None else f"/{scope}")
    for _, row_key, reason in rows:
        if row_key == key and MEASURED.search(reason):
            return row_key
    return None


def judge_cell(liberty, cell, metastability, balance, rows, settings):
    """Lines and failures of one cell: a model that misses must be left out of the written
    library and listed by name, and a written model must match its window check."""
    lines, failures = [], []
    misses = model.judge(metastability, balance, settings)
    found = [text for texts in misses.values() for text in texts]
    try:
        written = model.read_model(liberty, cell)
    except model.ModelError as error:
        written = None
        absence = str(error)

    if found:
        if written is not None:
            failures.append(f"{cell}: the model misses but stands in {liberty.name}")
        for scope, texts in misses.items():
            for text in texts:
                key = listed(rows, cell, scope)
                lines.append(f"{text}: " + (f"left out, listed as {key}" if key else
                                            "NOT on signoff/pending with its figure"))
                if key is None:
                    failures.append(text)
        return lines, failures

    if written is None:
        raise MetastabilityCheckError(f"{cell}: no miss, yet the written model is refused: "
                                      f"{absence}")
    for entry in window_items(written, metastability, settings):
        line = (f"{cell} {entry['name']}: written {entry['written'] * 1e12:.4g} ps, window "
                f"check {entry['measured'] * 1e12:.4g} ps, {entry['difference'] * 100:+.2f} "
                f"percent (limit {entry['limit'] * 100:g}), "
                f"{'passed' if entry['passed'] else 'FAILED'}")
        lines.append(line)
        if not entry["passed"]:
            failures.append(line)
    for edge in model.EDGES:
        unseen = metastability["edges"][edge]["unseen"]
        tau = metastability["edges"][edge]["tau"]
        lines.append(f"{cell} data {edge}: unseen points worst {unseen['error'] * 1e12:.2f} ps "
                     f"({unseen['error_relative'] * 100:.2f} percent), tau {tau * 1e12:.2f} ps "
                     f"against the balance tau {balance['tau'] * 1e12:.2f} ps "
                     f"({(tau - balance['tau']) / balance['tau'] * 100:+.2f} percent)")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bumtbf.check.metastability")
    parser.add_argument("liberty")
    parser.add_argument("--cells", required=True)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--build", default="build")
    parser.add_argument("--pending", default="signoff/pending")
    arguments = parser.parse_args(argv)
    liberty = Path(arguments.liberty)

    failures = []
    try:
        if not liberty.is_file():
            raise MetastabilityCheckError(f"no Liberty file {liberty}")
        settings = kit.load_settings()
        rows = read_pending(arguments.pending)
        for cell in arguments.cells.split(","):
            families = {}
            for family in ("metastability", "balance"):
                path = store.family_path(arguments.build, arguments.corner, cell, family)
                expected = store.inputs_hash(cell, arguments.corner, family)
                families[family] = store.read(path, expected)["result"]
            lines, failed = judge_cell(liberty, cell, families["metastability"],
                                       families["balance"], rows, settings)
            print("\n".join(lines))
            failures += failed
    except (MetastabilityCheckError, model.ModelError, PendingError, store.StoreError,
            kit.KitError) as error:
        print(f"metastability: cannot run: {error}", file=sys.stderr)
        return 2
    print(f"metastability checks: {'FAILED' if failures else 'passed'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
