#!/usr/bin/env python3
"""Writes reports/kit_timing_CORNER.md from build/lib/CORNER/kit_timing.json and build/char/CORNER/*.timing.json."""

import os
import re
import statistics
import sys
from pathlib import Path

import report_input
from report_input import fail, library_set, need, need_list, netlists_of, read, view_argument, write_report

report_input.program = "timing_report"
report_input.command = "make lib"

# the median rule of opgate liberty, which is signoff's reference bound of each view
LIMIT_PCT = {"plain": 25, "extracted": 10}
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KIT_LIBRARY = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}


# The kit's max_capacitance is taken by a plain text search of the cell's pin group, not a Liberty parse.
def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    view = view_argument(3)
    name_set = library_set(corner, view)
    run = sys.argv[2] if len(sys.argv) > 2 else "make lib"
    if corner not in KIT_LIBRARY:
        fail(f"the kit has no Liberty of its own at corner {corner}, so nothing was compared")
    root = Path(__file__).resolve().parent.parent
    lib = root / "build" / "lib" / name_set
    pdk = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    kit_path = pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{KIT_LIBRARY[corner]}.lib"

    # inputs
    compared = {}
    kit_timing = need(read(lib / "kit_timing.json"), ("cells",), "kit_timing.json")
    for n, entry in enumerate(need_list(kit_timing["cells"], "kit_timing.json cells")):
        need(entry, ("cell", "median_abs_error_pct", "points", "table_medians_abs_pct"), f"kit_timing.json entry {n}")
        compared[entry["cell"]] = entry
    left_list = read(lib / "left_out.json").get("left_out")
    if not isinstance(left_list, list):
        fail("left_out.json has no left_out list")
    left = {need(entry, ("cell", "reason"), f"left_out.json entry {n}")["cell"]: entry["reason"] for n, entry in enumerate(left_list)}

    timed = {}
    for name in compared:
        path = root / "build" / "char" / view / corner / f"{name}.timing.json"
        timing = read(path)
        if isinstance(timing, dict) and "skipped" in timing:
            fail(f"{path} was not timed ({timing['skipped']}) but kit_timing.json compares it")
        need(timing, ("kit_cell", "slews", "outputs", "arcs", "runs"), path.name)
        for output in timing["outputs"]:
            need(output, ("pin", "loads", "max_capacitance", "transition_at_max_capacitance"), f"{path.name} output")
        pins = {output["pin"]: output for output in timing["outputs"]}
        for arc in timing["arcs"]:
            need(arc, ("output", "related", "when", *KINDS), f"{path.name} arc")
            if arc["output"] not in pins:
                fail(f"{path.name} has an arc to {arc['output']}, which is not among its outputs")
        for item in timing["runs"]:
            need(item, ("kind", "from_cache", "transients", "load_seconds", "run_seconds"), f"{path.name} run")
        check = need(timing, ("between_points",), path.name)["between_points"]
        need(check, ("rounds", "tables", "passed", "wall_seconds"), f"{path.name} between_points")
        if not isinstance(check.get("added"), list):
            fail(f"{path.name} between_points has no list of added points")
        if len(check["tables"]) != len(KINDS) * len(timing["arcs"]):
            fail(f"{path.name} between_points has {len(check['tables'])} tables for {len(timing['arcs'])} arcs")
        for entry in check["tables"]:
            need(entry, ("table", "before", "after"), f"{path.name} between_points table")
            for when in ("before", "after"):
                need(entry[when], ("slew", "load", "table_value", "ngspice", "error", "over_bound"), f"{path.name} {entry['table']} {when}")
        for entry in check["added"]:
            need(entry, ("round", "axis", "between", "table", "centre", "slew_edge_over_bound", "load_edge_over_bound"),
                 f"{path.name} added point")
            need(entry, ("slew",) if entry["axis"] == "slew" else ("loads",), f"{path.name} added point")
        timed[name] = timing

    if not kit_path.is_file():
        fail(f"{kit_path} is missing; set PDK_ROOT")
    kit_text = kit_path.read_text()
    kit_limits = {name: report_input.kit_pin_values(kit_text, kit_path, timing["kit_cell"], [output["pin"] for output in timing["outputs"]], "max_capacitance")
                  for name, timing in timed.items()}

    # table medians by kind
    by_kind = {}
    for name, entry in compared.items():
        by_kind[name] = {kind: [] for kind in KINDS}
        for key, value in entry["table_medians_abs_pct"].items():
            arc, _, kind = key.rpartition(" ")
            if kind not in by_kind[name]:
                fail(f"kit_timing.json {name} has a table {key!r} of no known kind")
            by_kind[name][kind].append((value, arc))
        for kind, tables in by_kind[name].items():
            if not tables:
                fail(f"kit_timing.json {name} has no {kind} table")

    cells = sorted(set(compared) | set(left))
    written = [name for name in cells if name not in left]
    lines = [f"<!-- Generated by scripts/timing_report.py from the results of `{run}`; do not edit. -->",
             f"# Timing against the kit at {corner}{'' if view == 'plain' else f', {view} view'}", "",
             f"Our delay and slew tables come from ngspice transients of {netlists_of(view)}, one deck per input slew "
             "with every sensitised arc instanced once and one rising and one falling transient per load column. Every grid "
             "point of every table is compared with the kit's own table of the same arc and `when`, interpolated at our slew "
             "and load, and the error is (ours - kit) / kit. A cell whose median |error| over all its points is above "
             f"{LIMIT_PCT[view]}% is left out of the written library, and a cell that the leakage rules left out is not timed.", ""]

    # Summary
    lines += ["| cell | points | median abs error % | in the library |", "|---|---|---|---|"]
    for name in cells:
        entry = compared.get(name)
        figures = f"{entry['points']} | {entry['median_abs_error_pct']:.1f}" if entry else "not timed | "
        lines.append(f"| {name} | {figures} | " + ("yes" if name in written else f"no: {left[name]}") + " |")
    lines.append("")

    # Outputs
    lines += ["## Outputs", "",
              "Our max_capacitance is the load at which the slowest output edge at the largest input slew reaches the "
              "kit's default_max_transition, found by a search run at two loads and secant steps until it is within 1%. The load axis of every table ends there. "
              "The kit's value is read from the cell's pin group in its Liberty.", "",
              "| cell | output | max_capacitance fF | kit max_capacitance fF | transition at max_capacitance ns |",
              "|---|---|---|---|---|"]
    for name, timing in timed.items():
        for output in timing["outputs"]:
            lines.append(f"| {name} | {output['pin']} | {output['max_capacitance'] * 1e15:.1f} | "
                         f"{kit_limits[name][output['pin']] * 1e15:.1f} | {output['transition_at_max_capacitance'] * 1e9:.3f} |")
    lines.append("")

    # Tables by kind
    lines += ["## Tables by kind", "",
              "Each table's median |error| is taken over its grid points. The median and worst below are over the tables "
              "of one kind, one per arc.", "",
              "| cell | table | arcs | median % | worst % | worst arc |", "|---|---|---|---|---|---|"]
    for name in compared:
        for kind, tables in by_kind[name].items():
            worst = max(tables)
            lines.append(f"| {name} | {kind} | {len(tables)} | {statistics.median(value for value, _ in tables):.1f} | "
                         f"{worst[0]:.1f} | {worst[1]} |")
    lines += ["", f"![Median |error| per table](kit_timing_{name_set}.png)", "",
              "The histogram is drawn by scripts/plot_timing.py from the table medians of the written cells. The dotted "
              f"line marks {LIMIT_PCT[view]}%, the limit that the median rule applies to all points of a cell together.", ""]

    # Between grid points
    lines += ["## Between grid points", "",
              "Every table is also run at the centre of every cell of its grid, where slew and load sit at the arithmetic "
              "midpoints of their intervals, and its bilinear value there must lie within 5% or 2 ps, whichever is larger, "
              "of ngspice. Where a centre misses, the cell's midpoints of its slew edges and of its load edges are run too, "
              "and the axis whose edge midpoint misses more gains that interval's midpoint (both axes when both edges miss), "
              "for every table of the cell. The check then runs again on the new cells, for at most three rounds of "
              "added points. Errors are table minus ngspice, and the share is |error| over the bound.", ""]
    lines += ["| cell | base grid | final grid | rounds | centres run | passed |", "|---|---|---|---|---|---|"]
    for name, timing in timed.items():
        check = timing["between_points"]
        first, last = check["rounds"][0], check["rounds"][-1]
        lines.append(f"| {name} | {first['slews']} x {first['loads']} | {last['slews']} x {last['loads']} | {len(check['rounds'])} | "
                     f"{sum(entry['centres_run'] for entry in check['rounds'])} | {'yes' if check['passed'] else 'no'} |")
    lines += ["", "### Added points", ""]
    added = [(name, entry) for name, timing in timed.items() for entry in timing["between_points"]["added"]]
    if added:
        lines += ["| cell | round | axis | point | between | for | centre error ps (share) | slew edge share | load edge share |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for name, entry in added:
            if entry["axis"] == "slew":
                point = f"{entry['slew'] * 1e12:.1f} ps"
                between = " and ".join(f"{value * 1e12:.1f}" for value in entry["between"]) + " ps"
            else:
                point = ", ".join(f"{pin} {load * 1e15:.3f} fF" for pin, load in sorted(entry["loads"].items()))
                between = " and ".join(", ".join(f"{load * 1e15:.3f}" for _, load in sorted(column.items())) for column in entry["between"]) + " fF"
            centre = entry["centre"]
            lines.append(f"| {name} | {entry['round']} | {entry['axis']} | {point} | {between} | {entry['table']} | "
                         f"{centre['error'] * 1e12:.2f} ({centre['over_bound']:.2f}) | {entry['slew_edge_over_bound']:.2f} | "
                         f"{entry['load_edge_over_bound']:.2f} |")
    else:
        lines.append("No point was added.")
    lines += ["", "### Worst centre error per table", "",
              "Before is over the centres of the base grid and after over those of the final grid.", "",
              "| cell | table | before ps | share | at slew ps, load fF | after ps | share | at slew ps, load fF |",
              "|---|---|---|---|---|---|---|---|"]
    for name, timing in timed.items():
        for entry in timing["between_points"]["tables"]:
            cells = []
            for when in ("before", "after"):
                worst = entry[when]
                cells.append(f"{worst['error'] * 1e12:.2f} | {worst['over_bound']:.2f} | {worst['slew'] * 1e12:.1f}, {worst['load'] * 1e15:.3f}")
            lines.append(f"| {name} | {entry['table']} | {cells[0]} | {cells[1]} |")
    lines.append("")

    # Cost
    lines += ["## Cost", "",
              "Every deck is one ngspice run: the load search at the largest slew, one deck per slew of the grid, and the "
              "decks of the check between grid points, one per slew of its centres, edge midpoints and added grid points. "
              "Each load runs one rising and one falling transient. An instance edge is one arc at one slew, one load and "
              "one input direction, counted over the final grid. Worker seconds are the load and run time that each "
              "single-threaded ngspice worker measured, so on a machine with more workers than cores they exceed its CPU "
              "time. A run taken from the cache counts the seconds of the run that filled it. The check's columns count "
              "its centre and edge decks and the grid points it added, and its wall time is that of the last run of "
              "`opgate timing`.", "",
              "| cell | decks | from cache | transient analyses | instance edges | worker s | check decks | check transients | "
              "check worker s | check wall s |", "|---|---|---|---|---|---|---|---|---|---|"]
    totals = [0, 0, 0, 0, 0.0, 0, 0, 0.0, 0.0]
    for name, timing in timed.items():
        runs = timing["runs"]
        checking = [item for item in runs if item["kind"] in ("centre", "edge") or (item["kind"] == "grid" and item.get("round", 0) > 0)]
        loads = {output["pin"]: len(output["loads"]) for output in timing["outputs"]}
        row = [len(runs), sum(1 for item in runs if item["from_cache"]), sum(2 * item["transients"] for item in runs),
               sum(len(timing["slews"]) * loads[arc["output"]] * 2 for arc in timing["arcs"]),
               sum(item["load_seconds"] + item["run_seconds"] for item in runs),
               len(checking), sum(2 * item["transients"] for item in checking),
               sum(item["load_seconds"] + item["run_seconds"] for item in checking), timing["between_points"]["wall_seconds"]]
        totals = [total + value for total, value in zip(totals, row)]
        lines.append(f"| {name} | {row[0]} | {row[1]} | {row[2]} | {row[3]} | {row[4]:.1f} | {row[5]} | {row[6]} | {row[7]:.1f} | {row[8]:.1f} |")
    lines += [f"| all | {totals[0]} | {totals[1]} | {totals[2]} | {totals[3]} | {totals[4]:.1f} | {totals[5]} | {totals[6]} | "
              f"{totals[7]:.1f} | {totals[8]:.1f} |", ""]

    write_report(root, f"kit_timing_{name_set}.md", lines)


if __name__ == "__main__":
    main()
