import json
import math
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from bumtbf import cli, kit, store, workers
from bumtbf.bench import Bench
from bumtbf.liberty import write_library
from bumtbf.measure import capture, constraint, delay, latch
from bumtbf.measure.latch import setup_criterion
from bumtbf.measure.waveform import MeasureError

from conftest import make_results
from test_liberty import run_sta

LATCH = "sg13g2_dlhq_1"
FLOP = "sg13g2_dfrbp_1"
TRANSITIONS = [18.6e-12, 516.36e-12, 1.263e-9, 2.5074e-9]
LOADS = [1e-15, 39e-15, 300e-15]


@pytest.fixture(scope="module")
def corner():
    return kit.corner("typ")


@pytest.fixture(scope="module")
def cell(corner):
    return kit.read_cell(LATCH, corner)


def test_latch_is_read_with_its_enable(cell):
    assert (cell.kind, cell.clock_pin, cell.data_pin) == ("latch", "GATE", "D")
    assert cell.storage == {"enable": "GATE", "data_in": "D"}


# capturing edge

def test_capturing_edge_is_the_closing_enable(cell, corner):
    assert capture.capturing_levels(cell) == (1, 0)
    assert capture.capturing_levels(kit.read_cell(FLOP, corner)) == (0, 1)


def rendered_clock(cell_name, tmp_path):
    bench = Bench.create(cell_name, "typ", tmp_path)
    loaded = {}
    bench.load = lambda deck, **fields: loaded.update(text=bench.render(deck, **fields),
                                                      plain=bench.render(deck))
    capture.load_deck(bench)
    clock = [line for line in loaded["text"].splitlines() if line.startswith("vclk")]
    return clock[0], loaded["text"] == loaded["plain"]


def test_capture_deck_of_the_latch_closes_at_the_capturing_edge(tmp_path):
    line, plain = rendered_clock(LATCH, tmp_path)
    assert line.startswith("vclk GATE 0 pwl(0 1.2 {e1} 1.2 {e1+rp} 0 {f1} 0 {f1+rp} 1.2 ")
    assert line.endswith("{e2} 1.2 {e2+rc} 0)")
    assert not plain


def test_capture_deck_of_the_flip_flop_is_unchanged(tmp_path):
    line, plain = rendered_clock(FLOP, tmp_path)
    assert line.endswith("{e2} 0 {e2+rc} 1.2)")
    assert plain


def test_latch_transparent_low_is_not_measured(cell):
    low = SimpleNamespace(**{**vars(cell), "storage": {"enable": "!GATE", "data_in": "D"}})
    assert capture.capturing_levels(low) == (0, 1)
    with pytest.raises(MeasureError, match="not transparent high"):
        latch.check_latch(low)


# setup criterion: data to output against 110 percent of its transparent value

TRANSPARENT = 177e-12
LIMIT = 1.1 * TRANSPARENT
WINDOW = 2e-9


@pytest.mark.parametrize("share, sign", [(1.0999, -1), (1.1001, 1), (1.0, -1), (3.0, 1)])
def test_setup_criterion_at_its_ten_percent(share, sign):
    value = setup_criterion(share * TRANSPARENT, WINDOW, LIMIT)
    assert math.copysign(1, value) == sign


def test_setup_criterion_counts_no_capture_as_pushed_out():
    assert setup_criterion(None, WINDOW, LIMIT) == pytest.approx(math.log(WINDOW / LIMIT))
    assert setup_criterion(None, WINDOW, LIMIT) > 0


class FakeRun:
    def __init__(self, value):
        self.value = value

    def data_delay(self, level):
        return self.value


class FakeBench:
    """Constraint searches of a latch whose data to output grows past the boundary offset."""

    def __init__(self, cell, boundary):
        self.cell = cell
        self.boundary = boundary
        self.vdd = 1.2
        self.settings = kit.load_settings()
        self.runs = 0

    settle_time = Bench.settle_time

    def ramp(self, transition):
        return transition / 0.6

    def run_capture(self, bench, levels, transition_data, transition_clock, offset, window,
                    load, **keywords):
        self.runs += 1
        if offset < self.boundary - 20e-12:
            return FakeRun(None)
        # 10 percent over the transparent value exactly at the boundary
        return FakeRun(TRANSPARENT * (1 + 0.1 * math.exp((self.boundary - offset) / 5e-12)))


def test_setup_search_finds_the_ten_percent_offset(monkeypatch, cell):
    bench = FakeBench(cell, 98.7e-12)
    monkeypatch.setattr(capture, "load_deck", lambda bench: None)
    monkeypatch.setattr(capture, "run", bench.run_capture)
    searches = latch.LatchConstraints(bench)
    found = searches.setup("rise", 18.6e-12, 18.6e-12, 100e-12)
    assert found == pytest.approx(98.7e-12, abs=0.1e-12)
    assert searches.transparent[("rise", 18.6e-12)] == pytest.approx(TRANSPARENT, rel=1e-6)


