#!/usr/bin/env bash
# adder4 as a user's own design: make map, opgate bench cluster, switches, wakeup and paths, opgate cluster --volts, and their bad inputs
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
opgate=${OPGATE:-$root/build/cmake/opgate}
corner=tt
liberty=build/lib/$corner/opgate_$corner.lib
netlist=$root/build/adder4/adder4.json
vector=a=0x7,b=0xC,sub=1
volts=0.9,1.35,1.8
bound_pct=5

failures=0
pass() { echo "PASS $1"; }
fail() { echo "FAIL $1: $2"; failures=$((failures + 1)); }

# inputs
for path in "$opgate" "$root/cells/catalog.toml" "$root/designs/adder4/adder4.v" "$root/$liberty" \
    "$root/build/char/plain/$corner/fa_1.json" "$root/build/char/plain/$corner/mux2i_2.json"; do
    if [[ ! -r $path || ! -f $path ]]; then
        echo "run_cluster_design_tests: cannot read $path (run make lib first)" >&2
        exit 2
    fi
done
for tool in make yosys sta python3; do
    if ! command -v "$tool" > /dev/null; then
        echo "run_cluster_design_tests: $tool is not on PATH" >&2
        exit 2
    fi
done

work=$(mktemp -d /tmp/opgate_cluster_design.XXXXXX)
trap 'rm -rf "$work"' EXIT

elapsed() { awk -v start="$1" -v end="$EPOCHREALTIME" 'BEGIN { printf "%.1f", end - start }'; }

# The bench runs in a scratch root with an empty cache, so every deck is simulated afresh.
scratch() {
    local dir=$work/$1
    mkdir -p "$dir/cells" "$dir/build/char/plain/$corner"
    ln -s "$root/decks" "$dir/decks"
    cp "$root/cells/catalog.toml" "$dir/cells/"
    cp "$root/build/char/plain/$corner/"*.json "$dir/build/char/plain/$corner/"
    echo "$dir"
}

# make map of the design alone, without remaking the library. The outputs are the ones that
# plain make map writes into build/adder4.
map() {
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make --no-print-directory -C "$root" -o "$liberty" map "$@"
}

# mapping
start=$EPOCHREALTIME
if ! map DESIGN=designs/adder4/adder4.v TOP=adder4 > "$work/map.log" 2>&1; then
    fail map "$(tail -n 3 "$work/map.log" | tr '\n' ' ')"
elif ! grep -q '^map: equivalence of adder4 with its mapped netlist holds' "$work/map.log"; then
    fail map "no equivalence proof in the log"
elif ! grep -q '^link: adder4 linked with' "$work/map.log"; then
    fail map "no link line in the log"
elif [[ ! -s $netlist || ! -s $root/build/adder4/adder4.v ]]; then
    fail map "build/adder4/adder4.json or adder4.v not written"
else
    pass "map in $(elapsed "$start") s: $(sed -n 's/^link: //p' "$work/map.log")"
fi

map_fails() {
    local name=$1 expect=$2
    shift 2
    if map "$@" > "$work/$name.log" 2>&1; then
        fail "$name" "exit 0"
    elif ! grep -q -- "$expect" "$work/$name.log"; then
        fail "$name" "message does not say '$expect': $(tail -n 2 "$work/$name.log" | tr '\n' ' ')"
    elif [[ -e $root/build/nokit ]]; then
        fail "$name" "build/nokit was left behind"
    else
        pass "$name"
    fi
}
map_fails map_missing_design "cannot read $work/nokit.v" DESIGN="$work/nokit.v" TOP=nokit
map_fails map_top_not_in_design "Module \`nokit' not found" DESIGN=designs/adder4/adder4.v TOP=nokit
map_fails map_without_top "needs TOP=name" DESIGN=designs/adder4/adder4.v

# bench at three points against the summed profile
dir=$(scratch bench)
result=$dir/build/cluster/plain/$corner/adder4_leakage.json
start=$EPOCHREALTIME
if ! "$opgate" --root "$dir" bench cluster --corner "$corner" --netlist "$netlist" --top adder4 --vector "$vector" \
        --volts "$volts" --jobs 2 > "$dir/bench.out" 2> "$dir/bench.err"; then
    fail bench "$(tail -n 3 "$dir/bench.err" | tr '\n' ' ')"
elif ! grep -qE '^leakage_error_pct = [0-9.e+-]+$' "$dir/bench.out"; then
    fail bench "no leakage_error_pct line: $(head -c 200 "$dir/bench.out")"
