import math

from . import fit
from .files import write_whole
from .model import EDGES, PICOSECOND, judge, positive

COLUMNS = ("cell", "edge", "delta0_ps", "failing_side", "lag_ps", "bound_ps", "tau_ps",
           "window_ps", "tcq0_ps", "min_offset_s", "max_offset_s", "points", "unseen_error_ps",
           "unseen_error_pct", "unseen_q_error_ps", "unseen_q_error_pct", "unseen_q_missing",
           "q_check_error_ps", "q_check_error_pct", "balance_tau_ps", "tau_difference_pct",
           "window_check_tau_ps", "window_check_window_ps", "cell_tau_ps", "cell_window_ps",
           "status")

NOTES = (
    "times in ps and offsets from delta0 in s as the names say",
    "failing_side: the side of delta0 whose final value the hold-and-release run shows failing",
    "lag_ps: the output's crossing less the master pair's on the failing side, added to t_master",
    "bound_ps: latest output crossing of a side that does not fail",
    "min_offset_s, max_offset_s and points: the claimed range of the edge's steepest side and "
    "its points",
    "unseen_q_error_ps: Q's own last crossing at the unseen points against the law, of the "
    "points where Q crosses",
    "unseen_q_missing: unseen points without a Q crossing, of all unseen points",
    "unseen_error_pct, unseen_q_error_pct and q_check_error_pct: of the measured time at the "
    "point",
    "tau_difference_pct: (tau - balance tau) / balance tau",
    "window checks are judged against tau_ps and window_ps of their own edge",
    "status: ok or why the cell has no metastability model (commas written as semicolons)",
)


def _text(value, spec, scale=1.0):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        return ""
    return format(value * scale, spec)


def _sides(edge):
    """The columns of the failing side, its lag and the bound of a side that does not fail."""
    ps = 1 / PICOSECOND
    sides = edge["sides"]
    failing = [name for name in ("capture", "other") if sides[name]["fails"]]
    lag = edge["lag"] if edge["rejected"] is None else sides[failing[0]]["lag"]
    bounds = [sides[name]["bound"] for name in ("capture", "other")
              if not sides[name]["fails"] and "bound" in sides[name]]
    return ["+".join(failing), _text(lag, ".2f", ps),
            _text(bounds[0], ".1f", ps) if bounds else ""]


def _figures(edge, tau_balance, cell_figures):
    """The columns of a fitted edge after bound_ps, up to status."""
    ps = 1 / PICOSECOND
    unseen, check, deepest = edge["unseen"], edge["window_check"], edge["q_check"]
    tau = positive(edge["tau"])
    difference = (tau - tau_balance) / tau_balance * 100 if tau else None
    return [
        _text(edge["tau"], ".2f", ps),
        _text(edge["window"], ".4g", ps),
        _text(edge["tcq0"], ".2f", ps),
        _text(edge["d_min"], ".3e"),
        _text(edge["d_max"], ".3e"),
        str(edge["sides"][edge["side"]]["fit"]["points"]),
        _text(unseen["error"], ".2f", ps),
        _text(unseen["error_relative"], ".2f", 100),
        _text(unseen["output_error"], ".2f", ps),
        _text(unseen["output_error_relative"], ".2f", 100),
        f"{unseen['output_missing']} of {unseen['offsets']}",
        _text(deepest["error"], ".2f", ps),
        _text(deepest["error_relative"], ".2f", 100),
        _text(tau_balance, ".2f", ps),
        _text(difference, ".2f"),
        _text(check["tau"], ".2f", ps),
        _text(check["window"], ".4g", ps),
        _text(cell_figures[0], ".2f", ps),
        _text(cell_figures[1], ".4g", ps),
    ]


def _cell_figures(edges):
    if any(edges[edge]["rejected"] is not None for edge in EDGES):
        return None, None
    taus = [positive(edges[edge]["tau"]) for edge in EDGES]
    windows = [positive(edges[edge]["window"]) for edge in EDGES]
    return (fit.cell_tau(*taus) if all(taus) else None,
            fit.cell_window(*windows) if all(windows) else None)


def cell_rows(metastability, balance, settings):
    """One row for each data edge of a cell, as lists of column texts."""
    misses = judge(metastability, balance, settings)
    cell = metastability["cell"]
    edges = metastability["edges"]
    tau_balance = balance["tau"]
    cell_figures = _cell_figures(edges)

    rows = []
    for name in sorted(EDGES):
        edge = edges[name]
        status = "; ".join(misses[None] + misses[name]).replace(",", ";") or "ok"
        row = [cell, name, _text(edge["delta0"], ".3f", 1 / PICOSECOND)] + _sides(edge)
        if edge["rejected"] is None:
            row += _figures(edge, tau_balance, cell_figures)
        else:
            row += [""] * (len(COLUMNS) - len(row) - 1)
        rows.append(row + [status])
    return rows


def metastability_report(cells, settings, generator, note=None):
    """The report of (metastability, balance) pairs, sorted by cell and edge."""
    rows = [row for metastability, balance in cells
            for row in cell_rows(metastability, balance, settings)]
    rows.sort(key=lambda row: (row[0], row[1]))
    lines = [f"# generated by {generator} from the ngspice runs of bumtbf"]
    lines += [f"# {text}" for text in ((note,) if note else ()) + NOTES]
    lines += [",".join(COLUMNS)] + [",".join(row) for row in rows]
    return "\n".join(lines) + "\n"


def write_metastability_report(path, cells, settings, generator, note=None):
    return write_whole(path, metastability_report(cells, settings, generator, note))
