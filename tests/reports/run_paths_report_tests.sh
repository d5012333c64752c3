#!/usr/bin/env bash
# scripts/paths_report.py on the hand-made inputs of tests/cases/paths_report
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cases=$root/tests/cases/paths_report
plain=build/cluster/plain/tt/mult8_paths.json
extracted=build/cluster/extracted/tt/mult8_paths.json
report=reports/paths_tt.md

source "$(dirname "${BASH_SOURCE[0]}")/harness.sh"

work=$(mktemp -d /tmp/opgate_paths_report.XXXXXX)
trap 'rm -rf "$work"' EXIT

# The script finds its input beside its own folder, so each case gets a copy of it.
scratch() {
    local dir=$work/$1
    mkdir -p "$dir/scripts"
    cp "$root/scripts/report_input.py" "$root/scripts/paths_report.py" "$dir/scripts/"
    cp -r "$cases/build" "$dir/"
    echo "$dir"
}

run() { python3 "$1/scripts/paths_report.py" tt "test run" > "$1/out" 2> "$1/err"; }

# stage errors, path delays and the worst edge and stage again after an edit, as the bench works them out
retally='
edges, stages = [], []
for pair in data["pairs"]:
    for edge in pair.get("edges", []):
        for stage in edge["stages"]:
            stage["error_pct"] = 100 * abs(stage["sta"] - stage["spice"]) / stage["spice"]
        edge["sta"] = sum(stage["sta"] for stage in edge["stages"])
        edge["spice"] = sum(stage["spice"] for stage in edge["stages"])
        edge["error_pct"] = 100 * abs(edge["sta"] - edge["spice"]) / edge["spice"]
        label = "%s, %s edge (%s %s)" % (pair["name"], edge["edge"], pair["toggle"], "rising" if edge["input_rises"] else "falling")
        edges.append((label, edge))
        for number, (stage, measured) in enumerate(zip(pair["stages"], edge["stages"]), 1):
            stages.append(("%s, stage %d %s %s to %s" % (label, number, stage["instance"], stage["input"], stage["output"]), measured))
for key, entries in (("worst", edges), ("worst_stage", stages)):
    data.pop(key, None)
    if entries:
        label, entry = entries[0]
        for other in entries[1:]:
            if other[1]["error_pct"] > entry["error_pct"]:
                label, entry = other
        data[key] = {"label": label, "sta": entry["sta"], "spice": entry["spice"], "error_pct": entry["error_pct"]}
'

# a pair whose transient failed, as the bench leaves it
failing() {
    echo "
pair = next(pair for pair in data['pairs'] if pair['name'] == '$1')
del pair['edges'], pair['transient']
pair['failed'] = 'mult8 path $1, second edge: stage 2 falling crosses half the rail 0 times forward and 0 back'
data['failed'].append('pair $1: ' + pair['failed'])
"
}

