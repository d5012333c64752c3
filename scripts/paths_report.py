#!/usr/bin/env python3
"""Writes reports/paths_CORNER.md from build/cluster/VIEW/CORNER/mult8_paths.json of both views."""

import sys
from pathlib import Path

import report_input
from report_input import VIEWS, fail, need, need_failed, need_list, need_numbers, netlists_of, read, write_report

report_input.program = "paths_report"

# the locked max of paths.worst_error_pct in signoff/paths.limits.toml
LIMIT_PCT = 10
# error_pct against |sta - spice| / spice, relative
ERROR_TOLERANCE = 1e-6

BENCH_KEYS = ("top", "netlist", "verilog", "liberty", "pairs_file", "corner", "view", "vdd", "temp", "options",
              "input_slew", "ramp", "load", "failed", "pairs")
BENCH_NUMBERS = ("vdd", "temp", "input_slew", "ramp", "load")
PAIR_KEYS = ("name", "about", "first", "second", "toggle", "output", "input_rises", "still_nets", "toggling_nets",
             "other_outputs", "stages")
STAGE_KEYS = ("instance", "cell", "input", "output", "when", "sense", "rises_first_edge")
EDGE_KEYS = ("edge", "input_rises", "sta", "spice", "error_pct", "side_excursion", "stages")
EDGE_NUMBERS = ("sta", "spice", "error_pct")
EDGE_STAGE_NUMBERS = ("sta", "spice", "error_pct", "input_slew", "load", "output_slew", "spice_crossing")
TRANSIENT_NUMBERS = ("load_seconds", "run_seconds", "step", "stop")
TRANSIENT_KEYS = ("key", "from_cache") + TRANSIENT_NUMBERS
WORST_KEYS = ("label", "sta", "spice", "error_pct")
EDGES = ("first", "second")
# both views must agree on these to share the method and the pair headings
SHARED_KEYS = ("top", "vdd", "temp", "input_slew", "ramp", "load")
SHARED_PAIR_KEYS = ("name", "first", "second", "toggle", "output", "input_rises", "other_outputs")
SHARED_STAGE_KEYS = ("instance", "cell", "input", "output", "when")


def close(a, b, relative):
    return abs(a - b) <= relative * max(abs(a), abs(b))


def need_text(entry, keys, where):
    for key in keys:
        if not isinstance(entry[key], str):
            fail(f"{where} has a {key} that is not a string")


def need_flags(entry, keys, where):
    for key in keys:
        if not isinstance(entry[key], bool):
            fail(f"{where} has a {key} that is not true or false")


def check_error(entry, where):
    if not entry["spice"] > 0:
        fail(f"{where} has a spice delay that is not positive")
    expected = 100 * abs(entry["sta"] - entry["spice"]) / entry["spice"]
    if not close(entry["error_pct"], expected, ERROR_TOLERANCE):
        fail(f"{where} has an error_pct of {entry['error_pct']:g}%, but its sta and spice give {expected:g}%")


def edge_label(pair, edge):
    return f"{pair['name']}, {edge['edge']} edge ({pair['toggle']} {'rising' if edge['input_rises'] else 'falling'})"


def stage_label(pair, edge, number, stage):
    return f"{edge_label(pair, edge)}, stage {number} {stage['instance']} {stage['input']} to {stage['output']}"


def worst_of(entries):
    """The entry with the largest error, the first of equal ones, as the bench picks it"""
    worst = entries[0]
    for entry in entries[1:]:
        if entry[2]["error_pct"] > worst[2]["error_pct"]:
            worst = entry
    return worst


def check_worst(data, key, entries, where):
    given = need(data[key], WORST_KEYS, f"{where} {key}")
    need_numbers(given, ("sta", "spice", "error_pct"), f"{where} {key}")
    label, _, entry = worst_of(entries)
    if given["label"] != label or not close(given["error_pct"], entry["error_pct"], ERROR_TOLERANCE):
        fail(f"{where} {key} is {given['label']} at {given['error_pct']:g}%, but its pairs give {label} at "
             f"{entry['error_pct']:g}%")
    if given["sta"] != entry["sta"] or given["spice"] != entry["spice"]:
        fail(f"{where} {key} ({label}) does not hold the sta and spice of that {'stage' if key == 'worst_stage' else 'edge'}")


