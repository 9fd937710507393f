import copy
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from bumtbf import kit, store
from bumtbf.liberty import LibertyError, number, write_library
from bumtbf.table import interpolate

from conftest import make_preset_results

CELL = "sg13g2_dfrbp_1"
GENERATOR = "bumtbf emit --liberty"

# the kit's delay index with one added point, and its constraint index, in seconds and farads
TRANSITIONS = [18.6e-12, 96.6e-12, 174e-12, 329.4e-12, 450e-12, 640.8e-12, 1.263e-9, 2.5074e-9]
LOADS = [1e-15, 23.4e-15, 39e-15, 64.8e-15, 108e-15, 180e-15, 300e-15]
CONSTRAINED = [18.6e-12, 516.36e-12, 1.263e-9, 2.5074e-9]


# made-up smooth surfaces with twist and curvature
def cell_rise(x, y):
    return 150e-12 + 0.25 * x + 3000 * y + 4e11 * x * y + 3e7 * x * x


def cell_fall(x, y):
    return 0.8 * cell_rise(x, y) + 10e-12


def rise_transition(x, y):
    return 15e-12 + 0.05 * x + 4000 * y + 1e7 * x * x


def fall_transition(x, y):
    return 12e-12 + 0.04 * x + 3000 * y


def clear_fall(x, y):
    return 200e-12 + 0.3 * x + 2800 * y


def grid(function, index_1, index_2):
    return [[function(x, y) for y in index_2] for x in index_1]


def delay_arc(pin, related, timing_type, sense, functions):
    return {"pin": pin, "related_pin": related, "timing_type": timing_type,
            "timing_sense": sense, "template": "TIMING_DELAY_7x7ds1",
            "index_1": list(TRANSITIONS), "index_2": list(LOADS),
            "tables": {name: grid(function, TRANSITIONS, LOADS)
                       for name, function in functions.items()}}


def constraint_arc(pin, related, timing_type, functions):
    return {"pin": pin, "related_pin": related, "timing_type": timing_type,
            "template": "CONSTRAINT_4x4", "index_1": list(CONSTRAINED),
            "index_2": list(CONSTRAINED),
            "tables": {name: grid(function, CONSTRAINED, CONSTRAINED)
                       for name, function in functions.items()}}


def make_families():
    edges = {"cell_rise": cell_rise, "rise_transition": rise_transition,
             "cell_fall": cell_fall, "fall_transition": fall_transition}
    return {
        "delay": {"arcs": [
            delay_arc("Q", "CLK", "rising_edge", "non_unate", edges),
            delay_arc("Q", "RESET_B", "clear", "positive_unate",
                      {"cell_fall": clear_fall, "fall_transition": fall_transition}),
            delay_arc("Q_N", "CLK", "rising_edge", "non_unate", edges),
            delay_arc("Q_N", "RESET_B", "preset", "negative_unate",
                      {"cell_rise": clear_fall, "rise_transition": rise_transition}),
        ]},
        "constraint": {"arcs": [
            constraint_arc("D", "CLK", "setup_rising", {
                "rise_constraint": lambda x, y: 100e-12 + 0.2 * x - 0.05 * y,
                "fall_constraint": lambda x, y: 120e-12 + 0.25 * x - 0.08 * y}),
            constraint_arc("D", "CLK", "hold_rising", {
                "rise_constraint": lambda x, y: -50e-12 - 0.1 * x + 0.04 * y,
                "fall_constraint": lambda x, y: -30e-12 - 0.12 * x + 0.05 * y}),
            constraint_arc("RESET_B", "CLK", "recovery_rising", {
                "rise_constraint": lambda x, y: 90e-12 + 0.2 * x - 0.04 * y}),
            constraint_arc("RESET_B", "CLK", "removal_rising", {
                "rise_constraint": lambda x, y: -80e-12 - 0.15 * x + 0.03 * y}),
        ]},
        "pulse": {"arcs": [
            {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
             "template": "mpw_CONSTRAINT_4x4", "index_1": list(CONSTRAINED),
             "tables": {"rise_constraint": [110e-12 + 1.6 * x for x in CONSTRAINED],
                        "fall_constraint": [120e-12 + 1.5 * x for x in CONSTRAINED]}},
        ]},
        "capacitance": {"pins": {
            "CLK": {"rise_capacitance": 3.1e-15, "fall_capacitance": 2.5e-15},
            "D": {"rise_capacitance": 1.4e-15, "fall_capacitance": 1.7e-15},
            "RESET_B": {"rise_capacitance": 5.2e-15, "fall_capacitance": 5.0e-15},
        }},
        "attributes": {"metastability_tau_ps": 65.2, "metastability_window_ps": 12.5},
    }


