import copy
import json
import math
import re
import shutil

import pytest

from bumtbf import kit, liberty, store

from conftest import LAG, make_preset_results, metastability_family, rejected_edge

CELL = "sg13g2_dfrbp_1"


def record(family, digest, result=None):
    return {"cell": CELL, "corner": "typ", "family": family, "hash": digest, "runs": 1,
            "seconds": 0.1, "result": result if result is not None else {"pins": {
                "D": {"rise_capacitance": 1.4e-15, "fall_capacitance": 1.7e-15}}}}


def hashes(**keywords):
    return {family: store.inputs_hash(CELL, "typ", family, **keywords)
            for family in store.FAMILIES}


def changed(before, after):
    return sorted(family for family in before if before[family] != after[family])


def test_resume_across_two_families(tmp_path, results):
    delay = store.family_path(tmp_path, "typ", CELL, "delay")
    part = store.family_path(tmp_path, "typ", CELL, "constraint_hold_rise")
    delay_hash = store.inputs_hash(CELL, "typ", "delay")
    part_hash = store.inputs_hash(CELL, "typ", "constraint_hold_rise")
    store.write(delay, record("delay", delay_hash, results["delay"]))
    assert store.is_current(delay, delay_hash)
    assert not store.is_current(part, part_hash)
    store.write(part, record("constraint_hold_rise", part_hash, results["constraint_hold_rise"]))
    assert store.is_current(delay, delay_hash) and store.is_current(part, part_hash)


def test_every_family_has_its_own_hash():
    found = hashes()
    assert len(set(found.values())) == len(found)
    assert found["delay"] == store.inputs_hash(CELL, "typ", "delay")


def test_changed_setting_redoes_only_its_family(tmp_path):
    settings = tmp_path / "settings.toml"
    text = kit.SETTINGS.read_text()
    settings.write_text(text)
    same = hashes(settings_path=settings)
    assert same == hashes()

    settings.write_text(text.replace("bisection_steps = 40", "bisection_steps = 41"))
    assert changed(same, hashes(settings_path=settings)) == ["metastability",
                                                             "scan_metastability"]

    # the hold-and-release runs of the metastability family run on the balance deck, so every
    # [balance] setting moves it too, while the hold, a [metastability] setting, leaves the
    # balance family alone
    settings.write_text(text.replace("start_v = 1e-8", "start_v = 2e-8"))
    assert changed(same, hashes(settings_path=settings)) == ["balance", "metastability",
                                                             "scan_metastability"]
    settings.write_text(text.replace("equilibrium_tolerance_v = 1e-13",
                                     "equilibrium_tolerance_v = 2e-13"))
    assert changed(same, hashes(settings_path=settings)) == ["balance", "metastability",
                                                             "scan_metastability"]
    settings.write_text(text.replace("release_hold_taus = 40.0", "release_hold_taus = 41.0"))
    assert changed(same, hashes(settings_path=settings)) == ["metastability",
                                                             "scan_metastability"]
    settings.write_text(text.replace("max_doublings = 6", "max_doublings = 7"))
    assert changed(same, hashes(settings_path=settings)) == sorted(
        [*store.CONSTRAINT_PARTS, *store.RELEASES, "non_seq"])
    settings.write_text(text.replace('template = "CONSTRAINT_4x4"\nload_ff = 4.0\n',
                                     'template = "CONSTRAINT_4x4"\nload_ff = 5.0\n'))
    assert changed(same, hashes(settings_path=settings)) == ["non_seq"]
    settings.write_text(text.replace("max_evaluations = 20", "max_evaluations = 21"))
    assert changed(same, hashes(settings_path=settings)) == ["pulse"]
    settings.write_text(text.replace("refine_rounds = 5\n\n[constraint]",
                                     "refine_rounds = 6\n\n[constraint]"))
    assert changed(same, hashes(settings_path=settings)) == ["clear", "delay"]
    settings.write_text(text.replace("refine_half_width_ps = 8.0", "refine_half_width_ps = 9.0"))
    assert changed(same, hashes(settings_path=settings)) == sorted(
        [*store.CONSTRAINT_PARTS, *store.RELEASES, "non_seq"])
    settings.write_text(text.replace("settle_ps = 1000.0", "settle_ps = 1001.0"))
    assert changed(same, hashes(settings_path=settings)) == sorted(store.FAMILIES)

    # another corner's section and the checks are read by no family
    settings.write_text(text.replace("vdd = 1.32", "vdd = 1.33").replace(
        "error_ps = 2.0\ntolerance_ps = 0.05", "error_ps = 2.5\ntolerance_ps = 0.05"))
    assert changed(same, hashes(settings_path=settings)) == []

    settings.write_text(text.replace("bisection_steps = 40", "bisection_steps = 41"))
    path = store.family_path(tmp_path, "typ", CELL, "metastability")
    store.write(path, record("metastability", same["metastability"],
                             {"edges": {"rise": {}, "fall": {}}}))
    with pytest.raises(store.StoreError, match="stale"):
        store.read(path, store.inputs_hash(CELL, "typ", "metastability", settings))


