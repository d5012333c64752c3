#!/usr/bin/env python3
"""Fails when a row of signoff/pending holds an accuracy check open, or cannot be read."""

import re
import sys
from fnmatch import fnmatchcase

# signoff checks and spec rows that judge accuracy, as CHECK or spec:ROW
ACCURACY_CHECKS = [
    "arcs",
    "reference",
    "spec:leakage_fit",
    "spec:kit_leakage_median",
    "spec:cluster_leakage",
    "spec:r1",
    "spec:timed_paths",
    "spec:baseline_drift",
]

# the project's own rows: cells, arcs or corners left out, parts not built, known weaknesses
PROJECT_NAMES = ("left_out", "unbuilt", "weak")

KEY_PART = re.compile(r"[A-Za-z0-9_*.+/-]+")


def parse_key(text):
    parts = text.split(":")
    if len(parts) < 2 or not all(KEY_PART.fullmatch(part) for part in parts):
        return None
    return parts


# The parts after NAME are compared with each entry as far as both reach. A key that stops
# early (opgate:spec) or holds a * (opgate:spec:*) covers the accuracy rows below it, so it
# counts as naming them.
def accuracy_check(parts):
    if parts[0] in PROJECT_NAMES:
        return None
    rest = parts[1:]
    for entry in ACCURACY_CHECKS:
        wanted = entry.split(":")
        if all(fnmatchcase(name, pattern) for pattern, name in zip(rest, wanted)):
            return entry
    return None


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: check_pending.py [signoff/pending]")
    path = sys.argv[1] if len(sys.argv) == 2 else "signoff/pending"

    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        print(f"check_pending: cannot read {path}: {error}", file=sys.stderr)
        sys.exit(2)

    rows = 0
    problems = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        rows += 1
        fields = text.split(None, 1)
        key = fields[0]
        reason = fields[1].strip() if len(fields) > 1 else ""

        parts = parse_key(key)
        if parts is None:
            problems.append(f"{path}:{number}: {key} is garbled, not a key of NAME:CHECK or NAME:CHECK:ITEM")
            continue
        check = accuracy_check(parts)
        if check:
            problems.append(f"{path}:{number}: {key} names the accuracy check {check}, which cannot be pending")
        if not reason:
            problems.append(f"{path}:{number}: {key} has no reason")

    counted = f"{rows} row" if rows == 1 else f"{rows} rows"
    if problems:
        for problem in problems:
            print(f"check_pending: {problem}", file=sys.stderr)
        found = "1 problem" if len(problems) == 1 else f"{len(problems)} problems"
        print(f"check_pending: {found} in {counted}", file=sys.stderr)
        sys.exit(1)
    print(f"check_pending: {counted}, none names an accuracy check")


if __name__ == "__main__":
    main()
