import dataclasses
import json

import pytest

from bumtbf import cli, kit, store
from bumtbf.bench import Bench
from bumtbf.liberty import LibertyError, check_both_active
from bumtbf.measure import non_seq
from bumtbf.measure.waveform import MeasureError

from conftest import both_active, make_preset_results, non_seq_family

CELL = "sg13g2_sdfbbp_1"


@pytest.fixture(scope="module")
def corner():
    return kit.corner("typ")


@pytest.fixture(scope="module")
def cell(corner):
    return kit.read_cell(CELL, corner)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return Bench.create(CELL, "typ", tmp_path_factory.mktemp("run"))


# families of a cell

def test_non_seq_only_with_clear_and_preset(corner, cell):
    assert "non_seq" in store.cell_families(cell)
    assert {"clear", "constraint_recovery", "constraint_removal"} <= \
        set(store.cell_families(cell))

    reset_only = kit.read_cell("sg13g2_dfrbp_1", corner)
    assert "non_seq" not in store.cell_families(reset_only)
    assert "clear" in store.cell_families(reset_only)
    latch = kit.read_cell("sg13g2_dlhq_1", corner)
    assert not {"non_seq", "clear"} & set(store.cell_families(latch))

    # the same cell with its preset taken out of the ff group
    storage = {key: value for key, value in cell.storage.items()
               if key not in ("preset", "clear_preset_var1", "clear_preset_var2")}
    families = store.cell_families(dataclasses.replace(cell, storage=storage))
    assert "non_seq" not in families and "clear" in families


def test_non_seq_is_queued_in_order():
    assert cli.families_named(["non_seq", "clear"]) == ["clear", "non_seq"]


# signs of the checks, on a cell model without ngspice

class Model(non_seq.NonSeqBench):
    """Q holds 1 while both pins are low; after the releases it ends cleared where SET_B
    leads RESET_B by more than the clock level's boundary, and between the rails within
    the band above it."""

    def __init__(self, bench, boundaries, band=0.0, both=1.0, glitch=0.0, slow=0.0):
        self.bench = bench
        self.settings = bench.settings["non_seq"]
        self.load = 4e-15
        self.output = "Q"
        self.pins = {"clear": ("RESET_B", 0), "preset": ("SET_B", 0)}
        self.dominant = None
        self.finals = {}
        self.boundaries, self.band, self.both = boundaries, band, both
        self.glitch, self.slow = glitch, slow
        self.offsets = []

    def run(self, first, clock, dominant, transition_dominant, transition_other, offset):
        """Q falls 100 ps after SET_B's release where it ends cleared, 30 ps later within
        slow of the boundary; kept high, it dips by half of VDD within glitch of it."""
        self.offsets.append(offset)
        boundary = self.boundaries[clock]
        final = 0.0 if offset > boundary + self.band else 0.5 if offset > boundary else 1.0
        peak = abs(final - self.both)
        if final == 1.0 and offset > boundary - self.glitch:
            peak = 0.5
        crossing = None
        if final == 0.0:
            crossing = 130e-12 if offset <= boundary + self.band + self.slow else 100e-12
        return ({"Q": self.both, "Q_N": 1 - self.both}, {"Q": final, "Q_N": 1 - final}, peak,
                crossing)


def family(bench, monkeypatch, *arguments, **options):
    models = []

    def make(bench):
        models.append(Model(bench, *arguments, **options))
        return models[-1]
    monkeypatch.setattr(non_seq, "NonSeqBench", make)
    monkeypatch.setattr(kit, "template_index",
                        lambda header, name: [[0.0186, 0.51636], [0.0186, 0.51636]])
    return non_seq.run(bench), models[0]


def tables(result):
    return {arc["timing_type"]: arc["tables"]["rise_constraint"] for arc in result["arcs"]}


@pytest.mark.parametrize("boundary", [88e-12, -30e-12])
def test_setup_is_the_lead_of_the_set_release(bench, monkeypatch, boundary):
    # SET_B must lead by 88 ps to end cleared: setup +88 ps, hold -88 ps; where it may trail
    # by 30 ps, setup is -30 ps and hold +30 ps
    result, _ = family(bench, monkeypatch, {0: boundary, 1: boundary})
    found = tables(result)
    assert sorted(found) == ["non_seq_hold_rising", "non_seq_setup_rising"]
    for row in found["non_seq_setup_rising"]:
        assert row == pytest.approx([boundary] * 2, abs=0.1e-12)
    for row in found["non_seq_hold_rising"]:
        assert row == pytest.approx([-boundary] * 2, abs=0.1e-12)
    arc, = [arc for arc in result["arcs"] if arc["timing_type"] == "non_seq_setup_rising"]
    assert (arc["pin"], arc["related_pin"]) == ("SET_B", "RESET_B")
    store.check_result("non_seq", result)


