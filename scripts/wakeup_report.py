#!/usr/bin/env python3
"""Writes wakeup_CORNER.md from build/cluster/VIEW/CORNER/mult8_wakeup.json, into reports/ for a release-scope bench
and build/reports/ for a CI-scope one."""

import math
import sys
from pathlib import Path

import report_input
from report_input import bench_scope, fail, library_set, need, need_failed, need_list, need_numbers, read, view_argument, write_report

report_input.program = "wakeup_report"

PAPER = "A Polynomial Based Approach to Wakeup Time and Energy Estimation in Power-Gated Logic Clusters"
PAPER_TWU_PCT = 21.1
PAPER_EWU_PCT = 17.1
WAKE_FRACTION = 0.99
SETTLED_FRACTION = 0.995
VIEW_TEXT = {"plain": "plain view (the kit's SPICE netlists, with no diffusion areas or wiring)",
             "extracted": "extracted view (our C-only extraction of the kit's layout)"}
# the CL ratio of reports/views_tt.md, `make views-report` at 9ee630b: 2292.33 fF against 1252.76 fF
EXTRACTED_UNBUILT = ("The extracted view's wakeup is not built yet. Its CL is 1.83 times the plain one, so the laid-out "
                     "cluster wakes more slowly and draws more energy than these figures.")
STOP_TWU_MULTIPLE = 10

BENCH_KEYS = ("top", "netlist", "corner", "view", "scope", "vdd", "temp", "vsleep", "options", "cl", "sleep_edge",
              "steps_per_tau", "paper_twu_error_pct", "paper_ewu_error_pct", "points", "failed")
MODEL_NUMBERS = ("width", "length", "rlin", "cl", "model_r1", "direct_r1", "tau", "model_twu", "model_ewu")
MODEL_KEYS = ("switch", "device", "vector") + MODEL_NUMBERS
RUN_NUMBERS = ("twu", "ewu", "twu_error_pct", "ewu_error_pct", "t50", "t99", "inrush_peak", "inrush_time", "end_time",
               "end_rail", "step", "load_seconds", "run_seconds")
RUN_KEYS = RUN_NUMBERS + ("key", "from_cache", "rail")
# figure, its key in the file, the point's model and transient keys, the paper's average
FIGURES = (("twu", "model_twu", "twu", PAPER_TWU_PCT), ("ewu", "model_ewu", "ewu", PAPER_EWU_PCT))


def close(a, b, relative=1e-9):
    return abs(a - b) <= relative * max(abs(a), abs(b))


def signed_pct(model, measured):
    return 100 * (model - measured) / measured


