#!/usr/bin/env python3
"""The largest number of ngspice workers alive at once in a log of opgate progress lines."""
import re
import sys

STARTED = re.compile(r"opgate: (?P<label>.+): ngspice worker (?P<pid>[0-9]+) started(?: after [0-9]+\.[0-9] s waiting for a slot)?")
ENDED = re.compile(r"opgate: (?P<label>.+): worker (?P<pid>[0-9]+) (?:done|failed) in [0-9]+\.[0-9] s")
# Anything that looks like a worker line must parse as one of the two above.
WORKER_LIKE = re.compile(r"ngspice worker|\bworker \S+ (?:done|failed)\b")


def largest_alive(lines):
    """(workers started, largest alive at once, line where it was first reached)"""
    alive = {}
    started = largest = reached = 0
    for number, line in enumerate(lines, 1):
        line = line.rstrip("\r\n")
        start = STARTED.fullmatch(line)
        end = ENDED.fullmatch(line)
        if start:
            pid = start["pid"]
            if pid in alive:
                raise ValueError(f"line {number}: worker {pid} started again while alive since line {alive[pid][1]}")
            alive[pid] = (start["label"], number)
            started += 1
            if len(alive) > largest:
                largest, reached = len(alive), number
        elif end:
            pid = end["pid"]
            if pid not in alive:
                raise ValueError(f"line {number}: worker {pid} ended without a start")
            label, _ = alive.pop(pid)
            if label != end["label"]:
                raise ValueError(f"line {number}: worker {pid} ended as '{end['label']}' but started as '{label}'")
        elif WORKER_LIKE.search(line):
            raise ValueError(f"line {number}: unparsed worker line: {line}")
    if started == 0:
        raise ValueError("no ngspice worker in the log")
    if alive:
        pid, (label, number) = min(alive.items(), key=lambda item: item[1][1])
        more = f", nor did {len(alive) - 1} more" if len(alive) > 1 else ""
        raise ValueError(f"worker {pid} ('{label}', line {number}) never ended{more}")
    return started, largest, reached


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: workers_alive.py LOG")
    try:
        with open(sys.argv[1], encoding="utf-8", errors="replace") as log:
            started, largest, reached = largest_alive(log)
    except (OSError, ValueError) as error:
        sys.exit(f"workers_alive: {sys.argv[1]}: {error}")
    print(f"workers = {started}")
    print(f"largest_alive = {largest}")
    print(f"first_reached_at_line = {reached}")


if __name__ == "__main__":
    main()
