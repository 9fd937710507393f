import argparse
import math
import sys
from pathlib import Path

from .. import fit, kit, model, store
from .common import InputError, Stop, cell_names, check_corner
from .pending import MEASURED, PendingError, read as read_pending

# The writer keeps six significant digits, so its rounding moves an attribute by at most 5e-6
# of itself. A factor of 1000, a unit slip or a swap of unequal figures is far past 1e-5.
ATTRIBUTE_LIMIT = 1e-5
ROW = "open:metastability:"


class MetastabilityCheckError(RuntimeError):
    pass


def item(name, written, measured, limit, signed=False):
    """A written figure against its measurement, relative to the measurement. A signed figure
    may be negative or zero, and its difference is taken relative to its size, so a measured
    zero passes only a written zero."""
    for value in (written, measured):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or not (value > 0 or signed):
            kind = "finite number" if signed else "positive number"
            raise MetastabilityCheckError(f"{name}: {value!r} is not a {kind}")
    if measured == 0:
        difference = 0.0 if written == 0 else math.copysign(math.inf, written)
    else:
        difference = (written - measured) / abs(measured)
    return {"name": name, "written": written, "measured": measured, "difference": difference,
            "limit": limit, "passed": abs(difference) <= limit}


def window_items(written, metastability, settings):
    """The written model against the window check, each edge and then the cell pair (the
    larger tau and the mean window)."""
    section = settings["metastability"]
    tau_limit, window_limit = section["window_check_tau"], section["window_check_window"]
    checks = {edge: metastability["edges"][edge]["window_check"] for edge in model.EDGES}
    items = []
    for edge in model.EDGES:
        items.append(item(f"tau of data {edge}", written.edges[edge].tau,
                          checks[edge]["tau"], tau_limit))
        items.append(item(f"window of data {edge}", written.edges[edge].window,
                          checks[edge]["window"], window_limit))
    items.append(item("cell tau", written.tau,
                      fit.cell_tau(checks["rise"]["tau"], checks["fall"]["tau"]), tau_limit))
    items.append(item("cell window", written.window,
                      fit.cell_window(checks["rise"]["window"], checks["fall"]["window"]),
                      window_limit))
    return items


def in_ps(figures):
    return {f"{model.PREFIX}{name}_ps": value / model.PICOSECOND
            for name, value in figures.items()}


def written_attributes(written):
    """The read-back model under its attribute names, in ps."""
    figures = {"tau": written.tau, "window": written.window, "tcq0": written.tcq0}
    for edge, found in written.edges.items():
        figures.update({f"tau_{edge}": found.tau, f"window_{edge}": found.window,
                        f"min_offset_{edge}": found.min_offset,
                        f"max_offset_{edge}": found.max_offset, f"lag_{edge}": found.lag})
    return in_ps(figures)


def family_attributes(metastability):
    """The attributes as the metastability family stores them, in ps. The cell pair is the
    larger edge tau and the mean edge window."""
    edges = metastability["edges"]
    figures = {"tau": fit.cell_tau(edges["rise"]["tau"], edges["fall"]["tau"]),
               "window": fit.cell_window(edges["rise"]["window"], edges["fall"]["window"]),
               "tcq0": metastability["tcq0"]}
    for edge in model.EDGES:
        found = edges[edge]
        figures.update({f"tau_{edge}": found["tau"], f"window_{edge}": found["window"],
                        f"min_offset_{edge}": found["d_min"],
                        f"max_offset_{edge}": found["d_max"], f"lag_{edge}": found["lag"]})
    return in_ps(figures)


def attribute_items(written, metastability, balance, settings):
    """Every written attribute against the family field that it comes from."""
    if not isinstance(written, model.Model):
        raise MetastabilityCheckError(f"no written model to compare, {written!r}")
    misses = [text for texts in model.judge(metastability, balance, settings).values()
              for text in texts]
    if misses:
        raise MetastabilityCheckError(f"the families give no model to compare: {misses[0]}")

    # read from the family, never from the writer, so that a fault in the writer shows
    expected = family_attributes(metastability)
    found = written_attributes(written)
    for names in (expected, found):
        if sorted(names) != sorted(model.ATTRIBUTES):
            raise MetastabilityCheckError(f"attributes {', '.join(names)} are not the model's "
                                          f"{', '.join(model.ATTRIBUTES)}")
    return [item(name, found[name], expected[name], ATTRIBUTE_LIMIT, name in model.SIGNED)
            for name in model.ATTRIBUTES]


def listed(rows, cell, scope):
    """The pending row that names a cell or one of its edges with a measured figure, or None."""
    key = f"{ROW}{cell}" + ("" if scope is None else f"/{scope}")
    for _, row_key, reason in rows:
        if row_key == key and MEASURED.search(reason):
            return row_key
    return None


def stale_rows(rows, cell, misses):
    """Pending rows of the cell that name no miss."""
    lines = []
    for number, key, _ in rows:
        if key == f"{ROW}{cell}":
            scope = None
        elif key.startswith(f"{ROW}{cell}/"):
            scope = key[len(f"{ROW}{cell}/"):]
        else:
            continue
        if scope is not None and scope not in model.EDGES:
            lines.append(f"pending line {number} {key}: names no edge of {cell} "
                         f"({' or '.join(model.EDGES)}), so the row must be removed")
        elif not misses.get(scope):
            what = f"{cell} as a whole" if scope is None else f"{cell} data {scope}"
            lines.append(f"pending line {number} {key}: {what} has no miss, so the row must "
                         f"be removed")
    return lines


