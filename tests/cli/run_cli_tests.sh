#!/usr/bin/env bash
# Command-line cases of opgate: bad arguments and catalogs, edited results, the library set,
# interruption, parallel runs.
# Each case runs in a scratch root made of the project's decks, a copy of its catalog and
# a copy of its characterised results, so the project's own build is never touched.
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
opgate=${OPGATE:-$root/build/cmake/opgate}
corner=tt

failures=0
pass() { echo "PASS $1"; }
fail() { echo "FAIL $1: $2"; failures=$((failures + 1)); }

# inputs
for path in "$opgate" "$root/cells/catalog.toml" "$root/build/char/plain/$corner/fa_1.json" \
    "$root/build/char/plain/$corner/mux2i_2.json" "$root/build/lib/$corner/opgate_$corner.lib"; do
    if [[ ! -r $path || ! -f $path ]]; then
        echo "run_cli_tests: cannot read $path (run make lib first)" >&2
        exit 2
    fi
done

work=$(mktemp -d /tmp/opgate_cli.XXXXXX)
trap 'rm -rf "$work"' EXIT

# A scratch root: decks linked, catalog copied, results copied when asked
scratch() {
    local name=$1 with_results=$2
    local dir=$work/$name
    mkdir -p "$dir/cells" "$dir/build"
    ln -s "$root/decks" "$dir/decks"
    cp "$root/cells/catalog.toml" "$dir/cells/"
    if [[ $with_results == results ]]; then
        mkdir -p "$dir/build/char/plain/$corner" "$dir/build/lib/$corner"
        cp "$root/build/char/plain/$corner/"*.json "$dir/build/char/plain/$corner/"
        cp "$root/build/lib/$corner/opgate_$corner.lib" "$dir/build/lib/$corner/"
    fi
    echo "$dir"
}

digest() { (cd "$1" && find . -type f ! -name '*.err' -print0 | sort -z | xargs -0 sha256sum); }

# the sets beside the link build/lib/CORNER; one when nothing is left behind
sets() { find "$1/build/lib" -mindepth 1 -maxdepth 1 -name ".$corner.*" | wc -l; }