@pytest.fixture(scope="module")
def corner():
    return kit.corner("typ")


@pytest.fixture(scope="module")
def header(corner):
    return kit.read_header(corner)


@pytest.fixture(scope="module")
def cell(corner):
    return kit.read_cell(CELL, corner)


@pytest.fixture(scope="module")
def written(tmp_path_factory, header, corner, cell):
    path = tmp_path_factory.mktemp("liberty") / "bumtbf_typ.lib"
    write_library(path, header, corner, [(cell, make_families())], generator=GENERATOR)
    return path


@pytest.fixture(scope="module")
def library(written):
    return parse_liberty(written.read_text())


def timing_group(library, pin, related, timing_type):
    cell = library.get_group("cell", CELL)
    groups = [group for group in cell.get_group("pin", pin).get_groups("timing")
              if str(group["related_pin"]).strip('"') == related
              and str(group["timing_type"]) == timing_type]
    assert len(groups) == 1
    return groups[0]


def table_of(group, name):
    table = group.get_group(name)
    return (table.get_array("index_1")[0].tolist(), table.get_array("index_2")[0].tolist(),
            table.get_array("values").tolist())


def test_first_line_names_generator(written):
    first = written.read_text().splitlines()[0]
    assert first.startswith("/*") and GENERATOR in first and "ngspice" in first


def test_header_matches_kit(library, header):
    assert library.args == ["bumtbf_typ"]
    for name, value in header.attributes:
        assert str(library[name]) == str(value), name
    assert str(library["time_unit"]) == '"1ns"'
    assert library["capacitive_load_unit"] == [1, "pf"]
    for name, value in header.thresholds.items():
        assert float(library[name]) == value, name

    written_groups = [group for group in library.groups
                      if group.group_name in ("operating_conditions", "lu_table_template",
                                              "power_lut_template")]
    assert [str(group) for group in written_groups] == [str(group) for group in header.groups]
    assert library.get_attributes("voltage_map") == [["VDD", 1.2], ["VSS", 0]]


def test_defines_and_cell_attributes(library):
    defines = {(d.attribute_name, d.group_name, d.attribute_type) for d in library.defines}
    assert defines == {("metastability_tau_ps", "cell", "float"),
                       ("metastability_window_ps", "cell", "float")}
    cell = library.get_group("cell", CELL)
    assert cell["metastability_tau_ps"] == 65.2
    assert cell["metastability_window_ps"] == 12.5
    assert cell["area"] == 52.6176


def test_storage_and_pg_pins(library):
    cell = library.get_group("cell", CELL)
    ff = cell.get_group("ff")
    assert ff.args == ["IQ", "IQN"]
    assert {a.name: str(a.value).strip('"') for a in ff.attributes} == {
        "clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"}
    assert str(cell.get_group("pg_pin", "VDD")["pg_type"]) == "primary_power"
    assert str(cell.get_group("pg_pin", "VSS")["pg_type"]) == "primary_ground"


