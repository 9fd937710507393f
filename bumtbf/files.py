import contextlib
import os
import shutil
import subprocess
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


def check_untracked(folder):
    """Refuse a build folder that is the top of a git work tree or holds files that git tracks.

    The top is known by its .git entry. Below it git must list the tracked files, and a
    folder in a work tree is refused when git is missing or cannot list them.
    """
    folder = Path(folder).resolve()
    if os.path.lexists(folder / ".git"):
        raise FolderError(f"{folder} is the top of a git work tree")
    top = next((parent for parent in folder.parents if os.path.lexists(parent / ".git")), None)
    if top is None:
        return folder

    git = shutil.which("git")
    if git is None:
        raise FolderError(f"{folder} is in the git work tree {top}, and git is not on PATH to "
                          "list the files it tracks there")
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("GIT_DIR", "GIT_WORK_TREE", "GIT_INDEX_FILE")}
    try:
        done = subprocess.run([git, "-C", str(top), "ls-files", "-z", "--",
                               f":(literal){folder.relative_to(top)}"],
                              env=environment, capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired:
        raise FolderError(f"git did not list the files it tracks under {folder} within "
                          "60 s") from None
    if done.returncode != 0:
        reason = next((line.strip() for line in done.stderr.splitlines() if line.strip()),
                      f"exit status {done.returncode}")
        raise FolderError(f"git cannot list the files it tracks under {folder} ({reason})")

    tracked = [name for name in done.stdout.split("\0") if name]
    if tracked:
        more = f" and {len(tracked) - 1} more" if len(tracked) > 1 else ""
        raise FolderError(f"{folder} holds files that git tracks ({tracked[0]}{more})")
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
