import re
import shutil
from pathlib import Path

import pytest

from bumtbf import cli, kit, sdf

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "liberty" / "bumtbf_library_typ.lib"
SAMPLE = ROOT / "liberty" / "bumtbf_sample_typ.lib"
FIXTURES = ROOT / "tests" / "fixtures" / "gcd"
FLAT = FIXTURES / "flat"
HIERARCHICAL = FIXTURES / "hierarchical"
NAMES = ROOT / "tests" / "cases" / "sdf_names.v"
NAMES_SDC = ROOT / "tests" / "cases" / "sdf_names.sdc"
KIT_LIBRARY = "sg13g2_stdcell_typ_1p20V_25C"
REGISTER_ENTRIES = ("IOPATH CLK Q ", "IOPATH RESET_B Q ", "SETUP (posedge D)",
                    "SETUP (negedge D)", "HOLD (posedge D)", "HOLD (negedge D)",
                    "RECOVERY (posedge RESET_B)", "REMOVAL (posedge RESET_B)",
                    "WIDTH (posedge CLK)", "WIDTH (negedge CLK)", "WIDTH (negedge RESET_B)")


def emit(build, netlist, sdc, *options):
    return cli.main(["emit", "--build", str(build), "--sdf", str(netlist), "--sdc", str(sdc),
                     "--corner", "typ", *options])


def files_of(build):
    """Every file under the build with its inode, which a rename into place changes."""
    return {path.relative_to(build): (path.stat().st_ino, path.read_bytes())
            for path in sorted(build.rglob("*")) if path.is_file()}


def register_bodies(text, cell):
    """The INSTANCE name and the body of every CELL entry of the cell."""
    return re.findall(rf'^  \(CELLTYPE "{cell}"\)\n  \(INSTANCE (\S+)\)\n(.*?)^ \)$', text,
                      re.MULTILINE | re.DOTALL)


def read_back(build, library, netlist, sdc, top):
    design = sdf.Design(sdf.read_written(library), build / "lib" / "typ" / "kit_typ.lib",
                        KIT_LIBRARY, netlist, top, sdc)
    return sdf.read_back(design, build / "sdf" / f"{top}_typ.sdf")


@pytest.fixture(scope="module")
def flat(tmp_path_factory):
    build = tmp_path_factory.mktemp("flat") / "build"
    assert emit(build, FLAT / "1_2_yosys.v", FLAT / "1_2_yosys.sdc", "--library",
                str(LIBRARY)) == 0
    return build


@pytest.fixture(scope="module")
def hierarchical(tmp_path_factory):
    build = tmp_path_factory.mktemp("hierarchical") / "build"
    assert emit(build, HIERARCHICAL / "1_2_yosys.v", HIERARCHICAL / "1_2_yosys.sdc",
                "--library", str(LIBRARY)) == 0
    return build


# the flow's gcd, written against the committed library Liberty and read back

def test_flat_gcd_of_the_flow(flat, capsys):
    assert sorted(str(path) for path in files_of(flat)) == ["lib/typ/kit_typ.lib",
                                                            "sdf/gcd_typ.sdf"]
    assert read_back(flat, LIBRARY, FLAT / "1_2_yosys.v", FLAT / "1_2_yosys.sdc", "gcd") == {
        "delay": (1145, 0), "check": (210, 0)}

    text = (flat / "sdf" / "gcd_typ.sdf").read_text()
    bodies = register_bodies(text, "sg13g2_dfrbpq_1")
    assert len(bodies) == 35
    assert bodies[0][0] == r"ctrl\.state\.out\[0\]\$_DFF_P_"
    for name, body in bodies:
        for entry in REGISTER_ENTRIES:
            assert f"({entry}" in body, (name, entry)


def test_hierarchical_gcd_of_the_flow(hierarchical):
    assert read_back(hierarchical, LIBRARY, HIERARCHICAL / "1_2_yosys.v",
                     HIERARCHICAL / "1_2_yosys.sdc", "gcd") == {"delay": (1460, 0),
                                                                 "check": (204, 0)}
    text = (hierarchical / "sdf" / "gcd_typ.sdf").read_text()
    bodies = register_bodies(text, "sg13g2_dfrbpq_1")
    assert len(bodies) == 34
    assert r"ctrl/state/out\[0\]\$_SDFF_PP0_" in [name for name, _ in bodies]
    for name, body in bodies:
        for entry in REGISTER_ENTRIES:
            assert f"({entry}" in body, (name, entry)

    # the ALU of the subtractor keeps the backslash of its name
    assert "(INSTANCE dpath/sub/out\\\\ALU_16_0_16_0_16_unused_CO_X_HAN_CARLSON/_094_)" in text
    assert "outALU" not in text


