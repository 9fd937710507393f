import argparse
import os
import sys
from pathlib import Path

from . import kit, store

SAMPLE = ["sg13g2_dfrbp_1"]
# the most expensive families go first so that the pool ends together
ORDER = ("constraint", "delay", "metastability", "capacitance")


def _cells(text):
    cells = [name.strip() for name in text.split(",") if name.strip()]
    if not cells:
        raise argparse.ArgumentTypeError("no cell named")
    return cells


def _jobs(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError("needs at least one worker")
    return value


def _setup(arguments):
    kit.check_pdk(arguments.pdk)
    kit.pdk_root()


def char(arguments):
    _setup(arguments)
    settings = kit.load_settings()
    corner = kit.corner(arguments.corner, settings)
    families = arguments.only or list(ORDER)
    unknown = set(families) - set(ORDER)
    if unknown:
        raise kit.KitError(f"unknown family {', '.join(sorted(unknown))} (known: {', '.join(ORDER)})")
    units = []
    for cell in arguments.cells:
        kit.read_cell(cell, corner, settings)
        expected = store.inputs_hash(cell, corner.name)
        for family in families:
            path = store.family_path(arguments.build, corner.name, cell, family)
            if not arguments.force and store.is_current(path, expected):
                print(f"{cell} {corner.name} {family}: current, not simulated again")
                continue
            units.append((cell, corner.name, family, expected))
    if not units:
        return 0

    from .workers import run_units
    _, failures = run_units(units, arguments.build, arguments.jobs)
    if failures:
        for cell, corner_name, family, error in failures:
            print(f"failed: {cell} {corner_name} {family}: {error}", file=sys.stderr)
        return 1
    return 0


def load_families(build, corner, cell, families=store.FAMILIES):
    expected = store.inputs_hash(cell, corner)
    loaded, problems = {}, []
    for family in families:
        try:
            record = store.read(store.family_path(build, corner, cell, family), expected)
            loaded[family] = record["result"]
        except store.StoreError as error:
            problems.append(str(error))
    return loaded, problems


def emit(arguments):
    _setup(arguments)
    if arguments.specify or arguments.sdf:
        print("emit: --specify and --sdf are not built yet (see signoff/pending)", file=sys.stderr)
        return 2
    from . import liberty

    settings = kit.load_settings()
    corner = kit.corner(arguments.corner, settings)
    root = Path(arguments.build) / "char" / corner.name
    cells = arguments.cells or sorted(path.name for path in root.iterdir() if path.is_dir()) \
        if root.is_dir() else arguments.cells
    if not cells:
        print(f"emit: nothing characterised under {root}", file=sys.stderr)
        return 1

    entries, refused = [], []
    for cell_name in cells:
        families, problems = load_families(arguments.build, corner.name, cell_name)
        if problems:
            refused.append((cell_name, problems))
            continue
        entries.append((kit.read_cell(cell_name, corner, settings), families))
    for cell_name, problems in refused:
        print(f"emit: refused {cell_name}: " + "; ".join(problems), file=sys.stderr)
    if refused:
        return 1

    header = kit.read_header(corner, settings)
    path = Path(arguments.build) / "lib" / corner.name / f"bumtbf_{corner.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_library(path, header, corner, entries,
                          generator=f"bumtbf emit --liberty --corner {corner.name}")
    print(f"wrote {path}")
    return 0


def parser():
    top = argparse.ArgumentParser(prog="bumtbf")
    top.add_argument("--pdk", default=os.environ.get("BUMTBF_PDK", kit.KIT))
    top.add_argument("--build", default="build")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("char", help="characterise cells with ngspice")
    command.add_argument("--corner", default="typ")
    command.add_argument("--cells", type=_cells, default=SAMPLE)
    command.add_argument("--only", type=_cells, help="families, comma separated")
    command.add_argument("--force", action="store_true")
    command.add_argument("--jobs", type=_jobs, default=len(os.sched_getaffinity(0)))
    command.set_defaults(handler=char)

    command = commands.add_parser("emit", help="write models from the characterised families")
    command.add_argument("--corner", default="typ")
    command.add_argument("--cells", type=_cells)
    command.add_argument("--liberty", action="store_true", default=True)
    command.add_argument("--specify", action="store_true")
    command.add_argument("--sdf", action="store_true")
    command.set_defaults(handler=emit)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (kit.KitError, store.StoreError) as error:
        print(f"bumtbf: {error}", file=sys.stderr)
        return 2
