#!/usr/bin/env bash
# make test: the tools that the tests run, make lib, then every part in a make of its own.
# Usage: run_parts.sh "TOOL..." PART...
# A part written &NAME runs in the background from there on, its output kept until it ends, and
# the last part waits for it: its workers then fill the cores that the serial parts leave idle,
# while make's worker slots hold the two together to JOBS workers.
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

background=()
log_folder=$(mktemp -d /tmp/opgate_parts.XXXXXX)
trap 'rm -rf "$log_folder"' EXIT
# the background parts: wait for each, print its output, count it
join_background() {
    local entry name pid start
    for entry in "${background[@]}"; do
        read -r name pid start <<< "$entry"
        if wait "$pid"; then
            passed=$((passed + 1))
        else
            failed+=("$name")
        fi
        laps+=("$name $((SECONDS - start)) s (in the background)")
        echo "make test: output of $name, which ran in the background:"
        cat "$log_folder/$name.out"
    done
    background=()
}

last=${*: -1}
for part in "$@"; do
    if [[ $part == '&'* ]]; then
        name=${part#&}
        $make --no-print-directory "$name" > "$log_folder/$name.out" 2>&1 &
        background+=("$name $! $SECONDS")
        continue
    fi
    [[ $part == "$last" ]] && join_background
    if timed "$part" $make --no-print-directory "$part"; then
        passed=$((passed + 1))
    else
        failed+=("$part")
    fi
done
join_background
finish
