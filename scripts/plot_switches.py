#!/usr/bin/env python3
"""On-state ISD against VSD of the four switch types at W = 4 um with their Rlin lines, from build/char/CORNER/switches.json,
beside the switches report of the bench's scope."""

import sys
from pathlib import Path

import matplotlib

import report_input
from report_input import bench_scope, fail, library_set, need, read, report_folder, view_argument, written

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TYPES = ("pfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt", "pfet_g5v0d10v5")
WIDTH = 4
RLIN_SPAN = 0.1
# the lines run a little past the fit so that the curve's bend away from them shows
LINE_END = 0.15


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    report_input.program = "plot_switches"
    view = view_argument(2)
    report_input.command = f"make r1 CORNER={corner}" + ("" if view == "plain" else f" VIEW={view}")
    root = Path(__file__).resolve().parent.parent
    path = root / "build" / "char" / corner / "switches.json"
    data = read(path)

    # The plot goes where the report of the r1 bench goes.
    bench = root / "build" / "cluster" / view / corner / "mult8_switches.json"
    scope = bench_scope(read(bench), bench.name)
    need(data, ("vdd", "switches"), path.name)
    vdd = data["vdd"]

    # one switch of each type at W = 4 um
    chosen = []
    for kind in TYPES:
        found = [entry for entry in data["switches"] if entry.get("type") == kind and entry.get("width") == WIDTH]
        if not found:
            fail(f"{path} has no {kind} switch at W = {WIDTH} um")
        entry = need(found[0], ("label", "length", "rlin", "on"), f"{path.name} {kind} W={WIDTH}")
        on = need(entry["on"], ("vsd", "isd"), f"{path.name} {entry['label']} on-state curve")
        if len(on["vsd"]) != len(on["isd"]) or not entry["rlin"] > 0:
            fail(f"{path.name} {entry['label']} has an on-state curve of unequal lists or an rlin that is not positive")
        chosen.append(entry)

    figure, panels = plt.subplots(1, 2, figsize=(10, 4.2))
    for axes, end in zip(panels, (vdd, 2 * RLIN_SPAN * vdd)):
        for colour, entry in zip(("tab:blue", "tab:orange", "tab:green", "tab:red"), chosen):
            points = [(v, i * 1e6) for v, i in zip(entry["on"]["vsd"], entry["on"]["isd"]) if v <= end * (1 + 1e-9)]
            axes.plot(*zip(*points), color=colour, linewidth=1.2, marker="o" if end < vdd else None, markersize=3,
                      label=f"{entry['label']}, L = {entry['length']:g} um")
            line_end = LINE_END * vdd
            axes.plot([0, line_end], [0, line_end / entry["rlin"] * 1e6], color=colour, linestyle="--", linewidth=1,
                      label=f"Rlin = {entry['rlin']:.0f} ohm")
        axes.axvline(RLIN_SPAN * vdd, color="black", linestyle=":", linewidth=1)
        axes.set_xlim(0, end)
        axes.set_ylim(bottom=0)
        axes.set_xlabel("VSD V")
        axes.set_ylabel("ISD uA")
    panels[0].set_title("whole sweep", fontsize=10)
    panels[1].set_title(f"linear region, fit up to {RLIN_SPAN:g} Vdd (dotted)", fontsize=10)
    panels[1].legend(fontsize=7)
    figure.suptitle(f"On-state current of the header switches at W = {WIDTH} um, VSG = {vdd:g} V, {corner}")
    figure.tight_layout()
    out = report_folder(root, scope) / f"switches_{library_set(corner, view)}.png"
    figure.savefig(out, dpi=100, metadata={"Software": None})
    written(root, out, scope)


if __name__ == "__main__":
    main()
