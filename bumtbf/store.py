import hashlib
import json
import os
from pathlib import Path

from . import __version__, kit
from .bench import DECKS, prepare_netlist

PACKAGE = Path(__file__).resolve().parent
# the code that produces a family's numbers; the writers and checks are left out
MEASURING_CODE = ("spice.py", "bench.py", "kit.py", "logic.py", "netlist.py", "fit.py",
                  "measure/*.py")

FAMILIES = ("delay", "constraint", "capacitance", "metastability")


class StoreError(RuntimeError):
    pass


def family_path(build, corner, cell, family):
    return Path(build) / "char" / corner / cell / f"{family}.json"


def inputs_hash(cell, corner_name, settings_path=kit.SETTINGS):
    """Hash of everything a family's numbers depend on."""
    settings = kit.load_settings(settings_path)
    corner = kit.corner(corner_name, settings)
    digest = hashlib.sha256()
    digest.update(Path(settings_path).read_bytes())
    for deck in sorted(DECKS.glob("*.sp")):
        digest.update(deck.name.encode() + deck.read_bytes())
    for pattern in MEASURING_CODE:
        for source in sorted(PACKAGE.glob(pattern)):
            digest.update(source.name.encode() + source.read_bytes())
    for key in ("models", "spiceinit", "lef"):
        digest.update(kit.kit_path(key, settings=settings).read_bytes())
    digest.update(kit.kit_path("liberty", corner, settings).read_bytes())
    digest.update(prepare_netlist(cell, settings).encode())
    digest.update(__version__.encode())
    return digest.hexdigest()


def write(path, record):
    """Write a family file whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    os.replace(partial, path)


def read(path, expected_hash=None):
    path = Path(path)
    if not path.is_file():
        raise StoreError(f"missing family file {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StoreError(f"garbled family file {path}: {error}") from None
    for key in ("cell", "corner", "family", "hash", "result"):
        if key not in record:
            raise StoreError(f"family file {path} has no {key}")
    if expected_hash is not None and record["hash"] != expected_hash:
        raise StoreError(f"stale family file {path}: its inputs have changed")
    return record


def is_current(path, expected_hash):
    try:
        read(path, expected_hash)
    except StoreError:
        return False
    return True
