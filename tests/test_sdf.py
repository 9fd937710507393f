import contextlib
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from bumtbf import cli, kit, sdf
from bumtbf.table import interpolate

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "liberty" / "bumtbf_sample_typ.lib"
CASES = ROOT / "tests" / "cases"
NETLIST = CASES / "sdf_small.v"
SDC = CASES / "sdf_small.sdc"
CHARACTERISED = ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"]
KIT_CELLS = ["sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_tiehi"]


def make_build(root):
    library = root / "lib" / "typ" / "bumtbf_typ.lib"
    library.parent.mkdir(parents=True)
    shutil.copyfile(SAMPLE, library)
    return root


def emit_sdf(build, netlist=NETLIST, sdc=SDC):
    return cli.main(["emit", "--build", str(build), "--sdf", str(netlist), "--sdc", str(sdc),
                     "--corner", "typ"])


def leftovers(build):
    """Files that a failed emit --sdf must not leave: SDF, kit copy, staging folders."""
    return sorted(str(path.relative_to(build)) for path in build.rglob("*")
                  if path.is_file() and path.name != "bumtbf_typ.lib"
                  or path.name.startswith(".emit-"))


@pytest.fixture(scope="module")
def emitted(tmp_path_factory):
    build = make_build(tmp_path_factory.mktemp("sdf"))
    assert emit_sdf(build) == 0
    return build


@pytest.fixture(scope="module")
def sdf_text(emitted):
    return (emitted / "sdf" / "sdf_small_typ.sdf").read_text()


@pytest.fixture(scope="module")
def written():
    return parse_liberty(SAMPLE.read_text())


@pytest.fixture(scope="module")
def kit_text():
    return kit.kit_path("liberty", kit.corner("typ")).read_text()