def check_pair(pair, n, where):
    need(pair, PAIR_KEYS, f"{where} pair {n}", may_be_empty=("other_outputs",))
    need_text(pair, ("name", "about", "first", "second", "toggle", "output"), f"{where} pair {n}")
    at = f"{where} pair {pair['name']}"
    need_flags(pair, ("input_rises",), at)
    need_numbers(pair, ("still_nets", "toggling_nets"), at)
    if not isinstance(pair["other_outputs"], list) or any(not isinstance(name, str) for name in pair["other_outputs"]):
        fail(f"{at} other_outputs is not a list of strings")
    stages = need_list(pair["stages"], f"{at} stages")
    for s, stage in enumerate(stages, 1):
        need(stage, STAGE_KEYS, f"{at} stage {s}")
        need_text(stage, ("instance", "cell", "input", "output", "when", "sense"), f"{at} stage {s}")
        need_flags(stage, ("rises_first_edge",), f"{at} stage {s}")

    # a pair whose transient failed has a message and nothing measured
    if "failed" in pair:
        if not isinstance(pair["failed"], str) or not pair["failed"]:
            fail(f"{at} has a failed that is not a message")
        present = [key for key in ("edges", "transient") if key in pair]
        if present:
            fail(f"{at} is marked failed but holds its {' and '.join(present)}")
        return
    if "edges" not in pair:
        fail(f"{at} has no edges and is not marked failed")
    need(pair, ("edges", "transient"), at)

    edges = pair["edges"]
    if not isinstance(edges, list) or [edge.get("edge") if isinstance(edge, dict) else None for edge in edges] != list(EDGES):
        fail(f"{at} edges are not the first and the second edge, in that order")
    for edge in edges:
        on = f"{at} {edge['edge']} edge"
        need(edge, EDGE_KEYS, on)
        need_numbers(edge, EDGE_NUMBERS, on)
        need_flags(edge, ("input_rises",), on)
        if edge["input_rises"] != (pair["input_rises"] != (edge["edge"] == "second")):
            fail(f"{on} has the input {'rising' if edge['input_rises'] else 'falling'}, against the pair's input_rises")
        check_error(edge, on)
        side = need(edge["side_excursion"], ("volts", "pin"), f"{on} side_excursion")
        need_numbers(side, ("volts",), f"{on} side_excursion")
        need_text(side, ("pin",), f"{on} side_excursion")
        if side["volts"] < 0 or (side["volts"] > 0 and not side["pin"]):
            fail(f"{on} has a side excursion of {side['volts']:g} V at no pin")
        measured = need_list(edge["stages"], f"{on} stages")
        if len(measured) != len(stages):
            fail(f"{on} has {len(measured)} stage{'s' if len(measured) != 1 else ''}, but the pair has {len(stages)}")
        for s, stage in enumerate(measured, 1):
            need(stage, EDGE_STAGE_NUMBERS, f"{on} stage {s}")
            need_numbers(stage, EDGE_STAGE_NUMBERS, f"{on} stage {s}")
            check_error(stage, f"{on} stage {s}")

    transient = need(pair["transient"], TRANSIENT_KEYS, f"{at} transient")
    need_numbers(transient, TRANSIENT_NUMBERS, f"{at} transient")
    need_flags(transient, ("from_cache",), f"{at} transient")


def read_bench(root, corner, view):
    path = root / "build" / "cluster" / view / corner / "mult8_paths.json"
    where = str(path.relative_to(root))
    report_input.command = f"build/cmake/opgate bench paths --corner {corner}" + ("" if view == "plain" else f" --view {view}")
    data = read(path)
    need(data, BENCH_KEYS, where, may_be_empty=("failed",))
    need_numbers(data, BENCH_NUMBERS, where)
    if data["corner"] != corner or data["view"] != view:
        fail(f"{where} was made at corner {data['corner']} in the {data['view']} view, not {corner} in the {view} view")

    pairs = need_list(data["pairs"], f"{where} pairs")
    for n, pair in enumerate(pairs):
        check_pair(pair, n, where)
    names = [pair["name"] for pair in pairs]
    if len(set(names)) != len(names):
        fail(f"{where} names a pair twice")

    need_failed(data, pairs, where, "pairs")

    # worst edge and worst stage found again, in file order
    edges, stages = [], []
    for pair in pairs:
        for edge in pair.get("edges", []):
            edges.append((edge_label(pair, edge), pair, edge))
            for s, (stage, measured) in enumerate(zip(pair["stages"], edge["stages"]), 1):
                stages.append((stage_label(pair, edge, s, stage), pair, measured))
    for key, entries in (("worst", edges), ("worst_stage", stages)):
        if not entries:
            if key in data:
                fail(f"{where} has a {key} but no pair has edges")
            continue
        if key not in data:
            fail(f"{where} has no {key}")
        check_worst(data, key, entries, where)
    data["where"] = where
    return data


