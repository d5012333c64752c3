#!/usr/bin/env python3
"""Writes a batch deck of the whole mult8 cluster for the probes of doc/cluster_direct.md.

usage: deck.py OUT.sp [--vector a5,3c] [--solver klu|sparse] [--nodesets yes|no]
                      [--points V,V,...] [--devices] [--replay-of PRINTED_OUTPUT --rail V]

Run from the project's root after make map, with the kit's spinit settings in .spiceinit.
--devices saves the twelve BSIM4 values of every transistor for readout.py. --replay-of
writes the replay instead: each instance alone, its pins held at the net voltages that a
'print all' of the cluster deck gave at rail V.
"""
import argparse
import json
import os
import re

SEEDED = [0.136859199, 0.434957063, 0.858476217, 0.630609387, 0.427740595, 0.425680942, 0.419546904, 0.111098557]
PARAMS = ["id", "isub", "igidl", "igisl", "ibd", "ibs", "igs", "igd", "igb", "igcs", "igcd", "vds"]
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PORTS = "A B CIN VGND VNB VPB VPWR COUT SUM".split()

ap = argparse.ArgumentParser()
ap.add_argument("out")
ap.add_argument("--vector", default="a5,3c")
ap.add_argument("--solver", default="klu")
ap.add_argument("--nodesets", default="no")
ap.add_argument("--points", default=",".join("%.9g" % (1.8 * (k + 0.5) / 36) for k in range(36)) + "," + ",".join(map(str, SEEDED)))
ap.add_argument("--devices", action="store_true")
ap.add_argument("--replay-of")
ap.add_argument("--rail", type=float)
args = ap.parse_args()

# logic values from the mapped netlist
module = json.load(open("build/mult8/mult8.json"))["modules"]["mult8"]
a, b = (int(x, 16) for x in args.vector.split(","))
value = {}
for port, word in (("a", a), ("b", b)):
    for k, bit in enumerate(module["ports"][port]["bits"]):
        value[bit] = (word >> k) & 1
cells = list(module["cells"].values())
level = lambda x: int(x) if isinstance(x, str) else value.get(x)
done = set()
while len(done) < len(cells):
    for i, cell in enumerate(cells):
        pins = cell["connections"]
        ins = [level(pins[p][0]) for p in ("A", "B", "CIN")]
        if i in done or None in ins:
            continue
        value[pins["COUT"][0]] = int(sum(ins) >= 2)
        if "SUM" in pins:
            value[pins["SUM"][0]] = ins[0] ^ ins[1] ^ ins[2]
        done.add(i)

inputs = set(module["ports"]["a"]["bits"] + module["ports"]["b"]["bits"])
def node(x):
    if isinstance(x, str):
        return "vv" if x == "1" else "vss"
    if x in inputs:
        return "vv" if value[x] else "vss"
    return "n%d" % x

instances, nets = [], {}
for i, cell in enumerate(cells):
    pins = cell["connections"]
    names = [node(pins[p][0]) for p in ("A", "B", "CIN")]
    cout = node(pins["COUT"][0])
    nets[cout] = value[pins["COUT"][0]]
    if "SUM" in pins:
        total = node(pins["SUM"][0])
        nets[total] = value[pins["SUM"][0]]
    else:
        total = "x%d_sum" % i
        nets[total] = level(pins["A"][0]) ^ level(pins["B"][0]) ^ level(pins["CIN"][0])
    instances.append(["x%d" % i] + names + ["vss", "vss", "vv", "vv", cout, total])

head = [f"* mult8 {args.vector} probe", f".lib {PDK}/sky130A/libs.tech/combined/sky130.lib.spice tt", f".include {KIT}",
        ".option reltol=1e-4 abstol=1e-15 gmin=1e-17 itl1=1000 itl2=1000 method=trap", ".temp 25"]
if args.solver == "klu":
    head.append(".option klu")

if args.replay_of:
    volts = {}
    for line in open(args.replay_of):
        match = re.match(r"^(\S+) = (\S+)$", line.strip())
        if match:
            volts[match.group(1).lower()] = float(match.group(2))
    body, high = [], []
    for inst in instances:
        pins = []
        for port, net in zip(PORTS, inst[1:]):
            if net == "vss":
                pins.append("0")
                continue
            source = f"v{inst[0]}_{port.lower()}"
            level_volts = args.rail if net == "vv" else volts[net]
            body.append(f"{source} {inst[0]}_{port.lower()} 0 {level_volts:.15g}")
            pins.append(f"{inst[0]}_{port.lower()}")
            if level_volts > args.rail / 2:
                high.append(source)
        body.append(f"{inst[0]} {' '.join(pins)} sky130_fd_sc_hd__fa_1")
    control = [".control", "set numdgt=10", "op", "let cut = 0"] + [f"let cut = cut - i({s})" for s in high] + ["print cut", ".endc"]
    open(args.out, "w").write("\n".join(head + body + control + [".end"]) + "\n")
    raise SystemExit

points = [float(x) for x in args.points.split(",")]
body = ["vrail vv 0 %.9g" % points[0], "vgnd vss 0 0"] + [" ".join(inst + ["sky130_fd_sc_hd__fa_1"]) for inst in instances]
if args.nodesets == "yes":
    body += [".nodeset v(%s)=%g" % (n, 1.8 * v) for n, v in sorted(nets.items())]

saves, conn = [], []
if args.devices:
    subckt = re.search(r"\.subckt sky130_fd_sc_hd__fa_1 (.*?)\n(.*?)\.ends", open(KIT).read(), re.S)
    devices = [line.split()[:6] for line in subckt.group(2).splitlines() if line.startswith("X")]
    for inst in instances:
        mapped = dict(zip(PORTS, inst[1:]))
        for name, *terminals, model in devices:
            path = f"@m.{inst[0]}.{name.lower()}.m{model}"
            conn.append((path, model, [mapped.get(t, f"{inst[0]}.{t.lower()}") for t in terminals]))
            saves.append(".save " + " ".join(f"{path}[{p}]" for p in PARAMS))
    saves.append(".save all")
    json.dump({"conn": conn, "params": PARAMS}, open(args.out + ".devices.json", "w"))

control = [".control", "set numdgt=10"]
for rail in points:
    control += ["alter vrail dc=%.9g" % rail, "op", "print all" if args.devices else "print -i(vrail) i(vgnd)", "rusage time totiter"]
open(args.out, "w").write("\n".join(head + body + saves + control + [".endc", ".end"]) + "\n")
