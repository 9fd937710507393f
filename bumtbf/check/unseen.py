import argparse
import sys

from .. import kit, store
from .pending import PendingError, read as read_pending


class UnseenError(RuntimeError):
    pass


def judge(result, pending_keys, cell):
    """Lines for each data edge; an edge fails unless its unseen points pass,
    or it was rejected and stands on the pending list by name."""
    lines, failed = [], []
    edges = result.get("edges")
    if not isinstance(edges, dict) or set(edges) != {"rise", "fall"}:
        raise UnseenError(f"{cell}: metastability family has no rise and fall edges")
    for edge in ("rise", "fall"):
        entry = edges[edge]
        key = f"open:metastability:fit:{cell}/{edge}"
        if entry.get("rejected"):
            listed = key in pending_keys
            lines.append(f"{cell} data {edge}: fit rejected ({entry['rejected']}), "
                         f"{'listed as ' + key if listed else 'NOT on signoff/pending'}")
            if not listed:
                failed.append(edge)
            continue
        unseen = entry.get("unseen")
        if not isinstance(unseen, dict) or not isinstance(unseen.get("passed"), bool) \
                or not all(isinstance(unseen.get(key), (int, float))
                           for key in ("error", "error_relative")):
            raise UnseenError(f"{cell} data {edge}: no unseen-point result")
        lines.append(f"{cell} data {edge}: unseen points worst error "
                     f"{unseen['error'] * 1e12:.2f} ps ({unseen['error_relative'] * 100:.2f}%), "
                     f"{'passed' if unseen['passed'] else 'FAILED'}")
        if not unseen["passed"]:
            failed.append(edge)
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bumtbf.check.unseen")
    parser.add_argument("--build", default="build")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--cells", required=True)
    parser.add_argument("--pending", default="signoff/pending")
    arguments = parser.parse_args(argv)
    try:
        keys = {key for _, key, _ in read_pending(arguments.pending)}
        failures = 0
        for cell in arguments.cells.split(","):
            path = store.family_path(arguments.build, arguments.corner, cell, "metastability")
            expected = store.inputs_hash(cell, arguments.corner, "metastability")
            record = store.read(path, expected)
            lines, failed = judge(record["result"], keys, cell)
            print("\n".join(lines))
            failures += len(failed)
    except (UnseenError, PendingError, store.StoreError, kit.KitError) as error:
        print(f"unseen: {error}", file=sys.stderr)
        return 2
    print(f"unseen points: {'FAILED' if failures else 'passed'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