# the merged library is its header, fragments and footer
merged() { cmp -s "$1/opgate_$corner.lib" <(cat "$1/header.lib" "$1"/cells/*.lib "$1/footer.lib"); }

# Root writes through read-only folders, so as root a read-only case runs as nobody, in a scratch
# root handed to that user
give_to_user() {
    if (( $(id -u) == 0 )); then
        chmod 755 "$work"
        chown -R nobody: "$1"
    fi
}
as_user() {
    if (( $(id -u) == 0 )); then setpriv --reuid=nobody --regid=nogroup --clear-groups -- "$@"; else "$@"; fi
}

files_under() { find "$1" -type f 2>/dev/null | sed "s|^$1/||" | sort; }

# liberty: a bad cell leaves the prepared outputs as they were
dir=$(scratch liberty results)
"$opgate" --root "$dir" liberty "$corner" fa_1 mux2i_2 > "$dir/good.out" 2>&1
before=$(digest "$dir/build/lib/$corner")
if "$opgate" --root "$dir" liberty "$corner" fa_1 nokit_1 > "$dir/bad.out" 2> "$dir/bad.err"; then
    fail liberty_bad_cell "exit 0 for an unknown cell"
elif [[ $(digest "$dir/build/lib/$corner") != "$before" ]]; then
    fail liberty_bad_cell "outputs under build/lib changed"
elif ! grep -q "nokit_1.*fa_1.*mux2i_2" "$dir/bad.err"; then
    fail liberty_bad_cell "message does not name the cell and list the catalog: $(head -c 200 "$dir/bad.err")"
else
    pass liberty_bad_cell
fi

mv "$dir/build/char/plain/$corner/mux2i_2.json" "$dir/mux2i_2.json.away"
if "$opgate" --root "$dir" liberty "$corner" fa_1 mux2i_2 > /dev/null 2> "$dir/missing.err"; then
    fail liberty_missing_results "exit 0 without mux2i_2's results"
elif [[ $(digest "$dir/build/lib/$corner") != "$before" ]]; then
    fail liberty_missing_results "outputs under build/lib changed"
else
    pass liberty_missing_results
fi
mv "$dir/mux2i_2.json.away" "$dir/build/char/plain/$corner/mux2i_2.json"

mv "$dir/build/char/plain/$corner/fa_1.timing.json" "$dir/fa_1.timing.json.away"
if "$opgate" --root "$dir" liberty "$corner" fa_1 mux2i_2 > /dev/null 2> "$dir/untimed.err"; then
    fail liberty_missing_timing "exit 0 without fa_1's timing"
elif [[ $(digest "$dir/build/lib/$corner") != "$before" ]]; then
    fail liberty_missing_timing "outputs under build/lib changed"
elif ! grep -q "fa_1.timing.json" "$dir/untimed.err"; then
    fail liberty_missing_timing "message does not name the file: $(head -c 200 "$dir/untimed.err")"
else
    pass liberty_missing_timing
fi
mv "$dir/fa_1.timing.json.away" "$dir/build/char/plain/$corner/fa_1.timing.json"

# timing of a cell the leakage rules leave out runs nothing and says why
"$opgate" --root "$dir" timing "$corner" xnor2_1 > /dev/null 2> "$dir/skip.err"
if [[ $? -ne 0 ]]; then
    fail timing_left_out "$(head -c 200 "$dir/skip.err")"
elif ! grep -q '"skipped": "left out by the leakage rules: kit leakage median' "$dir/build/char/plain/$corner/xnor2_1.timing.json"; then
    fail timing_left_out "no reason in xnor2_1.timing.json"
elif grep -q "worker" "$dir/skip.err"; then
    fail timing_left_out "an ngspice worker ran"
else
    pass timing_left_out
fi

if ! "$opgate" --root "$dir" liberty "$corner" sky130_fd_sc_hd__fa_1 mux2i_2 > /dev/null 2> "$dir/full.err"; then
    fail liberty_full_name "$(head -c 200 "$dir/full.err")"
elif [[ $(digest "$dir/build/lib/$corner") != "$before" ]]; then
    fail liberty_full_name "the full kit name wrote other outputs than the short one"
elif [[ $(sets "$dir") -ne 1 ]]; then
    fail liberty_full_name "$(sets "$dir") sets under build/lib, not one"
else
    pass liberty_full_name
fi

# a run by hand writes the merged library with its fragments and left_out.json
"$opgate" --root "$dir" liberty "$corner" fa_1 mux2i_2 > "$dir/hand.out" 2> "$dir/hand.err"
status=$?
lib=$dir/build/lib/$corner
if (( status != 0 )); then
    fail liberty_by_hand "exit $status: $(head -c 200 "$dir/hand.err")"
elif [[ $(head -n 1 "$lib/opgate_$corner.lib") != "/* made by opgate liberty */" ]]; then
    fail liberty_by_hand "opgate_$corner.lib begins $(head -n 1 "$lib/opgate_$corner.lib")"
elif ! merged "$lib"; then
    fail liberty_by_hand "opgate_$corner.lib is not its header, fragments and footer"
elif ! grep -q '"written": \[' "$lib/left_out.json"; then
    fail liberty_by_hand "left_out.json lists no written cells"
elif [[ ! -L $dir/build/lib/$corner || $(readlink "$dir/build/lib/$corner") == /* ]]; then
    fail liberty_by_hand "build/lib/$corner is not a relative link"
else
    pass liberty_by_hand
fi

# one delay times ten with the checksum left as it was: refused by name with the remedy,
# moved aside so that make lib makes it again, and no output changed
before=$(digest "$dir/build/lib/$corner")
timed=$dir/build/char/plain/$corner/fa_1.timing.json
cp "$timed" "$dir/fa_1.timing.json.good"
sed -i '0,/7.745717999489972e-11/s//7.745717999489972e-10/' "$timed"
if cmp -s "$timed" "$dir/fa_1.timing.json.good"; then
    echo "run_cli_tests: fa_1.timing.json holds no delay 7.745717999489972e-11 to edit" >&2
    exit 2
fi
if "$opgate" --root "$dir" liberty "$corner" fa_1 mux2i_2 > /dev/null 2> "$dir/edited.err"; then
    fail results_edited "exit 0 for an edited delay"
elif ! grep -qF "refused results $timed: it fails its checksum" "$dir/edited.err" || ! grep -q "run make lib to make it again" "$dir/edited.err"; then
    fail results_edited "message does not name the file and the remedy: $(head -c 300 "$dir/edited.err")"
elif [[ -e $timed || ! -e $timed.refused ]]; then
    fail results_edited "fa_1.timing.json was not moved to fa_1.timing.json.refused"
elif [[ $(digest "$dir/build/lib/$corner") != "$before" ]]; then
    fail results_edited "outputs under build/lib changed"
else
    pass results_edited
fi
mv "$dir/fa_1.timing.json.good" "$timed"
rm -f "$timed.refused"

# A set that cannot be removed or written, as a user other than root: the cells folder of the
# previous set read-only (the new set is swapped in whole), then build/lib read-only (the
# previous set stays whole). Root writes through both, so root runs these as nobody.
dir=$(scratch read_only results)
cp "$opgate" "$dir/opgate"
"$dir/opgate" --root "$dir" liberty "$corner" fa_1 mux2i_2 > /dev/null 2> "$dir/first.err"
give_to_user "$dir"
chmod a-w "$dir/build/lib/$corner/cells"
previous=$(readlink -f "$dir/build/lib/$corner")
as_user "$dir/opgate" --root "$dir" liberty "$corner" fa_1 mux2i_2 > /dev/null 2> "$dir/locked.err"
status=$?
if (( status != 0 )); then
    fail liberty_read_only_cells "exit $status: $(head -c 300 "$dir/locked.err")"
elif [[ $(readlink -f "$dir/build/lib/$corner") == "$previous" ]]; then
    fail liberty_read_only_cells "the link still points to the previous set"
elif ! merged "$dir/build/lib/$corner" || [[ $(ls "$dir/build/lib/$corner/cells") != $'fa_1.lib\nmux2i_2.lib' ]]; then
    fail liberty_read_only_cells "the new set is not whole"
elif ! grep -q "previous one .* could not be removed" "$dir/locked.err"; then
    fail liberty_read_only_cells "no word of the previous set left in place: $(head -c 300 "$dir/locked.err")"
else
    pass liberty_read_only_cells
fi
chmod -R u+w "$previous"
rm -rf "$previous"

before=$(digest "$dir/build/lib/$corner")
chmod a-w "$dir/build/lib"
if as_user "$dir/opgate" --root "$dir" liberty "$corner" fa_1 mux2i_2 > /dev/null 2> "$dir/no_write.err"; then
    fail liberty_read_only_lib "exit 0 with build/lib read-only"
elif [[ $(digest "$dir/build/lib/$corner") != "$before" ]] || ! merged "$dir/build/lib/$corner"; then
    fail liberty_read_only_lib "the previous set changed"
elif [[ $(sets "$dir") -ne 1 ]]; then
    fail liberty_read_only_lib "$(sets "$dir") sets under build/lib, not one"
else
    pass liberty_read_only_lib
fi
chmod u+w "$dir/build/lib"

# a wrong corner lists the corners, and an empty cell name shows quoted
dir=$(scratch names none)
"$opgate" --root "$dir" characterise nokit fa_1 > /dev/null 2> "$dir/corner.err"
if ! grep -qF "unknown corner 'nokit' (known: tt, ss, ff, sf, fs)" "$dir/corner.err"; then
    fail unknown_corner "$(head -c 200 "$dir/corner.err")"
else
    pass unknown_corner
fi
"$opgate" --root "$dir" characterise "$corner" "" > /dev/null 2> "$dir/cell.err"
if ! grep -qF "cell '' is not in the catalog (cells: a2111oi_1," "$dir/cell.err"; then
    fail empty_cell_name "$(head -c 200 "$dir/cell.err")"
else
    pass empty_cell_name
fi

# a wrong view is named, with the views, by every command that takes one, and nothing is written
wrong=""
for command in "characterise $corner fa_1" "timing $corner fa_1" "liberty $corner fa_1" "bench leakage" "bench cluster" \
    "check-leakage $corner" "cluster $corner --netlist none.json --top none --vector a=1"; do
    # shellcheck disable=SC2086
    if "$opgate" --root "$dir" $command --view nokit > /dev/null 2> "$dir/view.err"; then
        wrong+="$command: exit 0; "
    elif ! grep -qF "view nokit is not a netlist view of opgate (plain or extracted)" "$dir/view.err"; then
        wrong+="$command: $(head -c 120 "$dir/view.err"); "
    fi
done
if [[ -n $wrong ]]; then
    fail unknown_view "$wrong"
elif [[ -n $(files_under "$dir/build") ]]; then
    fail unknown_view "files written: $(files_under "$dir/build" | head -3 | tr '\n' ' ')"
else
    pass unknown_view
fi

# make test without ngspice on PATH fails at once and names it
tools=$work/tools
mkdir -p "$tools"
for tool in magic yosys sta; do printf '#!/bin/sh\n' > "$tools/$tool" && chmod +x "$tools/$tool"; done
start=$(date +%s%N)
PATH=$tools MAKE=false "$BASH" "$root/tests/run_parts.sh" "ngspice magic yosys sta" unit-tests > "$work/tools.out" 2>&1
status=$?
took=$(( ($(date +%s%N) - start) / 1000000 ))
if (( status == 0 )); then
    fail make_test_without_ngspice "exit 0"
elif ! grep -qx "make test: FAILED in tools, not found: ngspice" "$work/tools.out" || [[ $(tail -n 1 "$work/tools.out") != "test: 0 passed, 1 failed" ]]; then
    fail make_test_without_ngspice "$(head -c 200 "$work/tools.out")"
elif (( took > 2000 )); then
    fail make_test_without_ngspice "took $took ms"
else
    pass make_test_without_ngspice
fi

# catalog against the kit, before any deck is written
dir=$(scratch catalog_pin none)
sed -i '/name = "fa_1"/,/^]/{/{ name = "B", direction = "input" },/d}' "$dir/cells/catalog.toml"
if grep -A4 'name = "fa_1"' "$dir/cells/catalog.toml" | grep -q '"B"'; then
    echo "run_cli_tests: could not remove pin B from the catalog copy" >&2
    exit 2
fi
if "$opgate" --root "$dir" characterise "$corner" fa_1 > /dev/null 2> "$dir/run.err"; then
    fail catalog_without_pin "exit 0"
elif ! grep -qE "fa_1.* B([ ,]|$)" "$dir/run.err"; then
    fail catalog_without_pin "message does not name fa_1 and B: $(head -c 200 "$dir/run.err")"
elif [[ -n $(files_under "$dir/build") ]]; then
    fail catalog_without_pin "files written: $(files_under "$dir/build" | head -3 | tr '\n' ' ')"
else
    pass catalog_without_pin
fi

dir=$(scratch catalog_function none)
sed -i 's/function = "(A&B) | (A&CIN) | (B&CIN)"/function = "A | X"/' "$dir/cells/catalog.toml"
if "$opgate" --root "$dir" characterise "$corner" mux2i_2 > /dev/null 2> "$dir/run.err"; then
    fail catalog_function_pin "exit 0"
elif ! grep -q "fa_1.*COUT.*X" "$dir/run.err"; then
    fail catalog_function_pin "message does not name fa_1, COUT and X: $(head -c 200 "$dir/run.err")"
elif [[ -n $(files_under "$dir/build") ]]; then
    fail catalog_function_pin "files written"
else
    pass catalog_function_pin
fi

# a model header that is not text
dir=$(scratch header results)
head -c 4096 /dev/zero | tr '\0' '\001' > "$dir/junk.spice"
printf '\x00\xff' >> "$dir/junk.spice"
if "$opgate" --root "$dir" check-leakage "$corner" --header "$dir/junk.spice" > /dev/null 2> "$dir/run.err"; then
    fail header_not_text "exit 0"
elif ! grep -qF "$dir/junk.spice" "$dir/run.err"; then
    fail header_not_text "message does not name the file: $(head -c 200 "$dir/run.err")"
else
    pass header_not_text
fi

# Switch lists, the scope of the switch table, and bench options and inputs

# the scratch build folder without the cache's lock files, which a lookup may leave
build_digest() { (cd "$1/build" && find . -type f ! -path './cache/locks/*' -print0 | sort -z | xargs -0 sha256sum); }

# every listed switch is checked at either scope, also one outside [scope.ci]
switch_list_refused() {
    local name=$1 expect=$2 edit=$3
    local dir wrong="" scope before
    dir=$(scratch "$name" results)
    mkdir -p "$dir/designs"
    cp "$root/designs/switches.toml" "$dir/designs/"
    eval "$edit"
    if cmp -s "$root/designs/switches.toml" "$dir/designs/switches.toml"; then
        echo "run_cli_tests: $name: the switch list copy was not edited" >&2
        exit 2
    fi
    for scope in ci release; do
        before=$(build_digest "$dir")
        if "$opgate" --root "$dir" switches "$corner" --scope "$scope" > /dev/null 2> "$dir/$scope.err"; then
            wrong+="--scope $scope: exit 0; "
        elif ! grep -qF -- "$expect" "$dir/$scope.err"; then
            wrong+="--scope $scope: $(head -c 200 "$dir/$scope.err"); "
        elif grep -q 'worker' "$dir/$scope.err" || [[ $(build_digest "$dir") != "$before" ]]; then
            wrong+="--scope $scope: a deck ran or an output changed; "
        fi
    done
    if [[ -n $wrong ]]; then fail "$name" "$wrong"; else pass "$name"; fi
}
switch_list_refused switches_unlisted_nokit "defines no device sky130_fd_pr__nokit" \
    'printf "[[device]]\nname = \"sky130_fd_pr__nokit\"\nlength = 0.15\nwidths = [4]\n" >> "$dir/designs/switches.toml"'
switch_list_refused switches_length_without_bin "switch pfet_01v8_lvt W=0.5 L=0.01: no bin of" \
    'sed -i "s/^length = 0.35$/length = 0.01/" "$dir/designs/switches.toml"'

# the switch table says which scope it holds; the CI scope is two switches
dir=$(scratch switches_scope none)
mkdir -p "$dir/designs"
cp "$root/designs/switches.toml" "$dir/designs/"
table=$dir/build/char/$corner/switches.json
if ! "$opgate" --root "$dir" switches "$corner" --scope ci --jobs 2 > /dev/null 2> "$dir/run.err"; then
    fail switches_scope_recorded "$(tail -n 2 "$dir/run.err" | tr '\n' ' ')"
elif ! grep -qx ' "scope": "ci",' "$table"; then
    fail switches_scope_recorded "switches.json has no scope ci: $(grep -m 1 '"scope"' "$table")"
elif [[ $(grep -c '"label":' "$table") -ne 2 ]]; then
    fail switches_scope_recorded "switches.json holds $(grep -c '"label":' "$table") switches, not 2"
else
    pass switches_scope_recorded
fi

# bench --help lists the options of each bench; a bench refuses every other option by name and
# lets each of its own through to the next check, the view here
dir=$(scratch bench_options none)
"$opgate" bench --help > "$dir/help.out" 2>&1
declare -A value=([--header]=nokit.spice [--scope]=release [--jobs]=2 [--netlist]=nokit.json [--top]=nokit [--vector]=a=1
    [--volts]=0.9 [--pairs]=nokit.toml)
wrong=""
for name in leakage cluster switches wakeup paths; do
    listed=$(sed -n "s/^  $name  *\(--.*\)$/\1/p" "$dir/help.out")
    if [[ -z $listed ]]; then
        wrong+="bench --help lists no options of $name; "
        continue
    fi
    for option in "${!value[@]}"; do
        "$opgate" --root "$dir" bench "$name" "$option" "${value[$option]}" --view nokit > /dev/null 2> "$dir/option.err"
        if [[ " $listed " == *" $option "* ]]; then
            grep -qF "view nokit is not a netlist view" "$dir/option.err" || wrong+="$name $option: $(head -c 120 "$dir/option.err"); "
        elif ! grep -qF "bench $name takes no $option" "$dir/option.err"; then
            wrong+="$name $option: $(head -c 120 "$dir/option.err"); "
        fi
    done
done
"$opgate" --root "$dir" bench paths --scope release > /dev/null 2> "$dir/paths.err"
if [[ -n $wrong ]]; then
    fail bench_option_table "$wrong"
elif ! grep -qxF "opgate: bench paths takes no --scope; the paths have one scope" "$dir/paths.err"; then
    fail bench_option_table "bench paths --scope: $(head -c 200 "$dir/paths.err")"
elif [[ -n $(files_under "$dir/build") ]]; then
    fail bench_option_table "files written: $(files_under "$dir/build" | head -3 | tr '\n' ' ')"
else
    pass bench_option_table
fi

# A bench input that fails late in the old order: each refused before any deck, with the
# previous switch table and every other output as they were
bench_input_refused() {
    local name=$1 expect=$2
    shift 2
    local dir before
    dir=$(scratch "$name" results)
    mkdir -p "$dir/designs/mult8" "$dir/build/char/$corner"
    cp "$root/designs/switches.toml" "$dir/designs/"
    cp "$root/designs/mult8/paths.toml" "$dir/designs/mult8/"
    cp "$root/tests/cases/switches_report/build/char/$corner/switches.json" "$dir/build/char/$corner/"
    if [[ $name != *no_mapping ]]; then
        mkdir -p "$dir/build/mult8"
        cp "$root/tests/cases/cluster/mult8.json" "$dir/build/mult8/"
        head -c 3000 "$root/tests/cases/cluster/mult8.json" > "$dir/garbled.json"
    fi
    before=$(build_digest "$dir")
    if "$opgate" --root "$dir" bench "$@" > "$dir/run.out" 2> "$dir/run.err"; then
        fail "$name" "exit 0"
    elif ! grep -qF -- "$expect" "$dir/run.err"; then
        fail "$name" "message does not say '$expect': $(head -c 200 "$dir/run.err")"
    elif grep -q 'worker\|from cache' "$dir/run.err"; then
        fail "$name" "a deck ran: $(grep -m 1 'worker\|from cache' "$dir/run.err")"
    elif [[ $(build_digest "$dir") != "$before" ]]; then
        fail "$name" "outputs under build changed"
    else
        pass "$name"
    fi
}
for bench in switches wakeup; do
    bench_input_refused "bench_${bench}_garbled_netlist" "mapped netlist $work/bench_${bench}_garbled_netlist/garbled.json is not valid JSON" \
        "$bench" --netlist "$work/bench_${bench}_garbled_netlist/garbled.json" --top mult8 --vector a=0xA5,b=0x3C
    bench_input_refused "bench_${bench}_extra_port" "vector names nokit, which is not an input of mult8" \
        "$bench" --vector a=0xA5,b=0x3C,nokit=1
done
for bench in cluster switches wakeup; do
    bench_input_refused "bench_${bench}_no_mapping" \
        "cannot read mapped netlist $work/bench_${bench}_no_mapping/build/mult8/mult8.json; run make map, or give --netlist and --top" "$bench"
done
bench_input_refused bench_paths_no_mapping \
    "cannot read mapped netlist $work/bench_paths_no_mapping/build/mult8/mult8.json; run make map, or give --netlist, --top and --pairs" paths
bench_input_refused bench_paths_no_verilog \
    "cannot read mapped Verilog $work/bench_paths_no_verilog/build/mult8/mult8.v; run make map, or give --netlist, --top and --pairs" paths

# A read-only results folder of a bench, as a user other than root: the write fails with its
# reason and the previous result stays. The second run takes its decks from the cache.
dir=$(scratch bench_read_only results)
cp "$opgate" "$dir/opgate"
cp "$root/tests/cases/cluster/two_cells.json" "$dir/"
two_cells=(--root "$dir" bench cluster --netlist "$dir/two_cells.json" --top two_cells --vector x=5,s=0 --volts 0.9)
results=$dir/build/cluster/plain/$corner
"$dir/opgate" "${two_cells[@]}" > /dev/null 2> "$dir/first.err"
if [[ ! -s $results/two_cells_leakage.json ]]; then
    fail bench_read_only_results "the first run wrote no two_cells_leakage.json: $(tail -n 2 "$dir/first.err" | tr '\n' ' ')"
else
    give_to_user "$dir"
    chmod a-w "$results"
    before=$(digest "$results")
    if as_user "$dir/opgate" "${two_cells[@]}" > /dev/null 2> "$dir/locked.err"; then
        fail bench_read_only_results "exit 0 with build/cluster/plain/$corner read-only"
    elif ! grep -qE "cannot write $results/two_cells_leakage\.json\.tmp\.[0-9]+: Permission denied$" "$dir/locked.err"; then
        fail bench_read_only_results "message does not give the file and the reason: $(tail -n 1 "$dir/locked.err")"
    elif [[ $(digest "$results") != "$before" ]]; then
        fail bench_read_only_results "the previous result changed"
    else
        pass bench_read_only_results
    fi
    chmod u+w "$results"
fi

# SIGTERM: the worker ends with its parent, and no entry or deck of the run is left
dir=$(scratch signal none)
"$opgate" --root "$dir" characterise "$corner" mux2i_2 > /dev/null 2> "$dir/run.err" &
parent=$!
worker=""
for _ in $(seq 400); do
    worker=$(sed -n 's/.*ngspice worker \([0-9][0-9]*\) started.*/\1/p' "$dir/run.err" | head -n 1)
    [[ -n $worker ]] && break
    sleep 0.05
done
if [[ -z $worker ]]; then
    kill -KILL "$parent" 2> /dev/null
    wait "$parent" 2> /dev/null
    fail sigterm "no worker pid printed: $(head -c 200 "$dir/run.err")"
else
    kill -TERM "$parent"
    wait "$parent"
    status=$?
    for _ in $(seq 50); do
        [[ -e /proc/$worker ]] || break
        sleep 0.1
    done
    left=$(files_under "$dir/build" | grep -v '^cache/locks/' || true)
    if [[ -e /proc/$worker ]]; then
        fail sigterm "worker $worker still runs 5 s after its parent ended"
        kill -KILL "$worker" 2> /dev/null
    elif (( status != 143 )); then
        fail sigterm "parent exit status $status, not 143"
    elif [[ -n $left ]]; then
        fail sigterm "left behind: $(head -n 3 <<< "$left" | tr '\n' ' ')"
    else
        pass sigterm
    fi
fi

# two runs of one cell on one empty cache simulate each deck once
dir=$(scratch parallel none)
"$opgate" --root "$dir" characterise "$corner" mux2i_2 > /dev/null 2> "$dir/first.err" &
first=$!
"$opgate" --root "$dir" characterise "$corner" mux2i_2 > /dev/null 2> "$dir/second.err" &
second=$!
wait "$first"
first_status=$?
wait "$second"
second_status=$?
started=$(cat "$dir/first.err" "$dir/second.err" | grep -c 'ngspice worker .* started')
cached=$(cat "$dir/first.err" "$dir/second.err" | grep -c ': from cache ')
entries=$(find "$dir/build/cache" -name '*.json' ! -path '*/decks/*' | wc -l)
if (( first_status != 0 || second_status != 0 )); then
    fail parallel_runs "exit status $first_status and $second_status"
elif (( entries == 0 || started != entries || cached != entries )); then
    fail parallel_runs "$started simulations and $cached cache reads for $entries decks, not $entries of each"
else
    pass parallel_runs
fi

echo "run_cli_tests: $failures failed"
(( failures == 0 ))