def test_each_entry_takes_the_stricter_clock_level(bench, monkeypatch):
    result, _ = family(bench, monkeypatch, {0: 80e-12, 1: 95e-12})
    found = tables(result)
    assert found["non_seq_setup_rising"][1][1] == pytest.approx(95e-12, abs=0.1e-12)
    assert found["non_seq_hold_rising"][1][1] == pytest.approx(-80e-12, abs=0.1e-12)
    assert len(result["entries"]) == 8


def test_runs_between_the_rails_fail_both(bench, monkeypatch):
    result, _ = family(bench, monkeypatch, {0: 70e-12, 1: 70e-12}, band=3e-12)
    found = tables(result)
    assert found["non_seq_setup_rising"][0][0] == pytest.approx(73e-12, abs=0.1e-12)
    assert found["non_seq_hold_rising"][0][0] == pytest.approx(-70e-12, abs=0.1e-12)


def test_hold_reuses_the_runs_of_setup(bench, monkeypatch):
    _, model = family(bench, monkeypatch, {0: 88e-12, 1: 88e-12})
    assert len(model.offsets) == len(model.finals) + 4


def test_hold_fails_where_the_kept_output_dips(bench, monkeypatch):
    # Q ends high within 20 ps of the boundary but dips by half of VDD there
    result, _ = family(bench, monkeypatch, {0: 70e-12, 1: 70e-12}, glitch=20e-12)
    found = tables(result)
    assert found["non_seq_hold_rising"][0][0] == pytest.approx(-50e-12, abs=0.1e-12)
    assert found["non_seq_setup_rising"][0][0] == pytest.approx(70e-12, abs=0.1e-12)


def test_setup_fails_where_the_hand_over_is_pushed_out(bench, monkeypatch):
    # within 25 ps of the boundary Q falls 30 percent later than with SET_B far ahead
    result, _ = family(bench, monkeypatch, {0: 70e-12, 1: 70e-12}, slow=25e-12)
    found = tables(result)
    assert found["non_seq_setup_rising"][0][0] == pytest.approx(95e-12, abs=0.1e-12)
    assert found["non_seq_hold_rising"][0][0] == pytest.approx(-70e-12, abs=0.1e-12)


# both pins active

def test_dominant_pin_from_the_measured_levels(bench):
    model = Model(bench, {0: 0.0, 1: 0.0})
    assert model.choose_dominant(model.both_active()) == "preset"
    model = Model(bench, {0: 0.0, 1: 0.0}, both=0.0)
    assert model.choose_dominant(model.both_active()) == "clear"


@pytest.mark.parametrize("shares, message", [
    ([1.0, 1.0, 0.55, 1.0], "between the rails"),
    ([1.0, 1.0, 0.0, 0.0], "depends on the order"),
])
def test_undecided_levels_stop_the_family(bench, shares, message):
    model = Model(bench, {0: 0.0, 1: 0.0})
    found = [both_active(first, clock, {"Q": share, "Q_N": 1 - share})
             for (first, clock), share in zip([("RESET_B", 0), ("RESET_B", 1), ("SET_B", 0),
                                                ("SET_B", 1)], shares)]
    with pytest.raises(MeasureError, match=message):
        model.choose_dominant(found)


def test_levels_agree_with_the_ff_group(cell):
    check_both_active(cell, {"non_seq": non_seq_family()})


@pytest.mark.parametrize("shares, message", [
    ((("Q", 0.0001), ("Q_N", 0.9999)), "Q reads 0 at 0.000 VDD, but the ff group gives 1"),
    ((("Q", 0.9999), ("Q_N", 0.9999)), "Q_N reads 1 at 1.000 VDD, but the ff group gives 0"),
    ((("Q", 0.5), ("Q_N", 0.0001)), "Q is between the rails at 0.500 VDD"),
    ((("Q_N", 0.0001),), "Q is not measured"),
])
def test_disagreeing_levels_are_refused(cell, shares, message):
    with pytest.raises(LibertyError, match=message):
        check_both_active(cell, {"non_seq": non_seq_family(shares)})


def test_missing_measurement_or_unknown_level_is_refused(cell):
    with pytest.raises(LibertyError, match="no measurement of the outputs"):
        check_both_active(cell, {})
    storage = dict(cell.storage, clear_preset_var1="X")
    with pytest.raises(LibertyError, match="clear_preset_var1 is 'X'"):
        check_both_active(dataclasses.replace(cell, storage=storage),
                          {"non_seq": non_seq_family()})


