import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def run_python(tmp_path):
    """Run a snippet in a fresh process, because libngspice loads once per process."""
    def run(code, check=True):
        environment = dict(os.environ, OMP_NUM_THREADS="1", PYTHONPATH=str(ROOT))
        result = subprocess.run([sys.executable, "-c", code], cwd=tmp_path, env=environment,
                                capture_output=True, text=True, timeout=600)
        if check and result.returncode != 0:
            raise AssertionError(result.stdout + result.stderr)
        return result
    return run


# made-up results of every family of one cell, shaped as the families write them
# setup, hold, recovery and removal tables of the sample cells: (timing type, constrained
# pin, related pin, table edge)
SAMPLE_TABLES = {
    "sg13g2_dfrbp_1": [("setup_rising", "D", "CLK", "rise"), ("setup_rising", "D", "CLK", "fall"),
                       ("hold_rising", "D", "CLK", "rise"), ("hold_rising", "D", "CLK", "fall"),
                       ("recovery_rising", "RESET_B", "CLK", "rise"),
                       ("removal_rising", "RESET_B", "CLK", "rise")],
    "sg13g2_dlhq_1": [("setup_falling", "D", "GATE", "rise"),
                      ("setup_falling", "D", "GATE", "fall"),
                      ("hold_falling", "D", "GATE", "rise"), ("hold_falling", "D", "GATE", "fall")],
}

TRANSITIONS = [18.6e-12, 516.36e-12, 2.5074e-9]
LOADS = [1e-15, 39e-15, 300e-15]


def delay_arc(pin):
    tables = {name: [[base + 0.2 * x + 3000 * y for y in LOADS] for x in TRANSITIONS]
              for name, base in (("cell_rise", 150e-12), ("rise_transition", 15e-12),
                                 ("cell_fall", 130e-12), ("fall_transition", 12e-12))}
    return {"pin": pin, "related_pin": "CLK", "timing_type": "rising_edge",
            "timing_sense": "non_unate", "template": "TIMING_DELAY_7x7ds1",
            "index_1": list(TRANSITIONS), "index_2": list(LOADS), "tables": tables}


def constraint_part(kind, edge):
    base = {("setup", "rise"): 100e-12, ("setup", "fall"): 120e-12,
            ("hold", "rise"): -50e-12, ("hold", "fall"): -30e-12}[(kind, edge)]
    values = [[base + 0.2 * x - 0.05 * y for y in TRANSITIONS] for x in TRANSITIONS]
    return {"arcs": [{"pin": "D", "related_pin": "CLK", "timing_type": f"{kind}_rising",
                      "template": "CONSTRAINT_4x4", "index_1": list(TRANSITIONS),
                      "index_2": list(TRANSITIONS), "tables": {f"{edge}_constraint": values}}],
            "relaxed_delay": []}


def clear_arc(pin, timing_type, sense, edge):
    tables = {f"cell_{edge}": [[200e-12 + 0.3 * x + 2800 * y for y in LOADS] for x in TRANSITIONS],
              f"{edge}_transition": [[14e-12 + 0.05 * x + 3500 * y for y in LOADS]
                                     for x in TRANSITIONS]}
    return {"pin": pin, "related_pin": "RESET_B", "timing_type": timing_type,
            "timing_sense": sense, "template": "TIMING_DELAY_7x7ds1",
            "index_1": list(TRANSITIONS), "index_2": list(LOADS), "tables": tables}


def release_family(kind, base):
    values = [[base + 0.2 * x - 0.05 * y for y in TRANSITIONS] for x in TRANSITIONS]
    return {"arcs": [{"pin": "RESET_B", "related_pin": "CLK", "timing_type": f"{kind}_rising",
                      "template": "CONSTRAINT_4x4", "index_1": list(TRANSITIONS),
                      "index_2": list(TRANSITIONS), "tables": {"rise_constraint": values}}],
            "relaxed_delay": []}


def pulse_arc(pin, tables):
    return {"pin": pin, "related_pin": pin, "timing_type": "min_pulse_width",
            "template": "mpw_CONSTRAINT_4x4", "index_1": list(TRANSITIONS), "index_2": None,
            "tables": {name: [base + 1.6 * x for x in TRANSITIONS]
                       for name, base in tables.items()}}