# Plain is worst in its first pair (one, 20%) and extracted in its second (two, 20%), each against a 5% edge in the other pair.
plain_figure='^| plain | 20.00 | one, first edge (a\[0\] falling) | 10 | past | 20.00 | one, first edge (a\[0\] falling), stage 1 g0 A to COUT |$'
extracted_figure='^| extracted | 20.00 | two, second edge (b\[1\] falling) | 10 | past | 30.00 | two, second edge (b\[1\] falling), stage 1 g1 B to COUT |$'
header='| stage | instance | cell | pins | when | first STA ps | first transient ps | first error % | second STA ps | second transient ps | second error % |'
plain_rows=(
    '^| 1 | g0 | fa_1 | A → COUT | B&!CIN | 120.00 | 100.00 | 20.00 | 210.00 | 200.00 | 5.00 |$'
    '^| path | | | a\[0\] → p\[0\] | | 120.00 | 100.00 | 20.00 | 210.00 | 200.00 | 5.00 |$'
    '^| 1 | g1 | fa_1 | B → COUT | A&!CIN | 110.00 | 100.00 | 10.00 | 190.00 | 200.00 | 5.00 |$'
    '^| 2 | g5 | fa_1 | CIN → SUM | !A&!B | 100.00 | 100.00 | 0.00 | 300.00 | 300.00 | 0.00 |$'
    '^| path | | | b\[1\] → p\[2\] | | 210.00 | 200.00 | 5.00 | 490.00 | 500.00 | 2.00 |$'
)
extracted_rows=(
    '^| 1 | g0 | fa_1 | A → COUT | B&!CIN | 126.00 | 120.00 | 5.00 | 258.00 | 240.00 | 7.50 |$'
    '^| path | | | a\[0\] → p\[0\] | | 126.00 | 120.00 | 5.00 | 258.00 | 240.00 | 7.50 |$'
    '^| 1 | g1 | fa_1 | B → COUT | A&!CIN | 115.00 | 100.00 | 15.00 | 260.00 | 200.00 | 30.00 |$'
    '^| 2 | g5 | fa_1 | CIN → SUM | !A&!B | 95.00 | 100.00 | 5.00 | 460.00 | 400.00 | 15.00 |$'
    '^| path | | | b\[1\] → p\[2\] | | 210.00 | 200.00 | 5.00 | 720.00 | 600.00 | 20.00 |$'
)
side_rows=(
    '^| one | plain | first | 0.0 | none |$'
    '^| one | extracted | second | 0.0 | none |$'
    '^| two | plain | first | 25.0 | g5/A |$'
    '^| two | plain | second | 12.5 | g5/B |$'
    '^| two | extracted | first | 30.0 | g5/A |$'
    '^| two | extracted | second | 15.0 | g5/B |$'
)
cost_rows=(
    '^| one | plain | 80.0 | 15.0 | 10.0 | 2.217 | no |$'
    '^| one | extracted | 150.0 | 30.0 | 10.0 | 2.217 | yes |$'
    '^| two | plain | 120.0 | 16.0 | 10.0 | 2.217 | no |$'
    '^| two | extracted | 200.0 | 31.0 | 10.0 | 2.217 | no |$'
)
not_run='^The extracted view'"'"'s paths were not run, so there is no build/cluster/extracted/tt/mult8_paths.json.$'

# the first pattern of the list that the report lacks
lacking() {
    local file=$1 pattern
    shift
    for pattern in "$@"; do
        if ! grep -q -- "$pattern" "$file"; then
            echo "$pattern"
            return
        fi
    done
}

dir=$(scratch good)
if ! run "$dir"; then
    fail good "exit non-zero: $(cat "$dir/err")"
elif ! head -1 "$dir/$report" | grep -q '^<!-- Generated by scripts/paths_report.py from build/cluster/plain/tt/mult8_paths.json and build/cluster/extracted/tt/mult8_paths.json, the results of `test run`; do not edit. -->$'; then
    fail good "first line does not name the generator, both inputs and the run"
elif ! grep -q 'a 100 ps input slew (20% to 80%) on the toggling input and a 5 fF load on the output' "$dir/$report" \
    || ! grep -q 'ramping from 0 to 100% in 166.67 ps' "$dir/$report"; then
    fail good "the method does not give the 100 ps slew, the 5 fF load and the 166.67 ps ramp"
elif ! grep -q "$plain_figure" "$dir/$report"; then
    fail good "no plain figure of 20.00% past 10 at one, first edge, worst stage 20.00%"
elif ! grep -q "$extracted_figure" "$dir/$report"; then
    fail good "no extracted figure of 20.00% past 10 at two, second edge, worst stage 30.00% at g1"
elif ! grep -q '^### one: a\[0\] → p\[0\] from a=0x1,b=0x1, 1 stage (no other output toggles)$' "$dir/$report" \
    || ! grep -q '^### two: b\[1\] → p\[2\] from a=0x3,b=0x0, 2 stages (p\[1\] also toggles)$' "$dir/$report"; then
    fail good "the pair headings do not give toggle, output, first vector, stage count and other outputs"
