#!/usr/bin/env python3
"""Writes switches_CORNER.md from build/char/CORNER/switches.json and build/cluster/VIEW/CORNER/mult8_switches.json,
into reports/ for a release-scope bench and build/reports/ for a CI-scope one."""

import math
import sys
from pathlib import Path

import report_input
from report_input import bench_scope, fail, library_set, need, need_failed, need_list, need_numbers, read, view_argument, write_report

report_input.program = "switches_report"

R1_LIMIT_PCT = 2
DROP_LIMIT_PCT = 10
RLIN_SPAN = 0.1
PAPER = ("A Polynomial Based Approach to Wakeup Time and Energy Estimation in Power-Gated Logic Clusters, "
         "section 3.4, Table I")
# W um and Rlin kohm of the paper's 65 nm PMOS, L = 0.06 um, 100 C, VSG = 1 V
PAPER_RLIN = ((0.54, 2.57), (1.2, 1.203), (2.4, 0.612), (4.8, 0.322), (9.6, 0.167), (12, 0.134))

SWITCH_KEYS = ("device", "type", "length", "width", "label", "rlin", "ioff", "rlin_points", "on", "off", "key", "gmin_stepped")
BENCH_KEYS = ("top", "netlist", "corner", "view", "scope", "vdd", "temp", "vsleep", "options", "tolerances",
              "tolerance_move_limit_pct", "points", "decks", "failed")
POINT_NUMBERS = ("width", "length", "rlin", "profile_at_vdd", "model_r1", "model_drop", "looser_r1", "direct_r1",
                 "looser_drop", "direct_drop", "move_pct")
POINT_KEYS = ("switch", "device", "vector", "key") + POINT_NUMBERS
ERRORS = ("r1_error_pct", "drop_error_pct")
# a point whose operating point deck failed has the model only
RUN_FAILED_NUMBERS = ("width", "length", "rlin", "profile_at_vdd", "model_r1", "model_drop")
RUN_FAILED_KEYS = ("switch", "device", "vector", "failure") + RUN_FAILED_NUMBERS
DECK_KEYS = ("device", "vector", "key", "from_cache", "widths", "load_seconds", "run_seconds", "gmin_stepped")


def close(a, b, relative=1e-9):
    return abs(a - b) <= relative * max(abs(a), abs(b))


def curve(entry, where, vdd):
    need(entry, ("vsd", "isd"), where)
    vsd = need_list(entry["vsd"], f"{where} vsd")
    isd = need_list(entry["isd"], f"{where} isd")
    if len(vsd) != len(isd):
        fail(f"{where} has {len(vsd)} voltages and {len(isd)} currents")
    for value in vsd + isd:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(f"{where} holds a value that is not a finite number")
    if vsd[0] != 0 or any(b <= a for a, b in zip(vsd, vsd[1:])) or vsd[-1] < vdd * (1 - 1e-9):
        fail(f"{where} does not ascend from VSD = 0 to Vdd")
    return vsd, isd


# Rlin as opgate fits it, through the origin over VSD up to 0.1 Vdd
def fitted_rlin(vsd, isd, vdd):
    bound = RLIN_SPAN * vdd * (1 + 1e-9)
    products = squares = 0.0
    points = 0
    for volts, amps in zip(vsd, isd):
        if volts > bound:
            break
        products += volts * amps
        squares += volts * volts
        points += 1
    return (1 / (products / squares) if points >= 3 and products > 0 else None), points


def r1_command(corner, view):
    return f"make r1 CORNER={corner}" + ("" if view == "plain" else f" VIEW={view}")


def read_switches(path, corner, view):
    report_input.command = r1_command(corner, view)
    data = read(path)
    where = path.name
    need(data, ("corner", "vdd", "temp", "options", "source", "switches"), where)
    need_numbers(data, ("vdd", "temp"), where)
    if data["corner"] != corner:
        fail(f"{path} was made at corner {data['corner']}, not {corner}")
    vdd = data["vdd"]
    labels = set()
    for n, entry in enumerate(need_list(data["switches"], f"{where} switches")):
        need(entry, SWITCH_KEYS, f"{where} switch {n}", may_be_empty=("gmin_stepped",))
        need_numbers(entry, ("length", "width", "rlin", "ioff", "rlin_points"), f"{where} switch {n}")
        label = entry["label"]
        if label in labels:
            fail(f"{where} lists {label} twice")
        labels.add(label)
        on = curve(entry["on"], f"{where} {label} on-state curve", vdd)
        off = curve(entry["off"], f"{where} {label} off-state curve", vdd)
        rlin, points = fitted_rlin(*on, vdd)
        if rlin is None or not close(rlin, entry["rlin"]) or points != entry["rlin_points"]:
            fail(f"{where} gives {label} an rlin of {entry['rlin']:g} ohm from {entry['rlin_points']} points, "
                 "which its own on-state curve does not give")
        if entry["ioff"] != off[1][-1]:
            fail(f"{where} gives {label} an ioff that is not the off-state ISD at VSD = Vdd")
    return data


