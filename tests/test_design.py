from pathlib import Path

import pytest

from bumtbf import design

ROOT = Path(__file__).resolve().parents[1]
FLAT = ROOT / "tests" / "fixtures" / "gcd" / "flat"
HIERARCHICAL = ROOT / "tests" / "fixtures" / "gcd" / "hierarchical"
ALUS = [f"ALU_16_0_16_0_16_unused_CO[14:0]_X_{name}"
        for name in ("BRENT_KUNG", "HAN_CARLSON", "KOGGE_STONE", "SKLANSKY")]


def netlist(tmp_path, text):
    path = tmp_path / "netlist.v"
    path.write_text(text)
    return design.read_netlist(path)


def sdc(tmp_path, text):
    path = tmp_path / "design.sdc"
    path.write_text(text)
    return path


# reading the netlist

def test_flat_netlist_of_the_flow():
    modules = design.read_netlist(FLAT / "1_2_yosys.v")
    assert list(modules) == [*ALUS, "gcd"]
    assert [instance for instance in modules["gcd"] if instance.module in modules] == [
        design.Instance(ALUS[1], "_165_", 3192)]
    registers = [instance for instance in modules["gcd"] if instance.module == "sg13g2_dfrbpq_1"]
    assert len(registers) == 35
    assert registers[0] == design.Instance("sg13g2_dfrbpq_1", "ctrl.state.out[0]$_DFF_P_", 3949)


def test_hierarchical_netlist_of_the_flow():
    modules = design.read_netlist(HIERARCHICAL / "1_2_yosys.v")
    assert len(modules) == 18
    assert [(instance.module, instance.name) for instance in modules["gcd"]] == [
        ("GcdUnitCtrlRTL_0x4d0fc71ead8d3d9e", "ctrl"),
        ("GcdUnitDpathRTL_0x4d0fc71ead8d3d9e", "dpath")]
    assert ("ALU_16_0_16_0_16_unused_CO_X_HAN_CARLSON",
            "out\\ALU_16_0_16_0_16_unused_CO_X_HAN_CARLSON") in [
        (instance.module, instance.name)
        for instance in modules["Subtractor_0x422b1f52edd46a85"]]


@pytest.mark.parametrize("body, found", [
    ("  \\m[0]$x  u (.A(a));\n", [("m[0]$x", "u")]),
    ("  sub #(.W(4)) u (.A(a));\n", [("sub", "u")]),
    ("  sub u [3:0] (.A(a));\n", [("sub", "u")]),
    ("  sub u1 (.A(a)), \\u2[1]  (.A(a));\n", [("sub", "u1"), ("sub", "u2[1]")]),
    ("  (* keep = 1 *)\n  sub u (.A(a));\n", [("sub", "u")]),
    ("  // sub old (.A(a));\n  /* sub older (.A(a)); */\n", []),
    ("  \\a//b;c  \\u;1  (.A(a));\n", [("a//b;c", "u;1")]),
    ("  wire [3:0] w;\n  assign w = {a, a, 2'b01};\n  input b;\n", []),
])
def test_instantiations(tmp_path, body, found):
    modules = netlist(tmp_path, f"module top (a);\n  input a;\n{body}endmodule\n")
    assert [(instance.module, instance.name) for instance in modules["top"]] == found


def test_line_of_an_instance(tmp_path):
    modules = netlist(tmp_path, "// first\nmodule top (a);\n  input a;\n  /* two\n lines */\n"
                                "  sub u (.A(a));\nendmodule\n")
    assert modules["top"] == [design.Instance("sub", "u", 6)]


def test_netlist_without_a_module(tmp_path):
    with pytest.raises(design.DesignError, match=r"^\S+netlist.v holds no module$"):
        netlist(tmp_path, "// module old (a);\n")
    with pytest.raises(design.DesignError, match=r"^no netlist file \S+nothere.v$"):
        design.read_netlist(tmp_path / "nothere.v")


# the top

def test_current_design_chooses_gcd_among_five():
    modules = design.read_netlist(FLAT / "1_2_yosys.v")
    assert design.choose_top(modules, "netlist.v", FLAT / "1_2_yosys.sdc") == "gcd"


def test_top_option_chooses_gcd_among_five(tmp_path):
    modules = design.read_netlist(FLAT / "1_2_yosys.v")
    plain = sdc(tmp_path, "create_clock -period 2.8 [get_ports clk]\n")
    assert design.choose_top(modules, "netlist.v", plain, "gcd") == "gcd"
    assert design.choose_top(modules, "netlist.v", plain, ALUS[0]) == ALUS[0]


def test_several_tops_are_listed_with_the_option(tmp_path):
    modules = design.read_netlist(FLAT / "1_2_yosys.v")
    plain = sdc(tmp_path, "create_clock -period 2.8 [get_ports clk]\n")
    listed = ", ".join([ALUS[0], ALUS[2], ALUS[3], "gcd"])
    with pytest.raises(design.DesignError) as error:
        design.choose_top(modules, "netlist.v", plain)
    assert str(error.value) == (f"netlist.v has 4 top modules ({listed}), and neither --top nor "
                                "the SDC's current_design names one")


def test_one_uninstantiated_module_is_the_top(tmp_path):
    modules = {"sub": [], "top": [design.Instance("sub", "u", 3)]}
    assert design.choose_top(modules, "netlist.v", sdc(tmp_path, "")) == "top"
    looped = {"a": [design.Instance("b", "u", 1)], "b": [design.Instance("a", "v", 2)]}
    with pytest.raises(design.DesignError, match=r"^netlist.v has 0 top modules \(a, b\), and "):
        design.choose_top(looped, "netlist.v", sdc(tmp_path, ""))