elif [[ $(grep -cxF "$header" "$dir/$report") -ne 4 ]]; then
    fail good "not one stage table per pair and view"
elif missing=$(lacking "$dir/$report" "${plain_rows[@]}" "${extracted_rows[@]}") && [[ -n $missing ]]; then
    fail good "no stage or path row $missing"
elif missing=$(lacking "$dir/$report" "${side_rows[@]}") && [[ -n $missing ]]; then
    fail good "no side input row $missing"
elif missing=$(lacking "$dir/$report" "${cost_rows[@]}") && [[ -n $missing ]]; then
    fail good "no cost row $missing"
elif ! grep -q '^None. Every pair ran in both views.$' "$dir/$report"; then
    fail good "no line saying that no pair failed"
elif grep -q 'were not run' "$dir/$report"; then
    fail good "the extracted view is said not to have run"
else
    pass good
fi

dir=$(scratch extracted_absent)
rm -r "$dir/build/cluster/extracted"
if ! run "$dir"; then
    fail extracted_absent "exit non-zero: $(cat "$dir/err")"
elif ! head -1 "$dir/$report" | grep -q '^<!-- Generated by scripts/paths_report.py from build/cluster/plain/tt/mult8_paths.json, the results of `test run`; do not edit. -->$'; then
    fail extracted_absent "first line does not name the plain input alone"
elif ! grep -q "$not_run" "$dir/$report"; then
    fail extracted_absent "no line saying that the extracted view's paths were not run"
elif ! grep -q "$plain_figure" "$dir/$report"; then
    fail extracted_absent "no plain figure"
elif missing=$(lacking "$dir/$report" "${plain_rows[@]}") && [[ -n $missing ]]; then
    fail extracted_absent "no plain row $missing"
elif [[ $(grep -cxF "$header" "$dir/$report") -ne 2 ]] || grep -q '| extracted |' "$dir/$report"; then
    fail extracted_absent "an extracted table or row is there"
elif ! grep -q '^None. Every pair ran in the plain view.$' "$dir/$report"; then
    fail extracted_absent "no line saying that no pair failed in the plain view"
else
    pass extracted_absent
fi

# the same figures with the pairs in the other order: plain now worst in its second pair, extracted in its first
dir=$(scratch swapped)
for input in "$plain" "$extracted"; do edit "$dir/$input" 'data["pairs"].reverse()'"$retally"; done
if ! run "$dir"; then
    fail swapped "exit non-zero: $(cat "$dir/err")"
elif ! grep -q "$plain_figure" "$dir/$report" || ! grep -q "$extracted_figure" "$dir/$report"; then
    fail swapped "the figures moved when the pairs were swapped"
elif [[ $(grep -n '^### ' "$dir/$report" | head -1) != *'### two:'* ]]; then
    fail swapped "the pairs are not given in the file's order"
else
    pass swapped
fi

# one at 8% on its first edge leaves the plain worst at 8%, within 10, and its worst stage at g1 (10%)
dir=$(scratch within)
edit "$dir/$plain" 'data["pairs"][0]["edges"][0]["stages"][0]["sta"] = 108e-12'"$retally"
if ! run "$dir"; then
    fail within "exit non-zero: $(cat "$dir/err")"
elif ! grep -q '^| plain | 8.00 | one, first edge (a\[0\] falling) | 10 | within | 10.00 | two, first edge (b\[1\] rising), stage 1 g1 B to COUT |$' "$dir/$report"; then
    fail within "a worst error of 8% is not marked within, or the worst stage is not g1 at 10%"
else
    pass within
fi

dir=$(scratch failed_pair)
edit "$dir/$extracted" "$(failing two)$retally"
if ! run "$dir"; then
    fail failed_pair "exit non-zero: $(cat "$dir/err")"
elif ! grep -q '^- two, extracted view: mult8 path two, second edge: stage 2 falling crosses half the rail 0 times forward and 0 back$' "$dir/$report"; then
    fail failed_pair "the failed pair is not listed with its message"