def test_pins(library):
    cell = library.get_group("cell", CELL)
    pins = cell.get_groups("pin")
    assert [pin.args[0] for pin in pins] == ["Q", "Q_N", "CLK", "D", "RESET_B"]
    assert [str(pin.get("clock")) for pin in pins] == ["None", "None", "true", "None", "None"]
    assert str(cell.get_group("pin", "Q_N")["function"]) == '"IQN"'
    for pin in pins:
        assert str(pin["related_power_pin"]) == "VDD"
        assert str(pin["related_ground_pin"]) == "VSS"

    # rise below fall on D, above it on CLK, in pF
    d = cell.get_group("pin", "D")
    assert (d["rise_capacitance"], d["fall_capacitance"]) == (0.0014, 0.0017)
    assert d["capacitance"] == pytest.approx(0.00155, rel=1e-9)
    clk = cell.get_group("pin", "CLK")
    assert (clk["rise_capacitance"], clk["fall_capacitance"]) == (0.0031, 0.0025)
    assert clk["capacitance"] == pytest.approx(0.0028, rel=1e-9)
    assert "capacitance" not in cell.get_group("pin", "Q")


def test_delay_arc_in_library_units(library):
    group = timing_group(library, "Q", "CLK", "rising_edge")
    assert str(group["timing_sense"]) == "non_unate"
    index_1, index_2, values = table_of(group, "cell_rise")
    assert index_1 == [0.0186, 0.0966, 0.174, 0.3294, 0.45, 0.6408, 1.263, 2.5074]
    assert index_2 == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]

    # 150 + 43.5 + 194.4 + 4.51008 + 0.90828 ps, written in ns
    assert values[2][3] == 0.393318
    assert table_of(group, "cell_fall")[2][2][3] == pytest.approx(0.8 * 0.39331836 + 0.01,
                                                                  abs=1e-6)

    clear = timing_group(library, "Q", "RESET_B", "clear")
    assert str(clear["timing_sense"]) == "positive_unate"
    assert [table.group_name for table in clear.groups] == ["cell_fall", "fall_transition"]


def test_constraint_arcs_keep_sign_and_have_no_sense(library):
    setup = timing_group(library, "D", "CLK", "setup_rising")
    hold = timing_group(library, "D", "CLK", "hold_rising")
    assert "timing_sense" not in setup and "timing_sense" not in hold

    # entry (1.263 ns, 0.51636 ns)
    assert table_of(setup, "rise_constraint")[2][2][1] == 0.326782
    assert table_of(hold, "rise_constraint")[2][2][1] == -0.155646
    assert [t.group_name for t in timing_group(library, "RESET_B", "CLK",
                                                "removal_rising").groups] == ["rise_constraint"]

    pulse = timing_group(library, "CLK", "CLK", "min_pulse_width").get_group("rise_constraint")
    assert pulse.get_array("values").tolist() == [[0.13976, 0.936176, 2.1308, 4.12184]]


def test_tables_of_one_arc_with_indices_of_their_own(tmp_path, header, corner, cell):
    # the fall table gained a data transition at 267.5 ps that the rise table lacks
    families = make_families()
    setup = families["constraint"]["arcs"][0]
    refined = sorted([*CONSTRAINED, 267.48e-12])
    setup["indices"] = {"rise_constraint": [list(CONSTRAINED), list(CONSTRAINED)],
                        "fall_constraint": [refined, list(CONSTRAINED)]}
    setup["tables"]["fall_constraint"] = grid(lambda x, y: 120e-12 + 0.25 * x - 0.08 * y,
                                              refined, CONSTRAINED)
    path = write_library(tmp_path / "bumtbf_typ.lib", header, corner, [(cell, families)],
                         generator=GENERATOR)
    tables = kit.read_constraint_tables(path, CELL)[("setup_rising", "D", "CLK")]
    assert len(tables["rise"][0]) == 4 and len(tables["fall"][0]) == 5
    assert tables["fall"][0][1] == pytest.approx(267.48e-12)
    assert tables["fall"][2][1][0] == pytest.approx(120e-12 + 0.25 * 267.48e-12 - 0.08 * 18.6e-12,
                                                    rel=1e-5)


