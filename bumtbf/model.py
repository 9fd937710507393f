import math
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from . import fit

EDGES = ("rise", "fall")
PREFIX = "metastability_"

# Liberty user attributes carry no unit, so each name carries its own
ATTRIBUTES = tuple(f"{PREFIX}{name}_ps" for name in (
    "tau", "window", "tcq0", "tau_rise", "tau_fall", "window_rise", "window_fall",
    "min_offset_rise", "max_offset_rise", "min_offset_fall", "max_offset_fall",
    "lag_rise", "lag_fall"))
# the output can cross before the master pair, so a lag of either sign is read
SIGNED = tuple(f"{PREFIX}lag_{edge}_ps" for edge in ("rise", "fall"))
PICOSECOND = 1e-12
TIME_UNIT = re.compile(r"_(fs|ps|ns|us|ms|s)$")

# edge figures that the model needs, by the words that name them in a miss
FIGURES = {"tau": "tau", "window": "window", "d_min": "min offset", "d_max": "max offset"}
LIMITS = ("tau_agreement", "window_check_tau", "window_check_window", "unseen_error_pct",
          "unseen_error_ps")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class EdgeModel:
    tau: float
    window: float
    min_offset: float
    max_offset: float
    lag: float


@dataclass(frozen=True)
class Model:
    tau: float
    window: float
    tcq0: float
    rise: EdgeModel
    fall: EdgeModel

    @property
    def edges(self):
        return {"rise": self.rise, "fall": self.fall}


def positive(value):
    """value as a float where it is a finite positive number, else None."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None
    value = float(value)
    return value if math.isfinite(value) and value > 0 else None


def finite(value):
    """value as a float where it is a finite number, else None."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None
    value = float(value)
    return value if math.isfinite(value) else None


def _limits(settings):
    section = settings.get("metastability", {})
    limits = {}
    for name in LIMITS:
        value = positive(section.get(name))
        if value is None:
            raise ModelError(f"settings [metastability] {name} is {section.get(name)!r}, "
                             f"not a positive number")
        limits[name] = value
    return limits


def _one_line(text):
    return " ".join(str(text).split())


def _not_positive(where, name, value):
    return f"{where}: {name} is {value!r}, not a positive number"


def _whole(value):
    return not isinstance(value, bool) and isinstance(value, int) and value >= 0


def _worst(error, relative):
    """Worst error and share as a miss gives them, a figure that is no number as it stands."""
    texts = []
    for value, unit, name in ((error, PICOSECOND, "ps"), (relative, 0.01, "percent")):
        number = finite(value)
        texts.append(f"{value!r} {name}" if number is None else f"{number / unit:.2f} {name}")
    return " or ".join(texts)


def _output_misses(where, unseen, limits):
    """Misses of the output's own last crossing at the unseen points, where a point without
    a crossing misses whatever the others give."""
    missing, offsets = unseen.get("output_missing"), unseen.get("offsets")
    error, relative = unseen.get("output_error"), unseen.get("output_error_relative")
    if not (_whole(missing) and _whole(offsets) and 0 < offsets and missing <= offsets):
        return [f"{where}: unseen points give {missing!r} without an output crossing of "
                f"{offsets!r}, not a count of points"]
    if missing:
        text = f"{where}: the output makes no crossing at {missing} of {offsets} unseen points"
        if missing < offsets:
            text += f" and misses the fit by up to {_worst(error, relative)} where it crosses"
        return [text]
    if finite(error) is None or finite(relative) is None \
            or not fit.unseen_within(error, relative, limits):
        return [f"{where}: the output's last crossing missed the fit at the unseen points by "
                f"up to {_worst(error, relative)}"]
    return []


def _edge_misses(where, edge, tau_balance, limits):
    if edge["rejected"] is not None:
        return [f"{where}: fit rejected: {_one_line(edge['rejected'])}"]

    misses = []
    figures = {}
    for key, name in FIGURES.items():
        figures[key] = positive(edge[key])
        if figures[key] is None:
            misses.append(_not_positive(where, name, edge[key]))
    if figures["d_min"] and figures["d_max"] and not figures["d_max"] > figures["d_min"]:
        misses.append(f"{where}: max offset {figures['d_max']:.3e} s is not above min offset "
                      f"{figures['d_min']:.3e} s")

    # unseen points, by their figures and never by the flag stored beside them
    unseen = edge["unseen"]
    if not fit.unseen_within(unseen["error"], unseen["error_relative"], limits):
        misses.append(f"{where}: unseen points missed the fit by up to "
                      f"{unseen['error'] / PICOSECOND:.2f} ps or "
                      f"{unseen['error_relative'] * 100:.2f} percent")

    # the output's own crossing at the same points
    misses += _output_misses(where, unseen, limits)

    # the output's own crossing at the deepest runs
    check = edge["q_check"]
    if not fit.unseen_within(check["error"], check["error_relative"], limits):
        misses.append(f"{where}: the output's last crossing missed t_master plus the lag by up "
                      f"to {check['error'] / PICOSECOND:.2f} ps or "
                      f"{check['error_relative'] * 100:.2f} percent at the deepest runs")

    # tau against the balance tau
    tau = figures["tau"]
    if tau:
        difference = (tau - tau_balance) / tau_balance
        if abs(difference) > limits["tau_agreement"]:
            misses.append(f"{where}: tau {tau / PICOSECOND:.2f} ps is {difference * 100:+.2f} "
                          f"percent off the balance tau {tau_balance / PICOSECOND:.2f} ps "
                          f"(limit {limits['tau_agreement'] * 100:g} percent)")

    # window check against the edge's own figures
    check = edge["window_check"]
    for key, unit_format, limit in (("tau", ".2f", "window_check_tau"),
                                    ("window", ".4g", "window_check_window")):
        measured, checked = figures[key], positive(check[key])
        if checked is None:
            misses.append(_not_positive(where, f"window check {key}", check[key]))
            continue
        if measured is None:
            continue
        difference = (measured - checked) / checked
        if abs(difference) > limits[limit]:
            misses.append(f"{where}: fitted {key} {measured / PICOSECOND:{unit_format}} ps "
                          f"is {difference * 100:+.2f} percent off the window check's "
                          f"{checked / PICOSECOND:{unit_format}} ps "
                          f"(limit {limits[limit] * 100:g} percent)")
    return misses


