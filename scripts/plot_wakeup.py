#!/usr/bin/env python3
"""Twu and Ewu error histograms and VV(t) of one transient against the closed form, from build/cluster/VIEW/CORNER/mult8_wakeup.json."""

import math
import sys
from pathlib import Path

import matplotlib

import report_input
from report_input import bench_scope, fail, library_set, need, need_list, need_numbers, read, report_folder, view_argument, written

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

WAKE_FRACTION = 0.99


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    report_input.program = "plot_wakeup"
    view = view_argument(2)
    report_input.command = f"make wakeup CORNER={corner}" + ("" if view == "plain" else f" VIEW={view}")
    root = Path(__file__).resolve().parent.parent
    path = root / "build" / "cluster" / view / corner / "mult8_wakeup.json"
    data = read(path)
    where = path.name
    scope = bench_scope(data, where)
    need(data, ("top", "vsleep", "paper_twu_error_pct", "paper_ewu_error_pct", "points"), where)
    need_numbers(data, ("vsleep", "paper_twu_error_pct", "paper_ewu_error_pct"), where)
    vsleep = data["vsleep"]

    # errors of both figures
    histograms = []
    for figure, paper in (("twu", data["paper_twu_error_pct"]), ("ewu", data["paper_ewu_error_pct"])):
        if figure not in data:
            fail(f"{where} has no {figure}; no point passed, so there is nothing to plot")
        entries = need_list(need(data[figure], ("entries",), f"{where} {figure}")["entries"], f"{where} {figure} entries")
        errors = [need_numbers(need(entry, ("error_pct",), f"{where} {figure} entry {n}"), ("error_pct",),
                               f"{where} {figure} entry {n}")["error_pct"] for n, entry in enumerate(entries)]
        histograms.append((figure, paper, errors))

    # the first point with a rail waveform
    points = need_list(data["points"], f"{where} points")
    chosen = next((point for point in points if isinstance(point, dict) and "rail" in point), None)
    if chosen is None:
        fail(f"{where} has no point with a rail waveform to plot")
    label = f"{chosen.get('switch')}, {chosen.get('vector')}"
    need(chosen, ("model_r1", "direct_r1", "tau", "t50", "t99", "model_twu"), f"{where} {label}")
    need_numbers(chosen, ("model_r1", "direct_r1", "tau", "t50", "t99", "model_twu"), f"{where} {label}")
    rail = need(chosen["rail"], ("time", "volts"), f"{where} {label} rail")
    time, volts = rail["time"], rail["volts"]
    if len(time) < 2 or len(time) != len(volts):
        fail(f"{where} {label} rail has fewer than 2 samples or unequal lists")
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) for value in time + volts):
        fail(f"{where} {label} rail holds a value that is not a finite number")

    figure, panels = plt.subplots(1, 3, figsize=(15, 4.2))
    for axes, (name, paper, errors) in zip(panels, histograms):
        top = max(errors + [paper]) * 1.15
        axes.hist(errors, bins=max(5, min(20, len(errors))), range=(0, top), color="tab:blue", edgecolor="black")
        axes.axvline(paper, color="tab:red", linewidth=1.5, label=f"paper's average {paper:g}%")
        mean = sum(errors) / len(errors)
        axes.axvline(mean, color="black", linestyle="--", linewidth=1, label=f"our mean {mean:.2f}%")
        axes.set_xlim(0, top)
        axes.set_xlabel(f"|{name.capitalize()} error| %, model against transient")
        axes.set_ylabel("points")
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.set_title(f"{name.capitalize()} error, {len(errors)} points", fontsize=10)
        axes.legend(fontsize=7)

    # rail against the exponential from SLEEP's 50% point
    axes = panels[2]
    r1, tau, t50 = chosen["model_r1"], chosen["tau"], chosen["t50"]
    axes.plot([t * 1e9 for t in time], volts, color="tab:blue", linewidth=1.2, label="transient")
    model_time = [t for t in time if t >= t50]
    axes.plot([t * 1e9 for t in model_time], [r1 + (vsleep - r1) * math.exp(-(t - t50) / tau) for t in model_time],
              color="tab:orange", linestyle="--", linewidth=1.2, label=f"r1 + (Vsleep - r1) exp(-(t - t50)/tau), tau = {tau * 1e9:.3g} ns")
    axes.axhline(WAKE_FRACTION * chosen["direct_r1"], color="black", linestyle=":", linewidth=1, label="0.99 r1")
    axes.axvline(chosen["t99"] * 1e9, color="tab:blue", linestyle=":", linewidth=1,
                 label=f"transient t99 = {chosen['t99'] * 1e9:.3f} ns")
    axes.axvline((t50 + chosen["model_twu"]) * 1e9, color="tab:orange", linestyle=":", linewidth=1,
                 label=f"t50 + model Twu = {(t50 + chosen['model_twu']) * 1e9:.3f} ns")
    axes.set_xlim(0, time[-1] * 1e9)
    axes.set_xlabel("time ns")
    axes.set_ylabel("VV V")
    axes.set_title(f"VV(t) behind {label}", fontsize=10)
    axes.legend(fontsize=7, loc="lower right")

    figure.suptitle(f"Wakeup of {data['top']} at {corner}{'' if view == 'plain' else f', {view} view'}")
    figure.tight_layout()
    out = report_folder(root, scope) / f"wakeup_{library_set(corner, view)}.png"
    figure.savefig(out, dpi=100, metadata={"Software": None})
    written(root, out, scope)


if __name__ == "__main__":
    main()