def check_views(results):
    """The extracted view must have run the same pairs with the same stimulus as the plain view"""
    plain, extracted = results["plain"], results["extracted"]
    for key in SHARED_KEYS:
        if plain[key] != extracted[key]:
            fail(f"the plain and extracted views ran with different {key} ({plain[key]} and {extracted[key]})")
    if [pair["name"] for pair in plain["pairs"]] != [pair["name"] for pair in extracted["pairs"]]:
        fail("the plain and extracted views ran different pairs: "
             f"{', '.join(pair['name'] for pair in plain['pairs'])} and {', '.join(pair['name'] for pair in extracted['pairs'])}")
    for ours, theirs in zip(plain["pairs"], extracted["pairs"]):
        same = all(ours[key] == theirs[key] for key in SHARED_PAIR_KEYS)
        same = same and len(ours["stages"]) == len(theirs["stages"]) and all(
            a[key] == b[key] for a, b in zip(ours["stages"], theirs["stages"]) for key in SHARED_STAGE_KEYS)
        if not same:
            fail(f"pair {ours['name']} is not the same pair or path in the plain and extracted views")


def ps(seconds):
    return f"{seconds * 1e12:.2f}"


def escaped(text):
    return text.replace("|", "\\|")


def pair_table(pair):
    lines = ["| stage | instance | cell | pins | when | first STA ps | first transient ps | first error % | "
             "second STA ps | second transient ps | second error % |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    first, second = pair["edges"]
    for s, stage in enumerate(pair["stages"]):
        measured = [edge["stages"][s] for edge in (first, second)]
        lines.append(f"| {s + 1} | {stage['instance']} | {stage['cell']} | {stage['input']} → {stage['output']} | "
                     f"{escaped(stage['when'])} | " +
                     " | ".join(f"{ps(m['sta'])} | {ps(m['spice'])} | {m['error_pct']:.2f}" for m in measured) + " |")
    lines.append(f"| path | | | {pair['toggle']} → {pair['output']} | | " +
                 " | ".join(f"{ps(edge['sta'])} | {ps(edge['spice'])} | {edge['error_pct']:.2f}" for edge in (first, second)) + " |")
    return lines


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    run = sys.argv[2] if len(sys.argv) > 2 else "opgate bench paths"
    root = Path(__file__).resolve().parent.parent

    # plain required, extracted when it was run
    results = {"plain": read_bench(root, corner, "plain")}
    extracted_path = root / "build" / "cluster" / "extracted" / corner / "mult8_paths.json"
    if extracted_path.is_file():
        results["extracted"] = read_bench(root, corner, "extracted")
        check_views(results)
    views = [view for view in VIEWS if view in results]
    plain = results["plain"]
    sources = " and ".join(results[view]["where"] for view in views)
    options = {results[view]["options"] for view in views}

    lines = [f"<!-- Generated by scripts/paths_report.py from {sources}, the results of `{run}`; do not edit. -->",
             f"# Timed paths of {plain['top']} at {corner}", "",
             "OpenSTA times each pair on the view's merged Liberty, with set_case_analysis on every net the pair holds "
             "still and -rise_through/-fall_through on the pins of the path, a "
             f"{plain['input_slew'] * 1e12:g} ps input slew (20% to 80%) on the toggling input and a "
             f"{plain['load'] * 1e15:g} fF load on the output. The transient runs the whole {plain['top']} cluster in "
             f"ngspice at a fixed {plain['vdd']:g} V rail and {plain['temp']:g} C, each edge from the operating point of "
             f"its starting vector, with the input ramping from 0 to 100% in {plain['ramp'] * 1e12:.2f} ps and "
             + " and ".join(f"`{text}`" for text in sorted(options)) + ". "
             "Delays are taken from 50% to 50% of the rail, stage by stage, and the error is "
             "|STA - transient| / transient.", ""]
    lines += [f"The plain view runs {netlists_of('plain')}" +
              (f", and the extracted view {netlists_of('extracted')}." if "extracted" in results else "."), ""]

    # figure
    lines += ["## Figure", "",
              f"The figure is the worst error over every edge of every pair that ran, against the locked limit of "
              f"{LIMIT_PCT}% in signoff/paths.limits.toml. The worst stage is given beside it.", "",
              "| view | paths.worst_error_pct % | worst at | limit % | verdict | worst stage % | worst stage at |",
              "|---|---|---|---|---|---|---|"]
    for view in views:
        data = results[view]
        if "worst" not in data:
            lines.append(f"| {view} | none | no pair ran | {LIMIT_PCT} | failed | | |")
            continue
        worst, stage = data["worst"], data["worst_stage"]
        verdict = "within" if worst["error_pct"] <= LIMIT_PCT else "past"
        lines.append(f"| {view} | {worst['error_pct']:.2f} | {worst['label']} | {LIMIT_PCT} | {verdict} | "
                     f"{stage['error_pct']:.2f} | {stage['label']} |")
    lines.append("")
    if "extracted" not in results:
        lines += [f"The extracted view's paths were not run, so there is no {extracted_path.relative_to(root)}.", ""]

    # per pair
    lines += ["## Pairs", "",
              "Each table gives the stages in path order with OpenSTA's delay and the transient's for both edges. The "
              "first edge flips the toggling input from the first vector to the second, and the second edge flips it "
              "back. The last row is the whole path, from the input's 50% crossing to the output's.", ""]
    for k, pair in enumerate(plain["pairs"]):
        count = len(pair["stages"])
        others = pair["other_outputs"]
        also = f"{', '.join(others)} also toggle{'s' if len(others) == 1 else ''}" if others else "no other output toggles"
        lines += [f"### {pair['name']}: {pair['toggle']} → {pair['output']} from {pair['first']}, "
                  f"{count} stage{'s' if count != 1 else ''} ({also})", "",
                  f"{pair['about'][:1].upper()}{pair['about'][1:]}. The first edge {'raises' if pair['input_rises'] else 'lowers'} "
                  f"{pair['toggle']}, giving {pair['second']}, and the second edge {'lowers' if pair['input_rises'] else 'raises'} "
                  f"it again. The pair holds {pair['still_nets']} nets still, which OpenSTA takes by case analysis, and "
                  f"{pair['toggling_nets']} nets toggle.", ""]
        for view in views:
            entry = results[view]["pairs"][k]
            if "failed" in entry:
                lines += [f"The {view} view's transient of this pair failed, so it has no delays (see Failed pairs).", ""]
                continue
            lines += [f"The {view} view:", ""] + pair_table(entry) + [""]

    # side inputs
    lines += ["## Side inputs", "",
              "Each row is the largest offset of any side input of the path from its still level during the edge, "
              "with the stage pin it reaches. Primary inputs and constants are tied to the rail or ground in the transient, "
              "so only side inputs driven by cells are watched. A pin of none means that the path has no such side input.", "",
              "| pair | view | edge | excursion mV | pin |", "|---|---|---|---|---|"]
    # each pair in both views, in the plain file's order
    pair_views = [(pair["name"], view, results[view]["pairs"][k]) for k, pair in enumerate(plain["pairs"]) for view in views]
    for name, view, entry in pair_views:
        if "failed" in entry:
            lines.append(f"| {name} | {view} | | failed | |")
            continue
        for edge in entry["edges"]:
            side = edge["side_excursion"]
            lines.append(f"| {name} | {view} | {edge['edge']} | {side['volts'] * 1e3:.1f} | "
                         f"{side['pin'] or 'none'} |")
    lines.append("")

    # cost
    lines += ["## Cost", "",
              "One deck per pair and view runs both edges, as two transients. Load and run seconds are what the ngspice "
              "worker measured.", "",
              "| pair | view | run s | load s | step ps | stop ns | from cache |", "|---|---|---|---|---|---|---|"]
    for name, view, entry in pair_views:
        if "failed" in entry:
            lines.append(f"| {name} | {view} | failed | | | | |")
            continue
        transient = entry["transient"]
        lines.append(f"| {name} | {view} | {transient['run_seconds']:.1f} | {transient['load_seconds']:.1f} | "
                     f"{transient['step'] * 1e12:.1f} | {transient['stop'] * 1e9:.3f} | "
                     f"{'yes' if transient['from_cache'] else 'no'} |")
    lines.append("")

    # failed pairs
    lines += ["## Failed pairs", ""]
    failed = [(view, pair) for view in views for pair in results[view]["pairs"] if "failed" in pair]
    if failed:
        lines += ["A pair fails when its transient fails or a path net does not settle or cross as the logic "
                  "evaluation says. It gives no delay and does not count in the figure.", ""]
        lines += [f"- {pair['name']}, {view} view: {pair['failed']}" for view, pair in failed]
    else:
        lines.append(f"None. Every pair ran in {'both views' if len(views) == 2 else 'the plain view'}.")
    lines.append("")

    write_report(root, f"paths_{corner}.md", lines)


if __name__ == "__main__":
    main()