def run_sta(tmp_path, build, commands):
    binary = shutil.which("sta")
    assert binary, "OpenSTA (sta) is not on PATH"
    script = tmp_path / "dcalc.tcl"
    script.write_text("set sta_preset_clear_arcs_enabled 1\n"
                      f"read_liberty {build / 'lib' / 'typ' / 'bumtbf_typ.lib'}\n"
                      f"read_liberty {build / 'lib' / 'typ' / 'kit_typ.lib'}\n"
                      f"read_verilog {NETLIST}\n"
                      "link_design sdf_small\n"
                      f"read_sdc {SDC}\n" + commands)
    result = subprocess.run([binary, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "Warning" not in output and "Error" not in output, output
    return output


def dcalc_variables(output, arc):
    """Table variables of one arc in report_dcalc, as OpenSTA prints them."""
    for block in output.split("......"):
        if re.search(rf"^{re.escape(arc)}$", block, re.MULTILINE):
            return {name: float(value) for name, value
                    in re.findall(r"^[-|]+\s+(\w+) = (\S+)$", block, re.MULTILINE)}
    raise AssertionError(f"no {arc} in\n{output}")


def timing_table(library, cell, pin, related, timing_type, name):
    cell_group = library.get_group("cell", cell)
    groups = [group for group in cell_group.get_group("pin", pin).get_groups("timing")
              if str(group["related_pin"]).strip('"') == related
              and str(group["timing_type"]) == timing_type]
    assert len(groups) == 1
    table = groups[0].get_group(name)
    return (table.get_array("index_1")[0].tolist(), table.get_array("index_2")[0].tolist(),
            table.get_array("values").tolist())


def instance_text(text, instance):
    match = re.search(rf"^  \(INSTANCE {instance}\)\n(.*?)^ \)$", text, re.MULTILINE | re.DOTALL)
    assert match, instance
    return match.group(1)


def triple(text, index):
    """The min and max strings of the index-th value of an SDF entry; () gives None."""
    values = re.findall(r"\(((?:-?[\d.]+::-?[\d.]+)?)\)", text)
    if not values[index]:
        return None
    return values[index].split("::")


def check_resolution(text, value):
    assert re.search(r"^ \(TIMESCALE 1ns\)$", text, re.MULTILINE)
    digits = len(value.partition(".")[2])
    assert 10.0 ** -digits * 1e-9 <= 0.1e-12 * (1 + 1e-9), value
    return 0.5 * 10.0 ** -digits


# the entry's values against the written table at the slew and load of report_dcalc
@pytest.mark.parametrize("source, target, sdf_edge, dcalc_arc, table, timing_type", [
    ("CLK", "Q", 0, "CLK ^ -> Q ^", "cell_rise", "rising_edge"),
    ("CLK", "Q", 1, "CLK ^ -> Q v", "cell_fall", "rising_edge"),
    ("RESET_B", "Q", 1, "RESET_B v -> Q v", "cell_fall", "clear"),
])
def test_iopath_against_hand_interpolation(tmp_path, emitted, sdf_text, written, source, target,
                                           sdf_edge, dcalc_arc, table, timing_type):
    body = instance_text(sdf_text, "u_ff1")
    entry = re.search(rf"\(IOPATH {source} {target} (.*)\)$", body, re.MULTILINE).group(1)
    values = triple(entry, sdf_edge)
    index_1, index_2, rows = timing_table(written, "sg13g2_dfrbp_1", target, source,
                                          timing_type, table)
    for value, corner_flag in zip(values, ("-min", "-max")):
        output = run_sta(tmp_path, emitted, f"report_dcalc -from u_ff1/{source} "
                                            f"-to u_ff1/{target} {corner_flag} -digits 6\n")
        variables = dcalc_variables(output, dcalc_arc)
        hand = interpolate(index_1, index_2, rows, variables["input_net_transition"],
                           variables["total_output_net_capacitance"])
        assert abs(float(value) - hand) <= check_resolution(sdf_text, value), \
            (value, hand, variables)


@pytest.mark.parametrize("check, corner_flag, position, timing_type", [
    ("SETUP", "-max", 1, "setup_rising"),
    ("HOLD", "-min", 0, "hold_rising"),
])
def test_setup_hold_against_hand_interpolation(tmp_path, emitted, sdf_text, written, check,
                                               corner_flag, position, timing_type):
    body = instance_text(sdf_text, "u_ff1")
    entry = re.search(rf"\({check} \(negedge D\) \(posedge CLK\) (.*)\)$", body,
                      re.MULTILINE).group(1)
    value = triple(entry, 0)[position]
    output = run_sta(tmp_path, emitted,
                     f"report_dcalc -from u_ff1/CLK -to u_ff1/D {corner_flag} -digits 6\n")
    variables = dcalc_variables(output, "CLK ^ -> D v")
    index_1, index_2, rows = timing_table(written, "sg13g2_dfrbp_1", "D", "CLK", timing_type,
                                          "fall_constraint")
    hand = interpolate(index_1, index_2, rows, variables["constrained_pin_transition"],
                       variables["related_pin_transition"])
    assert abs(float(value) - hand) <= check_resolution(sdf_text, value), (value, hand, variables)


def test_header_names_kit_cells(sdf_text):
    header = sdf_text[:sdf_text.index(" (CELL")]
    program = re.search(r'^ \(PROGRAM "([^"]*)"\)$', header, re.MULTILINE).group(1)
    assert program == ("OpenSTA write_sdf for bumtbf emit --sdf --corner typ, kit Liberty "
                       f"sg13g2_stdcell_typ_1p20V_25C for {' '.join(KIT_CELLS)}")
    assert re.search(r'^ \(DESIGN "sdf_small"\)$', header, re.MULTILINE)


def test_every_register_arc_in_sdf(sdf_text):
    for instance in ("u_ff1", "u_ff2"):
        body = instance_text(sdf_text, instance)
        for entry in ("IOPATH CLK Q ", "IOPATH CLK Q_N ", "IOPATH RESET_B Q ",
                      "IOPATH RESET_B Q_N ", "SETUP (posedge D)", "SETUP (negedge D)",
                      "HOLD (posedge D)", "HOLD (negedge D)", "RECOVERY (posedge RESET_B)",
                      "REMOVAL (posedge RESET_B)", "WIDTH (posedge CLK)", "WIDTH (negedge CLK)",
                      "WIDTH (negedge RESET_B)"):
            assert f"({entry}" in body, (instance, entry)

    # clear arcs are written with their delay, not as zero
    assert "0.0000" not in instance_text(sdf_text, "u_ff1")


def test_writes_sdf_and_kit_copy(tmp_path, capsys):
    build = make_build(tmp_path)
    assert emit_sdf(build) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == [f"wrote {build / 'lib' / 'typ' / 'kit_typ.lib'}",
                   f"wrote {build / 'sdf' / 'sdf_small_typ.sdf'}"]
    assert leftovers(build) == ["lib/typ/kit_typ.lib", "sdf/sdf_small_typ.sdf"]


def test_kit_copy_holds_every_other_cell(emitted, kit_text):
    copy = (emitted / "lib" / "typ" / "kit_typ.lib").read_text()
    first = copy.splitlines()[0]
    assert first.startswith("/* generated by bumtbf emit --sdf --corner typ from ")
    assert "sg13g2_stdcell_typ_1p20V_25C.lib" in first

    kit_cells = [group.args[0] for group in parse_liberty(kit_text).get_groups("cell")]
    copy_cells = [group.args[0] for group in parse_liberty(copy).get_groups("cell")]
    assert copy_cells == [cell for cell in kit_cells if cell not in CHARACTERISED]
    assert set(CHARACTERISED) <= set(kit_cells)

    # line for line, the kit's text without the two cell groups, found by their indentation
    kept, skipping = [], False
    for line in kit_text.splitlines():
        header = re.fullmatch(r"  cell \((\w+)\) \{", line)
        if header and header.group(1) in CHARACTERISED:
            skipping = True
        if not skipping:
            kept.append(line)
        elif line == "  }":
            skipping = False
    assert copy.splitlines()[1:] == kept


def test_written_sdf_is_read_back_by_the_check(emitted, sdf_text, tmp_path):
    design = sdf.Design(sdf.read_written(emitted / "lib" / "typ" / "bumtbf_typ.lib"),
                        emitted / "lib" / "typ" / "kit_typ.lib", "sg13g2_stdcell_typ_1p20V_25C",
                        NETLIST, "sdf_small", SDC)
    path = tmp_path / "sdf_small_typ.sdf"
    path.write_text(sdf_text)
    sdf.read_back(design, path)

    # one clear arc of a characterised register dropped
    lines = sdf_text.splitlines(keepends=True)
    start = lines.index("  (INSTANCE u_ff1)\n")
    dropped = next(i for i in range(start, len(lines)) if "(IOPATH RESET_B Q " in lines[i])
    path.write_text("".join(lines[:dropped] + lines[dropped + 1:]))
    with pytest.raises(sdf.SdfError, match=r"^1 arc of a characterised register is not "
                                           r"annotated by \S+: delay u_ff1/RESET_B -> u_ff1/Q$"):
        sdf.read_back(design, path)

    # the check covers the characterised registers only
    start = lines.index("  (INSTANCE u_nand)\n")
    dropped = next(i for i in range(start, len(lines)) if "(IOPATH B Y " in lines[i])
    path.write_text("".join(lines[:dropped] + lines[dropped + 1:]))
    sdf.read_back(design, path)


def test_whole_kit_liberty_is_refused(emitted, sdf_text, tmp_path):
    # the kit's cells have no pg_pins, so OpenSTA warns for each characterised cell
    design = sdf.Design(sdf.read_written(emitted / "lib" / "typ" / "bumtbf_typ.lib"),
                        kit.kit_path("liberty", kit.corner("typ")),
                        "sg13g2_stdcell_typ_1p20V_25C", NETLIST, "sdf_small", SDC)
    path = tmp_path / "sdf_small_typ.sdf"
    path.write_text(sdf_text)
    with pytest.raises(sdf.SdfError, match=r"^OpenSTA \(read back\): Warning 1110: cell "
                                           r"bumtbf_typ/sg13g2_dfrbp_1 port VDD not found .*"
                                           r"\(and 7 more messages\)$"):
        sdf.read_back(design, path)


def test_garbled_sdf_is_refused(emitted, sdf_text, tmp_path):
    design = sdf.Design(sdf.read_written(emitted / "lib" / "typ" / "bumtbf_typ.lib"),
                        emitted / "lib" / "typ" / "kit_typ.lib", "sg13g2_stdcell_typ_1p20V_25C",
                        NETLIST, "sdf_small", SDC)
    path = tmp_path / "sdf_small_typ.sdf"
    path.write_text(sdf_text.replace("(IOPATH CLK Q ", "(IOPATH CLK Q (", 1))
    with pytest.raises(sdf.SdfError, match=r"^OpenSTA \(read back\): Error"):
        sdf.read_back(design, path)


def test_linking_check(emitted):
    design = sdf.Design(sdf.read_written(emitted / "lib" / "typ" / "bumtbf_typ.lib"),
                        emitted / "lib" / "typ" / "kit_typ.lib", "kit_library", NETLIST,
                        "sdf_small", SDC)
    instances = [(("u_ff1",), "sg13g2_dfrbp_1", "bumtbf_typ"),
                 (("u_inv",), "sg13g2_inv_1", "kit_library")]
    assert sdf.check_linking(sdf.Facts(["a", "b"], instances, {}), design, ["b", "a"]) == [
        (("u_ff1",), "sg13g2_dfrbp_1")]

    with pytest.raises(sdf.SdfError, match=r"^the kit copy kit_typ.lib lost b and kept c$"):
        sdf.check_linking(sdf.Facts(["a", "c"], instances, {}), design, ["a", "b"])
    with pytest.raises(sdf.SdfError, match=r"^u_ff1 \(sg13g2_dfrbp_1\) is linked to library "
                                           r"kit_library$"):
        sdf.check_linking(sdf.Facts([], [(("u_ff1",), "sg13g2_dfrbp_1", "kit_library")], {}),
                          design, [])
    with pytest.raises(sdf.SdfError, match=r"^u/x \(sg13g2_inv_1\) is linked to library other$"):
        sdf.check_linking(sdf.Facts([], instances + [(("u", "x"), "sg13g2_inv_1", "other")], {}),
                          design, [])
    with pytest.raises(sdf.SdfError, match=r"holds no cell of bumtbf_typ$"):
        sdf.check_linking(sdf.Facts([], instances[1:], {}), design, [])


REPORT = """\
                                                          Not   
Check type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell setup arcs                       1           1           0
constant arcs                                     0           0
----------------------------------------------------------------
                                      1           1           0

Annotated Arcs
 setup              u_ff1/CLK -> u_ff1/D 

Unannotated Arcs
 period             u_ff1/CLK
"""


def test_annotation_report():
    annotated, unannotated = sdf.annotation(REPORT.splitlines(), "check")
    assert annotated == [("setup", ("u_ff1", "CLK"), ("u_ff1", "D"))]
    assert unannotated == [("period", ("u_ff1", "CLK"), ("u_ff1", "CLK"))]

    with pytest.raises(sdf.SdfError, match=r"^check report: unparsed line 'setup +u_ff1/CLK'$"):
        sdf.annotation(REPORT.replace(" -> u_ff1/D", "").splitlines(), "check")
    with pytest.raises(sdf.SdfError, match=r"^check report: unparsed line 'cell setup arcs 1'$"):
        sdf.annotation(REPORT.replace("cell setup arcs                       1           1"
                                      "           0", "cell setup arcs 1").splitlines(), "check")
    with pytest.raises(sdf.SdfError, match=r"^check report has no list of unannotated arcs$"):
        sdf.annotation(REPORT[:REPORT.index("Unannotated")].splitlines(), "check")


# failures, each one line with nothing left behind
GARBLED = ("module sdf_small (a, y);\n  input a output y;\n  sg13g2_inv_1 u (.A(a), .Y(y));\n"
           "endmodule\n")
NO_CELL = "module sdf_small (a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n"


@pytest.mark.parametrize("netlist, sdc, message", [
    (GARBLED, None, r"OpenSTA \(write\): Error: \S+ \S+netlist.v line 2, syntax error$"),
    (None, "create_clock -name clk -period 10 [get_ports clk]\n"
           "set_input_delay 1 -clock clk [get_ports nothere]\n",
     r"OpenSTA \(write\): Warning \d+: \S*design.sdc line 2, port 'nothere' not found\.$"),
    (lambda text: text.replace("sg13g2_nand2_1", "sg13g2_nand7_1"), None,
     r"\S+netlist.v line 10: instance u_nand of sdf_small is of module sg13g2_nand7_1, which "
     r"neither the netlist nor a Liberty defines$"),
    ("", None, r"\S+netlist.v holds no module$"),
    (NO_CELL, "create_clock -name virtual -period 10\n",
     r"\S+netlist.v: sdf_small holds no cell of bumtbf_typ$"),
])
def test_failure_is_one_line_and_leaves_nothing(tmp_path, capsys, netlist, sdc, message):
    build = make_build(tmp_path / "build")
    netlist_path, sdc_path = tmp_path / "netlist.v", tmp_path / "design.sdc"
    text = NETLIST.read_text()
    netlist_path.write_text(netlist(text) if callable(netlist) else
                            text if netlist is None else netlist)
    sdc_path.write_text(SDC.read_text() if sdc is None else sdc)

    assert emit_sdf(build, netlist_path, sdc_path) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1, captured.err
    assert re.fullmatch(r"emit: " + message, lines[0]), lines[0]
    assert leftovers(build) == []


def test_failure_keeps_the_previous_sdf(tmp_path, capsys):
    build = make_build(tmp_path / "build")
    assert emit_sdf(build) == 0
    before = {path: path.read_bytes() for path in build.rglob("*") if path.is_file()}
    bad = tmp_path / "design.sdc"
    bad.write_text("set_input_delay 1 -clock clk [get_ports nothere]\n")
    capsys.readouterr()

    assert emit_sdf(build, NETLIST, bad) == 1
    assert len(capsys.readouterr().err.splitlines()) == 1
    assert {path: path.read_bytes() for path in build.rglob("*") if path.is_file()} == before
    assert not list(build.glob(".emit-*"))


def test_missing_written_liberty(tmp_path, capsys):
    assert emit_sdf(tmp_path) == 1
    assert capsys.readouterr().err.splitlines() == [
        f"emit: no written Liberty {tmp_path / 'lib' / 'typ' / 'bumtbf_typ.lib'} "
        "(emit --liberty writes it)"]
    assert leftovers(tmp_path) == []


def test_sdf_needs_sdc(tmp_path, capsys):
    make_build(tmp_path)
    assert cli.main(["emit", "--build", str(tmp_path), "--sdf", str(NETLIST)]) == 2
    assert capsys.readouterr().err.splitlines() == ["emit: --sdf needs --sdc"]
    assert cli.main(["emit", "--build", str(tmp_path), "--sdc", str(SDC)]) == 2
    assert capsys.readouterr().err.splitlines() == ["emit: --sdc is read only with --sdf"]


def kit_twice(text, cell):
    start = text.index(f"  cell ({cell})")
    end = start + len(kit.group_text(text, start)) + 1
    return text[:end] + text[start:end] + text[end:]


# the kit's Liberty refused by its own reader, before OpenSTA runs
@pytest.mark.parametrize("garble, message", [
    (lambda text: kit_twice(text, "sg13g2_dlhq_1"),
     "cell sg13g2_dlhq_1 is given twice in the kit's Liberty"),
    (lambda text: kit_twice(text, "sg13g2_inv_1"), "{kit}: cell sg13g2_inv_1 is given twice"),
    (lambda text: text[:text.rindex("  }\n")],
     "{kit}: cell sg13g2_xor2_1: unbalanced braces in Liberty"),
])
def test_garbled_kit_liberty_fails(tmp_path, capsys, monkeypatch, kit_text, garble, message):
    build = make_build(tmp_path / "build")
    garbled = tmp_path / "kit" / kit.kit_path("liberty", kit.corner("typ")).name
    garbled.parent.mkdir()
    garbled.write_text(garble(kit_text))
    kit_path = kit.kit_path
    monkeypatch.setattr(kit, "kit_path", lambda key, *arguments:
                        garbled if key == "liberty" else kit_path(key, *arguments))

    assert emit_sdf(build) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == f"emit: {message.format(kit=garbled)}\n"
    assert leftovers(build) == []


def test_digits_resolve_a_tenth_of_a_picosecond():
    assert sdf.digits_for(1e-9) == 4
    assert sdf.digits_for(1.01e-9) == 5
    assert sdf.digits_for(1e-12) == 1
    assert sdf.digits_for(10e-12) == 2
    assert sdf.digits_for(0.1e-12) == 0


@pytest.mark.parametrize("timescale, values, message", [
    ("1ps", "(0.1850::0.1866)", r"TIMESCALE 1ps is not the written Liberty's time unit 1e-09 s"),
    ("1ns", "(0.185::0.1866)", r"SDF value 0.185 does not have 4 decimals"),
    ("1ns", "(0.18500::0.1866)", r"SDF value 0.18500 does not have 4 decimals"),
    (None, "(0.1850::0.1866)", r"no TIMESCALE in the SDF"),
])
def test_time_check_refuses(timescale, values, message):
    header = f" (TIMESCALE {timescale})\n" if timescale else ""
    text = f"(DELAYFILE\n{header} (CELL\n    (IOPATH CLK Q {values})\n )\n)\n"
    with pytest.raises(sdf.SdfError, match=f"^{message}$"):
        sdf.check_times(text, 1e-9, 4)


def test_time_check_passes():
    text = " (VOLTAGE 1.200::1.200)\n (TIMESCALE 1ns)\n (CELL\n (IOPATH A Y (0.0455::0.0474))\n"
    sdf.check_times(text, 1e-9, 4)


def test_liberty_then_sdf_in_one_emit(characterised, capsys):
    # sg13g2_dlhq_1 is not characterised here, so it is linked from the kit copy
    assert cli.main(["emit", "--build", str(characterised), "--liberty", "--sdf", str(NETLIST),
                     "--sdc", str(SDC)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-2:] == [f"wrote {characterised / 'lib' / 'typ' / 'kit_typ.lib'}",
                        f"wrote {characterised / 'sdf' / 'sdf_small_typ.sdf'}"]
    assert f"wrote {characterised / 'lib' / 'typ' / 'bumtbf_typ.lib'}" in out
    text = (characterised / "sdf" / "sdf_small_typ.sdf").read_text()
    assert ("for sg13g2_buf_1 sg13g2_dlhq_1 sg13g2_inv_1 sg13g2_nand2_1 sg13g2_tiehi\")"
            in text)


def test_script_output():
    facts = sdf.parse_output(["", "bumtbf kit_cell sg13g2_inv_1",
                              "bumtbf instance sg13g2_inv_1 kit u_inv",
                              r"bumtbf instance sg13g2_dfrbp_1 lib u.b[1] r/a[0]$x\\y.z",
                              "bumtbf section delay", "Annotated Arcs", "bumtbf section check",
                              "Unannotated Arcs"])
    assert facts.kit_cells == ["sg13g2_inv_1"]
    assert facts.instances == [(("u_inv",), "sg13g2_inv_1", "kit"),
                               (("u.b[1]", "r/a[0]$x\\y.z"), "sg13g2_dfrbp_1", "lib")]
    assert facts.sections == {"delay": ["Annotated Arcs"], "check": ["Unannotated Arcs"]}
    with pytest.raises(sdf.SdfError, match=r"^OpenSTA printed a line that was not expected: "
                                           r"Information: something$"):
        sdf.parse_output(["bumtbf kit_cell sg13g2_inv_1", "Information: something"])


def test_missing_sdf_is_an_error(tmp_path, capsys, monkeypatch):
    build = make_build(tmp_path)
    monkeypatch.setattr(sdf, "run_sta", lambda *arguments: sdf.Facts([], [], {}))
    monkeypatch.setattr(sdf, "check_linking", lambda *arguments: [(("u_ff1",),
                                                                    "sg13g2_dfrbp_1")])
    assert emit_sdf(build) == 1
    assert capsys.readouterr().err.splitlines() == ["emit: OpenSTA wrote no SDF"]
    assert leftovers(build) == []


def test_exit_status_and_missing_tool(emitted, tmp_path, monkeypatch):
    design = sdf.Design(sdf.read_written(emitted / "lib" / "typ" / "bumtbf_typ.lib"),
                        emitted / "lib" / "typ" / "kit_typ.lib", "sg13g2_stdcell_typ_1p20V_25C",
                        NETLIST, "sdf_small", SDC)
    script = tmp_path / "stop.tcl"
    script.write_text("puts \"linked\"\nexit 3\n")
    monkeypatch.setattr(sdf, "SCRIPT", script)
    with pytest.raises(sdf.SdfError, match=r"^OpenSTA \(write\) ended with exit status 3: "
                                           r"linked$"):
        sdf.run_sta(design, "write", tmp_path / "out.sdf", 4)

    monkeypatch.setattr(sdf.shutil, "which", lambda name: None)
    with pytest.raises(sdf.SdfError, match=r"^OpenSTA \(sta\) is not on PATH$"):
        sdf.run_sta(design, "write", tmp_path / "out.sdf", 4)


# one emit places its Liberty, report, models and SDF together or not at all

def placed_files(build):
    """Every file outside char with its inode, which a rename into place changes."""
    return {path.relative_to(build): (path.stat().st_ino, path.read_bytes())
            for path in sorted(build.rglob("*"))
            if path.is_file() and "char" not in path.relative_to(build).parts}


@pytest.mark.parametrize("flags", [["--liberty"], ["--specify"], ["--liberty", "--specify"]])
def test_failed_sdf_keeps_every_output_of_the_previous_emit(characterised, tmp_path, capsys,
                                                            flags):
    assert cli.main(["emit", "--build", str(characterised), "--liberty", "--specify", "--sdf",
                     str(NETLIST), "--sdc", str(SDC)]) == 0
    before = placed_files(characterised)
    assert len(before) == 5
    bad = tmp_path / "design.sdc"
    bad.write_text(SDC.read_text() + "set_input_delay 1 -clock clk [get_ports nothere]\n")
    capsys.readouterr()

    assert cli.main(["emit", "--build", str(characterised), *flags, "--sdf", str(NETLIST),
                     "--sdc", str(bad)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.fullmatch(r"emit: OpenSTA \(write\): Warning \d+: \S*design.sdc line 7, port "
                        r"'nothere' not found\.\n", captured.err), captured.err
    assert placed_files(characterised) == before
    assert not list(characterised.glob(".emit-*"))


def test_failed_sdf_into_a_fresh_build_writes_nothing(characterised, tmp_path, capsys):
    bad = tmp_path / "design.sdc"
    bad.write_text(SDC.read_text() + "set_input_delay 1 -clock clk [get_ports nothere]\n")
    assert cli.main(["emit", "--build", str(characterised), "--liberty", "--specify", "--sdf",
                     str(NETLIST), "--sdc", str(bad)]) == 1
    assert len(capsys.readouterr().err.splitlines()) == 1
    assert [path.name for path in characterised.iterdir()] == ["char"]


def test_sdf_reads_the_liberty_of_the_same_emit(characterised, capsys):
    # an unreadable Liberty from before, which the same emit replaces
    old = characterised / "lib" / "typ" / "bumtbf_typ.lib"
    old.parent.mkdir(parents=True)
    old.write_text("old\n")
    assert cli.main(["emit", "--build", str(characterised), "--liberty", "--sdf", str(NETLIST),
                     "--sdc", str(SDC)]) == 0
    assert old.read_text().startswith("/*")
    assert (characterised / "sdf" / "sdf_small_typ.sdf").is_file()


# signals: a fake OpenSTA that starts a process of its own and sleeps

FAKE_STA = """\
#!{python}
import subprocess, sys, time
from pathlib import Path

folder = Path(sys.argv[0]).parent
subprocess.Popen([sys.executable, "-c", "import time; time.sleep(300)",
                  str(folder / "grandchild")])
(folder / "started").touch()
time.sleep(300)
"""


def marked(marker):
    """Processes, zombies left out, whose command line holds the marker."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "cmdline").read_bytes()
            state = (entry / "stat").read_text().rsplit(")", 1)[1].split()[0]
        except OSError:
            continue
        if marker.encode() in command and state != "Z":
            found.append(int(entry.name))
    return found


def waited(condition, seconds):
    deadline = time.monotonic() + seconds
    while not condition() and time.monotonic() < deadline:
        time.sleep(0.05)
    return condition()


@contextlib.contextmanager
def emit_on_fake_sta(tmp_path):
    """emit --sdf in a session of its own, held while the fake OpenSTA sleeps."""
    build = make_build(tmp_path / "build")
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "sta"
    fake.write_text(FAKE_STA.format(python=sys.executable))
    fake.chmod(0o755)
    environment = dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=str(ROOT),
                       PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")
    process = subprocess.Popen([sys.executable, "-m", "bumtbf", "emit", "--build", str(build),
                                "--sdf", str(NETLIST), "--sdc", str(SDC)],
                               cwd=tmp_path, env=environment, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        assert waited(lambda: (folder / "started").exists() or process.poll() is not None, 60)
        assert process.poll() is None, process.communicate()
        assert list(build.glob(".*"))
        yield process, build, folder
    finally:
        for pid in marked(str(folder)):
            with contextlib.suppress(ProcessLookupError):
                os.kill(pid, signal.SIGKILL)
        with contextlib.suppress(ProcessLookupError):
            os.killpg(process.pid, signal.SIGKILL)
        process.communicate()


@pytest.mark.parametrize("number, group", [(signal.SIGINT, False), (signal.SIGTERM, False),
                                           (signal.SIGHUP, False), (signal.SIGINT, True)],
                         ids=["sigint", "sigterm", "sighup", "ctrl-c"])
def test_emit_sdf_ends_on_signal(tmp_path, number, group):
    with emit_on_fake_sta(tmp_path) as (process, build, folder):
        # a terminal's ctrl-c goes to the whole process group
        if group:
            os.killpg(process.pid, number)
        else:
            process.send_signal(number)
        stdout, stderr = process.communicate(timeout=60)
        assert process.returncode == 128 + number, stderr
        assert stdout == ""
        assert stderr.splitlines() == [
            f"bumtbf emit: interrupted by {signal.Signals(number).name}, no output replaced "
            "and no staging folder left"]
        assert waited(lambda: not marked(str(folder)), 5), marked(str(folder))
        assert leftovers(build) == []


def test_opensta_ends_with_a_killed_emit(tmp_path):
    with emit_on_fake_sta(tmp_path) as (process, build, folder):
        process.kill()
        process.wait(timeout=60)
        assert waited(lambda: not marked(str(folder / "sta")), 5)


def test_opensta_time_out_ends_its_session(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "sta"
    fake.write_text(FAKE_STA.format(python=sys.executable))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(sdf, "TIMEOUT", 2)
    design = sdf.Design(sdf.Library("bumtbf_typ", SAMPLE, 1e-9, {}), tmp_path / "kit_typ.lib",
                        "kit_library", NETLIST, "sdf_small", SDC)
    try:
        with pytest.raises(sdf.SdfError, match=r"^OpenSTA \(write\) did not end within 2 s$"):
            sdf.run_sta(design, "write", tmp_path / "out.sdf", 4)
        assert (folder / "started").exists()
        assert waited(lambda: not marked(str(folder)), 5), marked(str(folder))
    finally:
        for pid in marked(str(folder)):
            with contextlib.suppress(ProcessLookupError):
                os.kill(pid, signal.SIGKILL)
