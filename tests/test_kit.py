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