# sg13g2_dfrbp_1 at typ: the master pair crosses 0.5 VDD 47.14 ps ahead of the output on
# the failing side of either edge, which is the capture side of rising data and the other
# side of falling data
LAG = 47.14e-12
TCQ0 = 203.4e-12
BALANCE_TAU = 65.59e-12


def release_block():
    """Hold-and-release runs: the output fails where it ends at 1, and stays put at 0."""
    hold = 40 * BALANCE_TAU
    runs = [{"value": 1, "hover": 0.0213, "t_master": 3.79712e-09, "t_q": 3.84426e-09,
             "fails": True, "lag": LAG, "start": 1e-08},
            {"value": 0, "hover": 0.0213, "t_master": 3.79698e-09, "t_q": None,
             "fails": False, "lag": None, "start": -1e-08}]
    return {"forced": 0.6004, "tau": BALANCE_TAU, "hold": hold, "runs": runs, "seconds": 4.1}


def side_fit(a, tau, points, d_min, d_max):
    return {"a": a, "tau": tau, "points": points, "d_min": d_min, "d_max": d_max,
            "tau_upper": tau * 1.0006, "tau_lower": tau * 0.9995, "residual_max": 0.38e-12,
            "region_points": points, "region_d_min": d_min, "region_d_max": d_max}


# figures of each edge: level, delta0, failing side and its fit, the bound of the other side,
# the q_check points and the window check
EDGES = {
    "rise": {"level": 1, "delta0": 94.66671540621973e-12, "launch_delay": 203.4e-12,
             "side": "capture", "other": "other", "deep": [], "bound": None,
             "fit": side_fit(-1.49702e-09, 65.48e-12, 8, 1e-19, 3.1622776601683794e-16),
             "window": 5.272e-12,
             "q_check": [(1e-19, 1.36166e-09, 1.32074e-09, 1.36767e-09),
                         (3.1622776601683794e-19, 1.28634e-09, 1.24535e-09, 1.29228e-09)],
             "q_error": (6.01e-12, 0.00462), "unseen": (0.10e-12, 0.000103),
             "unseen_q": (11.50e-12, 0.01293, 7),
             "window_check": {"t1": 9.71888e-10, "t2": 1.23574e-09,
                              "widths": [4.27917e-17, 7.62183e-19], "tau": 65.51e-12,
                              "window": 5.325e-12, "runs": 22}},
    "fall": {"level": 0, "delta0": 96.46512240011214e-12, "launch_delay": 198.2e-12,
             "side": "other", "other": "capture", "deep": ["other"], "bound": 1265.9e-12,
             "fit": side_fit(-1.46918e-09, 65.37e-12, 17, 3.1622776601683794e-22,
                             3.1622776601683794e-14),
             "window": 7.727e-12,
             "q_check": [(3.1622776601683794e-22, 1.73364e-09, 1.72007e-09, 1.767e-09),
                         (1e-21, 1.65984e-09, 1.64481e-09, 1.69174e-09)],
             "q_error": (33.36e-12, 0.01924), "unseen": (0.21e-12, 0.000168),
             "unseen_q": (21.7e-12, 0.0131, 16),
             "window_check": {"t1": 8.63883e-10, "t2": 1.46596e-09,
                              "widths": [3.20683e-16, 3.21866e-20], "tau": 65.40e-12,
                              "window": 7.804e-12, "runs": 26}},
}


def bounded_side(bound):
    """A side that does not fail, with the latest crossing of its output where it has one."""
    if bound is None:
        return {"fails": False, "events": False}
    return {"fails": False, "events": True, "bound": bound}


