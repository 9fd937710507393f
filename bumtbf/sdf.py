import contextlib
import math
import os
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from . import design as netlists
from . import files, kit, sdf_checks
from .workers import end_with_parent

SCRIPT = Path(__file__).resolve().parent / "tcl" / "sdf.tcl"
RESOLUTION = 0.1e-12
TIMEOUT = 600
STEPS = {"write": "write", "check": "read back"}

# OpenSTA's name of each Liberty timing type in its annotation reports; a type that
# write_sdf does not write keeps its own name, so that it shows as not annotated
ROLES = {"combinational": "delay", "combinational_rise": "delay", "combinational_fall": "delay",
         "rising_edge": "delay", "falling_edge": "delay", "clear": "delay", "preset": "delay",
         "three_state_enable": "delay", "three_state_disable": "delay",
         "three_state_enable_rise": "delay", "three_state_enable_fall": "delay",
         "three_state_disable_rise": "delay", "three_state_disable_fall": "delay",
         "setup_rising": "setup", "setup_falling": "setup",
         "hold_rising": "hold", "hold_falling": "hold",
         "recovery_rising": "recovery", "recovery_falling": "recovery",
         "removal_rising": "removal", "removal_falling": "removal",
         "min_pulse_width": "width", "minimum_period": "period"}

_TIMESCALES = {"us": 1e-6, "ns": 1e-9, "ps": 1e-12}


class SdfError(RuntimeError):
    pass


@dataclass
class Library:
    name: str
    path: Path
    time_unit: float          # seconds
    arcs: dict                # cell: {(role, from pin, to pin)}


@dataclass
class Design:
    written: Library
    kit_liberty: Path
    kit_library: str
    netlist: Path
    top: str
    sdc: Path


@dataclass
class Facts:
    kit_cells: list
    instances: list           # (instance levels, cell, library)
    sections: dict            # report name: lines
    non_seq: list = field(default_factory=list)


def show(levels):
    return "/".join(levels)


def read_written(path, corner=None, named=False):
    """The written library's name, time unit and the timing arcs of each cell.

    A corner given must be the Liberty's own. named is for a Liberty that --library names.
    """
    path = Path(path)
    if not path.is_file():
        raise SdfError(f"no Liberty file {path} (--library)" if named else
                       f"no written Liberty {path} (emit --liberty writes it)")
    text = path.read_text(errors="replace")
    try:
        library = parse_liberty(text)
    except (LibertyParserError, ValueError) as error:
        lines = str(error).strip().splitlines()
        raise SdfError(f"{path} is not readable Liberty: "
                       f"{lines[0] if lines else type(error).__name__}") from None
    if corner is not None:
        first = re.search(r"^[ \t]*cell\s*\(", text, re.MULTILINE)
        try:
            kit.check_liberty_corner(text[:first.start()] if first else text, corner, path)
        except kit.KitError as error:
            raise SdfError(str(error)) from None

    unit = kit.clean(library.get("time_unit"))
    if unit is None:
        raise SdfError(f"{path} has no time_unit")
    try:
        time_unit = kit.parse_unit(unit)
    except kit.KitError as error:
        raise SdfError(f"{path}: {error}") from None

    arcs = {}
    for cell in library.get_groups("cell"):
        found = set()
        for pin in cell.get_groups("pin"):
            for name in (kit.clean(arg) for arg in pin.args):
                for timing in pin.get_groups("timing"):
                    timing_type = kit.clean(timing.get("timing_type")) or "combinational"
                    role = ROLES.get(timing_type, timing_type)
                    if role in ("width", "period"):
                        found.add((role, name, name))
                        continue
                    related = (kit.clean(timing.get("related_pin")) or "").split()
                    if not related:
                        raise SdfError(f"{path}: {kit.clean(cell.args[0])} pin {name} has a "
                                       f"{timing_type} arc without related_pin")
                    found.update((role, source, name) for source in related)
        arcs[kit.clean(cell.args[0])] = found
    if not arcs:
        raise SdfError(f"{path} holds no cell")
    return Library(kit.clean(library.args[0]), path, time_unit, arcs)


