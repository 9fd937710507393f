import json
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from bumtbf import cli, kit, store
from bumtbf.measure import clear

CELL = "sg13g2_dfrbp_1"


def test_pins_come_from_the_storage_group():
    corner = kit.corner("typ")
    assert clear.asynchronous_pins(kit.read_cell(CELL, corner)) == [("clear", "RESET_B", 0)]
    assert clear.asynchronous_pins(kit.read_cell("sg13g2_dlhq_1", corner)) == []
    assert clear.asynchronous_pins(kit.read_cell("sg13g2_sdfbbp_1", corner)) == [
        ("clear", "RESET_B", 0), ("preset", "SET_B", 0)]


def test_deck_holds_the_other_pin_inactive():
    # side states that hold SET_B low would preset the cell in RESET_B's deck
    cell = kit.read_cell("sg13g2_sdfbbp_1", kit.corner("typ"))
    bench = type("Bench", (), {"cell": cell, "vdd": 1.2,
                               "side": {"RESET_B": 1, "SCD": 1, "SCE": 0, "SET_B": 0}})
    assert clear.side_sources(bench, ("RESET_B",)).splitlines() == [
        "v_SCD SCD 0 1.2", "v_SCE SCE 0 0", "v_SET_B SET_B 0 1.2"]
    assert clear.side_sources(bench, ("SET_B",)).splitlines() == [
        "v_RESET_B RESET_B 0 1.2", "v_SCD SCD 0 1.2", "v_SCE SCE 0 0"]


@pytest.mark.parametrize("active, level, expected", [
    (0, 0, ("clear", "positive_unate")),
    (0, 1, ("preset", "negative_unate")),
    (1, 1, ("preset", "positive_unate")),
    (1, 0, ("clear", "negative_unate")),
])
def test_arc_kind(active, level, expected):
    assert clear.arc_kind(active, level) == expected


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_the_clock_levels(order):
    runs = [{"cell_fall": 236.7e-12, "fall_transition": 17.9e-12},
            {"cell_fall": 228.0e-12, "fall_transition": 18.5e-12}]
    runs = [runs[i] for i in order]
    assert clear.worst(runs) == {"cell_fall": 236.7e-12, "fall_transition": 18.5e-12}


def timing(library, pin, related, timing_type):
    cell = library.get_group("cell", CELL)
    found = [group for group in cell.get_group("pin", pin).get_groups("timing")
             if str(group["related_pin"]).strip('"') == related
             and str(group["timing_type"]) == timing_type]
    assert len(found) == 1, (pin, related, timing_type)
    return found[0]


def tables_of(group):
    return sorted(sub.group_name for sub in group.groups)


