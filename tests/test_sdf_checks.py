import math
import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from bumtbf import cli, sdf
from bumtbf.table import interpolate

from bumtbf.sdf import sdf_path
from bumtbf.sdf_checks import Check, CheckError, add, compare, entries, number, parse

SETUP = ("bumtbf non_seq setup ^ RESET_B ^ SET_B 0.207033 0.207033 0 sg13g2_sdfbbp_1 u_ff1")
HOLD = ("bumtbf non_seq hold ^ RESET_B ^ SET_B -0.117502 -0.117502 0 sg13g2_sdfbbp_1 u_ff1")


def checks(*lines, annotated=None):
    found = [parse(line) for line in lines]
    if annotated is not None:
        found = [Check(**{**check.__dict__, "annotated": annotated}) for check in found]
    return found


# lines of the script

def test_line_is_read():
    check = parse(SETUP)
    assert (check.role, check.related_edge, check.related, check.constrained_edge,
            check.constrained) == ("setup", "^", "RESET_B", "^", "SET_B")
    assert (check.low, check.high, check.annotated) == (0.207033, 0.207033, False)
    assert (check.cell, check.instance) == ("sg13g2_sdfbbp_1", ("u_ff1",))
    found = parse(SETUP.replace(" u_ff1", r" ctrl a\.b\[0\]"))
    assert found.instance == ("ctrl", "a.b[0]")
    assert parse("bumtbf instance u_ff1 sg13g2_sdfbbp_1 bumtbf_typ") is None


@pytest.mark.parametrize("line", [
    SETUP.replace("setup", "skew"),
    SETUP.replace(" 0 sg13g2", " 2 sg13g2"),
    SETUP.replace("0.207033 0.207033", "0.207033"),
    SETUP.replace("0.207033 0.207033", "nan 0.207033"),
    SETUP.replace("0.207033 0.207033", "0.207033 inf"),
    SETUP.replace("0.207033 0.207033", "0.2o7 0.207033"),
    SETUP.replace(" u_ff1", ""),
])
def test_garbled_line_fails(line):
    with pytest.raises(CheckError, match="non_seq"):
        parse(line)


# names and numbers as the SDF writes them

@pytest.mark.parametrize("levels, expected", [
    (("u_ff1",), "u_ff1"),
    (("ctrl.state.out[0]$_DFF_P_",), r"ctrl\.state\.out\[0\]\$_DFF_P_"),
    (("ctrl", "_09_"), "ctrl/_09_"),
    (("dpath", "a/b[1]"), r"dpath/a\/b\[1\]"),
])
def test_instance_is_named_as_the_sdf_writes_it(levels, expected):
    assert sdf_path(levels) == expected


def test_number_has_the_digits_and_no_negative_zero():
    assert number(0.207033, 4) == "0.2070"
    assert number(-0.117502, 4) == "-0.1175"
    assert number(-0.00004, 4) == "0.0000"


# entries added to the SDF

def test_entries_hold_each_check_of_an_instance():
    lines = entries(checks(SETUP, HOLD, SETUP.replace("u_ff1", "a.b")), 4, sdf_path)
    assert lines == [
        " (CELL", '  (CELLTYPE "sg13g2_sdfbbp_1")', r"  (INSTANCE a\.b)", "  (TIMINGCHECK",
        "    (SETUP (posedge SET_B) (posedge RESET_B) (0.2070::0.2070))", "  )", " )",
        " (CELL", '  (CELLTYPE "sg13g2_sdfbbp_1")', "  (INSTANCE u_ff1)", "  (TIMINGCHECK",
        "    (HOLD (posedge SET_B) (posedge RESET_B) (-0.1175::-0.1175))",
        "    (SETUP (posedge SET_B) (posedge RESET_B) (0.2070::0.2070))", "  )", " )"]


def test_entries_of_an_instance_with_two_cells_fail():
    with pytest.raises(CheckError, match="two cells"):
        entries(checks(SETUP, HOLD.replace("sg13g2_sdfbbp_1", "sg13g2_dfrbp_1")), 4, sdf_path)


def test_checks_go_ahead_of_the_closing_parenthesis():
    text = "(DELAYFILE\n (CELL\n  (CELLTYPE \"top\")\n )\n)\n"
    added = add(text, checks(SETUP), 4, sdf_path)
    assert added.startswith(text[:-3] + "\n (CELL\n  (CELLTYPE \"sg13g2_sdfbbp_1\")")
    assert added.endswith("  )\n )\n)\n") and added.count("(DELAYFILE") == 1
    assert add(text, [], 4, sdf_path) == text


