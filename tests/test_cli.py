import json
import os
import shutil
import signal
import subprocess
import threading
from pathlib import Path

import pytest

from bumtbf import cli, kit, model, store, workers
from bumtbf.liberty import write_library

CELL = "sg13g2_dfrbp_1"


@pytest.fixture
def queued(monkeypatch):
    """The units that char hands to the workers, none of them run."""
    units = []

    def run_units(chosen, build, jobs):
        units.extend(chosen)
        return [], []
    monkeypatch.setattr(workers, "run_units", run_units)
    return units


def families_of(units):
    return [(cell, family) for cell, _, family, _ in units]


def test_wrong_kit_is_a_clear_error(capsys):
    assert cli.main(["--pdk", "nokit", "char"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert cli.main(["char", "--cells", CELL, "--pdk", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_unknown_cell_is_a_clear_error(capsys):
    assert cli.main(["char", "--cells", "sg13g2_nosuch_1"]) == 2
    assert "unknown cell" in capsys.readouterr().err


def test_unknown_family_is_a_clear_error(capsys):
    assert cli.main(["char", "--cells", CELL, "--only", "power"]) == 2
    assert "unknown family" in capsys.readouterr().err


def test_no_workers_is_refused():
    with pytest.raises(SystemExit):
        cli.main(["char", "--cells", CELL, "--jobs", "0"])


@pytest.mark.parametrize("argv, build, pdk", [
    (["char"], "build", kit.KIT),
    (["--build", "x", "char"], "x", kit.KIT),
    (["char", "--build", "x"], "x", kit.KIT),
    (["--build", "x", "--pdk", "nokit", "emit"], "x", "nokit"),
    (["--build", "x", "emit", "--build", "y", "--pdk", "nokit"], "y", "nokit"),
])
def test_build_and_pdk_on_either_side(monkeypatch, argv, build, pdk):
    monkeypatch.delenv("BUMTBF_PDK", raising=False)
    arguments = cli.parser().parse_args(argv)
    assert (arguments.build, arguments.pdk) == (build, pdk)


@pytest.mark.parametrize("only", ["", " , "])
def test_no_family_named_is_refused(capsys, only):
    with pytest.raises(SystemExit) as caught:
        cli.main(["char", "--cells", CELL, "--only", only])
    assert caught.value.code == 2
    assert "no family named" in capsys.readouterr().err


def test_family_named_twice_runs_once(tmp_path, queued):
    assert cli.main(["char", "--build", str(tmp_path), "--only", "capacitance,capacitance",
                     "--cells", f"{CELL},{CELL}"]) == 0
    assert families_of(queued) == [(CELL, "capacitance")]


def test_constraint_stands_for_its_parts(tmp_path, queued):
    assert cli.main(["char", "--cells", CELL, "--build", str(tmp_path), "--only",
                     "capacitance,constraint,constraint_hold_fall,delay"]) == 0
    assert [family for _, family in families_of(queued)] == [
        "constraint_hold_fall", "constraint_hold_rise", "constraint_setup_fall", "delay",
        "constraint_setup_rise", "capacitance"]
    queued.clear()
    assert cli.main(["char", "--cells", CELL, "--build", str(tmp_path), "--only", "constraint_setup_rise"]) == 0
    assert families_of(queued) == [(CELL, "constraint_setup_rise")]


def test_longest_units_go_first(tmp_path, queued):
    assert set(cli.ORDER) == set(store.FAMILIES)
    other = "sg13g2_dlhq_1"
    assert cli.main(["char", "--build", str(tmp_path), "--only", "capacitance,metastability",
                     "--cells", f"{CELL},{other}"]) == 0
    assert families_of(queued) == [(CELL, "metastability"), (other, "metastability"),
                                   (CELL, "capacitance"), (other, "capacitance")]


def test_changed_module_redoes_only_its_family(characterised, queued, tmp_path, monkeypatch):
    package = tmp_path / "bumtbf"
    shutil.copytree(store.PACKAGE, package, ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setattr(store, "PACKAGE", package)
    assert cli.main(["char", "--cells", CELL, "--build", str(characterised)]) == 0
    assert queued == []

    with open(package / "measure" / "constraint.py", "a") as handle:
        handle.write("\n")
    assert cli.main(["char", "--cells", CELL, "--build", str(characterised)]) == 0
    assert sorted(family for _, family in families_of(queued)) == sorted(
        [*store.CONSTRAINT_PARTS, *store.RELEASES])


def test_interrupted_char_says_so_once(tmp_path, monkeypatch, capsys):
    def run_units(units, build, jobs):
        raise workers.Interrupted(signal.SIGTERM)
    monkeypatch.setattr(workers, "run_units", run_units)
    assert cli.main(["char", "--cells", CELL, "--build", str(tmp_path), "--only", "capacitance"]) == 143
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and "interrupted by SIGTERM" in lines[0]


# a damaged or stale family file: char simulates it again, emit refuses it

PART = "constraint_setup_fall"


def damage(build, case):
    path = store.family_path(build, "typ", CELL, PART)
    if case in ("null", "number", "string"):
        path.write_text({"null": "null", "number": "42", "string": '"x"'}[case])
    elif case == "not utf-8":
        path.write_bytes(path.read_bytes().replace(b'"typ"', b'"\xfftyp"'))
    elif case == "unreadable":
        path.unlink()
        path.mkdir()
    elif case == "truncated":
        path.write_text(path.read_text()[:30])
    elif case == "copied":
        shutil.copyfile(store.family_path(build, "typ", CELL, "constraint_setup_rise"), path)
    else:
        record = json.loads(path.read_text())
        if case == "empty result":
            record["result"] = {}
        else:
            record["hash"] = "0" * 64
        path.write_text(json.dumps(record))
    return path


CASES = ["null", "number", "string", "not utf-8", "unreadable", "truncated", "copied",
         "empty result", "stale"]


@pytest.mark.parametrize("case", CASES)
def test_damaged_file_is_simulated_again(characterised, queued, case):
    damage(characterised, case)
    assert cli.main(["char", "--cells", CELL, "--build", str(characterised)]) == 0
    assert families_of(queued) == [(CELL, PART)]


@pytest.mark.parametrize("case", CASES)
def test_emit_refuses_a_damaged_file(characterised, capsys, case):
    path = damage(characterised, case)
    assert cli.main(["--build", str(characterised), "emit"]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1, lines
    assert lines[0].startswith(f"emit: refused {CELL}: ") and str(path) in lines[0]
    assert not (characterised / "lib").exists()


def test_emit_refuses_a_missing_part_and_names_each_problem(characterised, capsys):
    store.family_path(characterised, "typ", CELL, "constraint_hold_fall").unlink()
    damage(characterised, "null")
    assert cli.main(["emit", "--build", str(characterised)]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 2
    assert "holds null" in lines[0] and "missing family file" in lines[1]
    assert lines[1].endswith("constraint_hold_fall.json")


def test_emit_refuses_a_folder_that_is_no_cell(characterised, capsys):
    (characterised / "char" / "typ" / "notes").mkdir()
    (characterised / "char" / "typ" / "sg13g2_inv_1").mkdir()
    assert cli.main(["emit", "--build", str(characterised)]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert lines == ["emit: refused notes: unknown cell 'notes': not in "
                     "sg13g2_stdcell_typ_1p20V_25C.lib",
                     "emit: refused sg13g2_inv_1: sg13g2_inv_1 has neither an ff nor a latch "
                     "group"]
    assert not (characterised / "lib").exists()


def single_constraint_family(results):
    """The constraint family as one unit wrote it: both edges' tables in each arc."""
    arcs = []
    for kind in ("setup", "hold"):
        rise = results[f"constraint_{kind}_rise"]["arcs"][0]
        fall = results[f"constraint_{kind}_fall"]["arcs"][0]
        arcs.append(dict(rise, tables={"rise_constraint": rise["tables"]["rise_constraint"],
                                       "fall_constraint": fall["tables"]["fall_constraint"]}))
    return {"arcs": arcs}


@pytest.mark.parametrize("flags", [[], ["--liberty"]])
def test_emit_writes_liberty_from_the_parts(characterised, results, tmp_path, flags):
    assert cli.main(["emit", "--build", str(characterised), *flags]) == 0
    written = characterised / "lib" / "typ" / "bumtbf_typ.lib"

    # the families give the cell a metastability model, written beside its timing
    attributes, misses = model.cell_model(results["metastability"], results["balance"],
                                          kit.load_settings())
    assert misses == [] and attributes["metastability_lag_fall_ps"] == pytest.approx(47.14)
    corner = kit.corner("typ")
    families = {"delay": results["delay"], "capacitance": results["capacitance"],
                "constraint": single_constraint_family(results),
                **{name: results[name] for name in store.ASYNCHRONOUS + ("pulse",)},
                "attributes": attributes}
    expected = write_library(tmp_path / "expected.lib", kit.read_header(corner), corner,
                             [(kit.read_cell(CELL, corner), families)],
                             generator="bumtbf emit --liberty --corner typ")
    assert written.read_text() == expected.read_text()
    assert "fall_constraint" in written.read_text()
    assert "metastability_lag_rise_ps : 47.14;" in written.read_text()


def test_liberty_is_a_plain_flag():
    assert cli.parser().parse_args(["emit"]).liberty is False
    assert cli.parser().parse_args(["emit", "--liberty"]).liberty is True
    with pytest.raises(SystemExit):
        cli.parser().parse_args(["emit", "--liberty", "no"])


# bad input

def test_jobs_are_capped_at_the_units(tmp_path, monkeypatch, capsys):
    given = []

    def run_units(units, build, jobs):
        given.append((len(units), jobs))
        return [], []
    monkeypatch.setattr(workers, "run_units", run_units)
    argv = ["char", "--cells", CELL, "--build", str(tmp_path), "--only", "capacitance,delay"]
    assert cli.main([*argv, "--jobs", "2"]) == 0
    assert capsys.readouterr().out == ""
    assert cli.main([*argv, "--jobs", "3"]) == 0
    assert capsys.readouterr().out.splitlines() == ["--jobs 3 capped at 2, one worker for each unit"]
    assert cli.main([*argv, "--jobs", "5000"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "--jobs 5000 capped at 2, one worker for each unit"]
    assert given == [(2, 2), (2, 2), (2, 2)]


@pytest.mark.parametrize("command", [["char", "--cells", CELL, "--only", "capacitance"], ["emit"]])
def test_empty_build_is_refused(tmp_path, monkeypatch, queued, capsys, command):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["--build", "", *command]) == 2
    lines = capsys.readouterr().err.splitlines()
    assert lines == ["bumtbf: --build names no folder"]
    assert queued == [] and list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("blocked", ["", "char", "runs"])
def test_char_refuses_a_file_in_the_build(tmp_path, queued, capsys, blocked):
    build = tmp_path / "build"
    path = build / blocked
    path.parent.mkdir(exist_ok=True)
    path.write_text("x")
    assert cli.main(["char", "--cells", CELL, "--build", str(build), "--only", "capacitance"]) == 2
    assert capsys.readouterr().err.splitlines() == [f"bumtbf: {path} is not a folder"]
    assert queued == []


def refuse_probes_in(monkeypatch, folder):
    """Make every probe file in folder fail as a read-only folder does for a user.

    Root writes into a folder whatever its mode, so the folder's refusal is planted at the
    probe, which is what bumtbf uses to tell whether a folder can be written.
    """
    touch = Path.touch

    def refused(path, *args, **kwargs):
        if path.parent == folder:
            raise PermissionError(13, "Permission denied", str(path))
        return touch(path, *args, **kwargs)
    monkeypatch.setattr(Path, "touch", refused)


def test_char_refuses_a_read_only_build(tmp_path, queued, monkeypatch, capsys):
    build = tmp_path / "build"
    (build / "runs").mkdir(parents=True)
    refuse_probes_in(monkeypatch, build / "runs")
    assert cli.main(["char", "--cells", CELL, "--build", str(build), "--only", "capacitance"]) == 2
    assert capsys.readouterr().err.splitlines() == [
        f"bumtbf: {build / 'runs'} cannot be written (Permission denied)"]
    assert queued == []


def test_emit_refuses_a_build_that_is_a_file(tmp_path, capsys):
    build = tmp_path / "build"
    build.write_text("x")
    assert cli.main(["emit", "--build", str(build)]) == 2
    assert capsys.readouterr().err.splitlines() == [f"bumtbf: {build} is not a folder"]


# a build folder in a git work tree

def work_tree(root, tracked):
    """A git work tree whose index holds the files named, build/ being ignored."""
    subprocess.run(["git", "init", "-q", str(root)], check=True)
    (root / ".gitignore").write_text("build/\n")
    for name in tracked:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(f"tracked {name}\n")
    subprocess.run(["git", "-C", str(root), "add", "."], check=True)
    return root


def every_file(root):
    return {path: path.read_bytes() for path in sorted(root.rglob("*"))
            if path.is_file() and ".git" not in path.relative_to(root).parts}


def characterise_into(build, characterised):
    shutil.copytree(characterised / "char", build / "char")


COMMANDS = {"char": ["char", "--cells", CELL, "--only", "capacitance"], "emit": ["emit"]}


@pytest.mark.parametrize("command", COMMANDS)
def test_build_that_is_the_work_tree_is_refused(tmp_path, monkeypatch, characterised, queued,
                                                capsys, command):
    # emit --build . from the top once rewrote a committed report
    root = work_tree(tmp_path / "repository", ["reports/metastability_typ.csv"])
    characterise_into(root, characterised)
    before = every_file(root)
    monkeypatch.chdir(root)
    assert cli.main([*COMMANDS[command], "--build", "."]) == 2
    assert capsys.readouterr().err.splitlines() == [
        f"bumtbf: {root} is the top of a git work tree"]
    assert every_file(root) == before and queued == []

    # the same folder through a link
    (tmp_path / "link").symlink_to(root)
    assert cli.main([*COMMANDS[command], "--build", str(tmp_path / "link")]) == 2
    assert capsys.readouterr().err.splitlines() == [
        f"bumtbf: {root} is the top of a git work tree"]


@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("build, tracked", [
    ("reports", "reports/metastability_typ.csv"),
    ("design", "design/reports/metastability_typ.csv"),
    ("design/deeper", "design/deeper/notes/a/b.txt"),
])
def test_build_holding_tracked_files_is_refused(tmp_path, characterised, queued, capsys,
                                                command, build, tracked):
    root = work_tree(tmp_path / "repository", [tracked, "README.md"])
    characterise_into(root / build, characterised)
    before = every_file(root)
    assert cli.main([*COMMANDS[command], "--build", str(root / build)]) == 2
    assert capsys.readouterr().err.splitlines() == [
        f"bumtbf: {root / build} holds files that git tracks ({tracked})"]
    assert every_file(root) == before and queued == []


def test_refusal_names_the_count_of_tracked_files(tmp_path, queued, capsys):
    root = work_tree(tmp_path / "repository", ["reports/a.csv", "reports/b.csv", "reports/c.csv"])
    assert cli.main([*COMMANDS["char"], "--build", str(root / "reports")]) == 2
    assert capsys.readouterr().err.splitlines() == [
        f"bumtbf: {root / 'reports'} holds files that git tracks (reports/a.csv and 2 more)"]


@pytest.mark.parametrize("build", ["build", "build/typ", "other", "reports2"])
def test_build_without_tracked_files_in_a_work_tree_is_taken(tmp_path, monkeypatch, queued,
                                                            build):
    # build2 and reports2 share a prefix with tracked paths, and hold none of them
    work_tree(tmp_path / "repository", ["reports/metastability_typ.csv", "build2/notes.txt",
                                        "reports2.txt"])
    monkeypatch.chdir(tmp_path / "repository")
    assert cli.main([*COMMANDS["char"], "--build", build]) == 0
    assert families_of(queued) == [(CELL, "capacitance")]


def test_emit_into_the_ignored_build_of_a_work_tree(tmp_path, monkeypatch, characterised,
                                                    capsys):
    root = work_tree(tmp_path / "repository", ["reports/metastability_typ.csv"])
    characterise_into(root / "build", characterised)
    monkeypatch.chdir(root)
    assert cli.main(["emit"]) == 0
    assert (root / "build" / "reports" / "metastability_typ.csv").is_file()
    assert (root / "reports" / "metastability_typ.csv").read_text() == (
        "tracked reports/metastability_typ.csv\n")


def test_build_in_a_work_tree_without_git(tmp_path, monkeypatch, queued, capsys):
    # the top is known by its .git entry, and the tracked files need git to be listed
    root = work_tree(tmp_path / "repository", ["reports/metastability_typ.csv"])
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    monkeypatch.chdir(root)
    assert cli.main([*COMMANDS["char"], "--build", "."]) == 2
    assert capsys.readouterr().err.splitlines() == [
        f"bumtbf: {root} is the top of a git work tree"]
    assert cli.main([*COMMANDS["char"], "--build", "build"]) == 2
    assert capsys.readouterr().err.splitlines() == [
        f"bumtbf: {root / 'build'} is in the git work tree {root}, and git is not on PATH to "
        "list the files it tracks there"]

    # outside a work tree git is not needed
    assert cli.main([*COMMANDS["char"], "--build", str(tmp_path / "build")]) == 0
    assert families_of(queued) == [(CELL, "capacitance")]


def test_build_under_a_garbled_git_entry_is_refused(tmp_path, queued, capsys):
    root = tmp_path / "repository"
    root.mkdir()
    (root / ".git").write_text("not a git folder\n")
    assert cli.main([*COMMANDS["char"], "--build", str(root / "build")]) == 2
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"bumtbf: git cannot list the files it tracks under "
                               f"{root / 'build'} (fatal: ")
    assert queued == []


def errors(captured):
    """The lines of a failed emit, which writes nothing to stdout."""
    assert captured.out == ""
    return captured.err.splitlines()


def outputs(build):
    """Every file under the build outside char, with its text."""
    return {path.relative_to(build): path.read_bytes() for path in sorted(build.rglob("*"))
            if path.is_file() and "char" not in path.relative_to(build).parts}


def old_outputs(build):
    for name in ("lib/typ/bumtbf_typ.lib", "reports/metastability_typ.csv",
                 f"verilog/{CELL}.v"):
        (build / name).parent.mkdir(parents=True, exist_ok=True)
        (build / name).write_text(f"old {name}\n")
    return outputs(build)


@pytest.mark.parametrize("blocked", ["verilog", "reports", "lib/typ/bumtbf_typ.lib"])
def test_emit_with_a_blocked_output_writes_nothing(characterised, capsys, blocked):
    # a file where a folder is expected, or a folder where the file is expected
    old_outputs(characterised)
    path = characterised / blocked
    if path.suffix:
        path.unlink()
        path.mkdir()
    else:
        shutil.rmtree(path)
        path.write_text("x")
    before = outputs(characterised)

    assert cli.main(["emit", "--build", str(characterised), "--liberty", "--specify"]) == 1
    kind = "is a folder" if path.suffix else "is not a folder"
    assert errors(capsys.readouterr()) == [f"emit: {path} {kind}"]
    assert outputs(characterised) == before
    assert sorted(path.name for path in characterised.iterdir()) == sorted(
        ["char", "lib", "reports", "verilog"])


def test_emit_with_a_read_only_output_folder_writes_nothing(characterised, capsys, monkeypatch):
    before = old_outputs(characterised)
    refuse_probes_in(monkeypatch, characterised / "lib" / "typ")
    assert cli.main(["emit", "--build", str(characterised), "--specify", "--liberty"]) == 1
    assert errors(capsys.readouterr()) == [
        f"emit: {characterised / 'lib' / 'typ'} cannot be written (Permission denied)"]
    assert outputs(characterised) == before


def test_emit_puts_the_old_outputs_back_when_a_rename_fails(characterised, capsys, monkeypatch):
    before = old_outputs(characterised)
    report = characterised / "reports" / "metastability_typ.csv"
    replace = os.replace
    failed = []

    # the first rename onto the report fails, as on a full disk
    def failing(source, destination):
        if Path(destination) == report and not failed:
            failed.append(source)
            raise OSError(28, "No space left on device", str(source), None, str(destination))
        return replace(source, destination)
    monkeypatch.setattr(os, "replace", failing)
    assert cli.main(["emit", "--build", str(characterised), "--specify", "--liberty"]) == 1
    assert errors(capsys.readouterr()) == [
        f"emit: {report} cannot be written (No space left on device)"]
    assert outputs(characterised) == before
    assert sorted(path.name for path in characterised.iterdir()) == sorted(
        ["char", "lib", "reports", "verilog"])


def test_emit_names_an_old_output_it_cannot_put_back(characterised, capsys, monkeypatch):
    old_outputs(characterised)
    report = characterised / "reports" / "metastability_typ.csv"
    library = characterised / "lib" / "typ" / "bumtbf_typ.lib"
    kept = library.with_name(f".bumtbf_typ.lib.{os.getpid()}.old")
    replace = os.replace

    # the rename onto the report fails, and so does putting the old Liberty back
    def failing(source, destination):
        if Path(destination) == report and Path(source).parent != report.parent or \
                Path(source) == kept:
            raise OSError(28, "No space left on device", str(source), None, str(destination))
        return replace(source, destination)
    monkeypatch.setattr(os, "replace", failing)
    assert cli.main(["emit", "--build", str(characterised), "--specify", "--liberty"]) == 1
    assert errors(capsys.readouterr()) == [
        f"emit: {report} cannot be written (No space left on device), and {kept} could not "
        "be put back"]
    assert kept.read_text() == "old lib/typ/bumtbf_typ.lib\n"
    assert report.read_text() == "old reports/metastability_typ.csv\n"


def test_emit_over_old_outputs_keeps_no_copy(characterised, capsys):
    old_outputs(characterised)
    assert cli.main(["emit", "--build", str(characterised), "--specify", "--liberty"]) == 0
    assert sorted(outputs(characterised)) == [Path(name) for name in (
        "lib/typ/bumtbf_typ.lib", "reports/metastability_typ.csv", f"verilog/{CELL}.v")]
    assert all(not text.startswith(b"old ") for text in outputs(characterised).values())


def test_emit_into_a_fresh_build_leaves_no_folder_on_failure(characterised, capsys, monkeypatch):
    replace = os.replace

    def failing(source, destination):
        if Path(destination).parent == characterised / "reports":
            raise OSError(28, "No space left on device", str(source), None, str(destination))
        return replace(source, destination)
    monkeypatch.setattr(os, "replace", failing)
    assert cli.main(["emit", "--build", str(characterised), "--specify", "--liberty"]) == 1
    report = characterised / "reports" / "metastability_typ.csv"
    assert errors(capsys.readouterr()) == [
        f"emit: {report} cannot be written (No space left on device)"]
    assert [path.name for path in characterised.iterdir()] == ["char"]


def test_emit_checks_the_models_before_writing(characterised, capsys, monkeypatch):
    from bumtbf import model

    def refused(metastability, balance, settings):
        raise model.ModelError(f"{CELL}: garbled model")
    monkeypatch.setattr(model, "cell_model", refused)
    assert cli.main(["emit", "--build", str(characterised), "--specify", "--liberty"]) == 1
    assert errors(capsys.readouterr()) == [f"emit: {CELL}: garbled model"]
    assert [path.name for path in characterised.iterdir()] == ["char"]


def test_emit_leaves_no_staging(characterised, capsys):
    assert cli.main(["emit", "--build", str(characterised), "--specify", "--liberty"]) == 0
    assert sorted(path.name for path in characterised.iterdir()) == sorted(
        ["char", "lib", "reports", "verilog"])
    written = [line.removeprefix("wrote ") for line in capsys.readouterr().out.splitlines()]
    assert written == [str(characterised / name) for name in (
        f"verilog/{CELL}.v", "lib/typ/bumtbf_typ.lib", "reports/metastability_typ.csv")]



def test_signal_during_the_renames_waits_for_them(characterised, capsys, monkeypatch):
    # SIGTERM arrives while the replaced outputs are being removed
    old_outputs(characterised)
    unlink = Path.unlink

    def signalled(path, *args, **kwargs):
        if path.name.endswith(".old"):
            signal.pthread_kill(threading.main_thread().ident, signal.SIGTERM)
        return unlink(path, *args, **kwargs)
    monkeypatch.setattr(Path, "unlink", signalled)
    assert cli.main(["emit", "--build", str(characterised), "--specify", "--liberty"]) == 143
    assert errors(capsys.readouterr()) == [
        "bumtbf emit: interrupted by SIGTERM, every output already in place"]
    assert sorted(outputs(characterised)) == [Path(name) for name in (
        "lib/typ/bumtbf_typ.lib", "reports/metastability_typ.csv", f"verilog/{CELL}.v")]
    assert all(not text.startswith(b"old ") for text in outputs(characterised).values())
    assert sorted(path.name for path in characterised.iterdir()) == sorted(
        ["char", "lib", "reports", "verilog"])

LATCH = "sg13g2_dlhq_1"


def test_family_that_applies_to_no_named_cell_is_refused(tmp_path, queued, capsys):
    assert cli.main(["char", "--cells", LATCH, "--build", str(tmp_path), "--only", "clear"]) == 2
    assert capsys.readouterr().err.splitlines() == [
        f"{LATCH} typ clear: does not apply to this cell"]
    assert queued == []


def test_family_that_applies_to_some_cells_runs_on_those(tmp_path, queued, capsys):
    assert cli.main(["char", "--cells", f"{LATCH},{CELL}", "--build", str(tmp_path),
                     "--only", "clear,capacitance,non_seq"]) == 0
    assert capsys.readouterr().err.splitlines() == [
        f"{LATCH} typ clear: does not apply to this cell",
        f"{LATCH} typ non_seq: does not apply to this cell",
        f"{CELL} typ non_seq: does not apply to this cell"]
    assert families_of(queued) == [(CELL, "clear"), (LATCH, "capacitance"),
                                   (CELL, "capacitance")]


def test_families_left_out_by_default_are_not_named(tmp_path, queued, capsys):
    assert cli.main(["char", "--cells", LATCH, "--build", str(tmp_path)]) == 0
    assert capsys.readouterr().err == ""
    assert "clear" not in [family for _, family in families_of(queued)]