def read_bench(path, corner, view):
    report_input.command = f"make wakeup CORNER={corner}" + ("" if view == "plain" else f" VIEW={view}")
    data = read(path)
    where = path.name
    need(data, BENCH_KEYS, where, may_be_empty=("failed",))
    need_numbers(data, ("vdd", "temp", "vsleep", "steps_per_tau", "paper_twu_error_pct", "paper_ewu_error_pct"), where)
    if data["corner"] != corner or data["view"] != view:
        fail(f"{path} was made at corner {data['corner']} in the {data['view']} view, not {corner} in the {view} view")
    bench_scope(data, where)
    for key, value in (("paper_twu_error_pct", PAPER_TWU_PCT), ("paper_ewu_error_pct", PAPER_EWU_PCT)):
        if data[key] != value:
            fail(f"{where} holds a {key} of {data[key]:g}, not the paper's {value:g}")
    need_numbers(need(data["cl"], ("ours", "kit"), f"{where} cl"), ("ours", "kit"), f"{where} cl")
    need_numbers(need(data["sleep_edge"], ("start", "fall"), f"{where} sleep_edge"), ("start", "fall"), f"{where} sleep_edge")
    vdd, vsleep = data["vdd"], data["vsleep"]

    # points, each held to the closed form and to its own transient numbers
    points = need_list(data["points"], f"{where} points")
    for n, point in enumerate(points):
        # a point whose operating point failed has no direct r1
        keys = MODEL_KEYS if "failed" not in point or "direct_r1" in point else tuple(k for k in MODEL_KEYS if k != "direct_r1")
        need(point, keys, f"{where} point {n}")
        need_numbers(point, tuple(k for k in keys if k in MODEL_NUMBERS), f"{where} point {n}")
        label = f"{point['switch']}, {point['vector']}"
        if not close(point["cl"], data["cl"]["ours"]):
            fail(f"{where} gives {label} a CL of {point['cl']:g} F and the file a CL of {data['cl']['ours']:g} F")
        r1 = point["model_r1"]
        if not (vsleep < WAKE_FRACTION * r1 and r1 < vdd and point["rlin"] > 0 and point["cl"] > 0):
            fail(f"{where} gives {label} an rlin, cl or model_r1 outside the closed form's range")
        tau = point["rlin"] * point["cl"]
        log = math.log((r1 - vsleep) / ((1 - WAKE_FRACTION) * r1))
        for key, value in (("tau", tau), ("model_twu", tau * log),
                           ("model_ewu", vdd * point["cl"] * ((vdd - r1) * log + WAKE_FRACTION * r1 - vsleep))):
            if not close(point[key], value):
                fail(f"{where} gives {label} a {key} of {point[key]:g}, but its rlin, cl and model_r1 give {value:g}")
        if "failed" in point:
            if not isinstance(point["failed"], str) or not point["failed"]:
                fail(f"{where} point {n} has a failed that is not a message")
            present = [key for key in RUN_KEYS if key in point]
            if present:
                fail(f"{where} marks {label} as failed but holds its {', '.join(present)}")
            continue
        need(point, RUN_KEYS, f"{where} point {n}")
        need_numbers(point, RUN_NUMBERS, f"{where} point {n}")
        if not isinstance(point["from_cache"], bool):
            fail(f"{where} point {n} has a from_cache that is not true or false")
        need(point["rail"], ("time", "volts"), f"{where} point {n} rail")
        for key, model, measured in (("twu_error_pct", "model_twu", "twu"), ("ewu_error_pct", "model_ewu", "ewu")):
            if not point[measured] > 0:
                fail(f"{where} gives {label} a {measured} that is not positive")
            if not close(point[key], abs(signed_pct(point[model], point[measured]))):
                fail(f"{where} gives {label} a {key} that its {model} and {measured} do not give")
        if not close(point["twu"], point["t99"] - point["t50"]):
            fail(f"{where} gives {label} a twu that is not its t99 less its t50")

    need_failed(data, points, where, "points")

    # The entries must be the passed points in order, and the mean and misses are found again here.
    passed = [point for point in points if "failed" not in point]
    for figure, model, measured, paper in FIGURES:
        if not passed:
            if figure in data:
                fail(f"{where} has a {figure} but no point passed")
            continue
        if figure not in data:
            fail(f"{where} has no {figure}")
        need(data[figure], ("mean_error_pct", "entries"), f"{where} {figure}")
        need_numbers(data[figure], ("mean_error_pct",), f"{where} {figure}")
        entries = need_list(data[figure]["entries"], f"{where} {figure} entries")
        if len(entries) != len(passed):
            fail(f"{where} {figure} has {len(entries)} entries for {len(passed)} points that passed")
        for n, (entry, point) in enumerate(zip(entries, passed)):
            at = f"{where} {figure} entry {n}"
            need(entry, ("label", "model", "measured", "error_pct", "miss"), at)
            need_numbers(entry, ("model", "measured", "error_pct"), at)
            label = f"{point['switch']}, {point['vector']}"
            if entry["label"] != label or entry["model"] != point[model] or entry["measured"] != point[measured]:
                fail(f"{at} is {entry['label']}, which does not match point {label} and its {model} and {measured}")
            if not close(entry["error_pct"], abs(signed_pct(entry["model"], entry["measured"]))):
                fail(f"{at} ({label}) has an error_pct of {entry['error_pct']:g}%, but its model and measured "
                     f"give {abs(signed_pct(entry['model'], entry['measured'])):g}%")
            if entry["miss"] is not (entry["error_pct"] > paper):
                fail(f"{at} ({label}) is marked miss {str(entry['miss']).lower()} at {entry['error_pct']:g}% "
                     f"against the paper's {paper:g}%")
        mean = sum(entry["error_pct"] for entry in entries) / len(entries)
        if not close(data[figure]["mean_error_pct"], mean):
            fail(f"{where} {figure} mean_error_pct is {data[figure]['mean_error_pct']:g}%, but its entries give {mean:g}%")
    return data


