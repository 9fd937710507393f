import math

import pytest

from bumtbf.sdf_checks import Check, CheckError, add, compare, entries, number, parse, sdf_name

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
    assert (check.cell, check.instance) == ("sg13g2_sdfbbp_1", "u_ff1")
    assert parse("bumtbf instance u_ff1 sg13g2_sdfbbp_1 bumtbf_typ") is None


@pytest.mark.parametrize("line", [
    SETUP.replace("setup", "skew"),
    SETUP.replace(" 0 sg13g2", " 2 sg13g2"),
    SETUP.replace("0.207033 0.207033", "0.207033"),
    SETUP.replace("0.207033 0.207033", "nan 0.207033"),
    SETUP.replace("0.207033 0.207033", "0.207033 inf"),
    SETUP.replace("0.207033 0.207033", "0.2o7 0.207033"),
    SETUP + " extra",
])
def test_garbled_line_fails(line):
    with pytest.raises(CheckError, match="non_seq"):
        parse(line)


# names and numbers as the SDF writes them

@pytest.mark.parametrize("instance, expected", [
    ("u_ff1", "u_ff1"),
    ("ctrl.state.out[0]$_DFF_P_", r"ctrl\.state\.out\[0\]\$_DFF_P_"),
    ("ctrl/_09_", "ctrl/_09_"),
    (r"dpath/a\/b[1]", r"dpath/a\/b\[1\]"),
])
def test_instance_name_is_escaped_as_the_sdf_writes_it(instance, expected):
    assert sdf_name(instance) == expected


@pytest.mark.parametrize("instance", ["", "a//b", "a/", "/a", "a\\"])
def test_instance_name_with_an_empty_part_fails(instance):
    with pytest.raises(CheckError, match="empty or unfinished"):
        sdf_name(instance)


def test_number_has_the_digits_and_no_negative_zero():
    assert number(0.207033, 4) == "0.2070"
    assert number(-0.117502, 4) == "-0.1175"
    assert number(-0.00004, 4) == "0.0000"


# entries added to the SDF

def test_entries_hold_each_check_of_an_instance():
    lines = entries(checks(SETUP, HOLD, SETUP.replace("u_ff1", "a.b")), 4)
    assert lines == [
        " (CELL", '  (CELLTYPE "sg13g2_sdfbbp_1")', r"  (INSTANCE a\.b)", "  (TIMINGCHECK",
        "    (SETUP (posedge SET_B) (posedge RESET_B) (0.2070::0.2070))", "  )", " )",
        " (CELL", '  (CELLTYPE "sg13g2_sdfbbp_1")', "  (INSTANCE u_ff1)", "  (TIMINGCHECK",
        "    (HOLD (posedge SET_B) (posedge RESET_B) (-0.1175::-0.1175))",
        "    (SETUP (posedge SET_B) (posedge RESET_B) (0.2070::0.2070))", "  )", " )"]


def test_entries_of_an_instance_with_two_cells_fail():
    with pytest.raises(CheckError, match="two cells"):
        entries(checks(SETUP, HOLD.replace("sg13g2_sdfbbp_1", "sg13g2_dfrbp_1")), 4)


def test_checks_go_ahead_of_the_closing_parenthesis():
    text = "(DELAYFILE\n (CELL\n  (CELLTYPE \"top\")\n )\n)\n"
    added = add(text, checks(SETUP), 4)
    assert added.startswith(text[:-3] + "\n (CELL\n  (CELLTYPE \"sg13g2_sdfbbp_1\")")
    assert added.endswith("  )\n )\n)\n") and added.count("(DELAYFILE") == 1
    assert add(text, [], 4) == text


def test_sdf_without_its_closing_parenthesis_fails():
    with pytest.raises(CheckError, match="closing parenthesis"):
        add("(DELAYFILE\n (CELL\n", checks(SETUP), 4)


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
