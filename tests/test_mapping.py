import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bumtbf import kit
from bumtbf.check import mapping
from bumtbf.check.mapping import ABC_NOTE, MappingError, classify, first_problem, map_design

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOP = CASES / "sync_top.v"
SAMPLE = CASES / "sync_sample.v"
SDC = CASES / "sync_top.sdc"
SAMPLE_LIBERTY = ROOT / "liberty" / "bumtbf_sample_typ.lib"
LIBRARY_LIBERTY = ROOT / "liberty" / "bumtbf_library_typ.lib"

INSTANCE = re.compile(r"^  (\S+) (\S+) \((.*?)\n  \);", re.MULTILINE | re.DOTALL)
PIN = re.compile(r"\.(\w+)\(([^()]*)\)")

# last stage of every chain that has downstream logic, and the instances named by cell
LAST_STAGES = ["u_in_clk_a", "u_two_s1", "u_mixed_s2", "u_cross_s1", "u_vclk_s1",
               "u_reset_s1", "u_fanout_s1", "u_lone", "u_latch_s1", "u_nomodel_s1",
               "u_gen_dst", "u_div2_s1"]
NAMED = {name: "sg13g2_dfrbp_1" for name in
         ["u_in_clk_a", "u_two_s0", "u_two_s1", "u_mixed_s0", "u_mixed_s2", "u_cross_s0",
          "u_cross_s1", "u_vclk_s0", "u_vclk_s1", "u_reset_s0", "u_reset_s1", "u_fanout_s0",
          "u_fanout_s1", "u_open_s0", "u_open_s1", "u_lone", "u_latch_s1", "u_div",
          "u_gen_src", "u_gen_dst", "u_div2_s0", "u_div2_s1"]}
NAMED["u_latch_s0"] = "sg13g2_dlhq_1"
WHOLE = dict(NAMED, u_mixed_s1="sg13g2_dfrbpq_1", u_nomodel_s0="sg13g2_dfrbp_2",
             u_nomodel_s1="sg13g2_dfrbp_2")
SAMPLE_NAMED = dict(NAMED, u_mixed_s1="sg13g2_dfrbp_1", u_nomodel_s0="sg13g2_dfrbp_1",
                    u_nomodel_s1="sg13g2_dfrbp_1")
OUTPUTS = {"Q", "Q_N", "X", "Y", "L_HI", "L_LO"}


def instances(netlist):
    """Instance name to (cell, pin to net) of a netlist that Yosys wrote."""
    found = {}
    for cell, name, body in INSTANCE.findall(Path(netlist).read_text()):
        found[name] = (cell, dict(PIN.findall(body)))
    return found


def downstream_gates(cells, start):
    """Kit gates reached from an instance's outputs through gates only."""
    loads = {}
    for name, (cell, pins) in cells.items():
        for pin, net in pins.items():
            if pin not in OUTPUTS:
                loads.setdefault(net, []).append(name)
    reached, nets = set(), [net for pin, net in cells[start][1].items() if pin in OUTPUTS]
    while nets:
        for name in loads.get(nets.pop(), []):
            cell, pins = cells[name]
            if name in reached or "dfrbp" in cell or "dlhq" in cell:
                continue
            reached.add(name)
            nets += [net for pin, net in pins.items() if pin in OUTPUTS]
    return reached