def test_sdf_without_its_closing_parenthesis_fails():
    with pytest.raises(CheckError, match="closing parenthesis"):
        add("(DELAYFILE\n (CELL\n", checks(SETUP), 4, sdf_path)


# read back

def test_checks_read_back_with_their_values_pass():
    written = checks(SETUP, HOLD)
    read = checks(SETUP.replace("0.207033 0.207033", "0.207000 0.207000"),
                  HOLD.replace("-0.117502 -0.117502", "-0.117500 -0.117500"), annotated=True)
    compare(written, read, 4)
    compare(written, read[::-1], 4)


@pytest.mark.parametrize("read, message", [
    ([HOLD.replace("-0.117502 -0.117502", "-0.117500 -0.117500")], "setup u_ff1/RESET_B -> "
                                                                    "u_ff1/SET_B not read back"),
    ([SETUP.replace("0.207033 0.207033", "0.207000 0.207000"),
      HOLD.replace("-0.117502 -0.117502", "-0.117500 -0.117500"),
      SETUP.replace("0.207033 0.207033", "0.207000 0.207000").replace("u_ff1", "u_ff2")],
     "read back but not written"),
    # the reader's own value where it took none: 0.207033 against the written 0.2070
    ([SETUP, HOLD.replace("-0.117502 -0.117502", "-0.117500 -0.117500")],
     "setup u_ff1/RESET_B -> u_ff1/SET_B read back as 0.207033, written 0.207"),
    ([SETUP.replace("0.207033 0.207033", "0.207000 0.207100"),
      HOLD.replace("-0.117502 -0.117502", "-0.117500 -0.117500")], "read back as 0.2071"),
])
def test_checks_read_back_otherwise_fail(read, message):
    with pytest.raises(CheckError, match=message.replace("(", r"\(")):
        compare(checks(SETUP, HOLD), checks(*read, annotated=True), 4)


def test_checks_not_annotated_fail():
    read = checks(SETUP.replace("0.207033 0.207033", "0.207000 0.207000"),
                  HOLD.replace("-0.117502 -0.117502", "-0.117500 -0.117500"), annotated=True)
    read[1] = Check(**{**read[1].__dict__, "annotated": False})
    with pytest.raises(CheckError, match="hold u_ff1/RESET_B -> u_ff1/SET_B not annotated"):
        compare(checks(SETUP, HOLD), read, 4)


def test_check_read_twice_fails():
    read = checks(SETUP.replace("0.207033 0.207033", "0.207000 0.207000"), annotated=True)
    with pytest.raises(CheckError, match="read twice"):
        compare(checks(SETUP), read * 2, 4)


def test_value_off_by_one_step_of_the_last_digit_fails_in_both_directions():
    step = 1e-4
    for sign in (1, -1):
        value = 0.2070 + sign * step
        read = [Check(**{**parse(SETUP).__dict__, "low": value, "high": value,
                         "annotated": True})]
        with pytest.raises(CheckError, match="read back as"):
            compare(checks(SETUP), read, 4)
    assert math.isclose(float(number(0.207033, 4)), 0.2070)


# the SDF of a netlist with sg13g2_sdfbbp_1, written by emit and read back

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "liberty" / "bumtbf_library_typ.lib"
NETLIST = ROOT / "tests" / "cases" / "sdf_non_seq.v"
SDC = ROOT / "tests" / "cases" / "sdf_non_seq.sdc"
# the transitions that the SDC sets at SET_B and RESET_B of each instance, in ns
TRANSITIONS = {"u_ff1": (0.3, 0.7), "u_ff2": (2.0, 1.8)}


@pytest.fixture(scope="module")
def emitted(tmp_path_factory):
    build = tmp_path_factory.mktemp("non_seq") / "build"
    assert cli.main(["emit", "--build", str(build), "--sdf", str(NETLIST), "--sdc", str(SDC),
                     "--library", str(LIBRARY), "--corner", "typ"]) == 0
    return build


