import argparse
import contextlib
import os
import shutil
import signal
import sys
import tempfile
from pathlib import Path

from . import files, kit, store
from .liberty import LibertyError, check_both_active

SAMPLE = ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"]
# longest units first, so that the workers end together; the refined hold tables of
# sg13g2_dlhq_1 and sg13g2_dfrbp_1 are the longest units of the sample
ORDER = ("constraint_hold_fall", "constraint_hold_rise", "constraint_setup_fall", "clear",
         "delay", "non_seq", "constraint_setup_rise", "constraint_removal",
         "constraint_recovery", "metastability", "scan_metastability", "pulse", "balance",
         "capacitance")


def _names(what):
    def parse(text):
        names = list(dict.fromkeys(name.strip() for name in text.split(",") if name.strip()))
        if not names:
            raise argparse.ArgumentTypeError(f"no {what} named")
        return names
    return parse


def _jobs(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError("needs at least one worker")
    return value


def _setup(arguments):
    kit.check_pdk(arguments.pdk)
    kit.pdk_root()


def _build(text):
    # an empty --build would write into the working folder
    if not text:
        raise files.FolderError("--build names no folder")
    files.check_untracked(text)
    return Path(text)


def _interrupted(command, error, outcome):
    name = signal.Signals(error.signal_number).name
    print(f"bumtbf {command}: interrupted by {name}, {outcome}", file=sys.stderr)
    return 128 + error.signal_number


def families_named(names):
    """Families in the order they run, a group standing for its parts."""
    chosen = set()
    for name in names:
        if name not in store.FAMILIES and name not in store.GROUPS:
            known = ", ".join([*store.GROUPS, *ORDER])
            raise kit.KitError(f"unknown family {name} (known: {known})")
        chosen.update(store.GROUPS.get(name, (name,)))
    return [family for family in ORDER if family in chosen]


def char(arguments):
    _setup(arguments)
    build = _build(arguments.build)
    settings = kit.load_settings()
    corner = kit.corner(arguments.corner, settings)
    families = families_named(arguments.only or ORDER)
    named = set(families_named(arguments.only or ()))
    applies = {cell: store.cell_families(kit.read_cell(cell, corner, settings))
               for cell in arguments.cells}

    units, applied = [], False
    for family in families:
        for cell in arguments.cells:
            if family not in applies[cell]:
                if family in named:
                    print(f"{cell} {corner.name} {family}: does not apply to this cell",
                          file=sys.stderr)
                continue
            applied = True
            expected = store.inputs_hash(cell, corner.name, family)
            path = store.family_path(build, corner.name, cell, family)
            if not arguments.force and store.is_current(path, expected):
                print(f"{cell} {corner.name} {family}: current, not simulated again")
                continue
            units.append((cell, corner.name, family, expected))
    if not applied:
        return 2
    if not units:
        return 0

    # build folder
    for part in ("char", "runs"):
        files.writable_folder(build / part)

    jobs = min(arguments.jobs, len(units))
    if jobs < arguments.jobs:
        print(f"--jobs {arguments.jobs} capped at {jobs}, one worker for each unit")

    from .workers import Interrupted, run_units
    try:
        _, failures = run_units(units, build, jobs)
    except Interrupted as error:
        return _interrupted("char", error, "queued units cancelled, no partial family file left")
    if failures:
        for cell, corner_name, family, error in failures:
            print(f"failed: {cell} {corner_name} {family}: {error}", file=sys.stderr)
        return 1
    return 0


def load_families(build, corner, cell):
    """The families of a kit cell as the writer takes them, or the problems of their files."""
    loaded, problems = {}, []
    for family in store.cell_families(cell):
        try:
            path = store.family_path(build, corner, cell.name, family)
            loaded[family] = store.read(path, store.inputs_hash(cell.name, corner,
                                                                family))["result"]
        except store.StoreError as error:
            problems.append(str(error))
    if problems:
        return loaded, problems

    parts = {name: loaded.pop(name) for name in store.CONSTRAINT_PARTS}
    try:
        loaded["constraint"] = store.merge_constraint(parts)
    except store.StoreError as error:
        problems.append(str(error))

    try:
        check_both_active(cell, loaded)
    except LibertyError as error:
        problems.append(str(error))
    return loaded, problems


def stage_outputs(staging, corner, settings, entries, specify, library):
    """Write the Verilog models, the Liberty and its reports under staging, as asked."""
    from . import liberty, report, verilog

    header = kit.read_header(corner, settings)
    written = []
    if specify:
        generator = f"bumtbf emit --specify --corner {corner.name}"
        written += verilog.write_models(staging / "verilog", entries, header,
                                        settings["specify"], corner.name, generator)
    if library:
        generator = f"bumtbf emit --liberty --corner {corner.name}"
        written.append(liberty.write_library(
            staging / "lib" / corner.name / f"bumtbf_{corner.name}.lib", header, corner,
            entries, generator=generator))
        written.append(report.write_metastability_report(
            staging / "reports" / f"metastability_{corner.name}.csv",
            [(families["metastability"], families["balance"]) for _, families in entries],
            settings, generator))

        # the scan path's figures beside the model, which stays that of the data pin
        scans = [(families["scan_metastability"]["metastability"],
                  families["scan_metastability"]["balance"])
                 for _, families in entries if "scan_metastability" in families]
        if scans:
            written.append(report.write_metastability_report(
                staging / "reports" / f"scan_metastability_{corner.name}.csv", scans, settings,
                generator, note="data through the scan input with the scan enable high; the "
                                "written model is that of the data pin"))
    return written


def emit(arguments):
    _setup(arguments)
    if arguments.sdf and not arguments.sdc:
        print("emit: --sdf needs --sdc", file=sys.stderr)
        return 2
    for option, value in (("--sdc", arguments.sdc), ("--top", arguments.top),
                          ("--library", arguments.library)):
        if value is not None and not arguments.sdf:
            print(f"emit: {option} is read only with --sdf", file=sys.stderr)
            return 2
    if arguments.library is not None and arguments.liberty:
        print("emit: --sdf reads the Liberty that --liberty writes, so --library is not taken "
              "with --liberty", file=sys.stderr)
        return 2
    build = _build(arguments.build)

    from .workers import Interrupted, interruptible
    placed = []
    try:
        with interruptible():
            return emit_outputs(arguments, build, placed)
    except Interrupted as error:
        outcome = ("every output already in place" if placed else
                   "no output replaced and no staging folder left")
        return _interrupted("emit", error, outcome)


def emit_entries(arguments, build, corner, settings):
    """The characterised cells with their families, or None once the problems are printed."""
    root = build / "char" / corner.name
    cells = arguments.cells
    if cells is None and root.is_dir():
        cells = sorted(path.name for path in root.iterdir() if path.is_dir())
    if not cells:
        print(f"emit: nothing characterised under {root}", file=sys.stderr)
        return None

    entries, problems = [], []
    for name in cells:
        try:
            cell = kit.read_cell(name, corner, settings)
        except kit.KitError as error:
            problems.append(f"refused {name}: {error}")
            continue
        families, found = load_families(build, corner.name, cell)
        problems += [f"refused {name}: {problem}" for problem in found]
        if not found:
            entries.append((cell, families))
    for problem in problems:
        print(f"emit: {problem}", file=sys.stderr)
    return None if problems else entries


def emit_outputs(arguments, build, placed):
    """Stage every output named, the SDF from the staged Liberty, and place them together."""
    from . import liberty, model, sdf, verilog
    from .workers import held

    if os.path.lexists(build):
        files.writable_folder(build)
    settings = kit.load_settings()
    corner = kit.corner(arguments.corner, settings)
    models = arguments.liberty or arguments.specify or not arguments.sdf
    library = arguments.liberty or not (arguments.specify or arguments.sdf)

    # inputs
    entries = []
    if models:
        entries = emit_entries(arguments, build, corner, settings)
        if entries is None:
            return 1

    # A missed model is named once the outputs are in place, and the cell keeps its timing
    # without it. The metastability check, not emit, fails on the miss.
    notes = []
    if library:
        try:
            for cell, families in entries:
                attributes, misses = model.cell_model(families["metastability"],
                                                      families["balance"], settings)
                notes += [f"emit: {cell.name}: no metastability model: {miss}"
                          for miss in misses]
                families["attributes"] = attributes
        except model.ModelError as error:
            print(f"emit: {error}", file=sys.stderr)
            return 1

    # The SDF against a named library needs nothing from the build folder, which is made if
    # need be and removed again when nothing is placed in it.
    made = []
    if arguments.library is not None and not os.path.lexists(build):
        made = [build, *(folder for folder in build.parents if not os.path.lexists(folder))]
        try:
            build.mkdir(parents=True)
        except OSError as error:
            for folder in made:
                with contextlib.suppress(OSError):
                    folder.rmdir()
            print(f"emit: {build} cannot be made ({error.strerror or error})", file=sys.stderr)
            return 1
    if not os.path.isdir(build):
        print(f"emit: no build folder {build}", file=sys.stderr)
        return 1

    # Every output is staged first, so that a failure at any step, the SDF's included,
    # leaves the previous outputs as they were. A signal is held back while the files are
    # renamed into place and while the staging folder is removed.
    staging = None
    try:
        with held():
            staging = Path(tempfile.mkdtemp(prefix=".emit-", dir=build))
        written = []
        if models:
            written += stage_outputs(staging, corner, settings, entries, arguments.specify,
                                     library)
        if arguments.sdf:
            source = staging if library else build
            written_liberty = source / "lib" / corner.name / f"bumtbf_{corner.name}.lib"
            written += sdf.stage(arguments.sdf, arguments.sdc, corner, settings,
                                 arguments.library or written_liberty, staging, arguments.top,
                                 named=arguments.library is not None)
        with held():
            placed.extend(files.replace_all([(path, build / path.relative_to(staging))
                                             for path in written]))
    except (files.FolderError, liberty.LibertyError, verilog.VerilogError,
            sdf.SdfError) as error:
        print(f"emit: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"emit: {error.filename or 'an output'} cannot be written "
              f"({error.strerror or error})", file=sys.stderr)
        return 1
    finally:
        with held():
            if staging is not None:
                shutil.rmtree(staging, ignore_errors=True)
            for folder in [] if placed else made:
                with contextlib.suppress(OSError):
                    folder.rmdir()
    for note in notes:
        print(note, file=sys.stderr)
    for path in placed:
        print(f"wrote {path}")
    return 0


def _places(parser, pdk, build):
    parser.add_argument("--pdk", default=pdk)
    parser.add_argument("--build", default=build)


def parser():
    top = argparse.ArgumentParser(prog="bumtbf")
    _places(top, os.environ.get("BUMTBF_PDK", kit.KIT), "build")
    commands = top.add_subparsers(dest="command", required=True)

    # a subcommand's --pdk and --build override the top level's, which stay when not given
    command = commands.add_parser("char", help="characterise cells with ngspice")
    _places(command, argparse.SUPPRESS, argparse.SUPPRESS)
    command.add_argument("--corner", default="typ")
    command.add_argument("--cells", type=_names("cell"), default=SAMPLE)
    command.add_argument("--only", type=_names("family"),
                         help="families, comma separated (constraint stands for its parts)")
    command.add_argument("--force", action="store_true")
    command.add_argument("--jobs", type=_jobs, default=len(os.sched_getaffinity(0)))
    command.set_defaults(handler=char)

    command = commands.add_parser("emit", help="write models from the characterised families")
    _places(command, argparse.SUPPRESS, argparse.SUPPRESS)
    command.add_argument("--corner", default="typ")
    command.add_argument("--cells", type=_names("cell"))
    command.add_argument("--liberty", action="store_true",
                         help="write Liberty (also written when no other output is named)")
    command.add_argument("--specify", action="store_true",
                         help="write a Verilog model of each cell to BUILD/verilog")
    command.add_argument("--sdf", metavar="NETLIST",
                         help="write BUILD/sdf/TOP_CORNER.sdf for a mapped netlist")
    command.add_argument("--sdc", metavar="SDC", help="constraints of the --sdf netlist")
    command.add_argument("--top", metavar="MODULE",
                         help="top module of the --sdf netlist (default: the SDC's "
                              "current_design, else the one module that no other instantiates)")
    command.add_argument("--library", metavar="LIB",
                         help="written Liberty that the --sdf netlist is linked to (default: "
                              "BUILD/lib/CORNER/bumtbf_CORNER.lib)")
    command.set_defaults(handler=emit)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (kit.KitError, store.StoreError, files.FolderError) as error:
        print(f"bumtbf: {error}", file=sys.stderr)
        return 2
