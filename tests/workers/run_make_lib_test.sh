#!/usr/bin/env bash
# make lib JOBS=2 in a copy of the built tree whose cache lacks a few NLDM decks of fa_1 and
# mux2i_2, so that both timing steps start workers side by side: at most 2 may be alive at once.
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
for path in "$root/build/ccache" "$root/build/cache/decks" "$root/build/char/plain/tt" "$root/build/lib/tt/opgate_tt.lib"; do
    if [[ ! -e $path ]]; then
        echo "run_make_lib_test: $path is missing (run make lib first)" >&2
        exit 2
    fi
done

work=$(mktemp -d /tmp/opgate_workers.XXXXXX)
trap 'rm -rf "$work"' EXIT
copy=$work/tree

# the sources, then only the build folders that make lib reads
mkdir -p "$copy/build"
tar -C "$root" --exclude=./build --exclude=./.git -cf - . | tar -C "$copy" -xf -
cp -a "$root/build/ccache" "$root/build/cache" "$root/build/char" "$root/build/lib" "$copy/build/"

# fa_1's load search (two decks, one after the other) and mux2i_2's grid decks at the two
# smallest slews, which its timing step runs side by side
removed=$(python3 - "$copy/build/cache" <<'PY'
import pathlib, re, sys
cache = pathlib.Path(sys.argv[1])
picks = [
    ("fa_1", "1.5e-09", lambda transients: transients <= 4),
    ("mux2i_2", "1e-11", lambda transients: transients == 14),
    ("mux2i_2", "2.3050581e-11", lambda transients: transients == 14),
]
found = {pick[:2]: 0 for pick in picks}
for deck in sorted((cache / "decks").glob("*.sp")):
    text = deck.read_text()
    title = re.match(r"\* opgate NLDM transients of (\S+) at tt, input slew (\S+) s,", text)
    # make lib here is the plain view's; an extracted deck says so on a line of its own
    if not title or "\n* view extracted\n" in text:
        continue
    transients = sum(1 for line in text.splitlines() if line.strip().startswith("tran "))
    for cell, slew, fits in picks:
        if title.group(1) == cell and title.group(2) == slew and fits(transients):
            key = deck.stem
            (cache / key[:2] / f"{key}.json").unlink()
            deck.unlink()
            found[(cell, slew)] += 1
if any(count == 0 for count in found.values()):
    sys.exit("no cached deck for " + ", ".join(f"{cell} at {slew} s" for (cell, slew), count in found.items() if count == 0))
print(sum(found.values()))
PY
) || exit 2
rm -f "$copy/build/char/plain/tt/fa_1.timing.json" "$copy/build/char/plain/tt/mux2i_2.timing.json"

start=$(date +%s)
(cd "$copy" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make lib JOBS=2) > "$work/make.out" 2>&1
status=$?
seconds=$(( $(date +%s) - start ))
counted=$(python3 "$root/scripts/workers_alive.py" "$work/make.out" 2>&1)
counted_status=$?
workers=$(sed -n 's/^workers = //p' <<< "$counted")
largest=$(sed -n 's/^largest_alive = //p' <<< "$counted")

# a garbled limit fails even though every deck of the step is now in the cache
(cd "$copy" && env OPGATE_WORKER_LIMIT=0 OPGATE_WORKER_SLOTS="$copy/build/workers" build/cmake/opgate timing tt mux2i_2) > "$work/garbled.out" 2>&1
garbled_status=$?

failures=0
check() {
    if eval "$2"; then echo "PASS $1"; else echo "FAIL $1: $3"; failures=$((failures + 1)); fi
}
check make_lib "[[ $status -eq 0 ]]" "make lib exited $status: $(tail -5 "$work/make.out")"
check counted "[[ $counted_status -eq 0 ]]" "$counted"
check removed_decks_ran "[[ '$workers' =~ ^[0-9]+$ ]] && (( workers >= removed ))" "$workers workers for $removed removed decks"
check at_most_two "[[ '$largest' =~ ^[0-9]+$ ]] && (( largest <= 2 ))" "$largest workers alive at once"
# Without two at once the run would not have put the limit to the test.
check two_together "[[ '$largest' =~ ^[0-9]+$ ]] && (( largest >= 2 ))" "at most $largest alive at once, so the two steps never overlapped"
check garbled_limit "[[ $garbled_status -eq 1 ]] && grep -q \"OPGATE_WORKER_LIMIT='0' is not a whole number\" '$work/garbled.out'" \
    "exit $garbled_status: $(head -c 300 "$work/garbled.out")"
echo "make lib JOBS=2 with $removed decks removed: $workers workers, at most $largest alive at once, $seconds s"

if (( failures )); then
    echo "worker lines of the run:"
    grep -E 'worker|make lib' "$work/make.out" | head -60
fi

passed=$((6 - failures))
echo "$passed passed, $failures failed"
[[ $failures -eq 0 ]]