def fitted_edge(name="rise"):
    """A data edge of sg13g2_dfrbp_1 fitted on its one failing side."""
    figures = EDGES[name]
    side, fit = figures["side"], figures["fit"]
    first = {"d": 1e-11, "offset": figures["delta0"] + (1e-11 if side == "capture" else -1e-11),
             "window": 0.7e-9, "t_q": 0.2085e-9, "t_master": 0.1614e-9,
             "t_res": 0.1614e-9 + LAG}
    checks = [{"d": d, "t_q": t_q, "t_master": t_master, "predicted": predicted}
              for d, t_q, t_master, predicted in figures["q_check"]]
    error, relative = figures["unseen"]
    q_unseen = dict(zip(("output_error", "output_error_relative", "offsets"),
                        figures["unseen_q"]), output_missing=0)
    q_error, q_relative = figures["q_error"]
    return {"level": figures["level"], "delta0": figures["delta0"],
            "bracket": [figures["delta0"] - 1e-22, figures["delta0"] + 1e-22],
            "bisection": [{"offset": 500e-12, "distance": 500e-12, "window": 0.7e-9,
                           "captured": True, "t_q": 0.2034e-9, "t_master": 0.1561e-9,
                           "reruns": 0}],
            "deep": list(figures["deep"]),
            "sweep": {side: [first], figures["other"]: []},
            "sides": {side: {"fails": True, "lag": LAG, "fit": dict(fit)},
                      figures["other"]: bounded_side(figures["bound"])},
            "rejected": None,
            "q_check": {"sides": {side: {"points": checks, "error": q_error,
                                         "error_relative": q_relative}},
                        "error": q_error, "error_relative": q_relative},
            "unseen": {"sides": {side: {"points": [], "error": error,
                                        "error_relative": relative, **q_unseen}},
                       "error": error, "error_relative": relative, **q_unseen},
            "side": side, "tau": fit["tau"], "lag": LAG, "d_min": fit["d_min"],
            "d_max": fit["d_max"], "windows": {side: figures["window"]},
            "window": figures["window"], "window_check": dict(figures["window_check"]),
            "reruns": 1, "launch_delay": figures["launch_delay"], "tcq0": TCQ0, "runs": 214,
            "seconds": 120.0}


def rejected_edge():
    """Falling data whose failing side holds too short a log region."""
    reason = "log region holds 4 points, at least 8 needed"
    figures = EDGES["fall"]
    return {"level": 0, "delta0": figures["delta0"],
            "bracket": [figures["delta0"] - 1e-22, figures["delta0"] + 1e-22],
            "bisection": [], "deep": ["other"], "sweep": {"capture": [], "other": []},
            "sides": {"capture": bounded_side(figures["bound"]),
                      "other": {"fails": True, "lag": LAG, "rejected": reason}},
            "rejected": f"other side: {reason}", "reruns": 0,
            "launch_delay": figures["launch_delay"], "tcq0": TCQ0, "runs": 120,
            "seconds": 60.0}


def metastability_family(cell="sg13g2_dfrbp_1", fall=None):
    """The family with both edges fitted, or with the falling edge given."""
    edges = {"rise": fitted_edge("rise"), "fall": fall or fitted_edge("fall")}
    rejected = [f"{cell} data {name}: {edge['rejected']}" for name, edge in edges.items()
                if edge["rejected"]]
    fitted = not rejected
    return {"cell": cell, "corner": "typ", "output": "Q", "pair": ["net6", "net4"],
            "transition": 50e-12, "load": 4e-15,
            "launch_delay": {"rise": 203.4e-12, "fall": 198.2e-12}, "tcq0": TCQ0,
            "release": release_block(), "edges": edges, "rejected": rejected,
            "tau": max(edges["rise"]["tau"], edges["fall"]["tau"]) if fitted else None,
            "tw": (edges["rise"]["window"] + edges["fall"]["window"]) / 2 if fitted else None}


