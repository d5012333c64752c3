# Shared by the report tests: pass and fail lines, and the case of a broken input, which
# needs run, $root, $dir and $report from the sourcing script.

failures=0
pass() { echo "PASS $1"; }
fail() { echo "FAIL $1: $2"; failures=$((failures + 1)); }

# An input edited on purpose gets its checksum again, so the check under test is the one that fails.
stamp() { python3 "$root/tests/stamp_results.py" "$@"; }

# Runs the Python statements given on the object (data) of a results file, then stamps it again.
edit() {
    python3 - "$1" "$2" <<'PY'
import json, sys
data = json.load(open(sys.argv[1]))
exec(sys.argv[2])
json.dump(data, open(sys.argv[1], "w"), indent=1)
PY
    stamp "$1"
}

# A broken input must fail before any report is written.
broken() {
    local name=$1 expect=$2
    if run "$dir"; then
        fail "$name" "exit 0"
    elif [[ -e $dir/$report ]]; then
        fail "$name" "a report was written"
    elif ! grep -q "$expect" "$dir/err"; then
        fail "$name" "message does not say '$expect': $(cat "$dir/err")"
    else
        pass "$name"
    fi
}
