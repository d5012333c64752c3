#!/usr/bin/env python3
"""Delay error against load of one fa_1 arc in both views, from kit_timing.json of both library sets."""

import sys
from pathlib import Path

import matplotlib

import report_input
from report_input import library_set, read

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CELL = "fa_1"
TABLE = "A to COUT when !B&CIN cell_rise"
STYLE = {"plain": "o-", "extracted": "s-"}


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    root = Path(__file__).resolve().parent.parent
    report_input.program = "plot_views"
    report_input.command = "make lib VIEW=plain and make lib VIEW=extracted"

    figure, axes = plt.subplots(figsize=(7, 4))
    for view, style in STYLE.items():
        path = root / "build" / "lib" / library_set(corner, view) / "kit_timing.json"
        entry = next((cell for cell in read(path).get("cells", []) if cell.get("cell") == CELL), None)
        points = (entry or {}).get("table_points", {}).get(TABLE)
        if not points:
            sys.exit(f"plot_views: {path} has no points of {CELL} {TABLE}")
        # the slew nearest the middle of the grid's slews
        slews = sorted({point[0] for point in points})
        slew = slews[len(slews) // 2]
        row = sorted((point[1], point[2]) for point in points if point[0] == slew)
        axes.plot([load * 1e15 for load, _ in row], [error for _, error in row], style, label=f"{view}, slew {slew * 1e12:.0f} ps")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xscale("log")
    axes.set_xlabel("load fF")
    axes.set_ylabel("delay error % against the kit")
    axes.set_title(f"{CELL} {TABLE} at {corner}")
    axes.legend(fontsize=8)
    figure.tight_layout()
    out = root / "reports" / f"views_{corner}.png"
    out.parent.mkdir(exist_ok=True)
    figure.savefig(out, dpi=100, metadata={"Software": None})
    print(f"plot_views: wrote {out.relative_to(root)}")


if __name__ == "__main__":
    main()