def test_missing_transparent_delay_raises(monkeypatch, cell):
    bench = FakeBench(cell, 98.7e-12)
    monkeypatch.setattr(capture, "load_deck", lambda bench: None)
    monkeypatch.setattr(capture, "run", lambda *arguments, **keywords: FakeRun(None))
    with pytest.raises(MeasureError, match="no transparent delay"):
        latch.LatchConstraints(bench).transparent_delay("rise", 18.6e-12, 18.6e-12)


# arcs of the latch as the families write them

def fake_point(base):
    def point(bench, transition, load, output):
        return {"cell_rise": base + 0.2 * transition + 3000 * load,
                "rise_transition": 15e-12 + 0.05 * transition + 4000 * load,
                "cell_fall": 0.9 * base + 0.2 * transition + 2800 * load,
                "fall_transition": 12e-12 + 0.04 * transition + 3000 * load}
    return point


def latch_bench(cell, corner):
    settings = kit.load_settings()
    bench = SimpleNamespace(cell=cell, corner=corner, settings=settings,
                            header=kit.read_header(corner, settings), vdd=corner.vdd)
    bench.through = lambda pin: bench
    return bench


def test_delay_family_of_the_latch(monkeypatch, cell, corner):
    monkeypatch.setattr(delay, "load_deck", lambda bench: None)
    monkeypatch.setattr(delay, "measure_point", fake_point(170e-12))
    monkeypatch.setattr(latch, "load_transparent", lambda bench: None)
    monkeypatch.setattr(latch, "transparent_point", fake_point(150e-12))

    result = latch.run_delay(latch_bench(cell, corner))
    shapes = [(arc["pin"], arc["related_pin"], arc["timing_type"], arc["timing_sense"])
              for arc in result["arcs"]]
    assert shapes == [("Q", "GATE", "rising_edge", "non_unate"),
                      ("Q", "D", "combinational", "positive_unate")]
    opening, transparent = result["arcs"]
    assert opening["tables"]["cell_rise"][0][0] > transparent["tables"]["cell_rise"][0][0]
    store.check_result("delay", result)


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("hold", "fall")])
def test_constraint_part_of_the_latch(monkeypatch, cell, corner, kind, edge):
    class Searches:
        transparent = {}

        def __init__(self, bench):
            pass

        def setup(self, edge, transition_data, transition_clock, guess, width=None):
            return 100e-12 + 0.1 * transition_data

        def hold(self, edge, transition_data, transition_clock, guess, width=None):
            return -90e-12 - 0.1 * transition_data, 0.12

        def criteria(self, kind, edge, transition_data, transition_clock):
            boundary = self.setup(edge, transition_data, transition_clock, 0.0) \
                if kind == "setup" else -self.hold(edge, transition_data, transition_clock,
                                                   0.0)[0]
            return [lambda offset: boundary - offset]

    monkeypatch.setattr(latch, "LatchConstraints", Searches)
    result = latch.run_part(latch_bench(cell, corner), kind, edge)
    (arc,) = result["arcs"]
    assert (arc["pin"], arc["related_pin"], arc["timing_type"]) == ("D", "GATE",
                                                                     f"{kind}_falling")
    assert set(arc["tables"]) == {f"{edge}_constraint"}
    store.check_result(f"constraint_{kind}_{edge}", result)


@pytest.mark.parametrize("same, opposite", [(-40e-12, -30e-12), (-30e-12, -40e-12)])
def test_latch_hold_takes_the_stricter_stored_value(same, opposite):
    searches = object.__new__(latch.LatchConstraints)
    searches.settings = kit.load_settings()["constraint"]
    searches.bench = SimpleNamespace(vdd=1.2)
    boundaries = {"same": same, "opposite": opposite}
    histories = []

    def disturbance(edge, transition_data, transition_clock, history="same"):
        histories.append(history)
        return lambda offset: (boundaries[history] - offset) * 1e10

    searches.disturbance = disturbance
    hold, peak = searches.hold("fall", 18.6e-12, 18.6e-12, 0.0)
    assert hold == pytest.approx(40e-12, abs=0.1e-12)
    assert peak == pytest.approx(0.12, rel=1e-2)
    assert sorted(histories) == ["opposite", "same"]


