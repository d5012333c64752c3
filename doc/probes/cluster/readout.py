#!/usr/bin/env python3
"""Sums the current into every transistor terminal above half the rail from the BSIM4 values
that a deck.py --devices deck printed, with the terminal split of src/leakage/mechanism.cpp.

usage: readout.py DECK.sp OUTPUT RAIL_VOLTS
"""
import json
import re
import sys

deck, output, rail = sys.argv[1], sys.argv[2], float(sys.argv[3])
devices = json.load(open(deck + ".devices.json"))
values = {}
for line in open(output):
    match = re.match(r"^(\S+) = (\S+)$", line.strip())
    if match:
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            pass

def volts(node):
    if node == "vv":
        return rail
    if node == "vss":
        return 0.0
    return values[node] if node in values else values["v(%s)" % node]

def into(terminal, pfet, v):
    t = -1 if pfet else 1
    forward = v["vds"] >= 0
    if terminal == "d":
        return ((t if forward else -t) * v["id"] + t * v["igidl"] - t * v["ibd"]
                + (t * (v["isub"] - v["igd"] - v["igcd"]) if forward else -t * (v["igd"] + v["igcs"])))
    if terminal == "s":
        return ((-t if forward else t) * v["id"] + t * v["igisl"] - t * v["ibs"]
                + (-t * (v["igs"] + v["igcs"]) if forward else t * (v["isub"] - v["igs"] - v["igcd"])))
    if terminal == "g":
        return t * (v["igs"] + v["igd"] + v["igcs"] + v["igcd"] + v["igb"])
    return -t * (v["igidl"] + v["igisl"]) + t * (v["ibd"] + v["ibs"]) - t * (v["isub"] + v["igb"])

cut = 0.0
for path, model, nodes in devices["conn"]:
    v = {p: values[f"{path}[{p}]"] for p in devices["params"]}
    for terminal, node in zip("dgsb", nodes):
        if volts(node) > rail / 2:
            cut += into(terminal, "pfet" in model, v)
print(f"cut = {cut:.7e}  i(vgnd) = {values.get('vgnd#branch')}  -i(vrail) = {-values.get('vrail#branch', float('nan'))}")