def judge(metastability, balance, settings):
    """Misses of a cell's model, the cell's own under None and then each data edge's, from
    families that the store has read."""
    limits = _limits(settings)
    cell = metastability["cell"]
    misses = {None: []}
    if positive(metastability["tcq0"]) is None:
        misses[None].append(_not_positive(cell, "tcq0", metastability["tcq0"]))
    for edge in EDGES:
        misses[edge] = _edge_misses(f"{cell} data {edge}", metastability["edges"][edge],
                                    balance["tau"], limits)
    return misses


def cell_model(metastability, balance, settings):
    """The cell's metastability attributes in ps, and the misses that withhold them."""
    misses = [miss for found in judge(metastability, balance, settings).values()
              for miss in found]
    if misses:
        return {}, misses

    rise, fall = metastability["edges"]["rise"], metastability["edges"]["fall"]
    values = [fit.cell_tau(rise["tau"], fall["tau"]),
              fit.cell_window(rise["window"], fall["window"]),
              metastability["tcq0"],
              rise["tau"], fall["tau"], rise["window"], fall["window"],
              rise["d_min"], rise["d_max"], fall["d_min"], fall["d_max"],
              rise["lag"], fall["lag"]]
    return {name: value / PICOSECOND for name, value in zip(ATTRIBUTES, values)}, []


def _cell_group(library, cell_name, path):
    cells = [group for group in library.get_groups("cell")
             if [str(arg).strip('"') for arg in group.args] == [cell_name]]
    if not cells:
        raise ModelError(f"{path} has no cell {cell_name}")
    if len(cells) > 1:
        raise ModelError(f"{path} holds cell {cell_name} {len(cells)} times")
    return cells[0]


def read_model(liberty_path, cell_name):
    """The metastability model of a cell as the written Liberty gives it, in seconds."""
    path = Path(liberty_path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ModelError(f"missing Liberty file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"unreadable Liberty file {path}: {error}") from None
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        raise ModelError(f"garbled Liberty file {path}: {error}") from None
    if library is None or library.group_name != "library":
        raise ModelError(f"{path} holds no library")

    where = f"{path} cell {cell_name}"
    values = {}
    for attribute in _cell_group(library, cell_name, path).attributes:
        name = attribute.name
        if not name.startswith(PREFIX):
            continue
        if name not in ATTRIBUTES:
            unit = TIME_UNIT.search(name)
            if unit is None:
                raise ModelError(f"{where}: attribute {name} names no unit")
            raise ModelError(f"{where}: unknown attribute {name} in {unit[1]}")
        if name in values:
            raise ModelError(f"{where}: attribute {name} given twice")

        # a number with a unit suffix or in quotes comes back as text and is refused
        if name in SIGNED:
            value = finite(attribute.value)
            if value is None:
                raise ModelError(f"{where}: {name} is {attribute.value}, not a finite number")
        else:
            value = positive(attribute.value)
            if value is None:
                raise ModelError(f"{where}: {name} is {attribute.value}, not a finite "
                                 f"positive number")

        # convert in decimal, so that 11 ps reads as 1.1e-11 s and not one step off it
        values[name] = float(Decimal(repr(value)).scaleb(-12))

    missing = [name for name in ATTRIBUTES if name not in values]
    if missing:
        raise ModelError(f"{where}: no {', '.join(missing)}")

    edges = {}
    for edge in EDGES:
        edges[edge] = EdgeModel(*(values[f"{PREFIX}{name}_{edge}_ps"]
                                  for name in ("tau", "window", "min_offset", "max_offset",
                                               "lag")))
        if not edges[edge].max_offset > edges[edge].min_offset:
            raise ModelError(f"{where}: max offset {edges[edge].max_offset:.6g} s of data "
                             f"{edge} is not above its min offset "
                             f"{edges[edge].min_offset:.6g} s")
    return Model(values[f"{PREFIX}tau_ps"], values[f"{PREFIX}window_ps"],
                 values[f"{PREFIX}tcq0_ps"], edges["rise"], edges["fall"])