def read_bench(path, corner, view, table):
    report_input.command = r1_command(corner, view)
    data = read(path)
    where = path.name
    need(data, BENCH_KEYS, where, may_be_empty=("failed",))
    need_numbers(data, ("vdd", "temp", "vsleep", "tolerance_move_limit_pct"), where)
    if data["corner"] != corner or data["view"] != view:
        fail(f"{path} was made at corner {data['corner']} in the {data['view']} view, not {corner} in the {view} view")
    bench_scope(data, where)
    if not close(data["vdd"], table["vdd"]) or not close(data["temp"], table["temp"]):
        fail(f"{where} ran at {data['vdd']:g} V and {data['temp']:g} C, the switch table at {table['vdd']:g} V and {table['temp']:g} C")
    need(data["tolerances"], ("looser", "tighter"), f"{where} tolerances")
    limit = data["tolerance_move_limit_pct"]
    rlin_of = {entry["label"]: entry["rlin"] for entry in table["switches"]}

    # points, each held to its own numbers
    points = need_list(data["points"], f"{where} points")
    for n, point in enumerate(points):
        run_failed = "failure" in point
        need(point, RUN_FAILED_KEYS if run_failed else POINT_KEYS, f"{where} point {n}")
        need_numbers(point, RUN_FAILED_NUMBERS if run_failed else POINT_NUMBERS, f"{where} point {n}")
        label = f"{point['switch']}, {point['vector']}"
        if point["switch"] not in rlin_of:
            fail(f"{where} point {n} is {point['switch']}, which the switch table does not list")
        if not close(point["rlin"], rlin_of[point["switch"]], 1e-12):
            fail(f"{where} gives {point['switch']} an rlin of {point['rlin']:g} ohm and switches.json "
                 f"{rlin_of[point['switch']]:g} ohm; the two files come from different runs")
        failed = point.get("failed", False)
        if not isinstance(failed, bool):
            fail(f"{where} point {n} has a failed that is not true or false")
        if run_failed:
            if failed is not True or not isinstance(point["failure"], str):
                fail(f"{where} point {n} has a failure but is not marked failed")
            continue
        if failed != (point["move_pct"] >= limit):
            fail(f"{where} marks {label} as {'failed' if failed else 'passed'}, but its drop moved by "
                 f"{point['move_pct']:g}% against a limit of {limit:g}%")
        if failed:
            continue
        need(point, ERRORS, f"{where} point {n}")
        need_numbers(point, ERRORS, f"{where} point {n}")
        for key, model, direct in (("r1_error_pct", "model_r1", "direct_r1"), ("drop_error_pct", "model_drop", "direct_drop")):
            if not close(point[key], 100 * abs(point[model] - point[direct]) / point[direct]):
                fail(f"{where} gives {label} a {key} that its {model} and {direct} do not give")

    need_failed(data, points, where, "points")

    # The worst of each figure is found again here, the first of equal errors, as the bench picks it.
    passed = [point for point in points if not point.get("failed")]
    for key, error in (("worst_r1", "r1_error_pct"), ("worst_drop", "drop_error_pct")):
        if not passed:
            if key in data:
                fail(f"{where} has a {key} but no point passed")
            continue
        if key not in data:
            fail(f"{where} has no {key}")
        worst = need(data[key], ("label", "error_pct"), f"{where} {key}")
        need_numbers(worst, ("error_pct",), f"{where} {key}")
        top = max(passed, key=lambda point: point[error])
        if worst["label"] != f"{top['switch']}, {top['vector']}" or not close(worst["error_pct"], top[error]):
            fail(f"{where} {key} is {worst['label']} at {worst['error_pct']:g}%, but its points give "
                 f"{top['switch']}, {top['vector']} at {top[error]:g}%")

    for n, deck in enumerate(need_list(data["decks"], f"{where} decks")):
        need(deck, DECK_KEYS, f"{where} deck {n}", may_be_empty=("gmin_stepped",))
        need_numbers(deck, ("widths", "load_seconds", "run_seconds"), f"{where} deck {n}")
        if not isinstance(deck["from_cache"], bool) or not isinstance(deck["gmin_stepped"], list):
            fail(f"{where} deck {n} has a from_cache or gmin_stepped of the wrong kind")
    return data


