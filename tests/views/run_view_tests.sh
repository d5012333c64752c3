#!/usr/bin/env bash
# The two library sets of make lib and make lib VIEW=extracted, side by side: each its own
# files, library name and view, and the extracted view's load on fa_1's inputs
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root" || exit 2
for path in build/lib/tt/opgate_tt.lib build/lib/tt_extracted/opgate_tt_extracted.lib \
    build/char/plain/tt/fa_1.json build/char/extracted/tt/fa_1.json; do
    if [[ ! -f $path ]]; then
        echo "run_view_tests: $path is missing (run make lib and make lib VIEW=extracted first)" >&2
        exit 2
    fi
done

failures=0
pass() { echo "PASS $1"; }
fail() { echo "FAIL $1: $2"; failures=$((failures + 1)); }

# library names and the sets' own records
plain_name=$(sed -n 's/^library ("\(.*\)") {$/\1/p' build/lib/tt/opgate_tt.lib)
extracted_name=$(sed -n 's/^library ("\(.*\)") {$/\1/p' build/lib/tt_extracted/opgate_tt_extracted.lib)
if [[ $plain_name != opgate_tt || $extracted_name != opgate_tt_extracted ]]; then
    fail library_names "'$plain_name' and '$extracted_name'"
elif ! grep -q '"view": "extracted"' build/lib/tt_extracted/left_out.json || ! grep -q '"view": "plain"' build/lib/tt/left_out.json; then
    fail library_names "a left_out.json does not record its view"
else
    pass library_names
fi

# every result file records the view of its folder
wrong=""
for view in plain extracted; do
    for file in build/char/$view/tt/*.json; do
        python3 -c 'import json, sys; sys.exit(json.load(open(sys.argv[1])).get("view") != sys.argv[2])' "$file" "$view" || wrong+="$file "
    done
done
if [[ -n $wrong ]]; then
    fail results_view "$wrong"
else
    pass results_view
fi

# The extracted pin A of fa_1 carries its wiring and diffusion: signoff's own extraction gave
# 7.12 to 7.61 fF where the plain netlist gives 3.90 fF, so the ratio must be well above 1.5.
ratio=$(python3 - <<'END'
import json
def pin_a(view):
    pins = json.load(open(f"build/char/{view}/tt/fa_1.json"))["pins"]
    return next(pin["capacitance"] for pin in pins if pin["pin"] == "A")
print(f"{pin_a('extracted') / pin_a('plain'):.3f}")
END
)
if ! awk -v r="$ratio" 'BEGIN { exit !(r > 1.5 && r < 2.5) }'; then
    fail pin_capacitance "fa_1 A extracted over plain is $ratio, not between 1.5 and 2.5"
else
    pass pin_capacitance
fi

# a cache entry of each view for fa_1's leakage sweep, under different keys
plain_key=$(python3 -c 'import json; print([r["key"] for r in json.load(open("build/char/plain/tt/fa_1.json"))["runs"] if r["kind"] == "leakage_sweep"][0])' 2> /dev/null)
extracted_key=$(python3 -c 'import json; print([r["key"] for r in json.load(open("build/char/extracted/tt/fa_1.json"))["runs"] if r["kind"] == "leakage_sweep"][0])' 2> /dev/null)
if [[ -z $plain_key || -z $extracted_key || $plain_key == "$extracted_key" ]]; then
    fail sweep_keys "plain '$plain_key', extracted '$extracted_key'"
elif ! grep -q '^\* view extracted$' "build/cache/decks/$extracted_key.sp" || grep -q '^\* view' "build/cache/decks/$plain_key.sp" 2> /dev/null; then
    fail sweep_keys "the kept decks do not differ by their view line"
else
    pass sweep_keys
fi

# CL of mult8 in each view is the sum of that view's input pin capacitances over the instances
if [[ ! -f build/mult8/mult8.json ]]; then
    fail cluster_load "build/mult8/mult8.json is missing (run make map first)"
else
    wrong=""
    for view in plain extracted; do
        printed=$(build/cmake/opgate cluster tt --view "$view" --netlist build/mult8/mult8.json --top mult8 --vector a=0xA5,b=0x3C 2>&1)
        load=$(sed -n 's/^CL ours \([0-9.]*\) fF.*/\1/p' <<< "$printed")
        expected=$(python3 - "$view" <<'END'
import json, sys
from collections import Counter
view = sys.argv[1]
netlist = json.load(open("build/mult8/mult8.json"))
cells = Counter(cell["type"].split("__")[-1] for module in netlist["modules"].values() for cell in module.get("cells", {}).values())
total = 0.0
for name, count in cells.items():
    result = json.load(open(f"build/char/{view}/tt/{name}.json"))
    total += count * sum(pin["capacitance"] for pin in result["pins"] if pin["pin"] not in ("Z",))
print(f"{total * 1e15:.2f}")
END
)
        if ! grep -q "^cluster mult8 at tt, $view view:" <<< "$printed"; then
            wrong+="$view: no header naming the view; "
        elif [[ -z $load ]] || ! awk -v a="$load" -v b="$expected" 'BEGIN { exit !(a - b < 0.02 && b - a < 0.02) }'; then
            wrong+="$view: CL '$load' fF, the $view pins sum to $expected fF; "
        fi
    done
    if [[ -n $wrong ]]; then
        fail cluster_load "$wrong"
    else
        pass cluster_load
    fi
fi

echo "run_view_tests: $failures failed"
(( failures == 0 ))