elif [[ ! -s $result ]]; then
    fail bench "no $result"
else
    pass "bench in $(elapsed "$start") s: $(cat "$dir/bench.out")"
fi

if ! "$opgate" --root "$dir" cluster "$corner" --netlist "$netlist" --top adder4 --vector "$vector" --volts "$volts" \
        > "$dir/profile.out" 2> "$dir/profile.err"; then
    fail profile "$(tail -n 3 "$dir/profile.err" | tr '\n' ' ')"
else
    awk '/^ *rail_V +summed_pA$/ { inside = 1; next } inside && NF == 2 { print $1, $2 }' "$dir/profile.out" > "$dir/profile.txt"
    # direct current of the bench against the printed profile, and the bench's own model against it
    if verdict=$(python3 - "$result" "$dir/profile.txt" "$volts" "$bound_pct" 2>&1 << 'PY'
import json, sys
result, profile, volts, bound = json.load(open(sys.argv[1])), sys.argv[2], sys.argv[3], float(sys.argv[4])
printed = {float(rail): float(pa) * 1e-12 for rail, pa in (line.split() for line in open(profile))}
wanted = [float(text) for text in volts.split(",")]
if sorted(printed) != sorted(wanted):
    sys.exit(f"profile printed at {sorted(printed)} V, not {wanted}")
points = result["vectors"][0]["points"]
if result["rails"] != "given" or sorted(point["volts"] for point in points) != sorted(wanted):
    sys.exit(f"bench ran {len(points)} points, not {wanted}")
said = []
for point in points:
    summed, direct = printed[point["volts"]], point["direct"]
    error = 100 * (summed - direct) / direct
    if abs(point["model"] - summed) > 1e-6 * summed:
        sys.exit(f"bench model {point['model']:.6g} A and printed profile {summed:.6g} A differ at {point['volts']} V")
    if not point["in_domain"] or abs(error) > bound:
        sys.exit(f"{error:+.2f}% at {point['volts']} V (in domain: {point['in_domain']}), bound {bound}%")
    said.append(f"{point['volts']} V {direct * 1e12:.3f} pA {error:+.2f}%")
print(", ".join(said))
PY
    ); then
        pass "profile against the direct run: $verdict"
    else
        fail profile "$verdict"
    fi
fi

# bad inputs: each fails with its message before any ngspice worker starts
dir=$(scratch bad)
bad() {
    local name=$1 expect=$2
    shift 2
    if "$opgate" --root "$dir" "$@" > "$dir/$name.out" 2> "$dir/$name.err"; then
        fail "$name" "exit 0"
    elif ! grep -qF -- "$expect" "$dir/$name.err"; then
        fail "$name" "message does not say '$expect': $(head -c 200 "$dir/$name.err")"
    elif grep -q 'ngspice worker' "$dir/$name.err"; then
        fail "$name" "an ngspice worker ran"
    elif [[ -e $dir/build/cluster ]]; then
        fail "$name" "build/cluster written"
    else
        pass "$name"
    fi
}
bench=(bench cluster --corner "$corner")
bad bench_missing_netlist "cannot read mapped netlist $work/nokit.json" \
    "${bench[@]}" --netlist "$work/nokit.json" --top adder4 --vector "$vector" --volts 0.9
bad bench_top_not_in_netlist "no module nokit (modules: adder4)" \
    "${bench[@]}" --netlist "$netlist" --top nokit --vector "$vector" --volts 0.9
bad bench_unknown_input "vector names nokit, which is not an input of adder4" \
    "${bench[@]}" --netlist "$netlist" --top adder4 --vector a=0x7,b=0xC,sub=1,nokit=1 --volts 0.9
bad bench_value_too_wide "vector value 16 (0x10) of a does not fit its 4 bits" \
    "${bench[@]}" --netlist "$netlist" --top adder4 --vector a=0x10,b=0xC,sub=1 --volts 0.9
bad bench_netlist_without_top "takes --netlist and --top together" \
    "${bench[@]}" --netlist "$netlist" --vector "$vector"
bad bench_volts_empty "--volts is empty" \
    "${bench[@]}" --netlist "$netlist" --top adder4 --vector "$vector" --volts ""
bad bench_volts_garbled "'x' is not a voltage in volts" \
    "${bench[@]}" --netlist "$netlist" --top adder4 --vector "$vector" --volts 0.9,x
bad bench_volts_zero "0 V lies outside (0, 1.8] V" \
    "${bench[@]}" --netlist "$netlist" --top adder4 --vector "$vector" --volts 0