def run_check(argv, capsys):
    status = mapping.main([str(item) for item in argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def kit_without(cells, folder):
    """The kit's typ Liberty without the given cells, so that OpenSTA links them from the
    written Liberty alone."""
    text = kit.kit_path("liberty", kit.corner("typ")).read_text()
    path = folder / "kit_rest.lib"
    path.write_text(kit.without_cells(text, sorted(cells), "kit Liberty for a mapping test"))
    return path


def read_in_opensta(tmp_path, netlist, liberty):
    binary = shutil.which("sta")
    assert binary, "OpenSTA (sta) is not on PATH"
    _, written = mapping.liberty_cells(liberty)
    rest = kit_without(set(written), tmp_path)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {liberty}\n"
                      f"read_liberty {rest}\n"
                      f"read_verilog {netlist}\n"
                      "link_design sync_top\n"
                      f"read_sdc {SDC}\n"
                      "report_clock_properties\n"
                      "report_checks -from [get_pins u_two_s0/CLK] -to [get_pins u_two_s1/D]\n"
                      "puts read-done\n")
    result = subprocess.run([binary, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "read-done" in output, output
    return output


# the test design

def test_sample_variant_maps_with_the_sample_liberty(tmp_path, capsys):
    netlist = tmp_path / "sample.v"
    status, out, err = run_check([SAMPLE, "--liberty", SAMPLE_LIBERTY, "--corner", "typ",
                                  "--netlist", netlist], capsys)
    assert status == 0, err
    assert "30 registers" in out and "sg13g2_dfrbp_1 29, sg13g2_dlhq_1 1" in out, out

    cells = instances(netlist)
    assert {name: cells[name][0] for name in SAMPLE_NAMED} == SAMPLE_NAMED

    # inferred registers, by their Q nets
    inferred = {pins.get("Q"): cell for cell, pins in cells.values()
                if pins.get("Q") in ("infer_s0", "infer_s1", "b_count[0]", "b_count[1]")}
    assert inferred == {net: "sg13g2_dfrbp_1"
                        for net in ("infer_s0", "infer_s1", "b_count[0]", "b_count[1]")}

    # tie cells on the resets, a buffer on the feed-through, logic after every chain
    kinds = {cell for cell, _ in cells.values()}
    assert {"sg13g2_tiehi", "sg13g2_buf_1"} <= kinds
    ties = {pins["L_HI"] for cell, pins in cells.values() if cell == "sg13g2_tiehi"}
    assert cells["u_two_s0"][1]["RESET_B"] in ties
    assert cells["u_reset_s1"][1]["RESET_B"] == "rst_n"
    assert cells["u_open_s1"][1]["Q"] == "open_s1_q"
    for stage in LAST_STAGES:
        assert len(downstream_gates(cells, stage)) >= 3, stage
    infer_last = next(name for name, (_, pins) in cells.items() if pins.get("Q") == "infer_s1")
    assert len(downstream_gates(cells, infer_last)) >= 3
    assert downstream_gates(cells, "u_open_s1") == set()


def test_whole_design_maps_with_the_library_liberty(tmp_path, capsys):
    netlist = tmp_path / "top.v"
    status, out, err = run_check([TOP, "--liberty", LIBRARY_LIBERTY, "--corner", "typ",
                                  "--netlist", netlist], capsys)
    assert status == 0, err
    cells = instances(netlist)
    assert {name: cells[name][0] for name in WHOLE} == WHOLE


def test_sample_variant_reads_in_opensta(tmp_path, capsys):
    netlist = tmp_path / "sample.v"
    status, _, err = run_check([SAMPLE, "--liberty", SAMPLE_LIBERTY, "--netlist", netlist],
                               capsys)
    assert status == 0, err
    output = read_in_opensta(tmp_path, netlist, SAMPLE_LIBERTY)
    for clock in ("clk_a", "clk_b", "vclk", "clk_div2"):
        assert re.search(rf"^{clock}\s", output, re.MULTILINE), output
    assert "slack (MET)" in output, output


def test_whole_design_reads_in_opensta(tmp_path, capsys):
    netlist = tmp_path / "top.v"
    status, _, err = run_check([TOP, "--liberty", LIBRARY_LIBERTY, "--netlist", netlist], capsys)
    assert status == 0, err
    read_in_opensta(tmp_path, netlist, LIBRARY_LIBERTY)


# registers that are not characterised cells

def test_whole_design_with_the_sample_liberty_fails(tmp_path, capsys):
    netlist = tmp_path / "top.v"
    status, out, err = run_check([TOP, "--liberty", SAMPLE_LIBERTY, "--netlist", netlist],
                                 capsys)
    assert status == 1
    assert err.count("\n") == 1
    assert "u_mixed_s1 is sg13g2_dfrbpq_1, a register that bumtbf_sample_typ.lib does not hold" \
        in err and "(and 2 more)" in err, err
    assert not netlist.exists()


def test_netlist_with_an_unknown_register_cell_fails(tmp_path, capsys):
    design = tmp_path / "unknown.v"
    design.write_text("module unknown_top (clk, d, q);\n"
                      "  input clk, d;\n  output q;\n"
                      "  sg13g2_dfrbp_9 u_bad (.CLK(clk), .D(d), .RESET_B(1'b1), .Q(q));\n"
                      "endmodule\n")
    status, _, err = run_check([design, "--liberty", SAMPLE_LIBERTY,
                                "--netlist", tmp_path / "out.v"], capsys)
    assert status == 1
    assert err.count("\n") == 1 and "unknown module 'sg13g2_dfrbp_9'" in err, err


def test_declared_cell_of_neither_liberty_fails(tmp_path, capsys):
    design = tmp_path / "declared.v"
    design.write_text("(* blackbox *)\nmodule sg13g2_dfrbp_9 (input CLK, input D, output Q);\n"
                      "endmodule\n"
                      "module declared_top (input clk, input d, output q, output r);\n"
                      "  sg13g2_dfrbp_9 u_bad (.CLK(clk), .D(d), .Q(q));\n"
                      "  sg13g2_dlhq_1 u_good (.GATE(clk), .D(d), .Q(r));\n"
                      "endmodule\n")
    status, _, err = run_check([design, "--liberty", SAMPLE_LIBERTY,
                                "--netlist", tmp_path / "out.v"], capsys)
    assert status == 1
    assert "u_bad is sg13g2_dfrbp_9, a cell of neither Liberty" in err, err


@pytest.mark.parametrize("cells, message", [
    ({"u_a": "sg13g2_dlhq_1", "u_b": "$_DFF_P_"}, "u_b is left unmapped as $_DFF_P_"),
    ({"u_a": "sg13g2_dlhq_1", "u_b": "sg13g2_nowhere_1"},
     "u_b is sg13g2_nowhere_1, a cell of neither Liberty"),
    ({"u_a": "sg13g2_dlhq_1", "u_b": "sg13g2_dfrbp_2"},
     "u_b is sg13g2_dfrbp_2, a register that written.lib does not hold"),
    ({"u_a": "sg13g2_inv_1"}, "the design holds no register"),
    ({}, "the design holds no register"),
])
def test_classify_refuses(cells, message):
    written = {"sg13g2_dlhq_1": True}
    kit_cells = {"sg13g2_dlhq_1": True, "sg13g2_dfrbp_2": True, "sg13g2_inv_1": False}
    with pytest.raises(MappingError, match=re.escape(message)):
        classify(cells, written, kit_cells, "written.lib")


def test_classify_counts_registers_and_kit_cells():
    registers, others = classify(
        {"u_a": "sg13g2_dlhq_1", "u_b": "sg13g2_dlhq_1", "u_c": "sg13g2_inv_1"},
        {"sg13g2_dlhq_1": True}, {"sg13g2_dlhq_1": True, "sg13g2_inv_1": False}, "written.lib")
    assert registers == {"sg13g2_dlhq_1": 2} and others == {"sg13g2_inv_1": 1}


# broken inputs

def test_garbled_rtl_fails(tmp_path, capsys):
    design = tmp_path / "garbled.v"
    design.write_text("module garbled_top (input clk, input d output q);\n"
                      "  sg13g2_dlhq_1 u (.GATE(clk) .D(d), .Q(q));\n")
    netlist = tmp_path / "out.v"
    status, _, err = run_check([design, "--liberty", SAMPLE_LIBERTY, "--netlist", netlist],
                               capsys)
    assert status == 1
    assert err.count("\n") == 1 and err.startswith("mapping: yosys: ") and "error:" in err, err
    assert not netlist.exists()


def test_missing_design_fails(tmp_path, capsys):
    status, _, err = run_check([tmp_path / "none.v", "--liberty", SAMPLE_LIBERTY,
                                "--netlist", tmp_path / "out.v"], capsys)
    assert status == 1 and "missing design" in err, err


def test_missing_liberty_fails(tmp_path, capsys):
    status, _, err = run_check([SAMPLE, "--liberty", tmp_path / "none.lib",
                                "--netlist", tmp_path / "out.v"], capsys)
    assert status == 1 and err.count("\n") == 1 and "missing Liberty" in err, err


def test_liberty_without_cells_fails(tmp_path, capsys):
    empty = tmp_path / "empty.lib"
    empty.write_text("library (empty) {\n  nom_voltage : 1.2;\n  nom_temperature : 25;\n}\n")
    status, _, err = run_check([SAMPLE, "--liberty", empty, "--netlist", tmp_path / "out.v"],
                               capsys)
    assert status == 1 and "holds no cell" in err, err


def twice(text):
    start = text.index("  cell (sg13g2_dlhq_1)")
    end = text.rindex("}")
    return text[:end] + text[start:end] + text[end:]


def truncated(text):
    return text[:text.rindex("  }\n")]


@pytest.mark.parametrize("garble, message", [
    (twice, "cell sg13g2_dlhq_1 is given twice"),
    (truncated, "cell sg13g2_dlhq_1: unbalanced braces in Liberty"),
])
def test_garbled_cell_groups_fail(tmp_path, capsys, garble, message):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(garble(SAMPLE_LIBERTY.read_text()))
    netlist = tmp_path / "out.v"
    status, _, err = run_check([SAMPLE, "--liberty", garbled, "--netlist", netlist], capsys)
    assert status == 1 and err == f"mapping: Liberty {garbled}: {message}\n", err
    assert not netlist.exists()


@pytest.mark.parametrize("old, new, message", [
    ("nom_voltage : 1.2;", "nom_voltage : 1.2000001;", "has nom_voltage 1.2, corner typ"),
    ("nom_temperature : 25;", "nom_temperature : 25.000001;", "has nom_temperature 25"),
    ("nom_voltage : 1.2;", "", "has no nom_voltage"),
])
def test_liberty_of_another_corner_fails(tmp_path, capsys, old, new, message):
    text = SAMPLE_LIBERTY.read_text()
    assert old in text
    changed = tmp_path / "changed.lib"
    changed.write_text(text.replace(old, new, 1))
    status, _, err = run_check([SAMPLE, "--liberty", changed, "--netlist", tmp_path / "out.v"],
                               capsys)
    assert status == 1 and message in err, err


def test_sample_liberty_at_the_fast_corner_fails(tmp_path, capsys):
    status, _, err = run_check([SAMPLE, "--liberty", SAMPLE_LIBERTY, "--corner", "fast",
                                "--netlist", tmp_path / "out.v"], capsys)
    assert status == 1 and "corner fast has 1.32" in err, err


def test_unknown_corner_fails(tmp_path, capsys):
    status, _, err = run_check([SAMPLE, "--liberty", SAMPLE_LIBERTY, "--corner", "nokit",
                                "--netlist", tmp_path / "out.v"], capsys)
    assert status == 1 and "unknown corner 'nokit'" in err, err


# an old netlist and the inputs stay as they were

OLD_NETLIST = b"module old_top; endmodule\n"


def copied_inputs(folder):
    rtl, liberty = folder / "sync_sample.v", folder / "sample_typ.lib"
    shutil.copyfile(SAMPLE, rtl)
    shutil.copyfile(TOP, folder / TOP.name)
    shutil.copyfile(SAMPLE_LIBERTY, liberty)
    return rtl, liberty


def broken_yosys(folder, monkeypatch):
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    monkeypatch.setenv("PATH", f"{fake_yosys(bin_folder, 'exit 3')}:/usr/bin:/bin")


@pytest.mark.parametrize("failure, message", [
    ("missing rtl", "missing design"),
    ("missing liberty", "missing Liberty"),
    ("unknown corner", "unknown corner 'nokit'"),
    ("other corner", "corner fast has 1.32"),
    ("broken yosys", "yosys ended with status 3"),
    ("unmapped register", "a register that sample_typ.lib does not hold"),
])
def test_failed_mapping_keeps_an_old_netlist(tmp_path, capsys, monkeypatch, failure, message):
    rtl, liberty = copied_inputs(tmp_path)
    corner = "typ"
    if failure == "missing rtl":
        rtl = tmp_path / "none.v"
    elif failure == "missing liberty":
        liberty = tmp_path / "none.lib"
    elif failure == "unknown corner":
        corner = "nokit"
    elif failure == "other corner":
        corner = "fast"
    elif failure == "broken yosys":
        broken_yosys(tmp_path, monkeypatch)
    else:
        shutil.copyfile(TOP, rtl)
    netlist = tmp_path / "out.v"
    netlist.write_bytes(OLD_NETLIST)
    status, out, err = run_check([rtl, "--liberty", liberty, "--corner", corner,
                                  "--netlist", netlist], capsys)
    assert status == 1 and out == "" and err.count("\n") == 1 and message in err, err
    assert netlist.read_bytes() == OLD_NETLIST
    assert sorted(path.name for path in tmp_path.iterdir() if path.name != "bin") == \
        sorted(["out.v", "sample_typ.lib", "sync_sample.v", "sync_top.v"])


def test_passed_mapping_replaces_an_old_netlist(tmp_path, capsys):
    rtl, liberty = copied_inputs(tmp_path)
    netlist = tmp_path / "out.v"
    netlist.write_bytes(OLD_NETLIST)
    status, _, err = run_check([rtl, "--liberty", liberty, "--netlist", netlist], capsys)
    assert status == 0, err
    assert "sg13g2_dfrbp_1 u_two_s0" in netlist.read_text()
    assert not (tmp_path / "out.v.partial").exists()


@pytest.mark.parametrize("which", ["rtl", "liberty", "rtl by a link", "liberty by a hard link",
                                   "liberty by another spelling"])
def test_netlist_that_is_an_input_is_refused(tmp_path, capsys, which):
    rtl, liberty = copied_inputs(tmp_path)
    if which == "rtl":
        netlist, refused = rtl, rtl
    elif which == "liberty":
        netlist, refused = liberty, liberty
    elif which == "rtl by a link":
        netlist, refused = tmp_path / "link.v", rtl
        netlist.symlink_to(rtl)
    elif which == "liberty by a hard link":
        netlist, refused = tmp_path / "hard.v", liberty
        os.link(liberty, netlist)
    else:
        (tmp_path / "sub").mkdir()
        netlist, refused = tmp_path / "sub" / ".." / liberty.name, liberty
    before = {path: path.read_bytes() for path in (rtl, liberty)}
    status, out, err = run_check([rtl, "--liberty", liberty, "--netlist", netlist], capsys)
    assert status == 1 and out == "" and err.count("\n") == 1, err
    assert err.startswith(f"mapping: the netlist {netlist} is the ") and str(refused) in err, err
    assert {path: path.read_bytes() for path in (rtl, liberty)} == before


def test_netlist_that_is_the_kit_liberty_is_refused(tmp_path, capsys, monkeypatch):
    # a copy stands in for the kit's Liberty so that the kit is never at risk
    kit_copy = tmp_path / "kit_typ.lib"
    shutil.copyfile(kit.kit_path("liberty", kit.corner("typ")), kit_copy)
    monkeypatch.setattr(mapping.kit, "kit_path", lambda key, corner=None: kit_copy)
    rtl, liberty = copied_inputs(tmp_path)
    before = kit_copy.read_bytes()
    status, _, err = run_check([rtl, "--liberty", liberty, "--netlist", kit_copy], capsys)
    assert status == 1 and err == f"mapping: the netlist {kit_copy} is the kit Liberty " \
        f"{kit_copy}\n", err
    assert kit_copy.read_bytes() == before


def test_netlist_that_is_a_folder_is_refused(tmp_path, capsys):
    rtl, liberty = copied_inputs(tmp_path)
    folder = tmp_path / "out.v"
    folder.mkdir()
    status, _, err = run_check([rtl, "--liberty", liberty, "--netlist", folder], capsys)
    assert status == 1 and err == f"mapping: {folder} is a folder\n", err


# Yosys itself

def test_cell_warning_fails(tmp_path, capsys):
    design = tmp_path / "floating.v"
    design.write_text("module floating_top (input clk, input d, output q);\n"
                      "  sg13g2_dfrbp_1 u_floating_reset (.CLK(clk), .D(d), .Q(q), .Q_N());\n"
                      "endmodule\n")
    netlist = tmp_path / "out.v"
    status, _, err = run_check([design, "--liberty", SAMPLE_LIBERTY, "--netlist", netlist],
                               capsys)
    assert status == 1
    assert "warning: input port 'RESET_B' has no connection" in err, err
    assert not netlist.exists()


@pytest.mark.parametrize("text", ["", "// no module here\n"])
def test_empty_design_reports_the_slang_warning(tmp_path, capsys, text):
    design = tmp_path / "empty.v"
    design.write_text(text)
    netlist = tmp_path / "out.v"
    status, _, err = run_check([design, "--liberty", SAMPLE_LIBERTY, "--netlist", netlist],
                               capsys)
    assert status == 1
    assert err == "mapping: yosys: warning: no top-level modules found in design " \
        "[-Wmissing-top]\n", err
    assert not netlist.exists()


def fake_yosys(folder, body):
    path = folder / "yosys"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return folder


def test_yosys_missing_from_path_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, _, err = run_check([SAMPLE, "--liberty", SAMPLE_LIBERTY,
                                "--netlist", tmp_path / "out.v"], capsys)
    assert status == 1 and err == "mapping: yosys is not on PATH\n", err


@pytest.mark.parametrize("body, message", [
    ("kill -SEGV $$", "yosys was killed by signal 11"),
    ("exit 3", "yosys ended with status 3"),
    ("echo 'Warning: Replacing memory x with list of registers.'",
     "yosys: Warning: Replacing memory x"),
    ("echo 'ERROR: Design elaboration failed'; exit 1", "yosys: ERROR: Design elaboration"),
    ("exit 0", "unreadable Yosys netlist"),
])
def test_yosys_that_fails_or_writes_nothing(tmp_path, capsys, monkeypatch, body, message):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    monkeypatch.setenv("PATH", f"{fake_yosys(bin_folder, body)}:/usr/bin:/bin")
    netlist = tmp_path / "out.v"
    status, _, err = run_check([SAMPLE, "--liberty", SAMPLE_LIBERTY, "--netlist", netlist],
                               capsys)
    assert status == 1 and err.count("\n") == 1 and message in err, err
    assert not netlist.exists()


def test_yosys_that_hangs_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_yosys(tmp_path, 'exec sleep 30')}:/usr/bin:/bin")
    with pytest.raises(MappingError, match="yosys did not end within 1 s"):
        map_design(SAMPLE, SAMPLE_LIBERTY, "typ", tmp_path / "out.v", timeout=1)


@pytest.mark.parametrize("line, fails", [
    (ABC_NOTE, False),
    ("ABC: Warning: The network is sequential.", True),
    ("ABC: Error: the library is not loaded.", True),
    ("Warning: Resizing cell port sync_top.u_a.D from 2 bits to 1 bits.", True),
    ("ERROR: Module `sg13g2_x' referenced in module `sync_top' is not part of the design.",
     True),
    ("Warnings: 1 unique messages, 1 total", True),
    ("top.v:3:5: warning: implicit net declared for 'x' [-Wimplicit-net-port]", True),
    ("top.v:3:5: error: unknown module 'x'", True),
    ("warning: no top-level modules found in design [-Wmissing-top]", True),
    ("error: no such file or directory: 'x.v'", True),
    ("fatal error: too many errors emitted, stopping now", True),
    ("Build succeeded: 0 errors, 0 warnings", False),
    ("Build succeeded: 0 errors, 1 warning", True),
    ("Build failed: 1 error, 0 warnings", True),
    ("Removed 4 unused cells and 12 unused wires.", False),
    ("Found and reported 0 problems.", False),
])
def test_log_lines(line, fails):
    log = f"1. Executing SYNTH pass.\n{line}\nEnd of script.\n"
    assert (first_problem(log) == line) is fails


def test_slang_message_comes_ahead_of_its_summary():
    log = ("3. Executing SLANG frontend.\n"
           "warning: no top-level modules found in design [-Wmissing-top]\n\n"
           "Build succeeded: 0 errors, 1 warning\n")
    assert first_problem(log) == "warning: no top-level modules found in design [-Wmissing-top]"
    assert first_problem(log.replace("warning: no top", "note: no top")) == \
        "Build succeeded: 0 errors, 1 warning"
