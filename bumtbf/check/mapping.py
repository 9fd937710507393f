import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

from .. import files, kit

SCRIPT = Path(__file__).resolve().parents[1] / "yosys" / "map.ys"
TIMEOUT = 300

SEQUENTIAL = re.compile(r"^[ \t]*(ff|latch|ff_bank|latch_bank|statetable)\s*\(", re.MULTILINE)

# log lines that fail the mapping
PROBLEMS = [
    re.compile(r"^ERROR:"),
    re.compile(r"^Warning:"),
    re.compile(r"^Warnings: \d+ unique"),
    re.compile(r"^(\S+:\d+:\d+: )?(fatal error|error|warning):"),
    re.compile(r"^Build (succeeded|failed): (?!0 errors, 0 warnings)"),
    re.compile(r"^ABC: .*\b(Warning|Error|ERROR)\b"),
]
# ABC's scorr step prints this for every network without latches, which is every network
# that Yosys hands it here, so exactly this line is accepted.
ABC_NOTE = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'


class MappingError(RuntimeError):
    pass


def liberty_cells(path):
    """Text ahead of the first cell of a Liberty file, and its cell names, each mapped to
    whether the cell holds a register group."""
    path = Path(path)
    if not path.is_file():
        raise MappingError(f"missing Liberty {path}")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise MappingError(f"unreadable Liberty {path}: {error}") from None
    try:
        groups = kit.cell_groups(text)
    except kit.KitError as error:
        raise MappingError(f"Liberty {path}: {error}") from None
    if not groups:
        raise MappingError(f"Liberty {path} holds no cell")
    cells = {name: bool(SEQUENTIAL.search(group)) for name, group in groups.items()}
    first = next(iter(groups.values()))
    return text[:text.index(first)], cells


def first_problem(log):
    for line in log.splitlines():
        line = line.rstrip()
        if line == ABC_NOTE:
            continue
        if any(pattern.search(line) for pattern in PROBLEMS):
            return line.strip()
    return None


def run_yosys(script, folder, timeout=TIMEOUT):
    # abc hangs on a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run(["yosys", "-s", str(script)], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise MappingError("yosys is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MappingError(f"yosys did not end within {timeout} s") from None
    log = result.stdout + "\n" + result.stderr
    if result.returncode < 0:
        raise MappingError(f"yosys was killed by signal {-result.returncode}")
    problem = first_problem(log)
    if problem:
        raise MappingError(f"yosys: {problem}")
    if result.returncode != 0:
        raise MappingError(f"yosys ended with status {result.returncode}")
    return log


def top_cells(path):
    """Instances of the top module of a Yosys JSON netlist, name to cell."""
    try:
        design = json.loads(Path(path).read_text())
        tops = [(name, module) for name, module in design["modules"].items()
                if "top" in module.get("attributes", {})]
    except (OSError, ValueError, KeyError, AttributeError) as error:
        raise MappingError(f"unreadable Yosys netlist {path}: {error}") from None
    if len(tops) != 1:
        raise MappingError(f"Yosys netlist {path} has {len(tops)} top modules")
    name, module = tops[0]
    return name, {instance: cell["type"] for instance, cell in module.get("cells", {}).items()}


def classify(cells, written, kit_cells, liberty):
    """Registers by cell and kit cells by cell. Every register must be a written cell."""
    registers, others, problems = Counter(), Counter(), []
    for instance, cell in sorted(cells.items()):
        if cell in written:
            registers[cell] += 1
        elif cell.startswith("$"):
            problems.append(f"{instance} is left unmapped as {cell}")
        elif cell not in kit_cells:
            problems.append(f"{instance} is {cell}, a cell of neither Liberty")
        elif kit_cells[cell]:
            problems.append(f"{instance} is {cell}, a register that {liberty} does not hold")
        else:
            others[cell] += 1
    if problems:
        more = f" (and {len(problems) - 1} more)" if len(problems) > 1 else ""
        raise MappingError(problems[0] + more)
    if not registers:
        raise MappingError("the design holds no register")
    return registers, others


def same_file(first, second):
    try:
        return first.resolve() == second.resolve() or os.path.samefile(first, second)
    except (OSError, RuntimeError):
        return False


def check_netlist(netlist, inputs):
    """Refuse a netlist path that is a folder or one of the run's inputs."""
    for name, path in inputs.items():
        if same_file(netlist, path):
            raise MappingError(f"the netlist {netlist} is the {name} {path}")
    try:
        files.check_destination(netlist)
    except files.FolderError as error:
        raise MappingError(str(error)) from None


def map_design(rtl, liberty, corner_name, netlist, timeout=TIMEOUT):
    """Map rtl with Yosys, check every register and write the netlist. A failed run leaves
    an earlier netlist as it was."""
    netlist = Path(netlist)
    rtl, liberty = Path(rtl).resolve(), Path(liberty).resolve()
    check_netlist(netlist, {"design": rtl, "written Liberty": liberty, "Yosys script": SCRIPT})
    if not rtl.is_file():
        raise MappingError(f"missing design {rtl}")
    # read_slang takes its arguments unquoted
    if re.search(r'[\s"]', str(rtl)):
        raise MappingError(f"design path {rtl} holds white space or a quote")
    try:
        corner = kit.corner(corner_name)
        kit_liberty = kit.kit_path("liberty", corner)
    except kit.KitError as error:
        raise MappingError(str(error)) from None
    check_netlist(netlist, {"kit Liberty": kit_liberty})

    header, written = liberty_cells(liberty)
    try:
        kit.check_liberty_corner(header, corner, liberty)
    except kit.KitError as error:
        raise MappingError(str(error)) from None
    _, kit_cells = liberty_cells(kit_liberty)

    with tempfile.TemporaryDirectory(prefix="bumtbf_map_") as folder:
        folder = Path(folder)
        fields = {"written": liberty, "kit": kit_liberty, "rtl": rtl,
                  "netlist": folder / "mapped.v", "json": folder / "mapped.json"}
        script = folder / "map.ys"
        script.write_text(SCRIPT.read_text().format(**fields))
        run_yosys(script, folder, timeout)
        top, cells = top_cells(fields["json"])
        registers, others = classify(cells, written, kit_cells, liberty.name)
        files.write_whole(netlist, fields["netlist"].read_text())
    return top, registers, others


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bumtbf.check.mapping")
    parser.add_argument("rtl")
    parser.add_argument("--liberty", required=True, help="written Liberty of the corner")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--netlist", help="mapped netlist (default: build/map/RTL_CORNER.v)")
    arguments = parser.parse_args(argv)
    netlist = Path(arguments.netlist or
                   f"build/map/{Path(arguments.rtl).stem}_{arguments.corner}.v")
    try:
        top, registers, others = map_design(arguments.rtl, arguments.liberty,
                                            arguments.corner, netlist)
    except (MappingError, OSError) as error:
        print(f"mapping: {error}", file=sys.stderr)
        return 1
    held = ", ".join(f"{cell} {count}" for cell, count in sorted(registers.items()))
    print(f"mapping: {top} at {arguments.corner} in {netlist}: "
          f"{sum(registers.values())} registers of the written Liberty ({held}), "
          f"{sum(others.values())} kit cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