def test_read_back_of_the_flows_escaped_names(tmp_path):
    # OpenSTA's own write, as emit runs it, then the check on the instance names it prints
    copy = tmp_path / "kit_typ.lib"
    kit_text = kit.kit_path("liberty", kit.corner("typ")).read_text()
    written = sdf.read_written(LIBRARY)
    copy.write_text(kit.without_cells(kit_text, sorted(written.arcs), "copy"))
    design = sdf.Design(written, copy, KIT_LIBRARY, FLAT / "1_2_yosys.v", "gcd",
                        FLAT / "1_2_yosys.sdc")
    path = tmp_path / "gcd_typ.sdf"
    sdf.run_sta(design, "write", path, 4)
    assert sdf.read_back(design, path)["check"] == (210, 0)


def test_top_option_chooses_gcd_among_five(flat, tmp_path, capsys):
    plain = tmp_path / "plain.sdc"
    plain.write_text((FLAT / "1_2_yosys.sdc").read_text().replace("current_design gcd\n", ""))
    build = tmp_path / "build"
    assert emit(build, FLAT / "1_2_yosys.v", plain, "--top", "gcd", "--library",
                str(LIBRARY)) == 0
    assert capsys.readouterr().out.splitlines()[-1] == f"wrote {build / 'sdf' / 'gcd_typ.sdf'}"
    assert (build / "sdf" / "gcd_typ.sdf").read_bytes() == \
        (flat / "sdf" / "gcd_typ.sdf").read_bytes()


def test_escaped_names_at_two_levels(tmp_path, capsys):
    build = tmp_path / "build"
    (build / "lib" / "typ").mkdir(parents=True)
    shutil.copyfile(SAMPLE, build / "lib" / "typ" / "bumtbf_typ.lib")
    assert emit(build, NAMES, NAMES_SDC) == 0
    assert read_back(build, SAMPLE, NAMES, NAMES_SDC, "sdf_names") == {"delay": (17, 0),
                                                                         "check": (24, 0)}
    text = (build / "sdf" / "sdf_names_typ.sdf").read_text()
    assert [name for name, _ in register_bodies(text, "sg13g2_dfrbp_1")] == [
        r"u\.first\[1\]/ctrl\.state\.out\[0\]\$_DFF_P_", r"u\.first\[1\]/r\/a\[1\]\$x\\y\.z",
        r"u_second/ctrl\.state\.out\[0\]\$_DFF_P_", r"u_second/r\/a\[1\]\$x\\y\.z"]


# bad input: one line, a non-zero exit, nothing written and the previous outputs kept

def plain_sdc(tmp_path):
    path = tmp_path / "plain.sdc"
    path.write_text((FLAT / "1_2_yosys.sdc").read_text().replace("current_design gcd\n", ""))
    return path


def undefined_alu(tmp_path):
    path = tmp_path / "1_2_yosys.v"
    path.write_text((FLAT / "1_2_yosys.v").read_text().replace(
        "module \\ALU_16_0_16_0_16_unused_CO[14:0]_X_HAN_CARLSON ",
        "module \\ALU_16_0_16_0_16_unused_CO[14:0]_X_HAN_CARLSON_OLD "))
    return path


def other_current_design(tmp_path):
    path = tmp_path / "other.sdc"
    path.write_text((HIERARCHICAL / "1_2_yosys.sdc").read_text().replace(
        "current_design gcd", "current_design GcdUnitCtrlRTL_0x4d0fc71ead8d3d9e"))
    return path


def missing_current_design(tmp_path):
    path = tmp_path / "missing.sdc"
    path.write_text((FLAT / "1_2_yosys.sdc").read_text().replace("current_design gcd",
                                                                 "current_design gdc"))
    return path


@pytest.mark.parametrize("netlist, sdc, options, message", [
    (lambda tmp_path: FLAT / "1_2_yosys.v", plain_sdc, [],
     r"\S+1_2_yosys.v has 4 top modules \(ALU_16_0_16_0_16_unused_CO\[14:0\]_X_BRENT_KUNG, "
     r"ALU_16_0_16_0_16_unused_CO\[14:0\]_X_KOGGE_STONE, "
     r"ALU_16_0_16_0_16_unused_CO\[14:0\]_X_SKLANSKY, gcd\), and neither --top nor the SDC's "
     r"current_design names one"),
    (lambda tmp_path: FLAT / "1_2_yosys.v", lambda tmp_path: FLAT / "1_2_yosys.sdc",
     ["--top", "gdc"], r"--top gdc names no module of \S+1_2_yosys.v"),
    (undefined_alu, lambda tmp_path: FLAT / "1_2_yosys.sdc", [],
     r"\S+1_2_yosys.v line 3192: instance _165_ of gcd is of module "
     r"ALU_16_0_16_0_16_unused_CO\[14:0\]_X_HAN_CARLSON, which neither the netlist nor a "
     r"Liberty defines"),
    (lambda tmp_path: HIERARCHICAL / "1_2_yosys.v", other_current_design, ["--top", "gcd"],
     r"\S+other.sdc line 1: current_design GcdUnitCtrlRTL_0x4d0fc71ead8d3d9e is not the top "
     r"gcd"),
    (lambda tmp_path: FLAT / "1_2_yosys.v", missing_current_design, [],
     r"\S+missing.sdc line 1: current_design gdc names no module of \S+1_2_yosys.v"),
], ids=["several_tops", "top_names_no_module", "undefined_module", "other_current_design",
        "current_design_names_no_module"])