def test_number_has_six_significant_digits():
    assert number(0.1234564) == "0.123456"
    assert number(0.1234566) == "0.123457"
    assert number(-1.0e-20) == "-1e-20"
    assert number(-0.0) == "0"
    with pytest.raises(LibertyError):
        number(math.nan)


def run_sta(tmp_path, script):
    binary = shutil.which("sta")
    assert binary, "OpenSTA (sta) is not on PATH"
    path = tmp_path / "check.tcl"
    path.write_text(script)
    result = subprocess.run([binary, "-no_init", "-no_splash", "-exit", str(path)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    return output


def test_opensta_reads_without_warning(tmp_path, written):
    output = run_sta(tmp_path, f"read_liberty {written}\n"
                               f"puts \"cells [llength [get_lib_cells bumtbf_typ/*]]\"\n"
                               f"puts \"pins [llength [get_lib_pins bumtbf_typ/{CELL}/*]]\"\n")
    assert "Warning" not in output and "Error" not in output, output

    # five signal pins and the two pg_pins
    assert "cells 1" in output and "pins 7" in output, output


NETLIST = f"""module top (clk, d, rn, q);
  input clk, d, rn;
  output q;
  {CELL} u (.CLK(clk), .D(d), .RESET_B(rn), .Q(q), .Q_N());
endmodule
"""


@pytest.mark.parametrize("transition_ns, load_pf", [
    (0.25, 0.15),      # inside
    (3.0, 0.4),        # past both ends
    (0.01, 0.0005),    # below both ends
    (0.5, 0.35),       # inside one axis, past the other
])
def test_opensta_table_lookup_matches_interpolate(tmp_path, written, library,
                                                  transition_ns, load_pf):
    (tmp_path / "top.v").write_text(NETLIST)
    output = run_sta(tmp_path, f"read_liberty {written}\n"
                               f"read_verilog {tmp_path / 'top.v'}\n"
                               "link_design top\n"
                               f"set_input_transition {transition_ns} [get_ports clk]\n"
                               f"set_load {load_pf} [get_ports q]\n"
                               "report_dcalc -from u/CLK -to u/Q -digits 6\n")
    assert "Warning" not in output and "Error" not in output, output

    # per output edge: delay then slew
    found = [float(value) for value in re.findall(r"Table value = (\S+)", output)]
    group = timing_group(library, "Q", "CLK", "rising_edge")
    expected = []
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        index_1, index_2, values = table_of(group, name)
        expected.append(interpolate(index_1, index_2, values, transition_ns, load_pf))
    assert found == pytest.approx(expected, abs=1.5e-6)


def test_yosys_reads(written):
    binary = shutil.which("yosys")
    assert binary, "yosys is not on PATH"
    result = subprocess.run([binary, "-q", "-p", f"read_liberty -lib {written}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    result = subprocess.run([binary, "-p", f"read_liberty -lib {written}"],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert "Imported 1 cell types" in output, output
    assert "Warning" not in output and "ERROR" not in output, output


def make_latch_families():
    edges = {"cell_rise": cell_rise, "rise_transition": rise_transition,
             "cell_fall": cell_fall, "fall_transition": fall_transition}
    return {
        "delay": {"arcs": [
            delay_arc("Q", "GATE", "rising_edge", "non_unate", edges),
            delay_arc("Q", "D", "combinational", "positive_unate", edges),
        ]},
        "constraint": {"arcs": [
            constraint_arc("D", "GATE", "setup_falling", {
                "rise_constraint": lambda x, y: 80e-12 + 0.2 * x - 0.05 * y,
                "fall_constraint": lambda x, y: 95e-12 + 0.25 * x - 0.08 * y}),
            constraint_arc("D", "GATE", "hold_falling", {
                "rise_constraint": lambda x, y: -40e-12 - 0.1 * x + 0.04 * y,
                "fall_constraint": lambda x, y: -25e-12 - 0.12 * x + 0.05 * y}),
        ]},
        "capacitance": {"pins": {
            "D": {"rise_capacitance": 1.5e-15, "fall_capacitance": 1.6e-15},
            "GATE": {"rise_capacitance": 2.2e-15, "fall_capacitance": 2.0e-15},
        }},
        "attributes": {"metastability_window_ps": 9.5, "metastability_tau_ps": 58.0},
    }


def test_flip_flop_and_latch_together(tmp_path, header, corner, cell):
    latch = kit.read_cell("sg13g2_dlhq_1", corner)
    path = tmp_path / "bumtbf_typ.lib"
    write_library(path, header, corner, [(cell, make_families()), (latch, make_latch_families())],
                  generator=GENERATOR)
    text = path.read_text()
    assert text.count("define (metastability_tau_ps, cell, float);") == 1
    assert text.count("define (metastability_window_ps, cell, float);") == 1

    library = parse_liberty(text)
    group = library.get_group("cell", "sg13g2_dlhq_1")
    assert group.get_group("latch").args == ["IQ", "IQN"]
    assert group["metastability_tau_ps"] == 58.0
    assert [pin.args[0] for pin in group.get_groups("pin")] == ["Q", "D", "GATE"]

    output = run_sta(tmp_path, f"read_liberty {path}\n"
                               "puts \"cells [llength [get_lib_cells bumtbf_typ/*]]\"\n")
    assert "Warning" not in output and "Error" not in output, output
    assert "cells 2" in output, output


def test_cell_given_twice_raises(tmp_path, header, corner, cell):
    with pytest.raises(LibertyError, match="given twice"):
        write_library(tmp_path / "bumtbf_typ.lib", header, corner,
                      [(cell, make_families()), (cell, make_families())])
    assert not list(tmp_path.iterdir())


def arc(families, family, pin, timing_type):
    for entry in families[family]["arcs"]:
        if entry["pin"] == pin and entry["timing_type"] == timing_type:
            return entry
    raise KeyError(pin)


def garble_missing_capacitance(families):
    del families["capacitance"]


def garble_missing_delay(families):
    del families["delay"]


def garble_missing_constraint(families):
    del families["constraint"]


def garble_nan_value(families):
    arc(families, "constraint", "D", "hold_rising")["tables"]["fall_constraint"][1][2] = math.nan


def garble_unknown_pin(families):
    arc(families, "delay", "Q", "rising_edge")["pin"] = "QQ"


def garble_unknown_related_pin(families):
    arc(families, "constraint", "D", "setup_rising")["related_pin"] = "CLK2"


def garble_capacitance_unknown_pin(families):
    families["capacitance"]["pins"]["SET_B"] = {"rise_capacitance": 1e-15,
                                                "fall_capacitance": 1e-15}


def garble_capacitance_missing_pin(families):
    del families["capacitance"]["pins"]["RESET_B"]


def garble_attribute_nan(families):
    families["attributes"]["metastability_tau_ps"] = math.nan


def garble_attribute_infinite(families):
    families["attributes"]["metastability_window_ps"] = math.inf


def garble_attribute_text(families):
    families["attributes"]["metastability_tau_ps"] = "65.2"


def garble_unknown_template(families):
    arc(families, "delay", "Q", "rising_edge")["template"] = "nokit_DELAY_7x7"


def garble_delay_on_input(families):
    arc(families, "delay", "Q", "rising_edge")["pin"] = "D"


def garble_duplicate_arc(families):
    families["constraint"]["arcs"].append(
        copy.deepcopy(arc(families, "constraint", "D", "hold_rising")))


def garble_index_below_written_precision(families):
    index = arc(families, "delay", "Q", "rising_edge")["index_2"]
    index.insert(4, index[3] * (1 + 1e-8))
    for row in arc(families, "delay", "Q", "rising_edge")["tables"].values():
        for values in row:
            values.insert(4, values[3])


def garble_one_dimensional_on_two_variable_template(families):
    del arc(families, "constraint", "D", "setup_rising")["index_2"]


@pytest.mark.parametrize("garble, message", [
    (garble_missing_capacitance, "missing families capacitance"),
    (garble_missing_delay, "missing families delay"),
    (garble_missing_constraint, "missing families constraint"),
    (garble_nan_value, "non-finite"),
    (garble_unknown_pin, "has no pin QQ"),
    (garble_unknown_related_pin, "has no pin CLK2"),
    (garble_capacitance_unknown_pin, "unknown pin SET_B"),
    (garble_capacitance_missing_pin, "no capacitance for input RESET_B"),
    (garble_attribute_nan, "not a finite number"),
    (garble_attribute_infinite, "not a finite number"),
    (garble_attribute_text, "not a finite number"),
    (garble_unknown_template, "template nokit_DELAY_7x7"),
    (garble_delay_on_input, "must end on an output"),
    (garble_duplicate_arc, "given twice"),
    (garble_index_below_written_precision, "not distinct when written"),
    (garble_one_dimensional_on_two_variable_template, "has 2 variables"),
])
def test_garbled_input_raises(tmp_path, header, corner, cell, garble, message):
    families = make_families()
    garble(families)
    path = tmp_path / "bumtbf_typ.lib"
    with pytest.raises(LibertyError, match=re.escape(message)):
        write_library(path, header, corner, [(cell, families)], generator=GENERATOR)
    assert not path.exists()
    assert not list(tmp_path.iterdir())


# the preset pin of sg13g2_sdfbbp_1

PRESET_CELL = "sg13g2_sdfbbp_1"


def preset_families():
    results = make_preset_results()
    parts = {name: results.pop(name) for name in store.CONSTRAINT_PARTS}
    results["constraint"] = store.merge_constraint(parts)
    return results


def preset_timing(library, pin, related, timing_type):
    cell = library.get_group("cell", PRESET_CELL)
    groups = [group for group in cell.get_group("pin", pin).get_groups("timing")
              if str(group["related_pin"]).strip('"') == related
              and str(group["timing_type"]) == timing_type]
    assert len(groups) == 1, (pin, related, timing_type)
    return groups[0]


def test_preset_arcs_and_non_seq_checks(tmp_path, header, corner):
    path = write_library(tmp_path / "bumtbf_typ.lib", header, corner,
                         [(kit.read_cell(PRESET_CELL, corner), preset_families())])
    library = parse_liberty(path.read_text())
    cell = library.get_group("cell", PRESET_CELL)
    assert {a.name: str(a.value).strip('"') for a in cell.get_group("ff").attributes} == {
        "clear": "!RESET_B", "clear_preset_var1": "H", "clear_preset_var2": "L",
        "clocked_on": "CLK", "next_state": "(SCE*SCD)+(!SCE*D)", "preset": "!SET_B"}

    for pin, related, timing_type, sense, tables in [
            ("Q", "SET_B", "preset", "negative_unate", ["cell_rise", "rise_transition"]),
            ("Q_N", "SET_B", "clear", "positive_unate", ["cell_fall", "fall_transition"]),
            ("Q", "RESET_B", "clear", "positive_unate", ["cell_fall", "fall_transition"]),
            ("Q_N", "RESET_B", "preset", "negative_unate", ["cell_rise", "rise_transition"])]:
        group = preset_timing(library, pin, related, timing_type)
        assert str(group["timing_sense"]) == sense
        assert [table.group_name for table in group.groups] == tables

    for timing_type in ("recovery_rising", "removal_rising"):
        group = preset_timing(library, "SET_B", "CLK", timing_type)
        assert [table.group_name for table in group.groups] == ["rise_constraint"]
    group = preset_timing(library, "SET_B", "SET_B", "min_pulse_width")
    assert [table.group_name for table in group.groups] == ["fall_constraint"]

    # conftest's setup is 90 ps + 0.15 x - 0.02 y, and hold its negation
    for timing_type, sign in (("non_seq_setup_rising", 1), ("non_seq_hold_rising", -1)):
        group = preset_timing(library, "SET_B", "RESET_B", timing_type)
        assert "timing_sense" not in group
        assert [table.group_name for table in group.groups] == ["rise_constraint"]
        table = group.get_group("rise_constraint")
        assert table.get_array("values").tolist()[1][0] == pytest.approx(
            sign * (0.09 + 0.15 * 0.51636 - 0.02 * 0.0186), abs=1e-6)

    pins = f"[llength [get_lib_pins bumtbf_typ/{PRESET_CELL}/*]]"
    output = run_sta(tmp_path, f"read_liberty {path}\nputs \"pins {pins}\"\n")
    assert "Warning" not in output and "Error" not in output, output
    assert "pins 10" in output, output


def garble_non_seq_missing(families):
    del families["non_seq"]


def garble_non_seq_levels_swapped(families):
    for run in families["non_seq"]["both_active"]:
        run["levels"] = {"Q": 0, "Q_N": 1}


def garble_non_seq_unknown_related_pin(families):
    families["non_seq"]["arcs"][0]["related_pin"] = "RESET"


def garble_non_seq_on_an_output(families):
    families["non_seq"]["arcs"][1]["pin"] = "Q"


def garble_non_seq_nan(families):
    families["non_seq"]["arcs"][0]["tables"]["rise_constraint"][2][1] = math.nan


def garble_set_b_pulse_missing_capacitance(families):
    del families["capacitance"]["pins"]["SET_B"]


def garble_clear_preset_twice(families):
    families["clear"]["arcs"].append(copy.deepcopy(families["clear"]["arcs"][2]))


@pytest.mark.parametrize("garble, message", [
    (garble_non_seq_missing, "no measurement of the outputs"),
    (garble_non_seq_levels_swapped, "Q reads 0 at 1.000 VDD, but the ff group gives 1"),
    (garble_non_seq_unknown_related_pin, "has no pin RESET"),
    (garble_non_seq_on_an_output, "must end on an input"),
    (garble_non_seq_nan, "non-finite"),
    (garble_set_b_pulse_missing_capacitance, "no capacitance for input SET_B"),
    (garble_clear_preset_twice, "SET_B->Q preset given twice"),
])
def test_garbled_preset_input_raises(tmp_path, header, corner, garble, message):
    families = preset_families()
    garble(families)
    path = tmp_path / "bumtbf_typ.lib"
    with pytest.raises(LibertyError, match=re.escape(message)):
        write_library(path, header, corner, [(kit.read_cell(PRESET_CELL, corner), families)])
    assert not path.exists()


FAULTS = sorted((Path(__file__).resolve().parent / "faults").glob("*.patch"))


@pytest.mark.parametrize("fault", FAULTS, ids=lambda fault: fault.stem)
def test_planted_fault_still_applies(fault):
    binary = shutil.which("patch")
    assert binary, "patch is not on PATH"
    assert fault.read_text().startswith("Deliberate test bug")
    root = Path(__file__).resolve().parents[1]
    result = subprocess.run([binary, "-p1", "--dry-run", "--batch", "-d", str(root), "-i",
                             str(fault)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


# a patch that a test case applies itself, to a copy of the package, and the file of that case
APPLIED_BY_TESTS = {"lag_plus_50ps.patch": "test_metastability.py"}


def test_every_fault_has_an_entry():
    here = Path(__file__).resolve().parent
    configuration = (here.parent / "signoff" / "bumtbf.toml").read_text()
    planted = [fault for fault in FAULTS if fault.name not in APPLIED_BY_TESTS]
    assert len(planted) == 4
    for fault in planted:
        assert f'patch = "tests/faults/{fault.name}"' in configuration
    for name, case in APPLIED_BY_TESTS.items():
        assert name not in configuration and name in (here / case).read_text()


# clock arcs with conditions, on the scan cell

def scan_families():
    edges = {"cell_rise": cell_rise, "rise_transition": rise_transition,
             "cell_fall": cell_fall, "fall_transition": fall_transition}
    slower = {name: (lambda x, y, function=function: function(x, y) + 5e-12)
              for name, function in edges.items()}
    arcs = [dict(delay_arc("Q", "CLK", "rising_edge", "non_unate", slower), when="SCE",
                 sdf_cond="SCE == 1'b1"),
            dict(delay_arc("Q", "CLK", "rising_edge", "non_unate", edges), when="!SCE",
                 sdf_cond="SCE == 1'b0"),
            delay_arc("Q", "CLK", "rising_edge", "non_unate", slower)]
    families = make_families()
    families["delay"]["arcs"] = arcs + [families["delay"]["arcs"][1]]
    families["capacitance"]["pins"].update({
        "SCD": {"rise_capacitance": 1.5e-15, "fall_capacitance": 1.6e-15},
        "SCE": {"rise_capacitance": 2.5e-15, "fall_capacitance": 2.6e-15}})
    return families


def test_when_and_sdf_cond_written(tmp_path, header, corner):
    scan = kit.read_cell("sg13g2_sdfrbpq_1", corner)
    path = write_library(tmp_path / "scan.lib", header, corner, [(scan, scan_families())],
                         generator=GENERATOR)
    group = parse_liberty(path.read_text()).get_group("cell", "sg13g2_sdfrbpq_1")
    found = [(str(timing.get("when")).strip('"') if timing.get("when") else None,
              str(timing.get("sdf_cond")).strip('"') if timing.get("sdf_cond") else None)
             for timing in group.get_group("pin", "Q").get_groups("timing")
             if str(timing["timing_type"]) == "rising_edge"]
    assert found == [("SCE", "SCE == 1'b1"), ("!SCE", "SCE == 1'b0"), (None, None)]

    output = run_sta(tmp_path, f"read_liberty {path}\n")
    assert "Warning" not in output and "Error" not in output, output


def test_same_condition_twice_raises(tmp_path, header, corner):
    scan = kit.read_cell("sg13g2_sdfrbpq_1", corner)
    families = scan_families()
    families["delay"]["arcs"][1]["when"] = "SCE"
    with pytest.raises(LibertyError, match="when SCE given twice"):
        write_library(tmp_path / "scan.lib", header, corner, [(scan, families)],
                      generator=GENERATOR)


# a transition or load index at or below zero never reaches the Liberty

@pytest.mark.parametrize("family, index, kind", [("delay", "index_1", "transition"),
                                                 ("delay", "index_2", "load"),
                                                 ("constraint_setup_rise", "index_1",
                                                  "transition"),
                                                 ("constraint_hold_fall", "index_2",
                                                  "transition")])
@pytest.mark.parametrize("first, text", [(-18.6e-12, "-1.86e-11"), (0.0, "0")])
def test_emit_refuses_an_index_that_is_not_positive(characterised, capsys, family, index,
                                                    kind, first, text):
    from bumtbf import cli

    found = make_preset_results()[family]
    found["arcs"][0][index][0] = first
    path = store.family_path(characterised, "typ", CELL, family)
    store.write(path, {"cell": CELL, "corner": "typ", "family": family, "runs": 1,
                       "seconds": 0.1, "hash": store.inputs_hash(CELL, "typ", family),
                       "result": found})
    assert cli.main(["emit", "--build", str(characterised)]) == 1
    error = capsys.readouterr().err.splitlines()
    arc = found["arcs"][0]
    assert error == [f"emit: refused {CELL}: family file {path}: arc {arc['related_pin']}->"
                     f"{arc['pin']} {arc['timing_type']} {index} holds {text}, not a positive "
                     f"{kind}"]
    assert not (characterised / "lib").exists()