@pytest.mark.parametrize("opposite, searched", [(-30.01e-12, True), (-29.99e-12, False)])
def test_latch_hold_searches_the_second_value_only_where_it_fails_at_the_first(opposite,
                                                                               searched):
    # the second value's boundary just below and just above the first's
    searches = object.__new__(latch.LatchConstraints)
    searches.settings = kit.load_settings()["constraint"]
    searches.bench = SimpleNamespace(vdd=1.2)
    boundaries = {"same": -30e-12, "opposite": opposite}
    runs = {"same": 0, "opposite": 0}

    def disturbance(edge, transition_data, transition_clock, history="same"):
        def criterion(offset):
            runs[history] += 1
            return (boundaries[history] - offset) * 1e10
        return criterion

    searches.disturbance = disturbance
    hold, _ = searches.hold("fall", 18.6e-12, 18.6e-12, 0.0)
    assert hold == pytest.approx(-min(boundaries.values()), abs=0.1e-12)
    assert (runs["opposite"] > 1) == searched


def test_workers_time_a_latch_at_its_enable(monkeypatch, cell):
    called = []
    monkeypatch.setattr(latch, "run_delay", lambda bench: called.append("latch delay"))
    monkeypatch.setattr(latch, "run_part", lambda bench, *part: called.append(("latch", *part)))
    monkeypatch.setattr(constraint, "run_part", lambda bench, *part: called.append(part))
    bench = SimpleNamespace(cell=cell)
    workers.measure(bench, "delay")
    workers.measure(bench, "constraint_hold_fall")
    workers.measure(SimpleNamespace(cell=SimpleNamespace(kind="ff")), "constraint_hold_fall")
    assert called == ["latch delay", ("latch", "hold", "fall"), ("hold", "fall")]


# the latch's results as the families write them

