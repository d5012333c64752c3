#!/usr/bin/env bash
# scripts/check_pending.py on the small pending files of tests/cases/pending
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cases=$root/tests/cases/pending
script=${CHECK_PENDING:-$root/scripts/check_pending.py}

passed=0
failed=0
pass() { echo "PASS $1"; passed=$((passed + 1)); }
fail() { echo "FAIL $1: $2"; failed=$((failed + 1)); }

work=$(mktemp -d /tmp/opgate_pending.XXXXXX)
trap 'rm -rf "$work"' EXIT

# Every run starts in an empty folder, so a stray signoff/pending there cannot be read by mistake.
run() {
    local dir=$work/$1
    shift
    mkdir -p "$dir"
    (cd "$dir" && python3 "$script" "$@" > out 2> err)
    status=$?
    out=$dir/out
    err=$dir/err
}

# A failing case must name the line and key, and say why, so a script that fails for
# another reason is caught too.
fails() {
    local name=$1 line=$2 key=$3 why=$4
    local file=$cases/$name
    run "$name" "$file"
    if [[ $status -ne 1 ]]; then
        fail "$name" "exit $status, not 1: $(cat "$err")"
    elif grep -q "none names an accuracy check" "$out"; then
        fail "$name" "success line printed: $(cat "$out")"
    elif ! grep -qF -- "$file:$line: $key " "$err"; then
        fail "$name" "no message names $key on line $line: $(cat "$err")"
    elif ! grep -F -- "$file:$line: $key " "$err" | grep -qF -- "$why"; then
        fail "$name" "the message on $key does not say '$why': $(cat "$err")"
    else
        pass "$name"
    fi
}

passes() {
    local name=$1 rows=$2
    run "$name" "$cases/$name"
    local noun=rows
    [[ $rows -eq 1 ]] && noun=row
    local expected="check_pending: $rows $noun, none names an accuracy check"
    if [[ $status -ne 0 ]]; then
        fail "$name" "exit $status: $(cat "$err")"
    elif [[ -s $err ]]; then
        fail "$name" "stderr is not empty: $(cat "$err")"
    elif [[ $(cat "$out") != "$expected" ]]; then
        fail "$name" "stdout is '$(cat "$out")', not '$expected'"
    else
        pass "$name"
    fi
}

# accuracy checks
fails kit_leakage_median 3 opgate:spec:kit_leakage_median "accuracy check spec:kit_leakage_median"
fails cluster_reference 1 cluster:reference "accuracy check reference"
fails extracted_arcs 3 opgate_extracted:arcs:sky130_fd_sc_hd__fa_1 "accuracy check arcs"
fails star_timed_paths 1 '*:spec:timed_paths' "accuracy check spec:timed_paths"
fails baseline_drift 2 regress:spec:baseline_drift "accuracy check spec:baseline_drift"

# stretch rows and the project's own keys
passes leakage_fit_relative 2
passes r1_drop 1
passes left_out 1
passes unbuilt 1
passes project_names 3

# malformed rows
fails no_reason 2 unbuilt:corners:nokit "no reason"
fails garbled 2 'opgate;spec;nokit_leakage' "garbled"

# missing file
missing=$work/nokit/pending
run missing "$missing"
if [[ $status -eq 0 ]]; then
    fail missing "exit 0 for a file that does not exist"
elif [[ $status -ne 2 ]]; then
    fail missing "exit $status, not 2: $(cat "$err")"
elif ! grep -qF -- "$missing" "$err"; then
    fail missing "the message does not name $missing: $(cat "$err")"
else
    pass missing
fi

# default path
mkdir -p "$work/default_path/signoff"
cp "$cases/left_out" "$work/default_path/signoff/pending"
run default_path
if [[ $status -ne 0 || $(cat "$out") != "check_pending: 1 row, none names an accuracy check" ]]; then
    fail default_path "signoff/pending in the working folder was not read: exit $status, $(cat "$out" "$err")"
else
    pass default_path
fi

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
