#!/usr/bin/env python3
"""Longest sensitisable paths of the mapped mult8, over every first vector and toggling input bit.

Reads build/mult8/mult8.json (make map). A pair qualifies for a named output when the output
toggles, exactly one path of toggling nets leads to it from the toggling input, and no net in
its fan-in may glitch (no instance there has two or more toggling inputs), which is the rule of
opgate's sensitise(). Prints the ten longest qualifying pairs and the ten longest by the first
two rules alone. Needs numpy.
"""

import json
import sys
from pathlib import Path

import numpy as np

root = Path(__file__).resolve().parents[3]
module = json.loads((root / "build" / "mult8" / "mult8.json").read_text())["modules"]["mult8"]
cells = [(name, {pin: bits[0] for pin, bits in cell["connections"].items()}) for name, cell in module["cells"].items()]
if any(not cell["type"].endswith("fa_1") for cell in module["cells"].values()):
    sys.exit("search: only fa_1 is evaluated here, and the mapping holds other cells")
ports = {name: port["bits"] for name, port in module["ports"].items()}
a_bits, b_bits, p_bits = ports["a"], ports["b"], ports["p"]
inputs = ("A", "B", "CIN")

driver = {}
for index, (name, pins) in enumerate(cells):
    for output in ("SUM", "COUT"):
        if output in pins:
            driver[pins[output]] = (index, output)

# dependency order
order, seen = [], set()


def visit(net):
    if net in seen or net not in driver:
        return
    seen.add(net)
    for pin in inputs:
        visit(cells[driver[net][0]][1][pin])
    order.append(net)


for net in list(driver):
    visit(net)

count = 1 << 16
every = np.arange(count, dtype=np.uint32)


def evaluate(a, b):
    value = {"0": np.zeros(count, bool), "1": np.ones(count, bool)}
    for k in range(8):
        value[a_bits[k]] = ((a >> k) & 1).astype(bool)
        value[b_bits[k]] = ((b >> k) & 1).astype(bool)
    for net in order:
        index, output = driver[net]
        x, y, z = (value[cells[index][1][pin]] for pin in inputs)
        value[net] = x ^ y ^ z if output == "SUM" else (x & y) | (x & z) | (y & z)
    return value


unique, clean = [], []
for port, bits in (("a", a_bits), ("b", b_bits)):
    for k in range(8):
        a, b = every & 0xFF, every >> 8
        if port == "a":
            a = a & ~np.uint32(1 << k)
        else:
            b = b & ~np.uint32(1 << k)
        first = evaluate(a, b)
        second = evaluate(a | np.uint32(1 << k) if port == "a" else a, b | np.uint32(1 << k) if port == "b" else b)
        source = bits[k]
        paths = {source: np.ones(count, np.int64)}
        length = {source: np.zeros(count, np.int64)}
        quiet = {source: np.ones(count, bool)}
        for net in order:
            pins = cells[driver[net][0]][1]
            toggles = first[net] != second[net]
            total = np.zeros(count, np.int64)
            longest = np.zeros(count, np.int64)
            moving = np.zeros(count, np.int64)
            calm = np.ones(count, bool)
            for pin in inputs:
                net_in = pins[pin]
                if net_in in ("0", "1"):
                    continue
                if net_in in paths:
                    total += paths[net_in]
                    longest = np.maximum(longest, np.where(paths[net_in] > 0, length[net_in] + 1, 0))
                    moving += paths[net_in] > 0
                calm &= quiet.get(net_in, np.ones(count, bool))
            paths[net] = np.where(toggles, np.minimum(total, 2), 0)
            length[net] = np.where(toggles, longest, 0)
            quiet[net] = calm & (moving <= 1)
        for j, net in enumerate(p_bits):
            if net not in paths:
                continue
            for found, rule in ((unique, paths[net] == 1), (clean, (paths[net] == 1) & quiet[net])):
                for where in np.nonzero(rule & (length[net] >= 10))[0]:
                    found.append((int(length[net][where]), f"{port}[{k}]", f"p[{j}]", int(a[where]), int(b[where])))

for title, found in (("no side input may glitch", clean), ("one toggling path only", unique)):
    found.sort(key=lambda entry: (-entry[0], entry[1], entry[2], entry[4], entry[3]))
    print(f"{title}: {len(found)} pairs of 10 stages or more")
    shown = set()
    for stages, toggle, output, a, b in found:
        if (toggle, output, a, b) in shown:
            continue
        shown.add((toggle, output, a, b))
        print(f"  {stages} stages: first a=0x{a:02X},b=0x{b:02X}, toggle {toggle}, output {output}")
        if len(shown) == 10:
            break