elif ! grep -q "^The extracted view's transient of this pair failed, so it has no delays (see Failed pairs).$" "$dir/$report"; then
    fail failed_pair "the failed pair has no line in place of its table"
elif ! grep -q '^| extracted | 7.50 | one, second edge (a\[0\] rising) | 10 | within | 7.50 | one, second edge (a\[0\] rising), stage 1 g0 A to COUT |$' "$dir/$report"; then
    fail failed_pair "the extracted figure is not taken from the pair that ran"
elif ! grep -q '^| two | extracted | failed | | | | |$' "$dir/$report" || grep -q '^| two | extracted | 200.0 ' "$dir/$report"; then
    fail failed_pair "the failed pair has a cost row"
elif missing=$(lacking "$dir/$report" "${plain_rows[@]}") && [[ -n $missing ]]; then
    fail failed_pair "no plain row $missing"
else
    pass failed_pair
fi

dir=$(scratch none_ran)
edit "$dir/$plain" "$(failing one)$(failing two)$retally"
if ! run "$dir"; then
    fail none_ran "exit non-zero: $(cat "$dir/err")"
elif ! grep -q '^| plain | none | no pair ran | 10 | failed | | |$' "$dir/$report"; then
    fail none_ran "the plain figure is not marked failed when no pair ran"
elif [[ $(grep -c '^- [a-z]*, plain view: ' "$dir/$report") -ne 2 ]]; then
    fail none_ran "the two failed pairs are not listed"
elif ! grep -q "$extracted_figure" "$dir/$report"; then
    fail none_ran "no extracted figure"
else
    pass none_ran
fi

# an error_pct off by less than 1e-6 of itself is the bench's rounding
dir=$(scratch error_rounding)
edit "$dir/$plain" 'data["pairs"][1]["edges"][0]["error_pct"] *= 1 + 5e-7'
if ! run "$dir"; then
    fail error_rounding "exit non-zero: $(cat "$dir/err")"
else
    pass error_rounding
fi

dir=$(scratch missing)
rm "$dir/$plain"
broken missing "plain/tt/mult8_paths.json is missing; run build/cmake/opgate bench paths --corner tt first"

# garbled: a value changed in place, checksum left as it was
dir=$(scratch garbled)
sed -i '0,/"run_seconds": /s/"run_seconds": [0-9.]*/"run_seconds": 81.0/' "$dir/$plain"
broken garbled "refused results .*plain/tt/mult8_paths.json: it fails its checksum"

dir=$(scratch garbled_extracted)
sed -i '0,/"sta": /s/"sta": [0-9.e-]*/"sta": 1.3e-10/' "$dir/$extracted"
broken garbled_extracted "refused results .*extracted/tt/mult8_paths.json: it fails its checksum"

dir=$(scratch cut_short)
head -c 2000 "$cases/$plain" > "$dir/$plain"
broken cut_short "refused results .*plain/tt/mult8_paths.json: it is cut short or is not JSON"

dir=$(scratch missing_key)
edit "$dir/$plain" 'del data["pairs"][1]["edges"][0]["spice"]'
broken missing_key "build/cluster/plain/tt/mult8_paths.json pair two first edge has no spice"

dir=$(scratch missing_top_key)
edit "$dir/$extracted" 'del data["load"]'
broken missing_top_key "build/cluster/extracted/tt/mult8_paths.json has no load"

dir=$(scratch missing_side_pin)
edit "$dir/$plain" 'del data["pairs"][1]["edges"][1]["side_excursion"]["pin"]'
broken missing_side_pin "pair two second edge side_excursion has no pin"

dir=$(scratch not_number)
edit "$dir/$extracted" 'data["pairs"][0]["edges"][1]["sta"] = "258e-12"'
broken not_number "build/cluster/extracted/tt/mult8_paths.json pair one second edge has a sta that is not a number"

dir=$(scratch not_number_stage)
edit "$dir/$plain" 'data["pairs"][1]["edges"][0]["stages"][1]["spice"] = None'
broken not_number_stage "pair two first edge stage 2 has a spice that is not a number"