def test_changed_module_redoes_only_its_family(tmp_path, monkeypatch):
    package = tmp_path / "bumtbf"
    shutil.copytree(store.PACKAGE, package, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(store, "PACKAGE", package)
    same = hashes()

    def edit(name):
        with open(package / name, "a") as handle:
            handle.write("\n")
        return hashes()

    assert changed(same, edit("measure/capacitance.py")) == ["capacitance"]
    same = hashes()
    assert changed(same, edit("measure/constraint.py")) == sorted(
        [*store.CONSTRAINT_PARTS, *store.RELEASES, "non_seq"])
    same = hashes()
    assert changed(same, edit("measure/capture.py")) == sorted(
        [*store.CONSTRAINT_PARTS, *store.RELEASES, "metastability", "non_seq", "pulse",
         "scan_metastability"])
    same = hashes()
    assert changed(same, edit("measure/clear.py")) == sorted(
        ["clear", *store.RELEASES, "non_seq", "pulse"])
    same = hashes()
    assert changed(same, edit("measure/pulse.py")) == ["pulse"]
    same = hashes()
    assert changed(same, edit("measure/non_seq.py")) == ["non_seq"]
    same = hashes()
    assert changed(same, edit("fit.py")) == ["metastability", "scan_metastability"]
    same = hashes()
    assert changed(same, edit("measure/balance.py")) == ["balance", "metastability",
                                                         "scan_metastability"]
    same = hashes()
    assert changed(same, edit("netlist.py")) == ["balance", "metastability",
                                                 "scan_metastability"]
    same = hashes()
    assert changed(same, edit("spice.py")) == sorted(store.FAMILIES)


@pytest.mark.parametrize("deck, families", [
    ("balance.sp", ["balance", "metastability", "scan_metastability"]),
    ("capture.sp", sorted([*store.CONSTRAINT_PARTS, "metastability", "scan_metastability"])),
    ("delay.sp", ["delay", "metastability", "scan_metastability"]),
])
def test_changed_deck_redoes_only_its_families(tmp_path, monkeypatch, deck, families):
    decks = tmp_path / "decks"
    shutil.copytree(kit.DECKS, decks)
    monkeypatch.setattr(kit, "DECKS", decks)
    same = hashes()
    with open(decks / deck, "a") as handle:
        handle.write("\n")
    assert changed(same, hashes()) == families


def test_declared_files_exist():
    for reads in store.FAMILIES.values():
        for name in reads.decks:
            assert (kit.DECKS / name).is_file(), name
        for name in (*store.ENGINE, *reads.modules):
            assert (store.PACKAGE / name).is_file(), name
        for name in reads.sections:
            assert name in kit.load_settings(), name


def test_truncated_file_fails(tmp_path):
    path = store.family_path(tmp_path, "typ", CELL, "capacitance")
    store.write(path, record("capacitance", "x"))
    path.write_text(path.read_text()[:40])
    with pytest.raises(store.StoreError, match="garbled"):
        store.read(path)


def test_missing_file_and_key_fail(tmp_path):
    path = store.family_path(tmp_path, "typ", CELL, "delay")
    with pytest.raises(store.StoreError, match="missing"):
        store.read(path)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": CELL, "corner": "typ", "family": "delay"}))
    with pytest.raises(store.StoreError, match="no hash"):
        store.read(path)


def test_write_leaves_no_partial_file(tmp_path):
    path = store.family_path(tmp_path, "typ", CELL, "delay")
    store.write(path, record("delay", "x"))
    assert [p.name for p in path.parent.iterdir()] == ["delay.json"]


def test_failed_write_leaves_no_partial_file(tmp_path):
    path = store.family_path(tmp_path, "typ", CELL, "delay")
    path.mkdir(parents=True)
    with pytest.raises(OSError):
        store.write(path, record("delay", "x"))
    assert [p.name for p in path.parent.iterdir()] == ["delay.json"]


# damaged files, each as the probes found them

def write_bytes(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(data)


def damage(path, case):
    family = path.stem
    digest = store.inputs_hash(CELL, "typ", family)
    if case in ("null", "number", "string"):
        write_bytes(path, {"null": b"null\n", "number": b"42\n", "string": b'"delay"\n'}[case])
    elif case == "not utf-8":
        write_bytes(path, b'{"cell": "sg13g2_dfrbp_1", "note": "\xff\xfe"}\n')
    elif case == "unreadable":
        path.mkdir(parents=True)
    elif case == "copied":
        other = store.family_path(path.parents[3], "typ", CELL, "capacitance")
        store.write(other, record("capacitance", store.inputs_hash(CELL, "typ", "capacitance")))
        shutil.copyfile(other, path)
    elif case == "empty result":
        store.write(path, record(family, digest, {}))


PROBES = {
    "null": "holds null, not a record",
    "number": "holds a number, not a record",
    "string": "holds a string, not a record",
    "not utf-8": "is not UTF-8 text",
    "unreadable": "unreadable family file",
    "copied": "holds capacitance of sg13g2_dfrbp_1 at typ, not delay",
    "empty result": "the result has no arcs",
}


@pytest.mark.parametrize("case", PROBES)
def test_damaged_file_fails(tmp_path, case):
    path = store.family_path(tmp_path, "typ", CELL, "delay")
    damage(path, case)
    digest = store.inputs_hash(CELL, "typ", "delay")
    with pytest.raises(store.StoreError, match=PROBES[case]):
        store.read(path, digest)
    assert not store.is_current(path, digest)


def test_empty_results_fail(tmp_path):
    for family, message in (("capacitance", "no pins"), ("metastability", "no rise and fall"),
                            ("constraint_setup_rise", "no arcs"), ("balance", "no tau")):
        path = store.family_path(tmp_path, "typ", CELL, family)
        for result in ({}, {"arcs": [], "pins": {}, "edges": {}}):
            store.write(path, record(family, "x", result))
            with pytest.raises(store.StoreError, match=message):
                store.read(path)


def test_copy_between_constraint_parts_fails(tmp_path, results):
    rise = store.family_path(tmp_path, "typ", CELL, "constraint_setup_rise")
    fall = store.family_path(tmp_path, "typ", CELL, "constraint_setup_fall")
    store.write(rise, record("constraint_setup_rise", "x", results["constraint_setup_rise"]))
    shutil.copyfile(rise, fall)
    with pytest.raises(store.StoreError, match="holds constraint_setup_rise"):
        store.read(fall)

    # a part with the right label but the other edge's table
    store.write(fall, record("constraint_setup_fall", "x", results["constraint_setup_rise"]))
    with pytest.raises(store.StoreError, match="has rise_constraint, but"):
        store.read(fall)


# results that the writer cannot take

def first_arc(results, family):
    return results[family]["arcs"][0]


def garble_short_row(results):
    first_arc(results, "delay")["tables"]["cell_rise"][1].pop()


def garble_extra_index_point(results):
    first_arc(results, "constraint_setup_rise")["index_2"].append(3.0e-9)


def garble_missing_row(results):
    results["delay"]["arcs"][1]["tables"]["fall_transition"].pop()


def garble_nan_value(results):
    first_arc(results, "constraint_hold_fall")["tables"]["fall_constraint"][1][2] = math.nan


def garble_infinite_value(results):
    first_arc(results, "delay")["tables"]["cell_fall"][0][0] = math.inf


def garble_nan_capacitance(results):
    results["capacitance"]["pins"]["D"]["fall_capacitance"] = math.nan


def garble_text_capacitance(results):
    results["capacitance"]["pins"]["D"]["fall_capacitance"] = "1.7e-15"


def garble_unsorted_index(results):
    index = first_arc(results, "delay")["index_1"]
    index[1], index[2] = index[2], index[1]


def garble_capacitance_missing_edge(results):
    del results["capacitance"]["pins"]["CLK"]["rise_capacitance"]


def garble_unknown_timing_type(results):
    first_arc(results, "constraint_setup_rise")["timing_type"] = "setup_sideways"


def garble_delay_without_sense(results):
    del first_arc(results, "delay")["timing_sense"]


def garble_constraint_with_sense(results):
    first_arc(results, "constraint_hold_rise")["timing_sense"] = "non_unate"


def garble_unpaired_transition(results):
    del results["delay"]["arcs"][1]["tables"]["rise_transition"]


def garble_unknown_table(results):
    tables = first_arc(results, "delay")["tables"]
    tables["rise_constraint"] = tables["cell_rise"]


def garble_arc_without_pin(results):
    del first_arc(results, "delay")["pin"]


def garble_arcs_not_a_list(results):
    results["delay"]["arcs"] = {"Q": first_arc(results, "delay")}


def garble_duplicate_arc(results):
    results["delay"]["arcs"].append(first_arc(results, "delay"))


def garble_edges_missing_fall(results):
    del results["metastability"]["edges"]["fall"]


def garble_nan_tau(results):
    results["balance"]["tau"] = math.nan


def garble_text_tau(results):
    results["balance"]["tau"] = "65.55e-12"


def garble_balance_missing_down(results):
    del results["balance"]["directions"]["down"]


def garble_negative_direction_tau(results):
    results["balance"]["directions"]["up"]["tau"] = -65.6e-12


def garble_direction_without_tau(results):
    del results["balance"]["directions"]["down"]["tau"]


@pytest.mark.parametrize("garble, family, message", [
    (garble_short_row, "delay", "2 values for 3"),
    (garble_extra_index_point, "constraint_setup_rise", "3 values for 4"),
    (garble_missing_row, "delay", "2 rows for 3"),
    (garble_nan_value, "constraint_hold_fall", "non-finite"),
    (garble_infinite_value, "delay", "non-finite"),
    (garble_nan_capacitance, "capacitance", "fall_capacitance is nan"),
    (garble_text_capacitance, "capacitance", "fall_capacitance is '1.7e-15'"),
    (garble_unsorted_index, "delay", "not strictly increasing"),
    (garble_capacitance_missing_edge, "capacitance", "has no rise_capacitance"),
    (garble_unknown_timing_type, "constraint_setup_rise", "unknown timing_type"),
    (garble_delay_without_sense, "delay", "timing_sense None"),
    (garble_constraint_with_sense, "constraint_hold_rise", "no timing_sense"),
    (garble_unpaired_transition, "delay", "only one of cell_rise and rise_transition"),
    (garble_unknown_table, "delay", "unknown tables rise_constraint"),
    (garble_arc_without_pin, "delay", "has no pin"),
    (garble_arcs_not_a_list, "delay", "no arcs"),
    (garble_duplicate_arc, "delay", "given twice"),
    (garble_edges_missing_fall, "metastability", "no rise and fall edges"),
    (garble_nan_tau, "balance", "tau is nan"),
    (garble_text_tau, "balance", "tau is '65.55e-12'"),
    (garble_balance_missing_down, "balance", "no up and down directions"),
    (garble_negative_direction_tau, "balance", "direction up tau is -6.56e-11"),
    (garble_direction_without_tau, "balance", "direction down tau is None"),
])
def test_garbled_result_fails(tmp_path, results, garble, family, message):
    path = store.family_path(tmp_path, "typ", CELL, family)
    store.write(path, record(family, "x", results[family]))
    store.read(path)
    garble(results)
    store.write(path, record(family, "x", results[family]))
    with pytest.raises(store.StoreError, match=message):
        store.read(path)


# the constraint parts joined for the writer

def test_parts_merge_into_two_arcs(results):
    merged = store.merge_constraint({name: results[name] for name in store.CONSTRAINT_PARTS})
    assert [arc["timing_type"] for arc in merged["arcs"]] == ["setup_rising", "hold_rising"]
    setup = merged["arcs"][0]
    assert list(setup["tables"]) == ["rise_constraint", "fall_constraint"]
    assert setup["tables"]["rise_constraint"] == \
        results["constraint_setup_rise"]["arcs"][0]["tables"]["rise_constraint"]
    assert setup["tables"]["fall_constraint"] == \
        results["constraint_setup_fall"]["arcs"][0]["tables"]["fall_constraint"]
    assert "fall_constraint" not in results["constraint_setup_rise"]["arcs"][0]["tables"]


def test_parts_with_other_indices_keep_their_own(results):
    fall = results["constraint_hold_fall"]["arcs"][0]
    fall["index_2"] = [fall["index_2"][0], 100e-12, *fall["index_2"][1:]]
    fall["tables"]["fall_constraint"] = [[row[0], row[0], *row[1:]]
                                         for row in fall["tables"]["fall_constraint"]]
    merged = store.merge_constraint({name: results[name] for name in store.CONSTRAINT_PARTS})
    hold = merged["arcs"][1]
    rise = results["constraint_hold_rise"]["arcs"][0]
    assert liberty.table_index(hold, "fall_constraint") == [fall["index_1"], fall["index_2"]]
    assert liberty.table_index(hold, "rise_constraint") == [rise["index_1"], rise["index_2"]]


def test_parts_of_other_dimensions_fail(results):
    del results["constraint_hold_fall"]["arcs"][0]["index_2"]
    with pytest.raises(store.StoreError, match="other dimensions"):
        store.merge_constraint({name: results[name] for name in store.CONSTRAINT_PARTS})


# metastability figures that the writers and checks read

def fitted(results):
    return results["metastability"]["edges"]["rise"]


def falling(results):
    return results["metastability"]["edges"]["fall"]


def remove(path):
    def garble(results):
        *parents, key = path
        entry = results["metastability"]
        for name in parents:
            entry = entry[name]
        del entry[key]
    return garble


def put(path, value):
    def garble(results):
        *parents, key = path
        entry = results["metastability"]
        for name in parents:
            entry = entry[name]
        entry[key] = value
    return garble


def on_rejected(garble):
    """garble applied to a family whose falling edge is rejected."""
    def change(results):
        results["metastability"]["edges"]["fall"] = rejected_edge()
        garble(results)
    return change


RISE = ("edges", "rise")
FALL = ("edges", "fall")


@pytest.mark.parametrize("garble, message", [
    # an unseen block without its figures
    (put((*RISE, "unseen"), {"error_relative": 0.000103}), "data rise has no unseen error"),
    (remove((*RISE, "unseen", "error_relative")), "data rise has no unseen error_relative"),
    (put((*RISE, "unseen", "error"), True), "data rise unseen error is True, not a finite"),
    (put((*RISE, "unseen", "error"), "3.5e-13"), "data rise unseen error is '3.5e-13'"),
    (put((*RISE, "unseen", "error_relative"), math.nan), "unseen error_relative is nan"),
    (remove((*RISE, "unseen")), "data rise has no unseen"),
    (put((*RISE, "unseen"), [0.354e-12]), "data rise unseen is a list, not an object"),
    (remove((*RISE, "window_check")), "data rise has no window_check"),
    (remove((*RISE, "window_check", "tau")), "data rise has no window_check tau"),
    (put((*RISE, "window_check", "window"), None), "data rise window_check window is None"),
    (put((*RISE, "window_check", "tau"), False), "window_check tau is False, not a number"),
    (remove((*RISE, "tau")), "data rise has no tau"),
    (put((*RISE, "tau"), True), "data rise tau is True, not a number"),
    (put((*RISE, "window"), "5.272e-12"), "data rise window is '5.272e-12', not a number"),
    (remove((*RISE, "d_min")), "data rise has no d_min"),
    (put((*RISE, "d_max"), [3e-16]), "data rise d_max is [3e-16], not a number"),
    (remove((*RISE, "tcq0")), "data rise has no tcq0"),
    (put((*RISE, "tcq0"), 203.5e-12), "data rise tcq0 2.035e-10 s is not the cell's"),
    (remove((*RISE, "delta0")), "data rise has no delta0"),
    (put((*RISE, "delta0"), None), "data rise delta0 is None, not a finite number"),
    (remove((*RISE, "side")), "data rise has no side"),
    (put((*RISE, "side"), "other"), "data rise side 'other' has no fit"),
    (put((*FALL, "side"), "capture"), "data fall side 'capture' has no fit"),
    (put((*RISE, "side"), None), "data rise side is None, not a name"),
    (put((*RISE, "side"), "both"), "data rise side 'both' has no fit"),
    (remove((*RISE, "sides", "capture", "fit", "points")), "data rise has no fit points"),
    (put((*RISE, "sides", "capture", "fit", "points"), 8.0), "fit points is 8.0, not a count"),
    (put((*RISE, "sides", "capture", "fit", "points"), True), "fit points is True"),
    (put((*RISE, "sides", "capture", "fit", "points"), 0), "fit points is 0, not a count"),
    (remove((*RISE, "sides", "capture", "fit", "region_points")),
     "data rise has no fit region_points"),
    (put((*RISE, "sides", "capture", "fit", "region_points"), 8.0),
     "fit region_points is 8.0, not a count"),
    (put((*RISE, "sides", "capture", "fit", "region_points"), 0),
     "fit region_points is 0, not a count"),
    (remove((*FALL, "sides", "other", "fit", "region_d_min")),
     "data fall has no fit region_d_min"),
    (put((*RISE, "sides", "capture", "fit", "region_d_min"), -1e-19),
     "fit region_d_min is -1e-19, not a positive number"),
    (put((*RISE, "sides", "capture", "fit", "region_d_max"), math.inf),
     "fit region_d_max is inf, not a positive number"),
    (put((*RISE, "sides", "capture", "fit", "region_d_max"), None),
     "fit region_d_max is None, not a positive number"),
    (remove((*RISE, "rejected")), "data rise has no rejected"),
    (put((*RISE, "rejected"), False), "data rise rejected is False, not a reason or null"),
    (put((*FALL, "rejected"), ""), "data fall rejected is '', not a reason or null"),
    (remove((*FALL, "delta0")), "data fall has no delta0"),
    (put(("edges", "fall"), None), "no rise and fall edges"),
    (remove(("tcq0",)), "the result has no tcq0"),
    (put(("tcq0",), "203.4e-12"), "tcq0 is '203.4e-12', not a number"),
    (remove(("cell",)), "the result names no cell"),
    (put(("cell",), ""), "the result names no cell"),

    # the output's own crossing at the unseen points
    (remove((*RISE, "unseen", "offsets")), "data rise has no unseen offsets"),
    (put((*RISE, "unseen", "offsets"), 0), "data rise unseen offsets is 0, not a count"),
    (put((*RISE, "unseen", "offsets"), 7.0), "data rise unseen offsets is 7.0, not a count"),
    (remove((*FALL, "unseen", "output_missing")), "data fall has no unseen output_missing"),
    (put((*RISE, "unseen", "output_missing"), -1),
     "data rise unseen output_missing is -1, not a count of zero or more"),
    (put((*RISE, "unseen", "output_missing"), False),
     "data rise unseen output_missing is False, not a count of zero or more"),
    (put((*RISE, "unseen", "output_missing"), None),
     "data rise unseen output_missing is None, not a count of zero or more"),
    (put((*RISE, "unseen", "output_missing"), 8),
     "data rise unseen output_missing 8 is more than its 7 offsets"),
    (remove((*RISE, "unseen", "output_error")), "data rise has no unseen output_error"),
    (remove((*FALL, "unseen", "output_error_relative")),
     "data fall has no unseen output_error_relative"),
    (put((*RISE, "unseen", "output_error"), None),
     "data rise unseen output_error is None, not a finite number of zero or more"),
    (put((*RISE, "unseen", "output_error"), -1e-18),
     "data rise unseen output_error is -1e-18, not a finite number of zero or more"),
    (put((*RISE, "unseen", "output_error_relative"), math.nan),
     "data rise unseen output_error_relative is nan, not a finite number of zero or more"),
    (put((*RISE, "unseen", "output_error"), "1.15e-11"),
     "data rise unseen output_error is '1.15e-11', not a finite number"),
    (put((*RISE, "unseen", "output_missing"), 7),
     "data rise unseen output_error is 1.15e-11, not null"),

    # the output's own crossing at the deepest runs
    (remove((*RISE, "q_check")), "data rise has no q_check"),
    (put((*RISE, "q_check"), [6.01e-12]), "data rise q_check is a list, not an object"),
    (put((*RISE, "q_check"), None), "data rise q_check is null, not an object"),
    (remove((*RISE, "q_check", "error")), "data rise has no q_check error"),
    (remove((*FALL, "q_check", "error_relative")), "data fall has no q_check error_relative"),
    (put((*RISE, "q_check", "error"), -1e-18),
     "data rise q_check error is -1e-18, not a finite number of zero or more"),
    (put((*RISE, "q_check", "error_relative"), -1e-9),
     "data rise q_check error_relative is -1e-09, not a finite number of zero or more"),
    (put((*RISE, "q_check", "error"), math.nan), "data rise q_check error is nan, not a finite"),
    (put((*FALL, "q_check", "error_relative"), math.nan), "data fall q_check error_relative "
                                                          "is nan"),
    (put((*FALL, "q_check", "error_relative"), math.inf), "q_check error_relative is inf"),
    (put((*RISE, "q_check", "error"), "6.01e-12"), "data rise q_check error is '6.01e-12'"),
    (put((*RISE, "q_check", "error"), None), "data rise q_check error is None"),
    (put((*RISE, "q_check", "error"), True), "data rise q_check error is True"),

    # the edge's lag, which is its steepest side's
    (remove((*RISE, "lag")), "data rise has no lag"),
    (put((*RISE, "lag"), "4.714e-11"), "data rise lag is '4.714e-11', not a finite number"),
    (put((*RISE, "lag"), math.nan), "data rise lag is nan, not a finite number"),
    (put((*FALL, "lag"), -math.inf), "data fall lag is -inf, not a finite number"),
    (put((*RISE, "lag"), None), "data rise lag is None, not a finite number"),
    (put((*RISE, "lag"), False), "data rise lag is False, not a finite number"),
    (put((*RISE, "lag"), math.nextafter(LAG, 1)),
     "data rise lag 4.7140000000000005e-11 s is not the capture side's 4.714e-11 s"),
    (put((*RISE, "lag"), math.nextafter(LAG, 0)),
     "data rise lag 4.713999999999999e-11 s is not the capture side's 4.714e-11 s"),
    (put((*FALL, "lag"), -LAG), "data fall lag -4.714e-11 s is not the other side's 4.714e-11 s"),
    (put((*FALL, "sides", "other", "lag"), 2 * LAG),
     "data fall lag 4.714e-11 s is not the other side's 9.428e-11 s"),

    # the sides: each fails with a finite lag or does not fail, and one fails
    (remove((*RISE, "sides")), "data rise has no sides"),
    (put((*RISE, "sides"), None), "data rise sides is null, not an object"),
    (put((*RISE, "sides"), ["capture", "other"]), "data rise sides is a list, not an object"),
    (remove((*RISE, "sides", "other")), "data rise sides are ['capture'], not capture and other"),
    (put((*RISE, "sides", "either"), {"fails": False}),
     "data rise sides are ['capture', 'either', 'other'], not capture and other"),
    (put((*RISE, "sides", "other"), None), "data rise other side is null, not an object"),
    (put((*FALL, "sides", "capture"), [False]), "data fall capture side is a list, not an object"),
    (remove((*RISE, "sides", "capture", "fails")), "data rise has no capture side fails"),
    (remove((*FALL, "sides", "capture", "fails")), "data fall has no capture side fails"),
    (put((*RISE, "sides", "capture", "fails"), 1), "data rise capture side fails is 1, not a "
                                                   "boolean"),
    (put((*RISE, "sides", "other", "fails"), 0), "data rise other side fails is 0, not a boolean"),
    (put((*RISE, "sides", "capture", "fails"), "true"), "capture side fails is 'true', not a "
                                                        "boolean"),
    (put((*FALL, "sides", "other", "fails"), None), "data fall other side fails is None, not a "
                                                    "boolean"),
    (remove((*RISE, "sides", "capture", "lag")), "data rise has no capture side lag"),
    (put((*RISE, "sides", "capture", "lag"), math.nan), "data rise capture side lag is nan, not "
                                                        "a finite number"),
    (put((*FALL, "sides", "other", "lag"), math.inf), "data fall other side lag is inf"),
    (put((*FALL, "sides", "other", "lag"), -math.inf), "data fall other side lag is -inf"),
    (put((*RISE, "sides", "capture", "lag"), None), "capture side lag is None, not a finite"),
    (put((*RISE, "sides", "capture", "lag"), "47.14ps"), "capture side lag is '47.14ps'"),
    (put((*RISE, "sides", "capture", "fails"), False), "data rise has no failing side"),
    (put((*FALL, "sides", "other", "fails"), False), "data fall has no failing side"),

    # the bound of a side that does not fail, the latest crossing of its output
    (put((*FALL, "sides", "capture", "bound"), 0.0), "data fall capture side bound is 0.0, not "
                                                     "a positive number"),
    (put((*FALL, "sides", "capture", "bound"), -0.0), "capture side bound is -0.0, not a "
                                                      "positive number"),
    (put((*FALL, "sides", "capture", "bound"), -1265.9e-12), "capture side bound is "
                                                             "-1.2659e-09, not a positive"),
    (put((*FALL, "sides", "capture", "bound"), math.nan), "capture side bound is nan"),
    (put((*FALL, "sides", "capture", "bound"), math.inf), "capture side bound is inf"),
    (put((*FALL, "sides", "capture", "bound"), "1.2659e-09"), "capture side bound is "
                                                              "'1.2659e-09'"),
    (put((*RISE, "sides", "other", "bound"), None), "data rise other side bound is None"),
    (put((*RISE, "sides", "other", "bound"), True), "data rise other side bound is True"),

    # a rejected edge keeps its sides
    (on_rejected(remove((*FALL, "sides"))), "data fall has no sides"),
    (on_rejected(remove((*FALL, "sides", "other", "lag"))), "data fall has no other side lag"),
    (on_rejected(put((*FALL, "sides", "other", "lag"), math.nan)),
     "data fall other side lag is nan"),
    (on_rejected(put((*FALL, "sides", "other", "fails"), "yes")),
     "data fall other side fails is 'yes', not a boolean"),
    (on_rejected(put((*FALL, "sides", "other", "fails"), False)),
     "data fall has no failing side"),
    (on_rejected(put((*FALL, "sides", "capture", "bound"), -1e-12)),
     "data fall capture side bound is -1e-12, not a positive number"),
    (on_rejected(put((*FALL, "rejected"), "")), "data fall rejected is '', not a reason or null"),
    (on_rejected(remove((*FALL, "delta0"))), "data fall has no delta0"),
])
def test_metastability_without_a_figure_fails(tmp_path, results, garble, message):
    for family in ("metastability", "scan_metastability"):
        found = copy.deepcopy(results)
        garble(found)
        result = found["metastability"]
        if family == "scan_metastability":
            result = {"metastability": result, "balance": found["balance"]}
        path = store.family_path(tmp_path, "typ", CELL, family)
        store.write(path, record(family, "x", result))
        with pytest.raises(store.StoreError, match=re.escape(message)):
            store.read(path)


def test_fakes_have_the_shape_of_the_run():
    # no passed flag and no master tau anywhere, and a release block beside the edges
    def keys(value):
        if isinstance(value, dict):
            return set(value) | {key for item in value.values() for key in keys(item)}
        if isinstance(value, list):
            return {key for item in value for key in keys(item)}
        return set()

    for found in (metastability_family(), metastability_family(fall=rejected_edge())):
        assert not keys(found) & {"passed", "tau_master", "bounded", "master"}
        assert sorted(found["release"]) == ["forced", "hold", "runs", "seconds", "tau"]
        for run in found["release"]["runs"]:
            assert sorted(run) == ["fails", "hover", "lag", "start", "t_master", "t_q", "value"]
        for edge in found["edges"].values():
            for row in [*edge["bisection"], *(row for rows in edge["sweep"].values()
                                              for row in rows)]:
                assert {"t_q", "t_master"} <= set(row)


def steepest_side_that_does_not_fail(results):
    # the other side fails, while the fitted capture side is marked as not failing
    fitted(results)["sides"]["capture"]["fails"] = False
    fitted(results)["sides"]["other"] = {"fails": True, "lag": LAG, "rejected": "too short"}


def steepest_side_without_a_lag(results):
    steepest_side_that_does_not_fail(results)
    del fitted(results)["sides"]["capture"]["lag"]


@pytest.mark.parametrize("garble", [steepest_side_that_does_not_fail,
                                    steepest_side_without_a_lag])
def test_steepest_side_must_fail(tmp_path, results, garble):
    garble(results)
    path = store.family_path(tmp_path, "typ", CELL, "metastability")
    store.write(path, record("metastability", "x", results["metastability"]))
    with pytest.raises(store.StoreError, match=re.escape("data rise side 'capture' is no "
                                                         "failing side with a fit")):
        store.read(path)


def window_check_off(results):
    # a window check that gives a negative tau is the model's miss, not a damaged file
    fitted(results)["window_check"].update(tau=-3e-12, window=1e300)


def failed_unseen(results):
    fitted(results)["unseen"].update(error=3.1e-12, error_relative=0.061)


def failed_q_check(results):
    falling(results)["q_check"].update(error=210e-12, error_relative=0.12)


def exact_figures(results):
    # an error of exactly zero is the edge of the rule, and is read
    fitted(results)["unseen"].update(error=0.0, error_relative=0.0)
    falling(results)["q_check"].update(error=0.0, error_relative=0.0)


def output_missing_at_some_unseen_points(results):
    # the output's miss is the model's to judge, with the figure of the points that cross
    fitted(results)["unseen"].update(output_missing=3)


def output_missing_at_every_unseen_point(results):
    fitted(results)["unseen"].update(output_missing=7, output_error=None,
                                     output_error_relative=None)


def rejected_fall(results):
    results["metastability"] = metastability_family(fall=rejected_edge())


def both_rejected(results):
    rejected_fall(results)
    results["metastability"]["edges"]["rise"] = rejected_edge()


def negative_delta0(results):
    rejected_fall(results)
    falling(results)["delta0"] = -4.2e-12


def negative_lag(results):
    # the output of sg13g2_dlhq_1 crosses ahead of its master pair
    fitted(results)["lag"] = fitted(results)["sides"]["capture"]["lag"] = -12.6e-12


def zero_lag(results):
    falling(results)["lag"] = falling(results)["sides"]["other"]["lag"] = 0.0


def both_sides_fail(results):
    fitted(results)["sides"]["other"] = {"fails": True, "lag": 51.3e-12,
                                         "rejected": "log region holds 5 points"}


def bound_just_above_zero(results):
    falling(results)["sides"]["capture"]["bound"] = 1e-18


def side_without_events(results):
    falling(results)["sides"]["capture"] = {"fails": False, "events": False}


@pytest.mark.parametrize("change", [None, window_check_off, failed_unseen, failed_q_check,
                                    exact_figures, output_missing_at_some_unseen_points,
                                    output_missing_at_every_unseen_point, rejected_fall,
                                    both_rejected,
                                    negative_delta0, negative_lag, zero_lag, both_sides_fail,
                                    bound_just_above_zero, side_without_events])
def test_metastability_as_the_run_writes_it_is_read(tmp_path, results, change):
    if change:
        change(results)
    path = store.family_path(tmp_path, "typ", CELL, "metastability")
    store.write(path, record("metastability", "x", results["metastability"]))
    assert store.read(path)["result"] == results["metastability"]


# signs and units of the tables

def delay_value(family, arc, table, value, row=1, column=2):
    def garble(results):
        results[family]["arcs"][arc]["tables"][table][row][column] = value
    return garble


def pulse_value(value):
    def garble(results):
        results["pulse"]["arcs"][0]["tables"]["fall_constraint"][1] = value
    return garble


@pytest.mark.parametrize("garble, family, message", [
    (delay_value("delay", 0, "cell_rise", -1e-12), "delay", "cell_rise holds -1e-12"),
    (delay_value("delay", 0, "cell_rise", 0.0), "delay", "cell_rise holds 0"),
    (delay_value("delay", 1, "cell_fall", -0.0), "delay", "cell_fall holds -0"),
    (delay_value("delay", 0, "rise_transition", 0), "delay", "rise_transition holds 0"),
    (delay_value("delay", 1, "fall_transition", -5e-15, 0, 0), "delay",
     "fall_transition holds -5e-15"),
    (delay_value("clear", 0, "cell_fall", -2e-10), "clear", "clear cell_fall holds -2e-10"),
    (delay_value("clear", 1, "rise_transition", 0.0), "clear",
     "preset rise_transition holds 0"),
    (pulse_value(0.0), "pulse", "min_pulse_width fall_constraint holds 0"),
    (pulse_value(-1e-12), "pulse", "min_pulse_width fall_constraint holds -1e-12"),
    (delay_value("delay", 0, "cell_rise", True), "delay", "not a number: True"),
    (delay_value("constraint_hold_rise", 0, "rise_constraint", False), "constraint_hold_rise",
     "not a number: False"),
    (delay_value("delay", 0, "cell_rise", "1.5e-10"), "delay", "not a number: '1.5e-10'"),
])
def test_table_of_wrong_sign_or_type_fails(tmp_path, results, garble, family, message):
    path = store.family_path(tmp_path, "typ", CELL, family)
    garble(results)
    store.write(path, record(family, "x", results[family]))
    with pytest.raises(store.StoreError, match=re.escape(message)):
        store.read(path)


def test_positive_delays_and_negative_constraints_are_read(tmp_path, results):
    # the least delay just above zero, and hold and removal below it
    results["delay"]["arcs"][0]["tables"]["cell_rise"][0][0] = 1e-18
    results["clear"]["arcs"][0]["tables"]["fall_transition"][0][0] = 1e-18
    results["pulse"]["arcs"][0]["tables"]["rise_constraint"][0] = 1e-18
    results["constraint_setup_rise"]["arcs"][0]["tables"]["rise_constraint"][0][0] = -1e-11
    for family in ("delay", "clear", "pulse", "constraint_hold_rise", "constraint_setup_rise",
                   "constraint_removal"):
        path = store.family_path(tmp_path, "typ", CELL, family)
        store.write(path, record(family, "x", results[family]))
        assert store.read(path)["result"] == results[family]
    assert results["constraint_removal"]["arcs"][0]["tables"]["rise_constraint"][0][0] < 0
    assert results["constraint_hold_rise"]["arcs"][0]["tables"]["rise_constraint"][0][0] < 0


def in_nanoseconds(family, table):
    def garble(results):
        arc = results[family]["arcs"][0]
        arc["tables"][table] = [[value * 1e9 for value in row] for row in arc["tables"][table]]
    return garble


def loads_in_femtofarads(results):
    index = results["delay"]["arcs"][1]["index_2"]
    index[:] = [value * 1e15 for value in index]


def transition_past_a_microsecond(results):
    results["constraint_setup_rise"]["arcs"][0]["index_2"][-1] = 1.000001e-6


def transition_at_a_microsecond(results):
    results["constraint_setup_rise"]["arcs"][0]["index_2"][-1] = 1e-6


def capacitance_in_femtofarads(results):
    results["capacitance"]["pins"]["CLK"]["rise_capacitance"] = 3.1


def capacitance_past_a_nanofarad(results):
    results["capacitance"]["pins"]["CLK"]["rise_capacitance"] = 1.000001e-9


@pytest.mark.parametrize("garble, family, message", [
    (in_nanoseconds("delay", "cell_fall"), "delay", "cell_fall values reach 1.53148, above 1e-06"),
    (in_nanoseconds("constraint_hold_rise", "rise_constraint"), "constraint_hold_rise",
     "rise_constraint values reach 0.45055, above 1e-06"),
    (loads_in_femtofarads, "delay", "CLK->Q_N rising_edge index_2 reaches 300"),
    (transition_past_a_microsecond, "constraint_setup_rise", "index_2 reaches 1.000001e-06"),
    (capacitance_in_femtofarads, "capacitance", "pin CLK rise_capacitance is 3.1"),
    (capacitance_past_a_nanofarad, "capacitance", "rise_capacitance is 1.000001e-09"),
])
def test_figures_outside_si_units_fail(tmp_path, results, garble, family, message):
    path = store.family_path(tmp_path, "typ", CELL, family)
    garble(results)
    store.write(path, record(family, "x", results[family]))
    with pytest.raises(store.StoreError, match=re.escape(message)):
        store.read(path)


def test_figures_at_the_si_limits_are_read(tmp_path, results):
    transition_at_a_microsecond(results)
    results["capacitance"]["pins"]["CLK"]["rise_capacitance"] = 1e-9
    for family in ("constraint_setup_rise", "capacitance"):
        path = store.family_path(tmp_path, "typ", CELL, family)
        store.write(path, record(family, "x", results[family]))
        store.read(path)


# cases that the writers refused before the store did

def no_tables(results):
    results["constraint_setup_rise"]["arcs"][0]["tables"] = {}


def no_cell_tables(results):
    tables = results["delay"]["arcs"][0]["tables"]
    del tables["cell_rise"], tables["cell_fall"]


def misnamed_table(results):
    tables = results["constraint_setup_rise"]["arcs"][0]["tables"]
    tables["rize_constraint"] = tables.pop("rise_constraint")


def no_index(results):
    del results["constraint_hold_rise"]["arcs"][0]["index_1"]


def balance_tau_none(results):
    results["balance"]["tau"] = None


def non_seq_without_tables(results):
    results["non_seq"]["arcs"][0]["tables"] = {}


def non_seq_unknown_type(results):
    results["non_seq"]["arcs"][0]["timing_type"] = "non_seq_setup_either"


def non_seq_nan(results):
    results["non_seq"]["arcs"][0]["tables"]["rise_constraint"][2][1] = math.nan


def non_seq_in_nanoseconds(results):
    table = results["non_seq"]["arcs"][1]["tables"]["rise_constraint"]
    table[:] = [[value * 1e9 for value in row] for row in table]


def both_active_without_first(results):
    del results["non_seq"]["both_active"][2]["first"]


def both_active_clock_true(results):
    results["non_seq"]["both_active"][1]["clock"] = True


@pytest.mark.parametrize("garble, family, message", [
    (no_tables, "constraint_setup_rise", "CLK->D setup_rising has no tables"),
    (no_cell_tables, "delay", "CLK->Q rising_edge has only one of cell_rise and rise_transition"),
    (misnamed_table, "constraint_setup_rise", "unknown tables rize_constraint"),
    (no_index, "constraint_hold_rise", "CLK->D hold_rising has no index_1"),
    (balance_tau_none, "balance", "tau is None"),
    (non_seq_without_tables, "non_seq", "RESET_B->SET_B non_seq_setup_rising has no tables"),
    (non_seq_unknown_type, "non_seq", "non_seq_setup_either: the non_seq family holds"),
    (non_seq_nan, "non_seq", "non_seq_setup_rising rise_constraint row 2 holds a non-finite"),
    (non_seq_in_nanoseconds, "non_seq", "non_seq_hold_rising rise_constraint values reach"),
    (both_active_without_first, "non_seq", "both-active run 2 names no first pin"),
    (both_active_clock_true, "non_seq", "both-active run 1 has the clock level True"),
])
def test_writer_refusals_are_the_store_s(tmp_path, garble, family, message):
    results = make_preset_results()
    path = store.family_path(tmp_path, "typ", "sg13g2_sdfbbp_1", family)
    store.write(path, dict(record(family, "x", results[family]), cell="sg13g2_sdfbbp_1"))
    store.read(path)
    garble(results)
    store.write(path, dict(record(family, "x", results[family]), cell="sg13g2_sdfbbp_1"))
    with pytest.raises(store.StoreError, match=re.escape(message)):
        store.read(path)


# transition and load indices, which must be positive

INDICES = [
    ("delay", 1, "index_1", "CLK->Q_N rising_edge index_1", "transition"),
    ("delay", 0, "index_2", "CLK->Q rising_edge index_2", "load"),
    ("constraint_setup_rise", 0, "index_1", "CLK->D setup_rising index_1", "transition"),
    ("constraint_hold_fall", 0, "index_2", "CLK->D hold_rising index_2", "transition"),
    ("clear", 1, "index_1", "RESET_B->Q_N preset index_1", "transition"),
    ("clear", 0, "index_2", "RESET_B->Q clear index_2", "load"),
    ("constraint_recovery", 0, "index_1", "CLK->RESET_B recovery_rising index_1", "transition"),
    ("constraint_removal", 1, "index_2", "CLK->SET_B removal_rising index_2", "transition"),
    ("pulse", 2, "index_1", "SET_B->SET_B min_pulse_width index_1", "transition"),
    ("non_seq", 1, "index_1", "RESET_B->SET_B non_seq_hold_rising index_1", "transition"),
    ("non_seq", 0, "index_2", "RESET_B->SET_B non_seq_setup_rising index_2", "transition"),
]


@pytest.mark.parametrize("family, number, index, where, kind", INDICES)
@pytest.mark.parametrize("first, text", [(-18.6e-12, "-1.86e-11"), (-1e-15, "-1e-15"),
                                         (0.0, "0"), (-0.0, "-0")])
def test_index_that_is_not_positive_fails(tmp_path, family, number, index, where, kind, first,
                                          text):
    results = make_preset_results()
    path = store.family_path(tmp_path, "typ", "sg13g2_sdfbbp_1", family)
    store.write(path, dict(record(family, "x", results[family]), cell="sg13g2_sdfbbp_1"))
    store.read(path)

    arc = results[family]["arcs"][number]
    arc[index] = [first, *arc[index][1:]]
    store.write(path, dict(record(family, "x", results[family]), cell="sg13g2_sdfbbp_1"))
    with pytest.raises(store.StoreError) as refusal:
        store.read(path)
    assert str(refusal.value) == (f"family file {path}: arc {where} holds {text}, not a "
                                  f"positive {kind}")


@pytest.mark.parametrize("family, number, index, where, kind", INDICES)
def test_index_just_above_zero_is_read(tmp_path, family, number, index, where, kind):
    results = make_preset_results()
    arc = results[family]["arcs"][number]
    arc[index] = [1e-18, *arc[index][1:]]
    path = store.family_path(tmp_path, "typ", "sg13g2_sdfbbp_1", family)
    store.write(path, dict(record(family, "x", results[family]), cell="sg13g2_sdfbbp_1"))
    assert store.read(path)["result"] == results[family]
