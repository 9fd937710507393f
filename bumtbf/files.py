import contextlib
import os
from pathlib import Path


class FolderError(RuntimeError):
    pass


def write_whole(path, text):
    """Write a text file whole or not at all, through a partial file renamed into place."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    try:
        partial.write_text(text, encoding="utf-8")
        os.replace(partial, path)
    except BaseException:
        partial.unlink(missing_ok=True)
        raise
    return path


def _existing(path):
    while not os.path.lexists(path) and path != path.parent:
        path = path.parent
    return path


def _probe(folder):
    probe = folder / f".probe{os.getpid()}"
    try:
        probe.touch(exist_ok=False)
        probe.unlink()
    except OSError as error:
        raise FolderError(f"{folder} cannot be written ({error.strerror})") from None


def writable_folder(folder):
    """Create the folder if need be and make and remove a file in it."""
    folder = Path(folder)
    existing = _existing(folder)
    if not existing.is_dir():
        raise FolderError(f"{existing} is not a folder")
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise FolderError(f"{folder} cannot be made ({error.strerror})") from None
    _probe(folder)
    return folder


def check_destination(path):
    """Refuse a path where a file cannot be placed, creating nothing."""
    path = Path(path)
    if path.is_dir():
        raise FolderError(f"{path} is a folder")
    existing = _existing(path.parent)
    if not existing.is_dir():
        raise FolderError(f"{existing} is not a folder")
    _probe(existing)


def _make_folders(folder, made):
    missing = []
    while not os.path.lexists(folder):
        missing.append(folder)
        folder = folder.parent
    for path in reversed(missing):
        path.mkdir()
        made.append(path)


def replace_all(pairs):
    """Move each staged file onto its destination, all of them or none.

    Every destination is checked first. A replaced file is kept under a hidden name beside
    its destination until all are in place, so that a failed rename puts back every file and
    folder as it was, and a file that cannot be put back stays where the error names it.
    """
    pairs = [(Path(staged), Path(destination)) for staged, destination in pairs]
    for _, destination in pairs:
        check_destination(destination)

    made, placed = [], []
    try:
        for staged, destination in pairs:
            try:
                _make_folders(destination.parent, made)
                kept = None
                if os.path.lexists(destination):
                    kept = destination.with_name(f".{destination.name}.{os.getpid()}.old")
                    os.replace(destination, kept)
                placed.append((destination, kept))
                os.replace(staged, destination)
            except OSError as error:
                raise FolderError(f"{destination} cannot be written ({error.strerror})") from None
    except BaseException as error:
        stranded = []
        for destination, kept in reversed(placed):
            try:
                if kept is None:
                    destination.unlink(missing_ok=True)
                else:
                    os.replace(kept, destination)
            except OSError:
                stranded.append(str(kept or destination))
        for folder in reversed(made):
            with contextlib.suppress(OSError):
                folder.rmdir()
        if stranded:
            raise FolderError(f"{error}, and {', '.join(stranded)} could not be put back") \
                from None
        raise

    for _, kept in placed:
        if kept is not None:
            kept.unlink()
    return [destination for _, destination in pairs]
