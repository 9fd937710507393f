import re

import pytest

from bumtbf import kit, logic


def test_unknown_cell():
    with pytest.raises(kit.KitError, match="unknown cell"):
        kit.read_cell("sg13g2_nosuch_1", kit.corner("typ"))


def test_wrong_kit_name():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.check_pdk("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.pdk_root()


def test_pdk_root_without_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="holds no"):
        kit.pdk_root()


def test_unknown_corner():
    with pytest.raises(kit.KitError, match="unknown corner"):
        kit.corner("nocorner")


def test_corner_sections_exist():
    for name in ("typ", "fast", "slow"):
        kit.check_section(kit.corner(name))


def test_header_units_and_thresholds():
    header = kit.read_header(kit.corner("typ"))
    assert header.time_unit == 1e-9 and header.capacitance_unit == 1e-12
    assert header.thresholds["slew_lower_threshold_pct_rise"] == 20
    assert kit.template_index(header, "CONSTRAINT_4x4")[0] == [0.0186, 0.51636, 1.263, 2.5074]


def test_cell_interface_and_area():
    cell = kit.read_cell("sg13g2_dfrbp_1", kit.corner("typ"))
    assert (cell.kind, cell.clock_pin, cell.data_pin) == ("ff", "CLK", "D")
    assert [pin.name for pin in cell.outputs] == ["Q", "Q_N"]
    assert cell.area == pytest.approx(13.92 * 3.78)


@pytest.mark.parametrize("name, side", [
    ("sg13g2_dfrbp_1", {"RESET_B": 1}),
    ("sg13g2_sdfrbpq_1", {"RESET_B": 1, "SCD": 1, "SCE": 0}),
    ("sg13g2_sdfbbp_1", {"RESET_B": 1, "SCD": 1, "SCE": 0, "SET_B": 1}),
    ("sg13g2_dlhq_1", {}),
])
def test_side_states(name, side):
    assert logic.side_states(kit.read_cell(name, kit.corner("typ"))) == side


# scan arcs: D with SCE low, SCD with SCE high, SCE with D and SCD apart

@pytest.mark.parametrize("name, pin, side, condition", [
    ("sg13g2_sdfrbpq_1", "D", {"RESET_B": 1, "SCD": 1, "SCE": 0}, {"SCE": 0}),
    ("sg13g2_sdfrbpq_1", "SCD", {"D": 1, "RESET_B": 1, "SCE": 1}, {"SCE": 1}),
    ("sg13g2_sdfrbpq_1", "SCE", {"D": 0, "RESET_B": 1, "SCD": 1}, {"D": 0, "SCD": 1}),
    ("sg13g2_sdfbbp_1", "SCE", {"D": 0, "RESET_B": 1, "SCD": 1, "SET_B": 1},
     {"D": 0, "SCD": 1}),
    ("sg13g2_dfrbp_1", "D", {"RESET_B": 1}, {}),
])
def test_scan_side_states(name, pin, side, condition):
    cell = kit.read_cell(name, kit.corner("typ"))
    assert logic.side_states(cell, pin) == side
    assert logic.condition(cell, pin) == condition


def test_sce_arc_never_takes_equal_d_and_scd():
    cell = kit.read_cell("sg13g2_sdfrbpq_1", kit.corner("typ"))
    side = logic.side_states(cell, "SCE")
    assert side["D"] != side["SCD"]

    # with D and SCD equal, moving SCE leaves the next state alone, in both orders
    next_state = cell.storage["next_state"]
    for level in (0, 1):
        values = {"D": level, "SCD": level, "RESET_B": 1}
        assert {logic.evaluate(next_state, values | {"SCE": sce}) for sce in (0, 1)} == {level}


def test_launch_and_data_inputs():
    corner = kit.corner("typ")
    scan = kit.read_cell("sg13g2_sdfrbpq_1", corner)
    assert logic.launch_pins(scan) == ["D", "SCD", "SCE"]
    assert logic.data_inputs(scan) == ["D", "SCD"]
    plain = kit.read_cell("sg13g2_dfrbpq_1", corner)
    assert logic.launch_pins(plain) == logic.data_inputs(plain) == ["D"]


