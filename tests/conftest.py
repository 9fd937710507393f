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


def fitted_edge():
    """A data edge fitted on its capture side, with the figures of sg13g2_dfrbp_1 rising."""
    fit = {"a": -2.57e-9, "tau": 64.63e-12, "points": 8, "d_min": 1e-19,
           "d_max": 3.1622776601683794e-16, "tau_upper": 64.7e-12, "tau_lower": 64.6e-12,
           "residual_max": 0.4e-12}
    return {"level": 1, "delta0": 94.66671540621973e-12,
            "bracket": [94.6667e-12, 94.6668e-12], "bisection": [], "deep": [],
            "sweep": {"capture": [], "other": []},
            "sides": {"capture": {"events": True, "fit": fit,
                                  "master": {"a": -2.6e-9, "tau": 65.48e-12}},
                      "other": {"events": True, "bounded": "resolution times stay flat"}},
            "rejected": None,
            "unseen": {"sides": {"capture": {"points": [], "error": 0.354e-12,
                                             "error_relative": 0.000327, "passed": True}},
                       "error": 0.354e-12, "error_relative": 0.000327, "passed": True},
            "side": "capture", "tau": 64.63e-12, "tau_master": 65.48e-12, "d_min": 1e-19,
            "d_max": 3.1622776601683794e-16, "windows": {"capture": 7.187e-12},
            "window": 7.187e-12,
            "window_check": {"t1": 1.2e-9, "t2": 1.4e-9, "widths": [1.1e-17, 4.9e-19],
                             "tau": 64.65e-12, "window": 7.127e-12, "runs": 24},
            "reruns": 0, "launch_delay": 203.4e-12, "tcq0": 203.4e-12, "runs": 180,
            "seconds": 95.0}


def rejected_edge():
    """A data edge whose other side holds too short a log region, as the run writes it."""
    reason = "log region holds 4 points; at least 8 needed"
    return {"level": 0, "delta0": 96.465e-12, "bracket": [96.4649e-12, 96.4651e-12],
            "bisection": [], "deep": ["other"], "sweep": {"capture": [], "other": []},
            "sides": {"capture": {"events": True, "bounded": "resolution times stay flat"},
                      "other": {"events": True, "rejected": reason}},
            "rejected": f"other side: {reason}", "reruns": 0, "launch_delay": 198.2e-12,
            "tcq0": 203.4e-12, "runs": 120, "seconds": 60.0}


def metastability_family(cell="sg13g2_dfrbp_1"):
    edges = {"rise": fitted_edge(), "fall": rejected_edge()}
    return {"cell": cell, "corner": "typ", "output": "Q", "pair": ["net6", "net4"],
            "transition": 50e-12, "load": 4e-15,
            "launch_delay": {"rise": 203.4e-12, "fall": 198.2e-12}, "tcq0": 203.4e-12,
            "edges": edges, "rejected": [f"{cell} data fall: {edges['fall']['rejected']}"],
            "tau": None, "tw": None}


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
                    "directions": {"up": {"tau": 65.6e-12, "tau_low": 65.6e-12,
                                          "tau_high": 65.7e-12, "points": 605},
                                   "down": {"tau": 65.5e-12, "tau_low": 65.6e-12,
                                            "tau_high": 65.5e-12, "points": 603}},
                    "tau": 65.55e-12, "spread": 0.0015},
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