def test_bad_netlist_input(flat, tmp_path, capsys, netlist, sdc, options, message):
    build = tmp_path / "build"
    shutil.copytree(flat, build)
    before = files_of(build)
    capsys.readouterr()

    assert emit(build, netlist(tmp_path), sdc(tmp_path), "--library", str(LIBRARY),
                *options) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1, captured.err
    assert re.fullmatch(f"emit: {message}", lines[0]), lines[0]
    assert files_of(build) == before
    assert not list(build.glob(".emit-*"))

    # nothing written into build folders that emit would have made
    fresh = tmp_path / "fresh" / "build"
    assert emit(fresh, netlist(tmp_path), sdc(tmp_path), "--library", str(LIBRARY),
                *options) == 1
    assert capsys.readouterr().err.splitlines() == lines
    assert not fresh.parent.exists()


# --library

def other_corner(tmp_path):
    path = tmp_path / "bumtbf_library_fast.lib"
    path.write_text(LIBRARY.read_text().replace("nom_voltage : 1.2;", "nom_voltage : 1.32;", 1))
    return path


def garbled(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(LIBRARY.read_text()[:5000])
    return path


@pytest.mark.parametrize("library, message", [
    (lambda tmp_path: tmp_path / "nothere.lib", r"no Liberty file \S+nothere.lib \(--library\)"),
    (garbled, r"\S+garbled.lib is not readable Liberty: .+"),
    (other_corner, r"Liberty \S+bumtbf_library_fast.lib has nom_voltage 1.32, corner typ has "
                   r"1.2"),
    (lambda tmp_path: NAMES, r"\S+sdf_names.v is not readable Liberty: .+"),
], ids=["missing", "garbled", "other_corner", "not_liberty"])
def test_library_refused(tmp_path, capsys, library, message):
    build = tmp_path / "build"
    assert emit(build, FLAT / "1_2_yosys.v", FLAT / "1_2_yosys.sdc", "--library",
                str(library(tmp_path))) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1, captured.err
    assert re.fullmatch(f"emit: {message}", lines[0]), lines[0]
    assert not build.exists()


@pytest.mark.parametrize("arguments, message", [
    (["--library", str(LIBRARY)], "emit: --library is read only with --sdf"),
    (["--top", "gcd"], "emit: --top is read only with --sdf"),
    (["--liberty", "--sdf", str(FLAT / "1_2_yosys.v"), "--sdc", str(FLAT / "1_2_yosys.sdc"),
      "--library", str(LIBRARY)],
     "emit: --sdf reads the Liberty that --liberty writes, so --library is not taken with "
     "--liberty"),
])
def test_options_that_go_with_sdf(tmp_path, capsys, arguments, message):
    assert cli.main(["emit", "--build", str(tmp_path / "build"), *arguments]) == 2
    assert capsys.readouterr().err.splitlines() == [message]
    assert not (tmp_path / "build").exists()


# write_sdf's names put right

def test_sdf_names():
    assert sdf.sdf_name("out\\ALU_16") == "out\\\\ALU_16"
    assert sdf.sdf_name("out\\ALU_16", backslash=False) == "outALU_16"
    assert sdf.sdf_name("u.b[1]") == r"u\.b\[1\]"
    assert sdf.sdf_name("r/a[0]$x") == r"r\/a\[0\]\$x"


SDF_BODY = """\
  (INSTANCE sub/outALU/_094_)
      (INTERCONNECT sub/outALU/_094_/Y sub/outALU/_095_/A (0.0010::0.0010))
      (INTERCONNECT in sub/outALU/_094_/A (0.0010::0.0010))
  (INSTANCE sub/other/_094_)
"""


def test_backslashes_put_back():
    instances = [(("sub", "out\\ALU", "_094_"), "sg13g2_inv_1", "kit"),
                 (("sub", "out\\ALU", "_095_"), "sg13g2_inv_1", "kit"),
                 (("sub", "other", "_094_"), "sg13g2_inv_1", "kit")]
    assert sdf.restore_backslashes(SDF_BODY, instances) == SDF_BODY.replace(
        "outALU", "out\\\\ALU")
    assert sdf.restore_backslashes(SDF_BODY, instances[2:]) == SDF_BODY


def test_backslash_dropped_onto_another_name_is_refused():
    instances = [(("sub", "out\\ALU", "_094_"), "sg13g2_inv_1", "kit"),
                 (("sub", "outALU", "_094_"), "sg13g2_inv_1", "kit")]
    with pytest.raises(sdf.SdfError, match=r"^write_sdf drops the backslashes of "
                                           r"sub/out\\ALU, which then reads as sub/outALU$"):
        sdf.restore_backslashes(SDF_BODY, instances)
    instances = [(("a\\b",), "sg13g2_inv_1", "kit"), (("a\\\\b",), "sg13g2_inv_1", "kit")]
    with pytest.raises(sdf.SdfError, match=r"^write_sdf drops the backslashes of "):
        sdf.restore_backslashes(SDF_BODY, instances)