def digits_for(unit):
    """Decimals of an SDF time in the unit that resolve RESOLUTION."""
    return max(0, math.ceil(math.log10(unit / RESOLUTION) - 1e-9))


def check_times(text, unit, digits):
    """The SDF's TIMESCALE is the unit, and every value is written with the digits."""
    header_end = text.find("(CELL")
    if header_end < 0:
        header_end = len(text)
    timescale = re.search(r"\(TIMESCALE\s+(\d+)\s*(us|ns|ps)\s*\)", text[:header_end])
    if not timescale:
        raise SdfError("no TIMESCALE in the SDF")
    scale = int(timescale.group(1)) * _TIMESCALES[timescale.group(2)]
    if not math.isclose(scale, unit, rel_tol=1e-9):
        raise SdfError(f"TIMESCALE {timescale.group(1)}{timescale.group(2)} is not the "
                       f"written Liberty's time unit {unit:g} s")
    for pair in re.findall(r"\((-?[\d.]+)::(-?[\d.]+)\)", text[header_end:]):
        for value in pair:
            if len(value.partition(".")[2]) != digits:
                raise SdfError(f"SDF value {value} does not have {digits} decimals")


def sdf_name(level, backslash=True):
    """One level of an instance path as SDF writes it, every character but a letter, a
    digit or an underscore escaped."""
    return "".join(character if character.isascii() and (character.isalnum()
                                                         or character == "_")
                   else "\\" + character
                   for character in level if backslash or character != "\\")


def sdf_path(levels):
    return "/".join(sdf_name(level) for level in levels)


_SDF_PATH = r"(?:\\.|[^\s()\\])+"


def restore_backslashes(text, instances):
    """Put back the backslashes that write_sdf drops from instance names.

    OpenSTA 3.1.0's write_sdf drops a backslash inside an escaped name instead of escaping
    it (Yosys names the ALU of a hierarchical subtractor out\\ALU_...), and read_sdf then
    finds no such instance. Every path so mangled is written again as it should be, and a
    mangled path that names another instance stops emit.
    """
    mangled, paths = {}, {}
    for levels, _, _ in instances:
        for end in range(1, len(levels) + 1):
            prefix = levels[:end]
            paths[sdf_path(prefix)] = prefix
    for right, prefix in paths.items():
        if "\\" in "".join(prefix):
            wrong = "/".join(sdf_name(level, False) for level in prefix)
            other = paths.get(wrong) or paths.get(mangled.get(wrong))
            if other is not None:
                raise SdfError(f"write_sdf drops the backslashes of {show(prefix)}, which then "
                               f"reads as {show(other)}")
            mangled[wrong] = right
    if not mangled:
        return text

    def instance(match):
        return f"(INSTANCE {mangled.get(match.group(1), match.group(1))})"

    def pin_path(path):
        levels = re.findall(r"(?:\\.|[^/\\])+", path)
        owner = "/".join(levels[:-1])
        return f"{mangled[owner]}/{levels[-1]}" if owner in mangled else path

    def interconnect(match):
        return f"(INTERCONNECT {pin_path(match.group(1))} {pin_path(match.group(2))}"

    text = re.sub(rf"\(INSTANCE ({_SDF_PATH})\)", instance, text)
    return re.sub(rf"\(INTERCONNECT ({_SDF_PATH}) ({_SDF_PATH})", interconnect, text)


def name_kit_cells(text, generator, kit_name, cells):
    """OpenSTA's PROGRAM field, naming also the cells linked from the kit's Liberty."""
    field = ' (PROGRAM "STA")\n'
    header = text[:text.find("(CELL")]
    if header.count(field) != 1:
        raise SdfError("write_sdf wrote no PROGRAM field")
    program = (f"OpenSTA write_sdf for {generator}, kit Liberty {kit_name} for "
               f"{' '.join(cells) or 'no cell'}")
    return text.replace(field, f' (PROGRAM "{program}")\n', 1)


