#!/usr/bin/env bash
# make test: the tools that the tests run, make lib, then every part in a make of its own.
# Usage: run_parts.sh "TOOL..." PART...
set -u -o pipefail

make=${MAKE:-make}
tools=$1
shift

passed=0
failed=()
laps=()
# wall time of each part, printed before the closing line
timed() {
    local name=$1 start=$SECONDS status
    shift
    "$@"
    status=$?
    laps+=("$name $((SECONDS - start)) s")
    return $status
}
finish() {
    (( ${#laps[@]} )) && echo "make test: part times: $(IFS=,; echo "${laps[*]}" | sed 's/,/, /g')"
    (( ${#failed[@]} )) && echo "make test: FAILED in ${failed[*]}"
    echo "test: $passed passed, ${#failed[@]} failed"
    (( ${#failed[@]} == 0 ))
    exit
}

# A missing tool fails at once, before the build.
missing=()
for tool in $tools; do
    command -v "$tool" > /dev/null || missing+=("$tool")
done
kit=${PDK_ROOT:-/opt/pdk}/sky130A
[[ -d $kit ]] || missing+=("the sky130A kit ($kit)")
if (( ${#missing[@]} )); then
    failed=("tools, not found: ${missing[*]}")
    finish
fi

# The other parts read the library, so a failed make lib stops here.
if ! timed lib $make --no-print-directory lib; then
    failed=(lib)
    finish
fi
passed=1

for part in "$@"; do
    if timed "$part" $make --no-print-directory "$part"; then
        passed=$((passed + 1))
    else
        failed+=("$part")
    fi
done
finish
