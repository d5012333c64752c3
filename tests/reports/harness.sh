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

# Whether anything was written to either report folder, the committed reports/ or build/reports/
wrote_any() { [[ -n $(ls -A "$1/reports" "$1/build/reports" 2> /dev/null) ]]; }

# A broken input must fail before any report is written.
broken() {
    local name=$1 expect=$2
    if run "$dir"; then
        fail "$name" "exit 0"
    elif wrote_any "$dir"; then
        fail "$name" "a report was written"
    elif ! grep -q "$expect" "$dir/err"; then
        fail "$name" "message does not say '$expect': $(cat "$dir/err")"
    else
        pass "$name"
    fi
}

# The report and plot of a bench with a scope go by the scope the bench file records: a CI-scope input writes
# build/reports/ and leaves the committed reports/ alone, a release-scope one writes reports/, and a scope that is
# neither, or none, fails. Needs scratch, run, run_plot and $input (the bench file) from the sourcing script, and
# the name of the report and plot without extension (cluster_tt).
scope_cases() {
    local base=$1 dir

    dir=$(scratch scope_ci)
    mkdir -p "$dir/reports"
    echo "committed report" > "$dir/reports/$base.md"
    echo "committed plot" > "$dir/reports/$base.png"
    if ! run "$dir" || ! run_plot "$dir"; then
        fail scope_ci "exit non-zero: $(cat "$dir/err")"
    elif [[ $(cat "$dir/reports/$base.md") != "committed report" || $(cat "$dir/reports/$base.png") != "committed plot" ]] \
        || [[ $(ls "$dir/reports" | wc -l) -ne 2 ]]; then
        fail scope_ci "reports/ was written: $(ls "$dir/reports" | tr '\n' ' ')"
    elif [[ ! -s $dir/build/reports/$base.md ]] || [[ ! -s $dir/build/reports/$base.png ]]; then
        fail scope_ci "no report or plot under build/reports/: $(ls "$dir/build/reports" 2> /dev/null | tr '\n' ' ')"
    elif ! head -1 "$dir/build/reports/$base.md" | grep -q ' (scope ci); do not edit. -->$'; then
        fail scope_ci "the first line does not name the CI scope"
    else
        pass scope_ci
    fi

    dir=$(scratch scope_release)
    edit "$dir/$input" 'data["scope"] = "release"'
    if ! run "$dir" || ! run_plot "$dir"; then
        fail scope_release "exit non-zero: $(cat "$dir/err")"
    elif [[ ! -s $dir/reports/$base.md ]] || [[ ! -s $dir/reports/$base.png ]]; then
        fail scope_release "no report or plot under reports/: $(ls "$dir/reports" 2> /dev/null | tr '\n' ' ')"
    elif [[ -n $(ls -A "$dir/build/reports" 2> /dev/null) ]]; then
        fail scope_release "build/reports/ was written too"
    elif ! head -1 "$dir/reports/$base.md" | grep -q ' (scope release); do not edit. -->$'; then
        fail scope_release "the first line does not name the release scope"
    else
        pass scope_release
    fi

    dir=$(scratch scope_neither)
    edit "$dir/$input" 'data["scope"] = "full"'
    broken scope_neither "has a scope 'full' that is neither ci nor release"

    dir=$(scratch scope_missing)
    edit "$dir/$input" 'del data["scope"]'
    broken scope_missing "has no scope"

    local case change expect
    for case in full missing; do
        dir=$(scratch plot_scope_$case)
        if [[ $case == full ]]; then
            change='data["scope"] = "full"' expect="has a scope 'full' that is neither ci nor release"
        else
            change='del data["scope"]' expect="has no scope"
        fi
        edit "$dir/$input" "$change"
        if run_plot "$dir"; then
            fail plot_scope_$case "exit 0"
        elif wrote_any "$dir"; then
            fail plot_scope_$case "a plot was written"
        elif ! grep -q "$expect" "$dir/err"; then
            fail plot_scope_$case "message does not say '$expect': $(cat "$dir/err")"
        else
            pass plot_scope_$case
        fi
    done
}
