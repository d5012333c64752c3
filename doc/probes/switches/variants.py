#!/usr/bin/env python3
"""Probe decks of the r1 operating point, made from a rendered decks/cluster_r1.sp.

Usage: variants.py RENDERED.sp OUT.sp --hold {clamp,kink,ideal,none} --reltol A [--tighter B] [--vntol V]

RENDERED.sp is the deck of one switch and vector as opgate keeps it in build/cache/decks/
(its title line names the switch and the vector). The probe keeps the circuit, replaces how the
rail is held and the tolerances, and ends with one op, or two when --tighter is given, each
printing the drop Vdd - v(rail).
"""

import argparse
import re
import sys

KINK = "bclamp vdd rail i = {g} * max(0, {k} - v(rail))"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("rendered")
    parser.add_argument("out")
    parser.add_argument("--hold", choices=["clamp", "kink", "ideal", "none"], required=True)
    parser.add_argument("--reltol", required=True)
    parser.add_argument("--tighter")
    parser.add_argument("--vntol", default="1e-12")
    args = parser.parse_args()

    text = open(args.rendered).read()
    clamp = re.search(r"^bclamp vdd rail i = (\S+) \* \(\((\S+) - v\(rail\)\).*$", text, re.M)
    vdd = re.search(r"^vdd vdd 0 (\S+)$", text, re.M)
    if not clamp or not vdd or ".control" not in text:
        sys.exit(f"{args.rendered}: not an r1 deck of decks/cluster_r1.sp")
    circuit = text[:text.index(".control")]

    # the rail: the product's clamp, a clamp with a sharp knee at the same voltage, an ideal source,
    # or the switch alone
    hold = {"clamp": clamp.group(0),
            "kink": KINK.format(g=clamp.group(1), k=clamp.group(2)),
            "ideal": f"vrail rail 0 {vdd.group(1)}",
            "none": "* the rail is held by the switch alone"}[args.hold]
    circuit = circuit.replace(clamp.group(0), hold)
    circuit = re.sub(r"^\.option reltol=\S+", f".option reltol={args.reltol}", circuit, flags=re.M)
    circuit = re.sub(r"vntol=\S+", f"vntol={args.vntol}", circuit)

    control = f".control\nop\nlet drop = {vdd.group(1)} - v(rail)\nprint drop\n"
    if args.tighter:
        control += f"option reltol={args.tighter} vntol={float(args.vntol) / 10:g}\nop\nlet drop2 = {vdd.group(1)} - v(rail)\nprint drop2\n"
    open(args.out, "w").write(circuit + control + ".endc\n.end\n")


if __name__ == "__main__":
    main()