def entry(text, instance, keyword):
    body = text[text.index(f"  (INSTANCE {instance})\n  (TIMINGCHECK"):]
    found = re.search(rf"^    \({keyword} \(posedge SET_B\) \(posedge RESET_B\) "
                      rf"\((-?[\d.]+)::(-?[\d.]+)\)\)$", body, re.MULTILINE)
    assert found, (instance, keyword)
    return float(found.group(1)), float(found.group(2))


@pytest.mark.parametrize("instance", ["u_ff1", "u_ff2"])
@pytest.mark.parametrize("keyword, timing_type", [("SETUP", "non_seq_setup_rising"),
                                                  ("HOLD", "non_seq_hold_rising")])
def test_non_seq_against_hand_interpolation(emitted, instance, keyword, timing_type):
    text = (emitted / "sdf" / "sdf_non_seq_typ.sdf").read_text()
    library = parse_liberty(LIBRARY.read_text())
    pin = library.get_group("cell", "sg13g2_sdfbbp_1").get_group("pin", "SET_B")
    groups = [group for group in pin.get_groups("timing")
              if str(group["related_pin"]).strip('"') == "RESET_B"
              and str(group["timing_type"]) == timing_type]
    assert len(groups) == 1
    table = groups[0].get_group("rise_constraint")
    hand = interpolate(table.get_array("index_1")[0].tolist(),
                       table.get_array("index_2")[0].tolist(), table.get_array("values").tolist(),
                       *TRANSITIONS[instance])
    for value in entry(text, instance, keyword):
        assert abs(value - hand) <= 0.5e-4, (value, hand)


def test_non_seq_setup_in_the_last_interval_by_hand(emitted):
    # SET_B at 2.0 ns, 0.59225 of the way from 1.263 to 2.5074 ns, and RESET_B at 1.8 ns,
    # 0.43153 of the way: 0.279438 and 0.401203 give 0.351552, 0.304719 and 0.377422 give
    # 0.347777, and between them 0.349923 ns
    text = (emitted / "sdf" / "sdf_non_seq_typ.sdf").read_text()
    assert entry(text, "u_ff2", "SETUP") == (0.3499, 0.3499)


def test_non_seq_read_back_fails_on_a_value_changed_or_dropped(emitted, tmp_path):
    text = (emitted / "sdf" / "sdf_non_seq_typ.sdf").read_text()
    design = sdf.Design(sdf.read_written(LIBRARY), emitted / "lib" / "typ" / "kit_typ.lib",
                        "sg13g2_stdcell_typ_1p20V_25C", NETLIST, "sdf_non_seq", SDC)
    added = checks(
        "bumtbf non_seq hold ^ RESET_B ^ SET_B -0.117502 -0.117502 0 sg13g2_sdfbbp_1 u_ff1",
        "bumtbf non_seq setup ^ RESET_B ^ SET_B 0.207033 0.207033 0 sg13g2_sdfbbp_1 u_ff1",
        "bumtbf non_seq hold ^ RESET_B ^ SET_B -0.285625 -0.285625 0 sg13g2_sdfbbp_1 u_ff2",
        "bumtbf non_seq setup ^ RESET_B ^ SET_B 0.349924 0.349924 0 sg13g2_sdfbbp_1 u_ff2")
    path = tmp_path / "sdf_non_seq_typ.sdf"
    path.write_text(text)
    sdf.read_back(design, path, non_seq=added, digits=4)

    path.write_text(text.replace("(0.3499::0.3499)", "(0.3500::0.3500)"))
    with pytest.raises(sdf.SdfError, match="setup u_ff2/RESET_B -> u_ff2/SET_B read back as "
                                           "0.35, written 0.3499"):
        sdf.read_back(design, path, non_seq=added, digits=4)

    path.write_text(text.replace("    (HOLD (posedge SET_B) (posedge RESET_B) (-0.1175::-0.1175))\n",
                                 ""))
    with pytest.raises(sdf.SdfError, match="hold u_ff1/RESET_B -> u_ff1/SET_B not annotated"):
        sdf.read_back(design, path, non_seq=added, digits=4)

    # a check of the written Liberty that emit did not add
    path.write_text(text)
    with pytest.raises(sdf.SdfError, match=r"^1 arc of a characterised register is not annotated"
                                           r" by \S+: non_seq_hold_rising u_ff2/RESET_B"):
        sdf.read_back(design, path, non_seq=added[:2] + added[3:], digits=4)