def figure_rows(data):
    """Mean, worst entry (the first of equal errors) and misses of each figure, None when no point passed"""
    rows = {}
    for figure, _, _, paper in FIGURES:
        if figure not in data:
            rows[figure] = None
            continue
        entries = data[figure]["entries"]
        worst = max(entries, key=lambda entry: entry["error_pct"])
        rows[figure] = {"mean": data[figure]["mean_error_pct"], "worst": worst, "paper": paper,
                        "verdict": "within" if data[figure]["mean_error_pct"] <= paper else "past",
                        "misses": [entry for entry in entries if entry["miss"]]}
    return rows


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    view = view_argument(3)
    name_set = library_set(corner, view)
    run = sys.argv[2] if len(sys.argv) > 2 else "opgate bench wakeup"
    root = Path(__file__).resolve().parent.parent
    path = root / "build" / "cluster" / view / corner / "mult8_wakeup.json"

    data = read_bench(path, corner, view)
    points = data["points"]
    passed = [point for point in points if "failed" not in point]
    figures = figure_rows(data)
    vdd = data["vdd"]
    edge = data["sleep_edge"]

    lines = [f"<!-- Generated by scripts/wakeup_report.py from {path.relative_to(root)}, the results of `{run}` "
             f"(scope {data['scope']}); do not edit. -->",
             f"# Wakeup time and energy of {data['top']} at {corner}{'' if view == 'plain' else f', {view} view'}", "",
             f"The whole transistor-level {data['top']} cluster, in the {VIEW_TEXT[view]}, sits "
             f"behind one header switch, with every node at 0 V (uic) and the inputs held at the vector. SLEEP falls "
             f"from Vdd at {edge['start'] * 1e9:g} ns over {edge['fall'] * 1e12:g} ps, and the transient runs at "
             f"{vdd:g} V and {data['temp']:g} C with `{data['options']}`. Twu is the time from SLEEP's 50% point to "
             f"VV = {WAKE_FRACTION:g} r1, where r1 is the direct r1 of the switch bench's operating point, and Ewu is "
             "the integral of Vdd times the current drawn from the true Vdd over the same interval."
             + (f" {EXTRACTED_UNBUILT}" if view == "plain" else ""), "",
             f"The model is the closed form of {PAPER}, section 3, with Rwu = Rlin, CL the sum of the input "
             f"capacitances of the census ({data['cl']['ours'] * 1e12:.4f} pF) and Vsleep = {data['vsleep']:g} V:", "",
             "- Twu = Rwu CL ln((r1 - Vsleep)/(0.01 r1))",
             "- Ewu = Vdd CL [(Vdd - r1) ln((r1 - Vsleep)/(0.01 r1)) + 0.99 r1 - Vsleep]", "",
             "Here r1 is the modelled r1 of the switch report. The paper gives average errors of "
             f"{PAPER_TWU_PCT:g}% on Twu and {PAPER_EWU_PCT:g}% on Ewu in its section 4, Table VI, and a point whose error "
             "is past the paper's average for that figure is a miss.", ""]

    # per point
    lines += ["## Twu and Ewu per point", "",
              f"The bench ran {len(points)} points, one per switch and input vector. The error columns are signed, "
              "(model - transient)/transient, so a negative error is a model that is too fast or too cheap. The figures "
              "below take the mean of the unsigned error. The inrush is the peak current drawn from the true Vdd after "
              "SLEEP starts to fall, at the time given.", "",
              "| switch | vector | Rlin ohm | CL pF | tau ns | Twu model ns | Twu transient ns | Twu error % | "
              "Ewu model pJ | Ewu transient pJ | Ewu error % | inrush mA | at ns | miss |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for point in points:
        start = (f"| {point['switch']} | {point['vector']} | {point['rlin']:.1f} | {point['cl'] * 1e12:.4f} | "
                 f"{point['tau'] * 1e9:.4f} | {point['model_twu'] * 1e9:.4f} | ")
        if "failed" in point:
            lines.append(start + f"failed | | {point['model_ewu'] * 1e12:.4f} | failed | | | | |")
            continue
        twu_error = signed_pct(point["model_twu"], point["twu"])
        ewu_error = signed_pct(point["model_ewu"], point["ewu"])
        missed = [name for name, error, paper in (("Twu", twu_error, PAPER_TWU_PCT), ("Ewu", ewu_error, PAPER_EWU_PCT))
                  if abs(error) > paper]
        lines.append(start + f"{point['twu'] * 1e9:.4f} | {twu_error:+.2f} | {point['model_ewu'] * 1e12:.4f} | "
                     f"{point['ewu'] * 1e12:.4f} | {ewu_error:+.2f} | {point['inrush_peak'] * 1e3:.4f} | "
                     f"{point['inrush_time'] * 1e9:.4f} | {', '.join(missed)} |")
    lines += ["", "### Failed points", ""]
    if data["failed"]:
        lines += ["A point fails when its transient fails or ends before the rail reaches 0.99 r1. It has no "
                  "transient values, does not count in the figures and is left out of the tables below.", ""]
        lines += [f"- {text}" for text in data["failed"]]
    else:
        lines.append("None. Every transient reached 0.99 r1.")
    lines.append("")

    # figures
    lines += ["## Figures", "",
              "Both figures are stretch rows, the mean of the unsigned error over the points that passed, held beside "
              "the paper's average.", "",
              "| figure | mean % | worst % | worst at | paper % | verdict |", "|---|---|---|---|---|---|"]
    for figure, _, _, paper in FIGURES:
        name = f"cluster.{figure}_mean_error_pct (stretch)"
        row = figures[figure]
        if row is None:
            lines.append(f"| {name} | none | | no point passed | {paper:g} | failed |")
        else:
            lines.append(f"| {name} | {row['mean']:.2f} | {row['worst']['error_pct']:.2f} | {row['worst']['label']} | "
                         f"{paper:g} | {row['verdict']} |")
    lines += ["", f"![Twu and Ewu error histograms with the paper's averages, and VV(t) of the first point against the "
              f"modelled exponential](wakeup_{name_set}.png)", "",
              "The plot is drawn by scripts/plot_wakeup.py. The histograms count the unsigned error of each point, with "
              "the paper's average as a solid line and our mean as a dashed one. The third panel is VV(t) of the first "
              "point's transient against r1 + (Vsleep - r1) exp(-(t - t50)/tau) from SLEEP's 50% point, with 0.99 r1, "
              "the transient's crossing and the modelled Twu marked.", ""]

    # misses
    lines += ["## Misses", ""]
    misses = [(figure, entry) for figure in ("twu", "ewu") if figures[figure] for entry in figures[figure]["misses"]]
    if misses:
        lines += ["| figure | point | error % | paper % |", "|---|---|---|---|"]
        lines += [f"| {figure.capitalize()} | {entry['label']} | {entry['error_pct']:.2f} | {figures[figure]['paper']:g} |"
                  for figure, entry in misses]
    elif passed:
        lines.append("None. Every point is within the paper's averages on both Twu and Ewu.")
    else:
        lines.append("None can be named, because no point passed.")
    lines.append("")

    # cost
    if passed:
        lines += ["## Cost", "",
                  "The step limit is tau/{0:g} of the modelled tau, and a run stops once the rail passes {1:g} of the "
                  "direct r1 or at {2:g} times the modelled Twu after the edge. Load and run seconds are what the ngspice "
                  "worker measured.".format(data["steps_per_tau"], SETTLED_FRACTION, STOP_TWU_MULTIPLE), "",
                  "| switch | vector | step ps | end ns | load s | run s | from cache |", "|---|---|---|---|---|---|---|"]
        for point in passed:
            lines.append(f"| {point['switch']} | {point['vector']} | {point['step'] * 1e12:.2f} | {point['end_time'] * 1e9:.3f} | "
                         f"{point['load_seconds']:.1f} | {point['run_seconds']:.1f} | {'yes' if point['from_cache'] else 'no'} |")
        lines += [f"| all | | | | {sum(point['load_seconds'] for point in passed):.1f} | "
                  f"{sum(point['run_seconds'] for point in passed):.1f} | |", ""]

        # end of the transient
        lines += ["## The rail at the end", "",
                  f"A run that stopped on the rail ends just past {SETTLED_FRACTION:g} of the direct r1. A run that ended at "
                  "its time limit instead is marked so, and its rail is given against the same level.", "",
                  "| switch | vector | direct r1 V | 0.995 r1 V | end rail V | end/r1 | stopped |", "|---|---|---|---|---|---|---|"]
        for point in passed:
            level = SETTLED_FRACTION * point["direct_r1"]
            stopped = "on the rail" if point["end_rail"] > level else "at the time limit"
            lines.append(f"| {point['switch']} | {point['vector']} | {point['direct_r1']:.7f} | {level:.7f} | "
                         f"{point['end_rail']:.7f} | {point['end_rail'] / point['direct_r1']:.5f} | {stopped} |")
        lines.append("")

    # closing note
    lines += ["## Summary", ""]
    for figure, name in (("twu", "Twu"), ("ewu", "Ewu")):
        row = figures[figure]
        if row is None:
            lines.append(f"No point passed, so there is no {name} figure.")
            continue
        lines.append(f"The mean {name} error is {row['mean']:.2f}% over {len(passed)} points, {row['verdict']} the paper's "
                     f"{row['paper']:g}%, and the worst is {row['worst']['error_pct']:.2f}% at {row['worst']['label']}.")
    if misses:
        lines.append("The misses are " + ", ".join(f"{entry['label']} on {figure.capitalize()}" for figure, entry in misses) + ".")
    if passed:
        peaks = {}
        for point in passed:
            if point["switch"] not in peaks or point["inrush_peak"] > peaks[point["switch"]]:
                peaks[point["switch"]] = point["inrush_peak"]
        lines.append("The peak inrush over the vectors is " +
                     ", ".join(f"{peak * 1e3:.3f} mA through {switch}" for switch, peak in peaks.items()) + ".")
        lines.append(f"The transients took {sum(point['run_seconds'] for point in passed):.1f} s to run and "
                     f"{sum(point['load_seconds'] for point in passed):.1f} s to load, "
                     f"{max(point['run_seconds'] for point in passed):.1f} s at most for one configuration.")
    if data["failed"]:
        lines.append(f"{len(data['failed'])} of {len(points)} points failed and are listed above.")
    lines.append("")

    write_report(root, f"wakeup_{name_set}.md", lines, data["scope"])


if __name__ == "__main__":
    main()