def run_sta(design, step, sdf, digits=0):
    """Run the Tcl script for one step, failing on any warning or error it prints."""
    binary = shutil.which("sta")
    if binary is None:
        raise SdfError("OpenSTA (sta) is not on PATH")
    environment = dict(os.environ, BUMTBF_STEP=step,
                       BUMTBF_WRITTEN_LIBERTY=str(design.written.path),
                       BUMTBF_KIT_LIBERTY=str(design.kit_liberty),
                       BUMTBF_KIT_LIBRARY=design.kit_library, BUMTBF_NETLIST=str(design.netlist),
                       BUMTBF_TOP=design.top, BUMTBF_SDC=str(design.sdc), BUMTBF_SDF=str(sdf),
                       BUMTBF_DIGITS=str(digits))
    # OpenSTA runs in a session of its own, which is ended whole on a time-out or a signal,
    # and the kernel ends it too if emit is killed
    try:
        with subprocess.Popen([binary, "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                              env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                              text=True, start_new_session=True,
                              preexec_fn=partial(end_with_parent, os.getpid())) as process:
            try:
                stdout, stderr = process.communicate(timeout=TIMEOUT)
            except BaseException:
                with contextlib.suppress(ProcessLookupError):
                    os.killpg(process.pid, signal.SIGKILL)
                raise
    except subprocess.TimeoutExpired:
        raise SdfError(f"OpenSTA ({STEPS[step]}) did not end within {TIMEOUT} s") from None

    lines = (stdout + stderr).splitlines()
    messages = [line.strip() for line in lines if "Warning" in line or "Error" in line]
    if messages:
        more = len(messages) - 1
        tail = f" (and {more} more message{'s' if more > 1 else ''})" if more else ""
        raise SdfError(f"OpenSTA ({STEPS[step]}): {messages[0]}{tail}")
    if process.returncode != 0:
        last = next((line.strip() for line in reversed(lines) if line.strip()), "no output")
        raise SdfError(f"OpenSTA ({STEPS[step]}) ended with exit status {process.returncode}: "
                       f"{last}")
    return parse_output(lines)


def parse_output(lines):
    """Kit cells and instances as the script prints them, and the reports that follow."""
    facts = Facts([], [], {})
    section = None
    for line in lines:
        marker = re.fullmatch(r"bumtbf section (\w+)", line)
        cell = re.fullmatch(r"bumtbf kit_cell (\S+)", line)
        instance = re.fullmatch(r"bumtbf instance (\S+) (\S+) (\S+(?: \S+)*)", line)
        if marker:
            section = facts.sections.setdefault(marker.group(1), [])
        elif section is not None:
            section.append(line)
        elif line.startswith("bumtbf non_seq"):
            try:
                facts.non_seq.append(sdf_checks.parse(line))
            except sdf_checks.CheckError as error:
                raise SdfError(str(error)) from None
        elif cell:
            facts.kit_cells.append(cell.group(1))
        elif instance:
            cell, library, levels = instance.groups()
            facts.instances.append((tuple(netlists.unescape(level) for level in levels.split()),
                                    cell, library))
        elif line.strip():
            raise SdfError(f"OpenSTA printed a line that was not expected: {line.strip()}")
    return facts


def check_linking(facts, design, expected_kit_cells):
    """The kit copy holds the expected cells, and every instance links to one library."""
    if sorted(facts.kit_cells) != sorted(expected_kit_cells):
        lost = sorted(set(expected_kit_cells) - set(facts.kit_cells))
        kept = sorted(set(facts.kit_cells) - set(expected_kit_cells))
        raise SdfError(f"the kit copy {design.kit_liberty.name} lost {', '.join(lost) or 'none'} "
                       f"and kept {', '.join(kept) or 'none'}")

    registers = []
    for instance, cell, library in facts.instances:
        if library == design.written.name and cell in design.written.arcs:
            registers.append((instance, cell))
        elif library != design.kit_library or cell in design.written.arcs:
            raise SdfError(f"{show(instance)} ({cell}) is linked to library {library}")
    if not registers:
        raise SdfError(f"{design.netlist}: {design.top} holds no cell of {design.written.name}")
    return registers


# report_annotated_delay and report_annotated_check
_REPORT_LINES = re.compile(r"\s*Not\s*|(Delay|Check) type\s+Total\s+Annotated\s+Annotated"
                           r"|-+|\s*")
_COUNT = re.compile(r"(cell [a-z ]*arcs|constant arcs|internal net arcs"
                    r"|net arcs (from|to) primary (inputs|outputs))?\s*\d+(\s+\d+){1,2}\s*")
_ARC = re.compile(r" (delay|setup|hold|recovery|removal|nochange|width|skew) +(\S+) -> (\S+)"
                  r"(?: (.*))?")
_PERIOD = re.compile(r" period +(\S+)")


def pin(text, name):
    try:
        return netlists.path_name(text)
    except netlists.DesignError as error:
        raise SdfError(f"{name} report: {error}") from None


def annotation(lines, name):
    """Arcs listed as annotated and as not annotated in one report, as (role, from, to).

    Each pin is the tuple of its levels, the pin's own name last. An arc is listed once for
    each of its edges, so the lists keep repeats.
    """
    lists = {}
    current = None
    for line in lines:
        line = line.rstrip()
        if line in ("Annotated Arcs", "Unannotated Arcs"):
            current = lists.setdefault(line, [])
            continue
        if current is None:
            if _REPORT_LINES.fullmatch(line) or _COUNT.fullmatch(line):
                continue
            raise SdfError(f"{name} report: unparsed line {line.strip()!r}")
        arc = _ARC.fullmatch(line)
        period = _PERIOD.fullmatch(line)
        if arc:
            current.append((arc.group(1), pin(arc.group(2), name), pin(arc.group(3), name)))
        elif period:
            levels = pin(period.group(1), name)
            current.append(("period", levels, levels))
        elif line:
            raise SdfError(f"{name} report: unparsed line {line.strip()!r}")
    for title in ("Annotated Arcs", "Unannotated Arcs"):
        if title not in lists:
            raise SdfError(f"{name} report has no list of {title.lower()}")
    return lists["Annotated Arcs"], lists["Unannotated Arcs"]


def read_back(design, sdf, registers=None, non_seq=(), digits=0):
    """Read the SDF onto the netlist and require every arc of a characterised register.

    The non-sequential checks that emit added (non_seq) are missing from OpenSTA's annotation
    reports, so each is required among them and then read back with its written value.
    Gives the number of arcs annotated and of those not annotated in each report.
    """
    facts = run_sta(design, "check", sdf)
    if registers is None:
        registers = check_linking(facts, design, facts.kit_cells)

    annotated, unannotated, counts = set(), set(), {}
    for section in ("delay", "check"):
        if section not in facts.sections:
            raise SdfError(f"OpenSTA (read back) printed no {section} annotation report")
        found, missing = annotation(facts.sections[section], section)
        annotated.update(found)
        unannotated.update(missing)
        counts[section] = (len(found), len(missing))

    names = {instance for instance, _ in registers}
    expected = {(role, (*instance, source), (*instance, target))
                for instance, cell in registers
                for role, source, target in design.written.arcs[cell]
                if not role.startswith("non_seq_")}
    added = {(check.instance, check.role, check.related, check.constrained) for check in non_seq}
    problems = (expected - annotated) | {arc for arc in unannotated if arc[1][:-1] in names}
    problems |= {(role, (*instance, source), (*instance, target))
                 for instance, cell in registers
                 for role, source, target in design.written.arcs[cell]
                 if role.startswith("non_seq_")
                 and (instance, role.split("_")[2], source, target) not in added}
    if problems:
        listed = [f"{role} {show(source)} -> {show(target)}"
                  for role, source, target in sorted(problems)]
        shown = ", ".join(listed[:5]) + (", ..." if len(listed) > 5 else "")
        what = ("1 arc of a characterised register is" if len(listed) == 1 else
                f"{len(listed)} arcs of characterised registers are")
        raise SdfError(f"{what} not annotated by {Path(sdf).name}: {shown}")
    try:
        sdf_checks.compare(non_seq, facts.non_seq, digits)
    except sdf_checks.CheckError as error:
        raise SdfError(f"{Path(sdf).name}: {error}") from None
    return counts


def stage(netlist, sdc, corner, settings, liberty, staging, top=None, named=False):
    """Write the SDF of the netlist and the kit copy under staging as they go under the build.

    OpenSTA reads the given written Liberty, which may itself be staged by the same emit or
    named by --library.
    """
    netlist, sdc, staging = Path(netlist), Path(sdc), Path(staging)
    for path, what in ((netlist, "netlist"), (sdc, "SDC")):
        if not path.is_file():
            raise SdfError(f"no {what} file {path}")
    try:
        modules = netlists.read_netlist(netlist)
        top = netlists.choose_top(modules, netlist, sdc, top)
    except netlists.DesignError as error:
        raise SdfError(str(error)) from None
    if "/" in top or top in (".", ".."):
        raise SdfError(f"the top {top} cannot name the SDF file")
    written = read_written(liberty, corner, named)

    # kit copy
    kit_liberty = kit.kit_path("liberty", corner, settings)
    kit_text = kit_liberty.read_text()
    library = re.search(r"^\s*library\s*\(\s*\"?([^\s\"()]+)\"?\s*\)", kit_text, re.MULTILINE)
    if not library:
        raise SdfError(f"{kit_liberty} names no library")
    generator = f"bumtbf emit --sdf --corner {corner.name}"
    cells = sorted(written.arcs)
    origin = (f"generated by {generator} from {kit_liberty.name} of {kit.KIT}, without the "
              f"cells of {written.name} ({', '.join(cells)}), which OpenSTA reads first")
    try:
        copy_text = kit.without_cells(kit_text, cells, origin)
    except kit.KitError as error:
        raise SdfError(str(error)) from None
    try:
        kit_groups = kit.cell_groups(kit_text)
    except kit.KitError as error:
        raise SdfError(f"{kit_liberty}: {error}") from None
    expected_kit_cells = [cell for cell in kit_groups if cell not in written.arcs]

    # OpenSTA's own message of an undefined module comes with a second one from the link
    missing = netlists.undefined(modules, top, set(written.arcs) | set(kit_groups))
    if missing:
        parent, instance = missing
        raise SdfError(f"{netlist} line {instance.line}: instance {instance.name} of {parent} is "
                       f"of module {instance.module}, which neither the netlist nor a Liberty "
                       f"defines")

    design = Design(written, staging / "lib" / corner.name / f"kit_{corner.name}.lib",
                    library.group(1), netlist.resolve(), top, sdc.resolve())
    files.write_whole(design.kit_liberty, copy_text)

    # written by OpenSTA
    staged = staging / "sdf" / f"{top}_{corner.name}.sdf"
    staged.parent.mkdir(parents=True, exist_ok=True)
    digits = digits_for(written.time_unit)
    facts = run_sta(design, "write", staged, digits)
    registers = check_linking(facts, design, expected_kit_cells)
    if not staged.is_file():
        raise SdfError("OpenSTA wrote no SDF")
    text = restore_backslashes(staged.read_text(), facts.instances)
    try:
        text = sdf_checks.add(text, facts.non_seq, digits, sdf_path)
    except sdf_checks.CheckError as error:
        raise SdfError(str(error)) from None
    check_times(text, written.time_unit, digits)
    used = sorted({cell for _, cell, name in facts.instances if name == design.kit_library})
    files.write_whole(staged, name_kit_cells(text, generator, library.group(1), used))

    # read back onto the same netlist
    read_back(design, staged, registers, facts.non_seq, digits)
    return [design.kit_liberty, staged]
