#!/usr/bin/env python3
"""Summed model and direct leakage of each cluster vector against the rail voltage, from build/cluster/VIEW/CORNER/mult8_leakage.json."""

import sys
from pathlib import Path

import matplotlib

import report_input
from report_input import bench_scope, library_set, read, report_folder, view_argument, written

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

POINT_KEYS = ("volts", "model", "direct", "in_domain")


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    view = view_argument(2)
    root = Path(__file__).resolve().parent.parent
    path = root / "build" / "cluster" / view / corner / "mult8_leakage.json"
    report_input.program = "plot_cluster"
    report_input.command = "make cluster"
    data = read(path)
    scope = bench_scope(data, path.name)
    vectors = data.get("vectors")
    if not vectors:
        sys.exit(f"plot_cluster: {path} has no vectors")
    for vector in vectors:
        if "vector" not in vector or "domain_floor" not in vector or not vector.get("points"):
            sys.exit(f"plot_cluster: a vector of {path} has no name, no domain_floor or no points")
        if any(key not in point for point in vector["points"] for key in POINT_KEYS):
            sys.exit(f"plot_cluster: a point of {vector['vector']} in {path} has no {', '.join(POINT_KEYS)}")

    figure, panels = plt.subplots(1, len(vectors), figsize=(4.2 * len(vectors), 4), sharex=True, squeeze=False)
    for axes, vector in zip(panels[0], vectors):
        points = sorted(vector["points"], key=lambda point: point["volts"])
        volts = [point["volts"] for point in points]

        # Log axes cannot show a current at or below zero, so such a point is left off the panel.
        model = [(v, point["model"] * 1e9) for v, point in zip(volts, points) if point["model"] > 0]
        direct = [(v, point["direct"] * 1e9) for v, point in zip(volts, points) if point["direct"] > 0]
        axes.plot(*zip(*model), color="tab:blue", linewidth=1.2, label="summed model")
        axes.plot(*zip(*direct), linestyle="none", marker="o", markersize=3.5, color="tab:orange", label="direct")

        # domain floor
        floor = vector["domain_floor"]
        if floor is None:
            axes.axvspan(min(volts), max(volts), color="0.85", label="outside the domain")
        else:
            axes.axvline(floor, color="black", linestyle=":", linewidth=1, label=f"domain floor {floor:.3f} V")
            if floor > min(volts):
                axes.axvspan(min(volts), floor, color="0.85")

        axes.set_yscale("log")
        axes.set_xlabel("rail voltage V")
        axes.set_title(vector["vector"], fontsize=10)
        axes.legend(fontsize=8)
    panels[0][0].set_ylabel("leakage nA")
    figure.suptitle(f"Summed model against the direct DC run of {data.get('top', 'the cluster')} at {corner}")
    figure.tight_layout()
    out = report_folder(root, scope) / f"cluster_{library_set(corner, view)}.png"
    figure.savefig(out, dpi=100, metadata={"Software": None})
    written(root, out, scope)


if __name__ == "__main__":
    main()