bad bench_volts_above_vdd "1.9 V lies outside (0, 1.8] V" \
    "${bench[@]}" --netlist "$netlist" --top adder4 --vector "$vector" --volts 0.9,1.9
bad cluster_volts_above_vdd "2.5 V lies outside (0, 1.8] V" \
    cluster "$corner" --netlist "$netlist" --top adder4 --vector "$vector" --volts 2.5

# r1 of adder4 behind the CI switches
dir=$(scratch switches)
mkdir -p "$dir/designs"
cp "$root/designs/switches.toml" "$dir/designs/"
result=$dir/build/cluster/plain/$corner/adder4_switches.json
table=$dir/build/char/$corner/switches.json
start=$EPOCHREALTIME
if ! "$opgate" --root "$dir" bench switches --corner "$corner" --netlist "$netlist" --top adder4 --vector "$vector" \
        --scope ci --jobs 2 > "$dir/switches.out" 2> "$dir/switches.err"; then
    fail switches "$(tail -n 3 "$dir/switches.err" | tr '\n' ' ')"
elif ! grep -qE '^r1_error_pct = [0-9.e+-]+$' "$dir/switches.out" || ! grep -qE '^drop_error_pct = [0-9.e+-]+$' "$dir/switches.out"; then
    fail switches "no r1_error_pct and drop_error_pct lines: $(head -c 200 "$dir/switches.out")"
elif ! verdict=$(python3 - "$result" "$table" << 'PY'
import json, sys
result, table = json.load(open(sys.argv[1])), json.load(open(sys.argv[2]))
if table.get("scope") != "release" or len(table["switches"]) != 16:
    sys.exit(f"the switch table of the bench has scope {table.get('scope')} and {len(table['switches'])} switches, not release and 16")
points = result["points"]
if result["scope"] != "ci" or sorted(point["switch"] for point in points) != ["pfet_01v8 W=4", "pfet_01v8_hvt W=1.5"]:
    sys.exit(f"scope {result['scope']} ran {[point['switch'] for point in points]}")
said = []
for point in points:
    if point["vector"] != "a=0x7,b=0xC,sub=0x1" or not 0 < point["direct_drop"] < 1e-3 or point["r1_error_pct"] > 2:
        sys.exit(f"{point['switch']}: vector {point['vector']}, drop {point['direct_drop']} V, r1 error {point['r1_error_pct']}%")
    said.append(f"{point['switch']} drop {point['direct_drop'] * 1e9:.2f} nV, model {point['model_drop'] * 1e9:.2f} nV")
print(", ".join(said))
PY
    ); then
    fail switches "$verdict"
else
    pass "switches in $(elapsed "$start") s: $verdict"
fi

# the wakeup of adder4 behind the same switches, its r1 decks from the bench above through the cache
start=$EPOCHREALTIME
result=$dir/build/cluster/plain/$corner/adder4_wakeup.json
if ! "$opgate" --root "$dir" bench wakeup --corner "$corner" --netlist "$netlist" --top adder4 --vector "$vector" \
        --scope ci --jobs 2 > "$dir/wakeup.out" 2> "$dir/wakeup.err"; then
    fail wakeup "$(tail -n 3 "$dir/wakeup.err" | tr '\n' ' ')"
elif ! grep -qE '^twu_mean_error_pct = [0-9.e+-]+$' "$dir/wakeup.out" || ! grep -qE '^ewu_mean_error_pct = [0-9.e+-]+$' "$dir/wakeup.out"; then
    fail wakeup "no twu_mean_error_pct and ewu_mean_error_pct lines: $(head -c 200 "$dir/wakeup.out")"
elif ! verdict=$(python3 - "$result" << 'PY'
import json, sys
result = json.load(open(sys.argv[1]))
said = []
for point in result["points"]:
    if "failed" in point or not 0 < point["t50"] < point["t99"] or not point["end_rail"] > 0.99 * point["direct_r1"]:
        sys.exit(f"{point['switch']}: {point.get('failed', 'times or end rail out of order')}")
    said.append(f"{point['switch']} Twu {point['twu'] * 1e12:.1f} ps, model {point['model_twu'] * 1e12:.1f} ps")
print(", ".join(said))
PY
    ); then
    fail wakeup "$verdict"
else
    pass "wakeup in $(elapsed "$start") s: $verdict"
fi