@pytest.mark.parametrize("text, top, message", [
    ("", "nothere", r"--top nothere names no module of netlist.v"),
    ("current_design nothere\n", None,
     r"\S+design.sdc line 1: current_design nothere names no module of netlist.v"),
    ("current_design GcdUnitCtrlRTL_0x4d0fc71ead8d3d9e\n", "gcd",
     r"\S+design.sdc line 1: current_design GcdUnitCtrlRTL_0x4d0fc71ead8d3d9e is not the top "
     r"gcd"),
    ("current_design gcd\n# current_design other\ncurrent_design {Mux_0xdd6473406d1a99a}\n", None,
     r"\S+design.sdc line 3: current_design Mux_0xdd6473406d1a99a is not the top gcd"),
    ("current_design [get_designs gcd]\n", None,
     r"\S+design.sdc line 1: current_design is not read beyond a plain module name: "
     r"current_design \[get_designs gcd\]"),
    ("current_design $top\n", "gcd",
     r"\S+design.sdc line 1: current_design is not read beyond a plain module name: "
     r"current_design \$top"),
])
def test_top_refused(tmp_path, text, top, message):
    modules = design.read_netlist(HIERARCHICAL / "1_2_yosys.v")
    with pytest.raises(design.DesignError, match=f"^{message}$"):
        design.choose_top(modules, "netlist.v", sdc(tmp_path, text), top)


@pytest.mark.parametrize("text", ["current_design gcd\n", "current_design {gcd}\n",
                                  "current_design \\gcd\n", "current_design\n",
                                  "# current_design other\ncurrent_design gcd # the top\n"])
def test_current_design_forms(tmp_path, text):
    modules = design.read_netlist(HIERARCHICAL / "1_2_yosys.v")
    assert design.choose_top(modules, "netlist.v", sdc(tmp_path, text), "gcd") == "gcd"


def test_missing_sdc(tmp_path):
    with pytest.raises(design.DesignError, match=r"^no SDC file \S+nothere.sdc$"):
        design.current_designs(tmp_path / "nothere.sdc")


# modules defined

def test_undefined_module_under_the_top():
    modules = {"top": [design.Instance("cell_a", "u1", 3), design.Instance("mid", "u2", 4)],
               "mid": [design.Instance("cell_b", "v1", 9), design.Instance("ghost", "v2", 10)],
               "unused": [design.Instance("other_ghost", "w", 14)]}
    assert design.undefined(modules, "top", {"cell_a", "cell_b"}) == (
        "mid", design.Instance("ghost", "v2", 10))
    assert design.undefined(modules, "top", {"cell_a", "cell_b", "ghost"}) is None
    assert design.undefined(modules, "unused", {"cell_a"}) == (
        "unused", design.Instance("other_ghost", "w", 14))


def test_the_flows_netlists_are_defined_by_the_kit():
    cells = {"sg13g2_" + name for name in (
        "a21o_1 a21oi_1 a221oi_1 a22oi_1 and2_1 and3_1 and4_1 dfrbpq_1 inv_1 mux2_1 nand2_1 "
        "nand2b_1 nand3_1 nand3b_1 nor2_1 nor2b_1 nor3_1 nor4_1 o21ai_1 or2_1 or3_1 or4_1 "
        "tiehi tielo xnor2_1 xor2_1 buf_1 mux4_1 nand4_1 a21o_1".split())}
    for folder in (FLAT, HIERARCHICAL):
        modules = design.read_netlist(folder / "1_2_yosys.v")
        assert design.undefined(modules, "gcd", cells) is None
        assert design.undefined(modules, "gcd", cells - {"sg13g2_dfrbpq_1"})[1].module == \
            "sg13g2_dfrbpq_1"


# names as OpenSTA prints them

@pytest.mark.parametrize("printed, levels", [
    ("u_ff1/CLK", ("u_ff1", "CLK")),
    ("q", ("q",)),
    (r"ctrl.state.out\[0\]$_DFF_P_/CLK", ("ctrl.state.out[0]$_DFF_P_", "CLK")),
    (r"u.b\[1\]/r\/a\[0\]$x.z/RESET_B", ("u.b[1]", "r/a[0]$x.z", "RESET_B")),
    (r"u2/r\/a\[0\]$x\\y.z/D", ("u2", "r/a[0]$x\\y.z", "D")),
    (r"dpath/sub/out\\ALU_16_0_16_0_16_unused_CO_X_HAN_CARLSON/_094_/A",
     ("dpath", "sub", "out\\ALU_16_0_16_0_16_unused_CO_X_HAN_CARLSON", "_094_", "A")),
    (r"ctrl/state/out\[0\]$_SDFF_PP0_/CLK", ("ctrl", "state", "out[0]$_SDFF_PP0_", "CLK")),
])
def test_report_names(printed, levels):
    assert design.path_name(printed) == levels


@pytest.mark.parametrize("printed", ["", "a//b", "a/", "/a", "a\\"])
def test_report_name_that_cannot_be_split(printed):
    with pytest.raises(design.DesignError, match=r"^OpenSTA name .* cannot be split into its "
                                                 r"levels$"):
        design.path_name(printed)


def test_names_by_level_match_the_report():
    # get_name of each level, as the script prints it, against report_annotated_check
    levels = ["u.b[1]", "r/a[0]$x\\\\y.z"]
    assert tuple(design.unescape(level) for level in levels) == \
        design.path_name(r"u.b\[1\]/r\/a\[0\]$x\\y.z/CLK")[:-1]
    assert design.unescape("out\\\\ALU") == "out\\ALU"
    assert design.unescape("plain_name") == "plain_name"