@pytest.mark.parametrize("when, allowed", [("SCE", ["SCD"]), ("!SCE", ["D"]), (None, ["D", "SCD"]),
                                           ("SCE*!SCE", []), ("D", [])])
def test_when_allows_inputs(when, allowed):
    cell = kit.read_cell("sg13g2_sdfrbpq_1", kit.corner("typ"))
    assert [pin for pin in logic.data_inputs(cell) if logic.allows(cell, when, pin)] == allowed


def test_garbled_when_fails():
    cell = kit.read_cell("sg13g2_sdfrbpq_1", kit.corner("typ"))
    with pytest.raises(logic.LogicError):
        logic.allows(cell, "SCE*(", "SCD")


def test_kit_clock_arc_conditions():
    cell = kit.read_cell("sg13g2_sdfrbpq_1", kit.corner("typ"))
    conditions = [(when, sdf) for pin, related, timing_type, when, sdf in cell.arcs
                  if timing_type == "rising_edge"]
    assert conditions == [("SCE", "SCE == 1'b1"), ("!SCE", "SCE == 1'b0"), (None, None)]


@pytest.mark.parametrize("text, values, expected", [
    ("(SCE*SCD)+(!SCE*D)", {"SCE": 0, "SCD": 1, "D": 0}, 0),
    ("(SCE*SCD)+(!SCE*D)", {"SCE": 1, "SCD": 1, "D": 0}, 1),
    ("!RESET_B", {"RESET_B": 1}, 0),
    ("A B'", {"A": 1, "B": 0}, 1),
    ("A ^ B", {"A": 1, "B": 1}, 0),
])
def test_function_values(text, values, expected):
    assert logic.evaluate(text, values) == expected