# a timed path of adder4 on the written library, to the scalar output cout
start=$EPOCHREALTIME
result=$dir/build/cluster/plain/$corner/adder4_paths.json
mkdir -p "$dir/build/lib/$corner"
cp "$root/$liberty" "$dir/build/lib/$corner/"
ln -sfn "$root/sta" "$dir/sta"
pairs=$root/tests/cases/paths/adder4_paths.toml
if ! "$opgate" --root "$dir" bench paths --corner "$corner" --netlist "$netlist" --top adder4 --pairs "$pairs" \
        > "$dir/paths.out" 2> "$dir/paths.err"; then
    fail paths "$(tail -n 3 "$dir/paths.err" | tr '\n' ' ')"
elif ! grep -qE '^worst_error_pct = [0-9.e+-]+$' "$dir/paths.out"; then
    fail paths "no worst_error_pct line: $(head -c 200 "$dir/paths.out")"
elif ! verdict=$(python3 - "$result" << 'PY'
import json, sys
result = json.load(open(sys.argv[1]))
pair = result["pairs"][0]
if pair["output"] != "cout" or len(pair["edges"]) != 2 or not pair["stages"]:
    sys.exit(f"pair {pair['name']}: output {pair['output']}, {len(pair.get('edges', []))} edges")
said = [f"{len(pair['stages'])} stages"]
for edge in pair["edges"]:
    said.append(f"{edge['edge']} OpenSTA {edge['sta'] * 1e12:.1f} ps, transient {edge['spice'] * 1e12:.1f} ps")
print(", ".join(said))
PY
    ); then
    fail paths "$verdict"
else
    pass "paths in $(elapsed "$start") s: $verdict"
fi

# a switch list that the kit cannot simulate is refused before any deck runs
switch_list_fails() {
    local name=$1 expect=$2 list=$3
    local dir
    dir=$(scratch "$name")
    mkdir -p "$dir/designs"
    printf '%s\n' "$list" > "$dir/designs/switches.toml"
    if "$opgate" --root "$dir" bench switches --corner "$corner" --netlist "$netlist" --top adder4 --vector "$vector" \
            > "$dir/$name.out" 2> "$dir/$name.err"; then
        fail "$name" "exit 0"
    elif ! grep -qF -- "$expect" "$dir/$name.err"; then
        fail "$name" "message does not say '$expect': $(head -c 200 "$dir/$name.err")"
    elif grep -q 'ngspice worker' "$dir/$name.err" || [[ -e $dir/build/cache ]]; then
        fail "$name" "an ngspice worker ran"
    else
        pass "$name"
    fi
}
switch_list_fails switches_nokit "defines no device sky130_fd_pr__nokit" \
    "$(printf '[[device]]\nname = "sky130_fd_pr__nokit"\nlength = 0.15\nwidths = [4]\n[scope.ci]\nswitches = [{ device = "sky130_fd_pr__nokit", width = 4 }]')"
switch_list_fails switches_zero_width "not a positive size" \
    "$(printf '[[device]]\nname = "sky130_fd_pr__pfet_01v8"\nlength = 0.15\nwidths = [0, 4]\n[scope.ci]\nswitches = [{ device = "sky130_fd_pr__pfet_01v8", width = 4 }]')"
dir=$(scratch bad_switches)
bad switches_volts "bench switches takes no --volts" \
    bench switches --corner "$corner" --netlist "$netlist" --top adder4 --vector "$vector" --volts 0.9
bad wakeup_volts "bench wakeup takes no --volts" \
    bench wakeup --corner "$corner" --netlist "$netlist" --top adder4 --vector "$vector" --volts 0.9

dir=$(scratch bad_paths)
bad paths_vector "bench paths takes no --vector" \
    bench paths --corner "$corner" --netlist "$netlist" --top adder4 --pairs "$pairs" --vector "$vector"
bad paths_no_pairs "bench paths --netlist $netlist needs --pairs" \
    bench paths --corner "$corner" --netlist "$netlist" --top adder4
printf '[[pair]]\nname = "stuck"\nfirst = "a=0x0,b=0x0,sub=0"\ntoggle = "a[3]"\noutput = "y[0]"\n' > "$dir/stuck.toml"
bad paths_not_reached "pair stuck: toggling a[3] does not reach y[0]" \
    bench paths --corner "$corner" --netlist "$netlist" --top adder4 --pairs "$dir/stuck.toml"
bad cluster_pairs "bench cluster takes no --pairs" \
    bench cluster --corner "$corner" --netlist "$netlist" --top adder4 --vector "$vector" --pairs "$pairs"

echo "run_cluster_design_tests: $failures failed"
(( failures == 0 ))
