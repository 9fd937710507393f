import os
from pathlib import Path

from .. import files, kit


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
