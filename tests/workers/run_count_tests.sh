#!/usr/bin/env bash
# scripts/workers_alive.py on the logs of tests/cases/workers
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cases=$root/tests/cases/workers
count="python3 $root/scripts/workers_alive.py"

failures=0
pass() { echo "PASS $1"; }
fail() { echo "FAIL $1: $2"; failures=$((failures + 1)); }

# a log that must count: its largest number alive at once
counts() {
    local name=$1 expect=$2 out
    if ! out=$($count "$cases/$name.txt" 2>&1); then
        fail "$name" "exit $?: $out"
    elif ! grep -qx "largest_alive = $expect" <<< "$out"; then
        fail "$name" "expected largest_alive = $expect, got: $out"
    else
        pass "$name"
    fi
}

# a log that must fail with a message saying what is wrong
refused() {
    local name=$1 expect=$2 out
    if out=$($count "$cases/$name.txt" 2>&1); then
        fail "$name" "exit 0: $out"
    elif ! grep -q "$expect" <<< "$out"; then
        fail "$name" "message does not say '$expect': $out"
    else
        pass "$name"
    fi
}

counts peak_first 3
counts peak_last 4
counts one_at_a_time 1
counts make_log 2
refused no_worker "no ngspice worker in the log"
refused empty "no ngspice worker in the log"
refused missing "No such file"
refused end_without_start "line 2: worker 102 ended without a start"
refused unparsed_start "line 2: unparsed worker line"
refused unparsed_end "line 2: unparsed worker line"
refused started_twice "line 2: worker 101 started again"
refused never_ended "worker 102 (.*line 2) never ended, nor did 1 more$"
refused label_changed "line 2: worker 101 ended as"

echo "$(( 13 - failures )) passed, $failures failed"
[[ $failures -eq 0 ]]