dir=$(scratch not_number_transient)
edit "$dir/$plain" 'data["pairs"][0]["transient"]["run_seconds"] = "80"'
broken not_number_transient "pair one transient has a run_seconds that is not a number"

dir=$(scratch not_number_slew)
edit "$dir/$plain" 'data["input_slew"] = True'
broken not_number_slew "build/cluster/plain/tt/mult8_paths.json has a input_slew that is not a number"

dir=$(scratch no_edges)
edit "$dir/$plain" 'del data["pairs"][1]["edges"], data["pairs"][1]["transient"]'"$retally"
broken no_edges "build/cluster/plain/tt/mult8_paths.json pair two has no edges and is not marked failed"

dir=$(scratch one_edge)
edit "$dir/$extracted" 'data["pairs"][0]["edges"].pop()'
broken one_edge "pair one edges are not the first and the second edge, in that order"

dir=$(scratch edge_stages_short)
edit "$dir/$plain" 'data["pairs"][1]["edges"][1]["stages"].pop()'"$retally"
broken edge_stages_short "pair two second edge has 1 stage, but the pair has 2"

dir=$(scratch pair_stages_short)
edit "$dir/$extracted" 'data["pairs"][1]["stages"].pop()'
broken pair_stages_short "pair two first edge has 2 stages, but the pair has 1"

dir=$(scratch edge_error_off)
edit "$dir/$plain" 'data["pairs"][0]["edges"][1]["error_pct"] = 5.001'
broken edge_error_off "pair one second edge has an error_pct of 5.001%, but its sta and spice give 5%"

dir=$(scratch stage_error_off)
edit "$dir/$extracted" 'data["pairs"][1]["edges"][1]["stages"][0]["error_pct"] = 30.0001'
broken stage_error_off "pair two second edge stage 1 has an error_pct of 30.0001%, but its sta and spice give 30%"

dir=$(scratch path_error_off)
edit "$dir/$plain" 'data["pairs"][1]["edges"][0]["sta"] = 220e-12'
broken path_error_off "pair two first edge has an error_pct of 5%, but its sta and spice give 10%"

dir=$(scratch worst_elsewhere)
edit "$dir/$extracted" 'data["worst"] = dict(data["worst"], label="one, first edge (a[0] falling)")'
broken worst_elsewhere "extracted/tt/mult8_paths.json worst is one, first edge (a\[0\] falling) at 20%, but its pairs give two, second edge (b\[1\] falling) at 20%"

dir=$(scratch worst_stage_elsewhere)
edit "$dir/$plain" 'data["worst_stage"]["error_pct"] = 10.0'
broken worst_stage_elsewhere "plain/tt/mult8_paths.json worst_stage is one, first edge (a\[0\] falling), stage 1 g0 A to COUT at 10%"

dir=$(scratch no_worst)
edit "$dir/$plain" 'del data["worst"]'
broken no_worst "build/cluster/plain/tt/mult8_paths.json has no worst"

dir=$(scratch failed_unlisted)
edit "$dir/$plain" "$(failing two)"$'\n''data["failed"] = []'"$retally"
broken failed_unlisted "failed does not match the pairs: 0 listed, 1 marked failed"

dir=$(scratch failed_with_edges)
edit "$dir/$plain" 'data["pairs"][0]["failed"] = "the run failed"; data["failed"] = ["pair one: the run failed"]'
broken failed_with_edges "pair one is marked failed but holds its edges and transient"

dir=$(scratch other_view)
edit "$dir/$extracted" 'data["view"] = "plain"'
broken other_view "extracted/tt/mult8_paths.json was made at corner tt in the plain view, not tt in the extracted view"

dir=$(scratch views_differ)
edit "$dir/$extracted" 'data["pairs"][1]["stages"][1]["instance"] = "g6"'"$retally"
broken views_differ "pair two is not the same pair or path in the plain and extracted views"

echo "$failures failed"
[[ $failures -eq 0 ]]