def significant(value, digits=4):
    """value with about digits significant figures, never in exponent form"""
    if value == 0:
        return "0"
    return f"{value:.{max(0, digits - 1 - math.floor(math.log10(abs(value))))}f}"


def percent(value):
    return f"{value:.2f}" if value >= 0.01 or value == 0 else f"{value:.2e}"


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    view = view_argument(3)
    name_set = library_set(corner, view)
    run = sys.argv[2] if len(sys.argv) > 2 else "opgate bench switches"
    root = Path(__file__).resolve().parent.parent
    table_path = root / "build" / "char" / corner / "switches.json"
    bench_path = root / "build" / "cluster" / view / corner / "mult8_switches.json"

    # inputs
    table = read_switches(table_path, corner, view)
    bench = read_bench(bench_path, corner, view, table)
    switches = table["switches"]
    points = bench["points"]
    vdd = table["vdd"]
    limit = bench["tolerance_move_limit_pct"]
    lengths = sorted({entry["length"] for entry in switches})
    span = f"{lengths[0]:g} to {lengths[-1]:g}" if len(lengths) > 1 else f"{lengths[0]:g}"

    sources = f"{table_path.relative_to(root)} and {bench_path.relative_to(root)}"
    lines = [f"<!-- Generated by scripts/switches_report.py from {sources}, the results of `{run}` "
             f"(scope {bench['scope']}); do not edit. -->",
             f"# Header switches and r1 of {bench['top']} at {corner}{'' if view == 'plain' else f', {view} view'}", "",
             "Each header switch is a pfet whose source and bulk sit on the true Vdd, whose drain drives the virtual rail "
             "VV, and whose gate is SLEEP. We take its Rlin as the inverse slope of a least-squares line through the "
             f"origin of ISD against VSD over 0 to {RLIN_SPAN:g} Vdd at VSG = Vdd, from our own DC sweep at {vdd:g} V and "
             f"{table['temp']:g} C. With the switch on, the rail settles at r1, the root in (Vsleep, Vdd) of "
             "(Vdd - VV)/Rlin - I(VV) = 0, where I is the summed leakage profile of the cluster for the input vector "
             f"and Vsleep is {bench['vsleep']:g} V.", ""]

    # Switch table
    lines += ["## Switch table", "",
              f"The table holds the {len(switches)} switches of {table['source']}. Ioff is the off-state ISD at "
              "VSD = Vdd and VSG = 0, and the last column counts the points of the on-state curve under the Rlin fit.", "",
              "| device | L um | W um | Rlin ohm | Rlin·W kohm·um | Ioff pA | Rlin points |",
              "|---|---|---|---|---|---|---|"]
    for entry in switches:
        lines.append(f"| {entry['type']} | {entry['length']:g} | {entry['width']:g} | {entry['rlin']:.1f} | "
                     f"{entry['rlin'] * entry['width'] / 1e3:.3f} | {significant(entry['ioff'] * 1e12)} | {entry['rlin_points']} |")
    lines += ["", f"The paper gives the linear-region resistance of its own switch in {PAPER}, for a 65 nm PMOS of "
              "L = 0.06 um at 100 C and VSG = 1 V.", "",
              "| W um | Rlin kohm | Rlin·W kohm·um |", "|---|---|---|"]
    lines += [f"| {width:g} | {rlin:g} | {rlin * width:.3f} |" for width, rlin in PAPER_RLIN]
    lines += ["", "The two tables are not expected to agree, because the paper's device comes from another process with "
              f"a 0.06 um channel and was measured at VSG = 1 V and 100 C, while ours are sky130 devices of L {span} um "
              f"at VSG = {vdd:g} V and {table['temp']:g} C.", "",
              f"![ISD against VSD of the four device types at W = 4 um with their Rlin lines](switches_{name_set}.png)", "",
              "The plot is drawn by scripts/plot_switches.py from the on-state curves. Each dashed line is VSD/Rlin, and "
              f"the dotted line marks the end of the fit at {RLIN_SPAN:g} Vdd.", ""]

    # r1 and the drop
    lines += ["## r1 and the drop", "",
              f"The bench ran {len(points)} points of {bench['top']}, one per switch and input vector. The model r1 is "
              "the root above with the switch's Rlin. The direct r1 is the virtual rail's node voltage in a DC operating "
              "point of the whole transistor-level cluster behind the switch, at the tighter of the two tolerances below. "
              "Each error is |model - direct| / direct. The drop is Vdd - r1, and the hand value Rlin·I(Vdd) is worked "
              "out here from the two numbers of the bench file, with its ratio to the model drop.", "",
              "| switch | vector | Rlin ohm | I(Vdd) pA | model r1 V | direct r1 V | r1 error % | model drop uV | "
              "direct drop uV | drop error % | move % | Rlin·I(Vdd) uV | hand/model |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for point in points:
        failed = point.get("failed", False)
        hand = point["rlin"] * point["profile_at_vdd"]
        if "failure" in point:
            lines.append(f"| {point['switch']} | {point['vector']} | {point['rlin']:.1f} | {significant(point['profile_at_vdd'] * 1e12)} | "
                         f"{point['model_r1']:.7f} | run failed | failed | {point['model_drop'] * 1e6:.4f} | run failed | failed | "
                         f"run failed | {hand * 1e6:.4f} | {hand / point['model_drop']:.4f} |")
            continue
        r1_error = "failed" if failed else percent(point["r1_error_pct"])
        drop_error = "failed" if failed else percent(point["drop_error_pct"])
        lines.append(f"| {point['switch']} | {point['vector']} | {point['rlin']:.1f} | {significant(point['profile_at_vdd'] * 1e12)} | "
                     f"{point['model_r1']:.7f} | {point['direct_r1']:.7f} | {r1_error} | {point['model_drop'] * 1e6:.4f} | "
                     f"{point['direct_drop'] * 1e6:.4f} | {drop_error} | {point['move_pct']:.3f} | {hand * 1e6:.4f} | "
                     f"{hand / point['model_drop']:.4f} |")
    lines += ["", "### Failed points", ""]
    if bench["failed"]:
        lines += [f"A point fails when its operating point deck fails, or when its drop moves by {limit:g}% or more "
                  "between the two tolerances. It has no error and does not count in the figures.", ""]
        lines += [f"- {text}" for text in bench["failed"]]
    else:
        lines.append(f"None. The drop of every point moved by less than {limit:g}% between the two tolerances.")
    lines.append("")

    # Figures
    lines += ["## Figures", "",
              "| figure | value % | worst at | limit % | verdict |", "|---|---|---|---|---|"]
    for figure, key, bound in (("cluster.r1_error_pct", "worst_r1", R1_LIMIT_PCT),
                               ("cluster.drop_error_pct (stretch)", "worst_drop", DROP_LIMIT_PCT)):
        worst = bench.get(key)
        if worst is None:
            lines.append(f"| {figure} | none | no point passed | {bound} | failed |")
        else:
            verdict = "within" if worst["error_pct"] <= bound else "past"
            lines.append(f"| {figure} | {percent(worst['error_pct'])} | {worst['label']} | {bound} | {verdict} |")
    lines += ["", "At these currents the drop is a few microvolts, far below the simulator's voltage tolerance at the "
              "baseline options, so every operating point runs once with each option set below. The direct values come "
              f"from the tighter run, and a point whose drop moves by {limit:g}% or more between the two fails.", "",
              "| run | options |", "|---|---|",
              f"| looser | `{bench['tolerances']['looser']}` |", f"| tighter | `{bench['tolerances']['tighter']}` |", ""]

    # Cost
    decks = bench["decks"]
    lines += ["## Cost", "",
              "One deck per device type and vector loads the cluster once and steps the switch width inside it. Load and "
              "run seconds are what the ngspice worker measured.", "",
              "| device | vector | widths | load s | run s | from cache | gmin-stepped ops |", "|---|---|---|---|---|---|---|"]
    for deck in decks:
        lines.append(f"| {deck['device']} | {deck['vector']} | {deck['widths']} | {deck['load_seconds']:.1f} | "
                     f"{deck['run_seconds']:.1f} | {'yes' if deck['from_cache'] else 'no'} | {len(deck['gmin_stepped'])} |")
    lines.append(f"| all | | {sum(deck['widths'] for deck in decks)} | {sum(deck['load_seconds'] for deck in decks):.1f} | "
                 f"{sum(deck['run_seconds'] for deck in decks):.1f} | | {sum(len(deck['gmin_stepped']) for deck in decks)} |")
    lines.append("")

    write_report(root, f"switches_{name_set}.md", lines, bench["scope"])


if __name__ == "__main__":
    main()