def make_results():
    results = {
        "delay": {"arcs": [delay_arc("Q"), delay_arc("Q_N")]},
        "capacitance": {"pins": {
            "CLK": {"rise_capacitance": 3.1e-15, "fall_capacitance": 2.5e-15},
            "D": {"rise_capacitance": 1.4e-15, "fall_capacitance": 1.7e-15},
            "RESET_B": {"rise_capacitance": 5.2e-15, "fall_capacitance": 5.0e-15}}},
        "metastability": metastability_family(),
        "balance": {"pair": ["net6", "net4"], "clock_level": 1,
                    "equilibrium": {"forced": 0.6004, "other": 0.5891},
                    "directions": {"up": {"tau": 65.62e-12, "tau_low": 65.61e-12,
                                          "tau_high": 65.64e-12, "points": 605},
                                   "down": {"tau": 65.56e-12, "tau_low": 65.58e-12,
                                            "tau_high": 65.55e-12, "points": 603}},
                    "tau": BALANCE_TAU, "spread": 0.0009},
    }
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            results[f"constraint_{kind}_{edge}"] = constraint_part(kind, edge)
    results["clear"] = {"arcs": [clear_arc("Q", "clear", "positive_unate", "fall"),
                                 clear_arc("Q_N", "preset", "negative_unate", "rise")]}
    results["constraint_recovery"] = release_family("recovery", 130e-12)
    results["constraint_removal"] = release_family("removal", -100e-12)
    results["pulse"] = {"arcs": [
        pulse_arc("CLK", {"rise_constraint": 110e-12, "fall_constraint": 130e-12}),
        pulse_arc("RESET_B", {"fall_constraint": 90e-12})], "widths": []}
    return results


@pytest.fixture
def results():
    return make_results()


@pytest.fixture
def characterised(tmp_path):
    """A build holding current files of every family of sg13g2_dfrbp_1 at typ."""
    from bumtbf import store

    build = tmp_path / "build"
    cell = "sg13g2_dfrbp_1"
    for family, result in make_results().items():
        store.write(store.family_path(build, "typ", cell, family),
                    {"cell": cell, "corner": "typ", "family": family, "runs": 1, "seconds": 0.1,
                     "hash": store.inputs_hash(cell, "typ", family), "result": result})
    return build


def both_active(first, clock, shares):
    shares = dict(shares)
    return {"first": first, "clock": clock, "shares": shares,
            "levels": {name: 1 if value > 0.9 else 0 if value < 0.1 else None
                       for name, value in shares.items()}}


def non_seq_family(shares=(("Q", 0.9999), ("Q_N", 0.0001))):
    setup = [[90e-12 + 0.15 * x - 0.02 * y for y in TRANSITIONS] for x in TRANSITIONS]
    arcs = [{"pin": "SET_B", "related_pin": "RESET_B", "timing_type": f"non_seq_{kind}_rising",
             "template": "CONSTRAINT_4x4", "index_1": list(TRANSITIONS),
             "index_2": list(TRANSITIONS),
             "tables": {"rise_constraint": [[sign * value for value in row] for row in setup]}}
            for kind, sign in (("setup", 1), ("hold", -1))]
    runs = [both_active(first, clock, shares) for first in ("RESET_B", "SET_B")
            for clock in (0, 1)]
    return {"arcs": arcs, "both_active": runs, "entries": []}


def make_preset_results():
    """make_results for sg13g2_sdfbbp_1: SET_B's arcs beside RESET_B's, and non_seq."""
    results = make_results()
    set_b = [clear_arc("Q", "preset", "negative_unate", "rise"),
             clear_arc("Q_N", "clear", "positive_unate", "fall")]
    for arc in set_b:
        arc["related_pin"] = "SET_B"
    results["clear"]["arcs"] += set_b
    for family, base in (("constraint_recovery", 40e-12), ("constraint_removal", 30e-12)):
        arc = dict(results[family]["arcs"][0], pin="SET_B")
        arc["tables"] = {"rise_constraint": [[base + 0.3 * x - 0.1 * y for y in TRANSITIONS]
                                             for x in TRANSITIONS]}
        results[family]["arcs"].append(arc)
    results["pulse"]["arcs"].append(pulse_arc("SET_B", {"fall_constraint": 80e-12}))
    results["capacitance"]["pins"].update({
        "SCD": {"rise_capacitance": 1.6e-15, "fall_capacitance": 1.6e-15},
        "SCE": {"rise_capacitance": 3.0e-15, "fall_capacitance": 2.9e-15},
        "SET_B": {"rise_capacitance": 5.2e-15, "fall_capacitance": 5.1e-15}})
    results["non_seq"] = non_seq_family()
    results["metastability"] = metastability_family("sg13g2_sdfbbp_1")
    results["scan_metastability"] = {"metastability": results["metastability"],
                                     "balance": results["balance"]}
    return results
