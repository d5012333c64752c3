#!/usr/bin/env bash
# The Makefile's scope stamps: a bench result that records another scope than SCOPE is made again
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)

failures=0
pass() { echo "PASS $1"; }
fail() { echo "FAIL $1: $2"; failures=$((failures + 1)); }

work=$(mktemp -d /tmp/opgate_make_scope.XXXXXX)
trap 'rm -rf "$work"' EXIT

table=build/char/tt/switches
r1=build/cluster/plain/tt/mult8_switches
wakeup=build/cluster/plain/tt/mult8_wakeup
cluster=build/cluster/plain/tt/mult8_leakage

# A result file an hour old that records the scope given (none: no scope member, garbled: not JSON).
result() {
    local file=$1.json recorded=$2
    mkdir -p "$(dirname "$file")"
    case $recorded in
        none) echo '{"corner": "tt"}' > "$file" ;;
        garbled) echo '{"corner": "tt", "scope": "ci"' > "$file" ;;
        *) echo "{\"corner\": \"tt\", \"scope\": \"$recorded\"}" > "$file" ;;
    esac
    touch -d '1 hour ago' "$file"
}

# Makes the stamp of a result at a scope and says whether the result is then out of date.
stamp() { make --no-print-directory -s -f "$root/Makefile" -C "$dir" "$1.scope" SCOPE="$2" > "$dir/out" 2> "$dir/err"; }
out_of_date() { [[ $dir/$1.scope -nt $dir/$1.json ]]; }

# name, result, recorded scope, SCOPE, and whether the result must be made again
check() {
    local name=$1 file=$2 recorded=$3 scope=$4 expect=$5
    dir=$work/$name
    mkdir -p "$dir"
    [[ $recorded == missing ]] || result "$dir/$file" "$recorded"
    if ! stamp "$file" "$scope"; then
        fail "$name" "make failed: $(cat "$dir/err")"
    elif [[ ! -e $dir/$file.scope ]]; then
        fail "$name" "no stamp"
    elif [[ $recorded == missing ]]; then
        pass "$name"
    elif [[ $expect == again ]] && ! out_of_date "$file"; then
        fail "$name" "a result that records $recorded is taken as up to date at SCOPE=$scope"
    elif [[ $expect == kept ]] && out_of_date "$file"; then
        fail "$name" "a result that records $recorded is made again at SCOPE=$scope"
    elif [[ $expect == kept ]] && [[ $dir/$file.json -nt $dir/$file.scope ]]; then
        fail "$name" "the stamp does not take the result's time"
    else
        pass "$name"
    fi
}

# a bench result serves its own scope only, in both directions
check r1_ci_at_ci "$r1" ci ci kept
check r1_ci_at_release "$r1" ci release again
check r1_release_at_ci "$r1" release ci again
check r1_release_at_release "$r1" release release kept
check wakeup_ci_at_release "$wakeup" ci release again
check wakeup_release_at_release "$wakeup" release release kept
check cluster_ci_at_release "$cluster" ci release again
check cluster_ci_at_ci "$cluster" ci ci kept
check r1_no_scope "$r1" none ci again
check r1_garbled "$r1" garbled ci again
check r1_missing "$r1" missing ci again

# the switch table of the release scope serves both, a CI one the CI scope only
check table_ci_at_ci "$table" ci ci kept
check table_ci_at_release "$table" ci release again
check table_release_at_ci "$table" release ci kept
check table_release_at_release "$table" release release kept
check table_no_scope_at_ci "$table" none ci kept
check table_no_scope_at_release "$table" none release again
check table_garbled "$table" garbled ci again

# A stamp left newer by an earlier make at another scope is set back once the scope matches.
dir=$work/stamp_set_back
mkdir -p "$dir"
result "$dir/$r1" ci
touch "$dir/$r1.scope"
if ! stamp "$r1" ci; then
    fail stamp_set_back "make failed: $(cat "$dir/err")"
elif out_of_date "$r1"; then
    fail stamp_set_back "the stamp stays newer than a result of the scope asked for"
else
    pass stamp_set_back
fi

# a scope that is neither, or two
for scope in full "ci release" ""; do
    dir=$work/scope_${scope// /_}
    mkdir -p "$dir"
    if make --no-print-directory -s -f "$root/Makefile" -C "$dir" "$r1.scope" SCOPE="$scope" > "$dir/out" 2> "$dir/err"; then
        fail "scope '$scope'" "exit 0"
    elif ! grep -q "SCOPE=$scope is not a scope (ci or release)" "$dir/err"; then
        fail "scope '$scope'" "message does not name SCOPE: $(cat "$dir/err")"
    else
        pass "scope '$scope'"
    fi
done

echo "$failures failed"
[[ $failures -eq 0 ]]