def window_line(cell, entry):
    return (f"{cell} {entry['name']}: written {entry['written'] * 1e12:.4g} ps, window "
            f"check {entry['measured'] * 1e12:.4g} ps, {entry['difference'] * 100:+.2f} "
            f"percent (limit {entry['limit'] * 100:g}), "
            f"{'passed' if entry['passed'] else 'FAILED'}")


def attribute_line(cell, entry):
    return (f"{cell} {entry['name']}: written {entry['written']:.6g} ps, family "
            f"{entry['measured']:.6g} ps, {entry['difference']:+.2e} relative "
            f"(limit {entry['limit']:g}), {'passed' if entry['passed'] else 'FAILED'}")


def judge_cell(liberty, cell, metastability, balance, rows, settings):
    """Lines and failures of one cell. A model that misses must be left out of the written
    library and listed by name, a written model must match its window check and its families,
    and every pending row of the cell must name a miss."""
    lines, failures = [], []
    misses = model.judge(metastability, balance, settings)
    try:
        written = model.read_model(liberty, cell)
    except model.ModelError as error:
        written, absence = None, str(error)

    if any(misses.values()):
        # Only a cell without any metastability attribute counts as left out. The refusal's
        # text is matched because read_model gives no other sign of a partly written model.
        if written is None and absence != (f"{Path(liberty)} cell {cell}: no "
                                           f"{', '.join(model.ATTRIBUTES)}"):
            raise MetastabilityCheckError(f"{cell}: the model misses and the written one is "
                                          f"refused: {absence}")
        for scope, texts in misses.items():
            for text in texts:
                key = listed(rows, cell, scope)
                if written is not None:
                    line = (f"{text}: NOT left out, its model stands in {Path(liberty).name}"
                            + (f" although listed as {key}" if key else
                               " and is NOT on signoff/pending with its figure"))
                elif key:
                    line = f"{text}: left out, listed as {key}"
                else:
                    line = f"{text}: left out, NOT on signoff/pending with its figure"
                lines.append(line)
                if written is not None or key is None:
                    failures.append(line)
    else:
        if written is None:
            raise MetastabilityCheckError(f"{cell}: no miss, yet the written model is refused: "
                                          f"{absence}")

        # window check, then the families
        for entry in window_items(written, metastability, settings):
            lines.append(window_line(cell, entry))
            if not entry["passed"]:
                failures.append(lines[-1])
        for entry in attribute_items(written, metastability, balance, settings):
            lines.append(attribute_line(cell, entry))
            if not entry["passed"]:
                failures.append(lines[-1])

        # unseen points, judged by their figures, and balance tau
        section = settings["metastability"]
        for edge in model.EDGES:
            unseen = metastability["edges"][edge]["unseen"]
            error, relative = unseen["error"], unseen["error_relative"]
            within = fit.unseen_within(error, relative, section)
            tau = metastability["edges"][edge]["tau"]
            lines.append(f"{cell} data {edge}: unseen points worst {error * 1e12:.2f} ps "
                         f"({relative * 100:.2f} percent, limit "
                         f"{section['unseen_error_pct']:g} percent or "
                         f"{section['unseen_error_ps']:g} ps), "
                         f"{'passed' if within else 'FAILED'}, tau {tau * 1e12:.2f} ps "
                         f"against the balance tau {balance['tau'] * 1e12:.2f} ps "
                         f"({(tau - balance['tau']) / balance['tau'] * 100:+.2f} percent)")
            if not within:
                failures.append(lines[-1])

            # the output's own crossing at the same points, where a point without one misses
            error, relative = unseen["output_error"], unseen["output_error_relative"]
            missing, offsets = unseen["output_missing"], unseen["offsets"]
            within = missing == 0 and fit.unseen_within(error, relative, section)
            lines.append(f"{cell} data {edge}: output crossing at the unseen points worst "
                         f"{error * 1e12:.2f} ps ({relative * 100:.2f} percent), no crossing "
                         f"at {missing} of {offsets} points, "
                         f"{'passed' if within else 'FAILED'}")
            if not within:
                failures.append(lines[-1])

            # the output's own crossing at the deepest runs
            deepest = metastability["edges"][edge]["q_check"]
            error, relative = deepest["error"], deepest["error_relative"]
            within = fit.unseen_within(error, relative, section)
            lines.append(f"{cell} data {edge}: output crossing at the deepest runs worst "
                         f"{error * 1e12:.2f} ps ({relative * 100:.2f} percent) off t_master "
                         f"plus the lag {metastability['edges'][edge]['lag'] * 1e12:.2f} ps, "
                         f"{'passed' if within else 'FAILED'}")
            if not within:
                failures.append(lines[-1])

    stale = stale_rows(rows, cell, misses)
    return lines + stale, failures + stale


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
    with Stop("metastability"):
        try:
            cells = cell_names(arguments.cells)
            if not liberty.is_file():
                raise MetastabilityCheckError(f"no Liberty file {liberty}")
            settings = kit.load_settings()
            check_corner(liberty, arguments.corner, settings)
            rows = read_pending(arguments.pending)
            for cell in cells:
                families = {}
                for family in ("metastability", "balance"):
                    path = store.family_path(arguments.build, arguments.corner, cell, family)
                    expected = store.inputs_hash(cell, arguments.corner, family)
                    families[family] = store.read(path, expected)["result"]
                lines, failed = judge_cell(liberty, cell, families["metastability"],
                                           families["balance"], rows, settings)
                print("\n".join(lines))
                failures += failed
        except (MetastabilityCheckError, InputError, model.ModelError, PendingError,
                store.StoreError, kit.KitError) as error:
            print(f"metastability: cannot run: {error}", file=sys.stderr)
            return 2
    print(f"metastability checks: {'FAILED' if failures else 'passed'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
