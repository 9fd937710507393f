import argparse
import re
import sys
from pathlib import Path

# accuracy checks that no row may waive as a whole. A row may name only a cell, edge or arc
# that was left out of the written library, with its measured error.
ACCURACY = {
    "reference": "kit median",
    "kit_median": "kit median",
    "unseen": "unseen points",
    "timed_paths": "timed paths",
    "tau_agreement": "tau agreement",
    "tau_methods": "tau agreement",
}
KEY_CHARACTERS = re.compile(r"[A-Za-z0-9_.*/+:-]")
EXPECTED = "expected NAME:CHECK or NAME:CHECK:ITEM in lower case and then the reason"
MEASURED = re.compile(r"\d+(\.\d+)?\s*(%|percent|ps)")


class PendingError(ValueError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"missing pending list {path}")
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as error:
        raise PendingError(f"unreadable pending list {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise PendingError(f"pending list {path} is not UTF-8 text") from None

    rows, first = [], {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        key = parts[0]
        problem = key_problem(key) if len(parts) == 2 else f"no reason after the key {key!r}"
        if problem:
            raise PendingError(f"{path}:{number}: unreadable row {line.strip()!r}: {problem}, "
                               f"{EXPECTED}")

        # a key in upper case is refused below, but a twin in another case is named as such
        folded = key.casefold()
        if folded in first:
            earlier, line_number = first[folded]
            if earlier == key:
                raise PendingError(f"{path}:{number}: {key} given twice, at lines "
                                   f"{line_number} and {number}")
            raise PendingError(f"{path}:{number}: {key} is {earlier} of line {line_number} "
                               f"given twice, since keys are compared case-folded")
        first[folded] = key, number
        if key != key.lower():
            raise PendingError(f"{path}:{number}: unreadable row {line.strip()!r}: the key "
                               f"{key!r} is not lower case, {EXPECTED}")
        rows.append((number, key, parts[1].strip()))
    return rows


def key_problem(key):
    """What keeps a key out of NAME:CHECK[:ITEM], case aside, or None."""
    parts = key.split(":")
    if len(parts) == 1:
        return f"the key {key!r} has no CHECK"
    if len(parts) > 3:
        return f"the key {key!r} has {len(parts)} parts"
    if "" in parts:
        return f"the key {key!r} has an empty part"
    stray = next((character for character in key if not KEY_CHARACTERS.match(character)), None)
    if stray:
        return f"the key {key!r} holds {stray!r}"
    if "*" in parts[1]:
        return f"the key {key!r} has '*' in its CHECK"
    for part in parts:
        if part.endswith("/"):
            return f"the part {part!r} of the key {key!r} ends with '/'"
        if part.startswith("/"):
            return f"the part {part!r} of the key {key!r} starts with '/'"
        if "//" in part:
            return f"the part {part!r} of the key {key!r} holds '//'"
    return None


def waived_accuracy(rows):
    """Rows that waive an accuracy check as a whole."""
    found = []
    for number, key, reason in rows:
        fields = key.split(":")
        for index, field in enumerate(fields):
            name = field.lower().replace("-", "_")
            check = next((ACCURACY[prefix] for prefix in ACCURACY if name.startswith(prefix)), None)
            if check is None:
                continue
            item = fields[index + 1] if index + 1 < len(fields) else ""
            # waived unless it names a cell, edge or arc with its measured error
            if not item or "*" in item or not MEASURED.search(reason):
                found.append((number, key, check))
            break
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bumtbf.check.pending")
    parser.add_argument("path", nargs="?", default="signoff/pending")
    arguments = parser.parse_args(argv)
    try:
        rows = read(arguments.path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2
    print(f"{arguments.path}: {len(rows)} open rows")
    for number, key, reason in rows:
        print(f"  {key}  {reason}")
    waived = waived_accuracy(rows)
    for number, key, check in waived:
        print(f"pending: line {number} waives the {check} accuracy check as a whole: {key}",
              file=sys.stderr)
    return 1 if waived else 0


if __name__ == "__main__":
    sys.exit(main())