def test_written_asynchronous_arcs(characterised):
    assert cli.main(["emit", "--build", str(characterised)]) == 0
    written = characterised / "lib" / "typ" / "bumtbf_typ.lib"
    library = parse_liberty(written.read_text())

    group = timing(library, "Q", "RESET_B", "clear")
    assert str(group["timing_sense"]) == "positive_unate"
    assert tables_of(group) == ["cell_fall", "fall_transition"]
    group = timing(library, "Q_N", "RESET_B", "preset")
    assert str(group["timing_sense"]) == "negative_unate"
    assert tables_of(group) == ["cell_rise", "rise_transition"]

    for timing_type in ("recovery_rising", "removal_rising"):
        group = timing(library, "RESET_B", "CLK", timing_type)
        assert "timing_sense" not in [attribute.name for attribute in group.attributes]
        assert tables_of(group) == ["rise_constraint"]
    assert tables_of(timing(library, "RESET_B", "RESET_B", "min_pulse_width")) == \
        ["fall_constraint"]
    group = timing(library, "CLK", "CLK", "min_pulse_width")
    assert tables_of(group) == ["fall_constraint", "rise_constraint"]
    assert "index_2" not in [attribute.name for attribute in group.get_group("rise_constraint")
                             .attributes]

    binary = shutil.which("sta")
    assert binary, "OpenSTA (sta) is not on PATH"
    script = characterised / "read.tcl"
    script.write_text(f"read_liberty {written}\n")
    result = subprocess.run([binary, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "Warning" not in output and "Error" not in output, output


def write_family(build, family, result):
    path = store.family_path(build, "typ", CELL, family)
    store.write(path, {"cell": CELL, "corner": "typ", "family": family, "runs": 1,
                       "seconds": 0.1, "hash": store.inputs_hash(CELL, "typ", family),
                       "result": result})
    return path


@pytest.mark.parametrize("family", ["clear", "constraint_recovery", "constraint_removal", "pulse"])
def test_missing_or_garbled_family_is_refused(tmp_path, results, family):
    path = store.family_path(tmp_path, "typ", CELL, family)
    digest = store.inputs_hash(CELL, "typ", family)
    with pytest.raises(store.StoreError, match="missing family file"):
        store.read(path, digest)

    write_family(tmp_path, family, results[family])
    store.read(path, digest)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(store.StoreError, match="garbled family file"):
        store.read(path, digest)


def garble_nan_delay(results):
    results["clear"]["arcs"][0]["tables"]["cell_fall"][2][1] = float("nan")


def garble_clear_without_sense(results):
    del results["clear"]["arcs"][1]["timing_sense"]


def garble_clear_as_rising_edge(results):
    results["clear"]["arcs"][0]["timing_type"] = "rising_edge"


def garble_recovery_in_removal(results):
    results["constraint_removal"]["arcs"][0]["timing_type"] = "recovery_rising"


def garble_pulse_short_row(results):
    results["pulse"]["arcs"][0]["tables"]["rise_constraint"].pop()


def garble_pulse_two_dimensional(results):
    arc = results["pulse"]["arcs"][1]
    arc["tables"]["fall_constraint"] = [arc["tables"]["fall_constraint"]] * 3


def garble_pulse_as_setup(results):
    results["pulse"]["arcs"][0]["timing_type"] = "setup_rising"


@pytest.mark.parametrize("garble, family, message", [
    (garble_nan_delay, "clear", "non-finite"),
    (garble_clear_without_sense, "clear", "timing_sense None"),
    (garble_clear_as_rising_edge, "clear", "holds clear, preset arcs alone"),
    (garble_recovery_in_removal, "constraint_removal", "holds removal_falling, removal_rising"),
    (garble_pulse_short_row, "pulse", "2 values for 3"),
    (garble_pulse_two_dimensional, "pulse", "not a number|values for 3"),
    (garble_pulse_as_setup, "pulse", "holds min_pulse_width arcs alone"),
])
def test_garbled_result_is_refused(tmp_path, results, garble, family, message):
    garble(results)
    path = write_family(tmp_path, family, results[family])
    with pytest.raises(store.StoreError, match=message):
        store.read(path)


def test_one_entry(run_python):
    # the family as the workers run it, at the first point of the kit's delay index alone
    result = run_python("""
import json
from bumtbf import kit, store, workers
from bumtbf.bench import Bench
from bumtbf.spice import Session
kit.template_index = lambda header, name: [[0.0186], [0.001]]
session = Session("run", kit.pdk_root(), kit.kit_path("spiceinit"))
bench = Bench.create("sg13g2_dfrbp_1", "typ", "run", session=session)
result = workers.measure(bench, "clear")
store.check_result("clear", result)
print(json.dumps(result))
""")
    arcs = {arc["pin"]: arc for arc in json.loads(result.stdout.splitlines()[-1])["arcs"]}
    assert (arcs["Q"]["timing_type"], arcs["Q"]["timing_sense"]) == ("clear", "positive_unate")
    assert (arcs["Q_N"]["timing_type"], arcs["Q_N"]["timing_sense"]) == \
        ("preset", "negative_unate")
    (delay,), = arcs["Q"]["tables"]["cell_fall"]
    assert 150e-12 < delay < 400e-12
    assert sorted(arcs["Q_N"]["tables"]) == ["cell_rise", "rise_transition"]