@pytest.fixture
def preset_build(tmp_path):
    build = tmp_path / "build"
    for family, result in make_preset_results().items():
        store.write(store.family_path(build, "typ", CELL, family),
                    {"cell": CELL, "corner": "typ", "family": family, "runs": 1,
                     "seconds": 0.1, "hash": store.inputs_hash(CELL, "typ", family),
                     "result": result})
    return build


def test_emit_refuses_levels_that_disagree(preset_build, capsys):
    results = make_preset_results()
    results["non_seq"]["both_active"][3] = both_active("SET_B", 1, {"Q": 0.0, "Q_N": 1.0})
    store.write(store.family_path(preset_build, "typ", CELL, "non_seq"),
                {"cell": CELL, "corner": "typ", "family": "non_seq", "runs": 1,
                 "seconds": 0.1, "hash": store.inputs_hash(CELL, "typ", "non_seq"),
                 "result": results["non_seq"]})
    assert cli.main(["emit", "--build", str(preset_build), "--liberty", "--specify"]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert lines == [f"emit: refused {CELL}: {CELL} with clear and preset both active "
                     f"(SET_B first, clock 1): Q reads 0 at 0.000 VDD, but the ff group gives 1"]
    assert not (preset_build / "lib").exists() and not (preset_build / "verilog").exists()


def test_emit_refuses_a_missing_non_seq_family(preset_build, capsys):
    store.family_path(preset_build, "typ", CELL, "non_seq").unlink()
    assert cli.main(["emit", "--build", str(preset_build)]) == 1
    error = capsys.readouterr().err
    assert "missing family file" in error and "non_seq.json" in error


def test_emit_writes_the_preset_cell(preset_build):
    assert cli.main(["emit", "--build", str(preset_build), "--liberty", "--specify"]) == 0
    text = (preset_build / "lib" / "typ" / "bumtbf_typ.lib").read_text()
    assert "timing_type : non_seq_setup_rising;" in text
    assert "$setuphold(posedge RESET_B, posedge SET_B" in \
        (preset_build / "verilog" / f"{CELL}.v").read_text()


# a damaged family file

def garble_levels_as_text(result):
    result["both_active"][0]["levels"]["Q"] = "H"


def garble_no_runs(result):
    result["both_active"] = []


def garble_share_missing(result):
    del result["both_active"][1]["shares"]["Q_N"]


def garble_hold_as_setup(result):
    result["arcs"][1]["timing_type"] = "non_seq_setup_rising"


def garble_recovery_in_non_seq(result):
    result["arcs"][0]["timing_type"] = "recovery_rising"


def garble_short_row(result):
    result["arcs"][0]["tables"]["rise_constraint"][1].pop()


@pytest.mark.parametrize("garble, message", [
    (garble_levels_as_text, "gives Q the level 'H'"),
    (garble_no_runs, "no runs with both clear and preset active"),
    (garble_share_missing, "no shares and levels of one set of outputs"),
    (garble_hold_as_setup, "given twice"),
    (garble_recovery_in_non_seq, "holds non_seq_hold_falling"),
    (garble_short_row, "2 values for 3"),
])
def test_garbled_family_is_refused(tmp_path, garble, message):
    result = non_seq_family()
    garble(result)
    path = store.family_path(tmp_path, "typ", CELL, "non_seq")
    store.write(path, {"cell": CELL, "corner": "typ", "family": "non_seq", "runs": 1,
                       "seconds": 0.1, "hash": "0", "result": result})
    with pytest.raises(store.StoreError, match=message):
        store.read(path)


def test_one_entry(run_python):
    # the family as the workers run it, at the first entry of the kit's index alone; the
    # kit gives 97.8 ps of setup and -78.2 ps of hold there
    result = run_python("""
import json
from bumtbf import kit, store, workers
from bumtbf.bench import Bench
from bumtbf.spice import Session
kit.template_index = lambda header, name: [[0.0186], [0.0186]]
session = Session("run", kit.pdk_root(), kit.kit_path("spiceinit"))
bench = Bench.create("sg13g2_sdfbbp_1", "typ", "run", session=session)
result = workers.measure(bench, "non_seq")
store.check_result("non_seq", result)
print(json.dumps(result))
""")
    found = json.loads(result.stdout.splitlines()[-1])
    for run in found["both_active"]:
        assert run["levels"] == {"Q": 1, "Q_N": 0}
    tables = {arc["timing_type"]: arc["tables"]["rise_constraint"][0][0]
              for arc in found["arcs"]}
    assert 40e-12 < tables["non_seq_setup_rising"] < 160e-12
    assert -160e-12 < tables["non_seq_hold_rising"] < -40e-12
