import contextlib
import os
import re
import shutil
import signal
import sys
import tempfile
from pathlib import Path

from .. import files, kit
from ..workers import SIGNALS, Interrupted, held

FIRST_CELL = re.compile(r"^[ \t]*cell\s*\(", re.MULTILINE)


class InputError(RuntimeError):
    pass


# arguments

def cell_names(text, option="--cells", single=False):
    """Names of a comma-separated list, once each, every one a cell of the kit's netlist."""
    expected = "a cell name" if single else "a comma-separated list of cell names"
    names = [name.strip() for name in text.split(",")]
    if not text.strip():
        raise InputError(f"{option} {text!r} is empty, {expected} is expected")
    if not all(names):
        raise InputError(f"{option} {text!r} holds an empty name, {expected} is expected")
    names = list(dict.fromkeys(names))
    if single and len(names) > 1:
        raise InputError(f"{option} {text!r} names {len(names)} cells, {expected} is expected")

    netlist = kit.kit_path("netlist")
    for name in names:
        try:
            kit.read_subckt(name, path=netlist)
        except kit.KitError:
            raise InputError(f"unknown cell {name!r}, not in the kit's netlist {netlist}") from None
    return names


def run_folder(text):
    """A --run-dir that is or can be made a folder, resolved, or None. Nothing is created."""
    if text is None:
        return None
    if not text:
        raise InputError("--run-dir '' names no folder, a folder is expected")
    path = Path(text)
    if path.is_dir():
        try:
            files.writable_folder(path)
        except files.FolderError as error:
            raise InputError(f"--run-dir {text}: {error}") from None
    elif os.path.lexists(path):
        what = "a file" if path.is_file() else "not a folder"
        raise InputError(f"--run-dir {text} is {what}, a folder is expected")
    else:
        try:
            files.check_destination(path)
        except files.FolderError as error:
            raise InputError(f"--run-dir {text} cannot be made: {error}") from None
    return path.resolve()


def output_file(text, option, inputs=()):
    """A path where a file can be written, resolved. Nothing is created, and no input is
    taken as an output."""
    if not text:
        raise InputError(f"{option} {text!r} names no file, a file path is expected")
    path = Path(text)
    if path.is_dir():
        raise InputError(f"{option} {text} is a folder, a file path is expected")
    try:
        files.check_destination(path)
    except files.FolderError as error:
        raise InputError(f"{option} {text} cannot be written: {error}") from None
    path = path.resolve()
    for given in inputs:
        if path == Path(given).resolve():
            raise InputError(f"{option} {text} is the Liberty {given}, which it would replace")
    return path


def check_corner(liberty, corner_name, settings=None):
    """The corner, whose nominal supply and temperature the Liberty's header must give."""
    corner = kit.corner(corner_name, settings)
    path = Path(liberty)
    if not path.is_file():
        raise InputError(f"no Liberty file {path}")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"unreadable Liberty file {path}: {error}") from None
    first = FIRST_CELL.search(text)
    kit.check_liberty_corner(text[:first.start()] if first else text, corner, path)
    return corner


# signals

class Stop:
    """SIGINT, SIGTERM or SIGHUP ends the check with one line and status 128 plus the signal,
    its temporary run folder removed.

    The handler ends the process itself. An exception raised from it, as char raises
    Interrupted, is lost when the signal lands in one of libngspice's callbacks, and the
    check then runs on.
    """

    def __init__(self, name):
        self.name = name
        self.scratch = None
        self.kept = None

    def __enter__(self):
        self.previous = {number: signal.signal(number, self._stop) for number in SIGNALS}
        return self

    def __exit__(self, *exception):
        if self.scratch is not None:
            shutil.rmtree(self.scratch, ignore_errors=True)
        for number, handler in self.previous.items():
            signal.signal(number, handler)

    def run_folder(self, given, prefix):
        """The given run folder, kept, or else a temporary one."""
        if given is not None:
            self.kept = given
            return given
        with held():
            self.scratch = Path(tempfile.mkdtemp(prefix=prefix))
        return self.scratch

    def _stop(self, number, frame):
        for each in SIGNALS:
            signal.signal(each, signal.SIG_IGN)
        with contextlib.suppress(Exception):
            sys.stdout.flush()
        note = ""
        if self.scratch is not None:
            shutil.rmtree(self.scratch, ignore_errors=True)
            note = ", its temporary run folder removed"
        elif self.kept is not None:
            note = f", decks kept in {self.kept}"
        os.write(2, f"{self.name}: {Interrupted(number)}{note}\n".encode())
        os._exit(128 + number)