@pytest.mark.parametrize("text", ["(A*B", "A**", "A+C", "A $ B"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.LogicError):
        logic.evaluate(text, {"A": 1, "B": 0})


@pytest.mark.parametrize("name", ["TIMING_DELAY_7x7ds1", "CONSTRAINT_4x4", "mpw_CONSTRAINT_4x4"])
def test_index_values_by_the_template_variables(name):
    header = kit.read_header(kit.corner("typ"))
    group = header.templates[name]
    units = {"input_net_transition": header.time_unit,
             "constrained_pin_transition": header.time_unit,
             "related_pin_transition": header.time_unit,
             "total_output_net_capacitance": header.capacitance_unit}
    expected = [[x * units[group[f"variable_{number}"]] for x in index]
                for number, index in enumerate(kit.template_index(header, name), start=1)]
    assert kit.index_values(header, name) == expected


def test_index_values_of_the_delay_template():
    header = kit.read_header(kit.corner("typ"))
    index_1, index_2 = kit.index_values(header, "TIMING_DELAY_7x7ds1")
    assert index_1 == [x * 1e-9 for x in (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)]
    assert index_2 == [x * 1e-12 for x in (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)]


def test_index_values_of_an_unknown_template():
    header = kit.read_header(kit.corner("typ"))
    with pytest.raises(kit.KitError, match="no template nosuch"):
        kit.index_values(header, "nosuch")


@pytest.mark.parametrize("variable", ["total_output_net_length", None])
def test_index_values_with_a_garbled_variable(variable):
    header = kit.read_header(kit.corner("typ"))
    group = header.templates["CONSTRAINT_4x4"]
    if variable is None:
        del group["variable_2"]
    else:
        group["variable_2"] = variable
    with pytest.raises(kit.KitError, match="CONSTRAINT_4x4.*variable_2"):
        kit.index_values(header, "CONSTRAINT_4x4")


# constraint tables of a written Liberty

WRITTEN = """library (small) {
  time_unit : "1ns";
  cell (sg13g2_dfrbp_1) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (DELAY_2) {
          index_1 ("0.0186, 0.51636");
          values ("0.3, 0.5");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x3) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 1.263, 2.5074");
          values ("0.125, 0.0625, -0.25", "0.375, 0.1875, 0.5");
        }
        fall_constraint (CONSTRAINT_2x3) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 1.263, 2.5074");
          values ("0.25, 0.125, -0.5", "0.75, 0.375, 1.0");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_2x3) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 1.263, 2.5074");
          values ("0.125, 0.25, 0.5", "1.0, 2.0, 4.0");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.125, 0.875, 4.0");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : non_seq_setup_rising;
      }
    }
  }
}
"""

SETUP = ("setup_rising", "D", "CLK")
RECOVERY = ("recovery_rising", "RESET_B", "CLK")
PULSE = ("min_pulse_width", "RESET_B", "RESET_B")
NON_SEQ = ("non_seq_setup_rising", "RESET_B", "SET_B")
CELL = "sg13g2_dfrbp_1"


def near(expected):
    return pytest.approx(expected, rel=1e-12, abs=0)


def liberty(tmp_path, old=None, new=None, text=WRITTEN):
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "written.lib"
    path.write_text(text)
    return path


def test_constraint_tables_read_in_seconds(tmp_path):
    arcs = kit.read_constraint_tables(liberty(tmp_path), CELL)
    assert list(arcs) == [SETUP, RECOVERY, PULSE, NON_SEQ]

    index_1, index_2, rise = arcs[SETUP]["rise"]
    assert index_1 == near([18.6e-12, 516.36e-12])
    assert index_2 == near([18.6e-12, 1.263e-9, 2.5074e-9])
    assert rise == [near([125e-12, 62.5e-12, -250e-12]), near([375e-12, 187.5e-12, 500e-12])]
    assert arcs[SETUP]["fall"][2][1] == near([750e-12, 375e-12, 1e-9])

    assert set(arcs[RECOVERY]) == {"rise"}
    index_1, index_2, values = arcs[PULSE]["fall"]
    assert index_2 is None
    assert values == near([125e-12, 875e-12, 4e-9])
    assert set(arcs[PULSE]) == {"fall"} and arcs[NON_SEQ] == {}


def test_constraint_tables_follow_the_time_unit(tmp_path):
    arcs = kit.read_constraint_tables(liberty(tmp_path, '"1ns"', '"1ps"'), CELL)
    assert arcs[SETUP]["rise"][0] == near([18.6e-15, 516.36e-15])
    assert arcs[SETUP]["rise"][2][0] == near([125e-15, 62.5e-15, -250e-15])


SETUP_ROWS = '"0.125, 0.0625, -0.25", "0.375, 0.1875, 0.5"'
PULSE_ROW = '"0.125, 0.875, 4.0"'
SETUP_TIMING = WRITTEN[WRITTEN.index("      timing () {\n        related_pin : \"CLK\";\n"
                                     "        timing_type : setup_rising;"):
                       WRITTEN.index("    }\n    pin (RESET_B)")]
CELL_GROUP = WRITTEN[WRITTEN.index("  cell ("):WRITTEN.rindex("}")]


@pytest.mark.parametrize("old, new, message", [
    ("cell (", "cell ", "is not readable Liberty"),
    ('  time_unit : "1ns";\n', "", "has no time_unit"),
    ('"1ns"', '"1fortnight"', "unreadable unit '1fortnight'"),
    ("  cell (sg13g2_dfrbp_1)", "  cell (sg13g2_dfrbp_2)", "no cell sg13g2_dfrbp_1 in"),
    (CELL_GROUP, CELL_GROUP + CELL_GROUP, "cell sg13g2_dfrbp_1 in .* given 2 times"),
    (SETUP_TIMING, SETUP_TIMING + SETUP_TIMING, "setup_rising arc CLK->D given twice"),
    ('values ("0.125, 0.25, 0.5", "1.0, 2.0, 4.0");\n',
     'values ("0.125, 0.25, 0.5", "1.0, 2.0, 4.0");\n'
     '        }\n        rise_constraint (CONSTRAINT_2x3) {\n'
     '          values ("0.125, 0.25, 0.5", "1.0, 2.0, 4.0");\n',
     "recovery_rising CLK->RESET_B rise_constraint given 2 times"),
    (SETUP_ROWS, '"0.125, 0.0625, -0.25", "0.375, 0.1875"', "row 1 has 2 values for 3"),
    (SETUP_ROWS, '"0.125, 0.0625, -0.25"', "has 1 rows for 2 index_1 points"),
    (SETUP_ROWS, '"0.125, x, -0.25", "0.375, 0.1875, 0.5"', "values holds a value that is not"),
    (SETUP_ROWS, '"0.125, nan, -0.25", "0.375, 0.1875, 0.5"', "non-finite"),
    (PULSE_ROW, '"0.125, 0.875"', "has 2 values for 3 index points"),
    (PULSE_ROW, '"nan, 0.875, 4.0"', "non-finite"),
    (PULSE_ROW, PULSE_ROW + ", " + PULSE_ROW, "a 1-D table has 2 rows of values"),
    ('index_1 ("0.0186, 0.51636, 2.5074");', 'index_1 ("0.0186, 0.51636", "2.5074");',
     "an index is not one list"),
    ('          values ("0.125, 0.875, 4.0");\n', "", "min_pulse_width RESET_B->RESET_B "
                                                    "fall_constraint has no values"),
])
def test_garbled_constraint_tables_fail(tmp_path, old, new, message):
    with pytest.raises(kit.KitError, match=message):
        kit.read_constraint_tables(liberty(tmp_path, old, new), CELL)


def test_missing_written_liberty_fails(tmp_path):
    with pytest.raises(kit.KitError, match="no Liberty file"):
        kit.read_constraint_tables(tmp_path / "absent.lib", CELL)


def test_kit_constraint_arcs_of_both_cells():
    corner = kit.corner("typ")
    settings = kit.load_settings()
    assert kit.kit_constraint_arcs(CELL, corner, settings) == {
        ("setup_rising", "D", "CLK"): {"rise", "fall"},
        ("hold_rising", "D", "CLK"): {"rise", "fall"},
        ("recovery_rising", "RESET_B", "CLK"): {"rise"},
        ("removal_rising", "RESET_B", "CLK"): {"rise"},
        ("min_pulse_width", "CLK", "CLK"): {"rise", "fall"},
        ("min_pulse_width", "RESET_B", "RESET_B"): {"fall"}}
    assert kit.kit_constraint_arcs("sg13g2_dlhq_1", corner, settings) == {
        ("setup_falling", "D", "GATE"): {"rise", "fall"},
        ("hold_falling", "D", "GATE"): {"rise", "fall"},
        ("min_pulse_width", "GATE", "GATE"): {"rise"}}


def test_kit_constraint_arcs_of_an_unknown_cell_fail():
    with pytest.raises(kit.KitError, match="sg13g2_nosuch_1 is not in"):
        kit.kit_constraint_arcs("sg13g2_nosuch_1", kit.corner("typ"))


# cell groups of a Liberty text, found by brace matching

GROUPS = """library (kit) {
  time_unit : "1ns";
  cell (a) {
    pin (A) { direction : input; }
  }
  cell (b) {
    pin (Y) {
      direction : output;
      timing () { related_pin : "A"; }
    }
  }
  cell ("c") {
    area : 1;
  }
}
"""
OPEN = GROUPS[:GROUPS.index('  }\n  cell ("c")')]


def test_cell_groups_in_file_order():
    groups = kit.cell_groups(GROUPS)
    assert list(groups) == ["a", "b", "c"]
    assert groups["a"] == "  cell (a) {\n    pin (A) { direction : input; }\n  }"
    assert groups["b"].startswith("  cell (b) {\n") and groups["b"].endswith("    }\n  }")
    assert groups["c"] == '  cell ("c") {\n    area : 1;\n  }'
    assert list(kit.cell_groups(GROUPS.replace("cell (a)", "cell (d)"))) == ["d", "b", "c"]


def test_cell_groups_of_a_text_without_cells():
    assert kit.cell_groups(GROUPS[:GROUPS.index("  cell (a)")] + "}\n") == {}


@pytest.mark.parametrize("text, message", [
    (GROUPS.replace('cell ("c")', "cell (a)"), r"^cell a is given twice$"),
    (OPEN, r"^cell b: unbalanced braces in Liberty$"),
    (GROUPS[:GROUPS.index("  cell (b)")] + "  cell (b)\n", r"^cell b: unbalanced braces"),
])
def test_cell_groups_refuse(text, message):
    with pytest.raises(kit.KitError, match=message):
        kit.cell_groups(text)


def test_cell_groups_of_the_kit_liberty():
    text = kit.kit_path("liberty", kit.corner("typ")).read_text()
    groups = kit.cell_groups(text)
    assert len(groups) == 84
    assert {"sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_inv_1"} <= set(groups)
    for name, group in groups.items():
        assert group.count("{") == group.count("}"), name
    assert "ff (" in groups["sg13g2_dfrbp_1"] and "latch (" in groups["sg13g2_dlhq_1"]
    assert "ff (" not in groups["sg13g2_inv_1"] and "latch (" not in groups["sg13g2_inv_1"]


@pytest.mark.parametrize("cells, kept", [
    (["b"], ["a", '"c"']),
    (["a", "c"], ["b"]),
    (["c", "a"], ["b"]),
    (["a", "b", "c"], []),
])
def test_without_cells_cuts_whole_groups(cells, kept):
    copy = kit.without_cells(GROUPS, cells, "made by a test")
    assert copy.startswith("/* made by a test */\nlibrary (kit) {\n")
    assert re.findall(r"^  cell \((\S+)\) \{$", copy, re.MULTILINE) == kept
    assert copy.count("{") == copy.count("}")
    assert copy.endswith("  }\n}\n") if kept else copy.endswith('"1ns";\n}\n')


def test_without_cells_refuses_a_missing_or_open_cell():
    with pytest.raises(kit.KitError, match=r"^cell d is not in the kit's Liberty$"):
        kit.without_cells(GROUPS, ["d"], "made by a test")
    with pytest.raises(kit.KitError, match=r"^cell b is given twice in the kit's Liberty$"):
        kit.without_cells(GROUPS.replace("cell (a)", "cell (b)"), ["b"], "made by a test")
    with pytest.raises(kit.KitError, match=r"^cell b in the kit's Liberty: unbalanced braces"):
        kit.without_cells(OPEN, ["b"], "made by a test")
    with pytest.raises(kit.KitError, match=r"^cell b in the kit's Liberty: unbalanced braces"):
        kit.without_cells(GROUPS[:GROUPS.index("  cell (b)")] + "  cell (b)\n", ["b"],
                          "made by a test")


def test_group_text_through_its_closing_brace():
    start = GROUPS.index("    pin (Y)")
    end = GROUPS.index("\n  }\n  cell (", start)
    assert kit.group_text(GROUPS, start) == GROUPS[start:end]
    with pytest.raises(kit.KitError, match="^unbalanced braces in Liberty$"):
        kit.group_text(OPEN, OPEN.index("  cell (b)"))
    with pytest.raises(kit.KitError, match="^unbalanced braces in Liberty$"):
        kit.group_text("  cell (b)\n", 0)


@pytest.mark.parametrize("text, seconds", [
    ("1ns", 1e-9), ("1ps", 1e-12), ("10ps", 1e-11), ("1.5 NS", 1.5 * 1e-9), ("1us", 1e-6),
])
def test_parse_unit(text, seconds):
    assert kit.parse_unit(text) == seconds


@pytest.mark.parametrize("text", ["ns", "1 s", "1nsec", "-1ns", ""])
def test_garbled_unit_fails(text):
    with pytest.raises(kit.KitError, match="unreadable unit"):
        kit.parse_unit(text)
