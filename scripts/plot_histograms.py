#!/usr/bin/env python3
"""Histogram of log10(ours / kit) leakage per state, from build/lib/CORNER/kit_leakage.json."""

import math
import sys
from pathlib import Path

import matplotlib

import report_input
from report_input import library_set, read, view_argument

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    view = view_argument(2)
    root = Path(__file__).resolve().parent.parent
    report_input.program = "plot_histograms"
    source = root / "build" / "lib" / library_set(corner, view) / "kit_leakage.json"
    cells = read(source).get("cells")
    if not cells:
        sys.exit(f"plot_histograms: {source} compares no cell")

    names, ratios = [], []
    for cell in cells:
        values = []
        for state in cell["states"]:
            ours, kit = state["ours_w"], state["kit_w"]
            if not (ours > 0 and kit > 0):
                sys.exit(f"plot_histograms: {cell['cell']} {state['when']} has a leakage that is not positive")
            values.append(math.log10(ours / kit))
        names.append(f"{cell['cell']} ({len(values)})")
        ratios.append(values)

    low = math.floor(min(min(v) for v in ratios) * 4) / 4
    high = math.ceil(max(max(v) for v in ratios) * 4) / 4
    bins = [low + 0.125 * k for k in range(int(round((high - low) / 0.125)) + 1)]
    figure, axes = plt.subplots(figsize=(7, 4))
    axes.hist(ratios, bins=bins, stacked=True, label=names)
    for edge in (math.log10(0.6), math.log10(1.4)):
        axes.axvline(edge, color="black", linestyle=":", linewidth=1)
    axes.set_xlabel("log10(ours / kit), leakage power per state")
    axes.set_ylabel("states")
    axes.set_title(f"Leakage per state against the kit's {corner} Liberty ({sum(len(v) for v in ratios)} states)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    out = root / "reports" / f"kit_leakage_{library_set(corner, view)}.png"
    out.parent.mkdir(exist_ok=True)
    figure.savefig(out, dpi=100, metadata={"Software": None})
    print(f"plot_histograms: wrote {out.relative_to(root)}")


if __name__ == "__main__":
    main()