def delay_arc(related, timing_type, sense, base):
    point = fake_point(base)
    tables = {name: [[point(None, x, y, "Q")[name] for y in LOADS] for x in TRANSITIONS]
              for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    return {"pin": "Q", "related_pin": related, "timing_type": timing_type,
            "timing_sense": sense, "template": "TIMING_DELAY_7x7ds1",
            "index_1": list(TRANSITIONS), "index_2": list(LOADS), "tables": tables}


def constraint_part(kind, edge):
    base = {"setup": 100e-12, "hold": -90e-12}[kind]
    values = [[base + 0.2 * x - 0.05 * y for y in TRANSITIONS] for x in TRANSITIONS]
    return {"arcs": [{"pin": "D", "related_pin": "GATE", "timing_type": f"{kind}_falling",
                      "template": "CONSTRAINT_4x4", "index_1": list(TRANSITIONS),
                      "index_2": list(TRANSITIONS), "tables": {f"{edge}_constraint": values}}]}


MINE = ("delay", *store.CONSTRAINT_PARTS, "capacitance", "metastability", "balance")


def latch_results():
    results = {family: result for family, result in make_results().items() if family in MINE}
    results["delay"] = {"arcs": [delay_arc("GATE", "rising_edge", "non_unate", 170e-12),
                                 delay_arc("D", "combinational", "positive_unate", 150e-12)]}
    results["capacitance"] = {"pins": {
        "D": {"rise_capacitance": 2.3e-15, "fall_capacitance": 2.2e-15},
        "GATE": {"rise_capacitance": 1.7e-15, "fall_capacitance": 1.8e-15}}}
    results["metastability"]["cell"] = LATCH
    results["balance"]["pair"] = ["qint", "qint_b"]
    results["balance"]["clock_level"] = 0
    for name, (kind, edge) in store.CONSTRAINT_PARTS.items():
        results[name] = constraint_part(kind, edge)
    return results


def test_written_liberty_has_the_kit_arc_shapes(tmp_path, cell, corner):
    results = latch_results()
    families = {family: result for family, result in results.items()
                if family not in store.CONSTRAINT_PARTS}
    families["constraint"] = store.merge_constraint(
        {name: results[name] for name in store.CONSTRAINT_PARTS})
    path = tmp_path / "bumtbf_typ.lib"
    write_library(path, kit.read_header(corner), corner, [(cell, families)])

    group = parse_liberty(path.read_text()).get_group("cell", LATCH)
    assert group.get_group("latch").args == ["IQ", "IQN"]
    pins = {str(pin.args[0]): pin for pin in group.get_groups("pin")}
    found = {(name, str(timing["related_pin"]).strip('"'), str(timing["timing_type"]),
              str(timing.get("timing_sense"))): sorted(table.group_name
                                                       for table in timing.groups)
             for name, pin in pins.items() for timing in pin.get_groups("timing")}
    delays = sorted(["cell_rise", "rise_transition", "cell_fall", "fall_transition"])
    constraints = ["fall_constraint", "rise_constraint"]
    assert found == {
        ("Q", "GATE", "rising_edge", "non_unate"): delays,
        ("Q", "D", "combinational", "positive_unate"): delays,
        ("D", "GATE", "setup_falling", "None"): constraints,
        ("D", "GATE", "hold_falling", "None"): constraints,
    }
    for name in ("D", "GATE"):
        assert float(pins[name]["capacitance"]) > 0

    output = run_sta(tmp_path, f"read_liberty {path}\n"
                               f"puts \"pins [llength [get_lib_pins bumtbf_typ/{LATCH}/*]]\"\n")
    assert "Warning" not in output and "Error" not in output, output
    assert "pins 5" in output, output


# a damaged or missing family file of the latch

@pytest.fixture
def latch_build(tmp_path):
    build = tmp_path / "build"
    for family in store.cell_families(kit.read_cell(LATCH, kit.corner("typ"))):
        result = latch_results().get(family)
        if result is None:
            continue
        store.write(store.family_path(build, "typ", LATCH, family),
                    {"cell": LATCH, "corner": "typ", "family": family, "runs": 1,
                     "seconds": 0.1, "hash": store.inputs_hash(LATCH, "typ", family),
                     "result": result})
    return build


def test_latch_families_load(latch_build):
    cell = kit.read_cell(LATCH, kit.corner("typ"))
    missing = [family for family in store.cell_families(cell)
               if family not in latch_results()]
    loaded, problems = cli.load_families(latch_build, "typ", cell)
    assert len(problems) == len(missing)
    assert all("missing family file" in problem for problem in problems)


@pytest.mark.parametrize("case", ["garbled", "missing", "hold in the setup part"])
def test_damaged_latch_file_is_refused(latch_build, capsys, case):
    path = store.family_path(latch_build, "typ", LATCH, "constraint_setup_fall")
    if case == "garbled":
        path.write_text(path.read_text()[:40])
    elif case == "missing":
        path.unlink()
    else:
        record = json.loads(path.read_text())
        record["result"]["arcs"][0]["timing_type"] = "hold_falling"
        path.write_text(json.dumps(record))
    assert cli.main(["emit", "--build", str(latch_build), "--cells", LATCH]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert any(line.startswith(f"emit: refused {LATCH}: ") and str(path) in line
               for line in lines), lines
    assert not (latch_build / "lib").exists()


# short runs on the cell, each in a process of its own

LAUNCH = """
import json, sys
from bumtbf import kit
from bumtbf.bench import Bench
from bumtbf.measure import capture, metastability
from bumtbf.spice import Session

session = Session(sys.argv[1], kit.pdk_root(), kit.kit_path("spiceinit"))
bench = Bench.create("sg13g2_dlhq_1", "typ", sys.argv[1], session=session)
settings = bench.settings["metastability"]
launch = metastability.launching_delays(bench, settings["transition_ps"] * 1e-12,
                                        settings["load_ff"] * 1e-15, capture.output_pin(bench))
print(json.dumps(launch))
"""


def test_tcq0_of_the_latch_is_positive(run_python, tmp_path):
    done = run_python(LAUNCH.replace("sys.argv[1]", repr(str(tmp_path))))
    launch = json.loads(done.stdout.splitlines()[-1])
    tcq0 = max(launch.values())
    # the opening delay of GATE to Q at 50 ps and 4 fF
    assert 0 < tcq0 < 400e-12
    assert all(value > 0 for value in launch.values())


ENTRY = """
import json, sys
from bumtbf import kit
from bumtbf.bench import Bench
from bumtbf.measure import capture, latch
from bumtbf.spice import Session

session = Session(sys.argv[1], kit.pdk_root(), kit.kit_path("spiceinit"))
bench = Bench.create("sg13g2_dlhq_1", "typ", sys.argv[1], session=session)
searches = latch.LatchConstraints(bench)
transition = 18.6e-12
setup = searches.setup("rise", transition, transition, 100e-12)
transparent = searches.transparent[("rise", transition)]
run = capture.run(bench, capture.LEVELS[("setup", "rise")], transition, transition, setup,
                  searches.window() + 2e-9, searches.load)
hold, peak = searches.hold("rise", transition, transition, 0.0)
print(json.dumps({"setup": setup, "transparent": transparent,
                  "at_setup": run.data_delay(1), "hold": hold, "peak": peak}))
"""


def test_one_latch_entry_on_the_cell(run_python, tmp_path):
    done = run_python(ENTRY.replace("sys.argv[1]", repr(str(tmp_path))))
    found = json.loads(done.stdout.splitlines()[-1])
    assert found["transparent"] > 0
    # data to output at the setup offset sits at its 10 percent
    assert found["at_setup"] / found["transparent"] == pytest.approx(1.1, abs=2e-3)
    # the kept output moves its 10 percent of VDD at the hold boundary, which lies before
    # the setup offset
    assert found["peak"] == pytest.approx(0.12, rel=0.05)
    assert -found["hold"] < found["setup"]
