#!/usr/bin/env bash
# tests/run_parts.sh with a stand-in make: counting, a failed part, and background parts.
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
fake=$root/tests/cases/run_parts/fake_make.sh
failures=0
check() {
    if eval "$2"; then echo "PASS $1"; else echo "FAIL $1: $3"; failures=$((failures + 1)); fi
}
out=$(mktemp /tmp/opgate_run_parts.XXXXXX)
trap 'rm -f "$out"' EXIT

MAKE=$fake bash "$root/tests/run_parts.sh" "ls" first '&slow' broken '&broken_slow' last > "$out" 2>&1
status=$?
check exit_status "(( status == 1 ))" "exit $status"
check closing_line "[[ \$(tail -n 1 '$out') == 'test: 4 passed, 2 failed' ]]" "$(tail -n 1 "$out")"
check failed_named "grep -qx 'make test: FAILED in broken broken_slow' '$out'" "$(grep FAILED "$out")"
# the last part starts only once both background parts have ended and their output is shown
check waits_before_last "[[ \$(grep -n 'slow made' '$out' | cut -d: -f1) -lt \$(grep -n '^last made' '$out' | cut -d: -f1) && \$(grep -n 'broken_slow ran' '$out' | cut -d: -f1) -lt \$(grep -n '^last made' '$out' | cut -d: -f1) ]]" "$(cat "$out")"
check background_lap "grep -q 'slow [0-9]* s (in the background)' '$out'" "$(grep 'part times' "$out")"

MAKE=$fake bash "$root/tests/run_parts.sh" "ls" first last > "$out" 2>&1
status=$?
check all_passed "(( status == 0 )) && [[ \$(tail -n 1 '$out') == 'test: 3 passed, 0 failed' ]]" "exit $status: $(tail -n 1 "$out")"

MAKE=$fake bash "$root/tests/run_parts.sh" "ls no_such_tool_nokit" first > "$out" 2>&1
status=$?
check missing_tool "(( status == 1 )) && grep -qx 'make test: FAILED in tools, not found: no_such_tool_nokit' '$out'" "exit $status: $(cat "$out")"

echo "run_parts_tests: $failures failed"
(( failures == 0 ))
