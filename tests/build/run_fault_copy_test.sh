#!/usr/bin/env bash
# A built tree copied to another folder, as signoff copies it for a fault, with one source
# edited: make lib there must compile that unit alone and take the rest from ccache.
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
for path in "$root/build/cmake/opgate" "$root/build/ccache" "$root/build/lib/tt/opgate_tt.lib"; do
    if [[ ! -e $path ]]; then
        echo "run_fault_copy_test: $path is missing (run make lib first)" >&2
        exit 2
    fi
done

work=$(mktemp -d /tmp/opgate_fault_copy.XXXXXX)
trap 'rm -rf "$work"' EXIT
copy=$work/tree

# the tree with its build, less signoff's own folders
mkdir -p "$copy"
tar -C "$root" --exclude=./build/signoff --exclude=./.git -cf - . | tar -C "$copy" -xf -

# an edit that changes the compiled code, not only a comment
echo 'static const int fault_copy_probe [[maybe_unused]] = 1;' >> "$copy/src/figures.cpp"

units=$(find "$copy/src" -name '*.cpp' | wc -l)
(cd "$copy" && make lib JOBS=2) > "$work/make.out" 2>&1
status=$?
built=$(grep '^opgate: binary built in' "$work/make.out")

failures=0
check() {
    if eval "$2"; then echo "PASS $1"; else echo "FAIL $1: $3"; failures=$((failures + 1)); fi
}
check make_lib "[[ $status -eq 0 ]]" "make lib exited $status: $(tail -5 "$work/make.out")"
check configured_afresh "grep -q 'configured in another folder' '$work/make.out'" "the copied build folder was not configured afresh"
check one_unit "[[ '$built' =~ ', 1 unit compiled, '$((units - 1))' from ccache'$ ]]" "progress line: '$built' ($units units)"
echo "$built"

passed=$((3 - failures))
echo "$passed passed, $failures failed"
[[ $failures -eq 0 ]]
