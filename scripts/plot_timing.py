#!/usr/bin/env python3
"""Histogram of the median |error| per delay and slew table of each written cell, from build/lib/CORNER/kit_timing.json."""

import math
import sys
from pathlib import Path

import matplotlib

import report_input
from report_input import library_set, read, view_argument

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LIMIT_PCT = {"plain": 25, "extracted": 10}


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    view = view_argument(2)
    root = Path(__file__).resolve().parent.parent
    lib = root / "build" / "lib" / library_set(corner, view)
    report_input.program = "plot_timing"
    cells = read(lib / "kit_timing.json").get("cells") or []
    left = {entry.get("cell") for entry in read(lib / "left_out.json").get("left_out", [])}

    names, medians = [], []
    for cell in cells:
        if "cell" not in cell or not cell.get("table_medians_abs_pct"):
            sys.exit(f"plot_timing: an entry of {lib / 'kit_timing.json'} has no cell or no table medians")
        if cell["cell"] in left:
            continue
        values = list(cell["table_medians_abs_pct"].values())
        names.append(f"{cell['cell']} ({len(values)})")
        medians.append(values)
    if not medians:
        sys.exit(f"plot_timing: {lib / 'kit_timing.json'} holds no written cell")

    high = max(LIMIT_PCT[view], max(max(values) for values in medians))
    bins = [2.5 * k for k in range(math.ceil(high / 2.5) + 2)]
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.hist(medians, bins=bins, stacked=True, label=names)
    axes.axvline(LIMIT_PCT[view], color="black", linestyle=":", linewidth=1)
    axes.set_xlabel("median |error| % of one table against the kit")
    axes.set_ylabel("tables")
    axes.set_title(f"Delay and slew tables against the kit's {corner} Liberty ({sum(len(v) for v in medians)} tables)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    out = root / "reports" / f"kit_timing_{library_set(corner, view)}.png"
    out.parent.mkdir(exist_ok=True)
    figure.savefig(out, dpi=100, metadata={"Software": None})
    print(f"plot_timing: wrote {out.relative_to(root)}")


if __name__ == "__main__":
    main()
