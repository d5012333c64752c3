#!/usr/bin/env bash
# scripts/cluster_report.py and scripts/plot_cluster.py on the hand-made input of tests/cases/cluster_report
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cases=$root/tests/cases/cluster_report
input=build/cluster/plain/tt/mult8_leakage.json
report=reports/cluster_tt.md

source "$(dirname "${BASH_SOURCE[0]}")/harness.sh"

work=$(mktemp -d /tmp/opgate_cluster_report.XXXXXX)
trap 'rm -rf "$work"' EXIT

# The scripts find their input beside their own folder, so each case gets a copy of them.
scratch() {
    local dir=$work/$1
    mkdir -p "$dir/scripts"
    cp "$root/scripts/report_input.py" "$root/scripts/cluster_report.py" "$root/scripts/plot_cluster.py" "$dir/scripts/"
    cp -r "$cases/build" "$dir/"
    echo "$dir"
}

run() { python3 "$1/scripts/cluster_report.py" tt "test run" > "$1/out" 2> "$1/err"; }

# known figures
dir=$(scratch good)
if ! run "$dir"; then
    fail good "exit non-zero: $(cat "$dir/err")"
elif ! grep -q '^| cluster.leakage_error_pct | -3.75 | a=0xFF,b=0xFF | 0.9000 | 5 | within |$' "$dir/$report"; then
    fail good "no figure row with -3.75% at a=0xFF,b=0xFF, 0.9 V"
elif ! grep -q '^| a=0xFF,b=0xFF | 0.0250 | 0.3000 | 0.4200 | -28.57 | no | 15.300 | n45 |$' "$dir/$report"; then
    fail good "the point below the domain floor is not listed with its error"
elif ! grep -q '^| a=0xFF,b=0xFF | p = 65025 (0xFE01) | 0.9000 | 2 of 3 | -3.75 | 0.9000 | 7.2 | 14.1 | 4.1 | 6.2 | yes |$' "$dir/$report"; then
    fail good "vector row of a=0xFF,b=0xFF is not floor 0.9 V with 2 of 3 points inside"
elif ! grep -q 'Ours is 1.253 pF and the kit.s 2.074 pF, a ratio of 0.604' "$dir/$report"; then
    fail good "CL is not 1.253 pF against the kit's 2.074 pF"
else
    pass good
fi

# The plot needs matplotlib, which only the system's Python has.
if /usr/bin/python3 -c "import matplotlib" 2> /dev/null; then
    if ! /usr/bin/python3 "$dir/scripts/plot_cluster.py" tt > "$dir/out" 2> "$dir/err"; then
        fail plot "exit non-zero: $(cat "$dir/err")"
    elif [[ ! -s $dir/reports/cluster_tt.png ]]; then
        fail plot "no reports/cluster_tt.png"
    else
        pass plot
    fi
else
    echo "SKIP plot: /usr/bin/python3 has no matplotlib"
fi

# An empty outside_domain is a normal result.
dir=$(scratch all_inside)
python3 - "$dir/$input" <<'PY'
import json, sys
data = json.load(open(sys.argv[1]))
data["outside_domain"] = []
for vector in data["vectors"]:
    for point in vector["points"]:
        point["in_domain"] = True
json.dump(data, open(sys.argv[1], "w"), indent=1)
PY
stamp "$dir/$input"
if ! run "$dir"; then
    fail all_inside "exit non-zero: $(cat "$dir/err")"
elif ! grep -q '^All 6 points lie inside the domain.$' "$dir/$report"; then
    fail all_inside "no line saying all 6 points lie inside"
else
    pass all_inside
fi


dir=$(scratch missing_file)
rm "$dir/$input"
broken missing_file "mult8_leakage.json is missing"

dir=$(scratch missing_key)
sed -i '/"domain_floor"/d' "$dir/$input"
stamp "$dir/$input"
broken missing_key "vector 0 has no domain_floor"

dir=$(scratch missing_replay)
python3 - "$dir/$input" <<'PY'
import json, sys
data = json.load(open(sys.argv[1]))
del data["vectors"][0]["run"]["replay_run_seconds"]
json.dump(data, open(sys.argv[1], "w"), indent=1)
PY
stamp "$dir/$input"
broken missing_replay "vector a=0x00,b=0x00 run has no replay_run_seconds"

dir=$(scratch empty_list)
python3 - "$dir/$input" <<'PY'
import json, sys
data = json.load(open(sys.argv[1]))
data["vectors"][1]["census"] = []
json.dump(data, open(sys.argv[1], "w"), indent=1)
PY
stamp "$dir/$input"
broken empty_list "vector 1 has an empty census"

dir=$(scratch outside_disagrees)
sed -i 's/"in_domain": false/"in_domain": true/' "$dir/$input"
stamp "$dir/$input"
broken outside_disagrees "1 listed, 0 marked outside the domain"

# cut in half: refused with the command that makes it again
dir=$(scratch cut_in_half)
head -c $(( $(stat -c %s "$dir/$input") / 2 )) "$dir/$input" > "$dir/half" && mv "$dir/half" "$dir/$input"
broken cut_in_half "refused results .*mult8_leakage.json: it .*run make cluster to make it again"

echo "$failures failed"
[[ $failures -eq 0 ]]
