#!/usr/bin/env bash
# scripts/timing_report.py on the hand-made inputs of tests/cases/timing_report, each case in a scratch root
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cases=$root/tests/cases/timing_report
report=reports/kit_timing_tt.md

source "$(dirname "${BASH_SOURCE[0]}")/harness.sh"

work=$(mktemp -d /tmp/opgate_timing_report.XXXXXX)
trap 'rm -rf "$work"' EXIT

# The script finds its inputs beside its own folder, so each case gets a copy of it.
scratch() {
    local dir=$work/$1
    mkdir -p "$dir/scripts"
    cp "$root/scripts/report_input.py" "$root/scripts/timing_report.py" "$dir/scripts/"
    cp -r "$cases/build" "$dir/"
    echo "$dir"
}

run() { PDK_ROOT=$cases/pdk python3 "$1/scripts/timing_report.py" tt "test run" > "$1/out" 2> "$1/err"; }

# known figures
dir=$(scratch good)
if ! run "$dir"; then
    fail good "exit non-zero: $(cat "$dir/err")"
elif ! grep -q '^| nand2_1 | cell_rise | 2 | 12.0 | 14.0 | B to Y |$' "$dir/$report"; then
    fail good "no cell_rise row with median 12.0 and worst 14.0 at B to Y"
elif ! grep -q '^| nand2_1 | Y | 60.0 | 72.3 | 1.520 |$' "$dir/$report"; then
    fail good "no Y row with 60.0 fF against the kit's 72.3 fF"
elif ! grep -q '^| nand2_1 | 7 | 1 | 22 | 24 | 15.5 | 4 | 10 | 8.0 | 4.2 |$' "$dir/$report"; then
    fail good "cost row is not 7 decks, 1 cached, 22 transients, 24 edges, 15.5 s, and 4 check decks, 10 transients, 8.0 s, 4.2 s wall"
elif ! grep -q '^| nand2_1 | 2 x 2 | 3 x 2 | 2 | 3 | yes |$' "$dir/$report"; then
    fail good "no check row from 2 x 2 to 3 x 2 in 2 rounds"
elif ! grep -q '^| nand2_1 | 1 | slew | 755.0 ps | 10.0 and 1500.0 ps | A to Y cell_fall | 25.00 (1.79) | 1.60 | 0.20 |$' "$dir/$report"; then
    fail good "no added slew of 755.0 ps for A to Y cell_fall"
elif ! grep -q '^| nand2_1 | A to Y cell_fall | 25.00 | 1.79 | 755.0, 30.250 | -4.00 | 0.25 | 1127.5, 30.250 |$' "$dir/$report"; then
    fail good "no worst centre row of A to Y cell_fall from 25.00 ps to -4.00 ps"
elif ! grep -q '^| xor2_1 | not timed |  | no: kit leakage median' "$dir/$report"; then
    fail good "xor2_1 is not listed as left out"
else
    pass good
fi


dir=$(scratch missing_file)
rm "$dir/build/lib/tt/left_out.json"
broken missing_file "left_out.json is missing"

dir=$(scratch missing_key)
sed -i '/"points"/d' "$dir/build/lib/tt/kit_timing.json"
stamp "$dir/build/lib/tt/kit_timing.json"
broken missing_key "entry 0 has no points"

dir=$(scratch empty_list)
sed -i 's/"arcs": \[/"arcs": [], "unused": [/' "$dir/build/char/plain/tt/nand2_1.timing.json"
stamp "$dir/build/char/plain/tt/nand2_1.timing.json"
broken empty_list "has an empty arcs"

dir=$(scratch no_check)
python3 - "$dir/build/char/plain/tt/nand2_1.timing.json" <<'END'
import json, sys
timing = json.load(open(sys.argv[1]))
del timing["between_points"]
json.dump(timing, open(sys.argv[1], "w"))
END
stamp "$dir/build/char/plain/tt/nand2_1.timing.json"
broken no_check "has no between_points"

dir=$(scratch check_tables_short)
python3 - "$dir/build/char/plain/tt/nand2_1.timing.json" <<'END'
import json, sys
timing = json.load(open(sys.argv[1]))
timing["between_points"]["tables"].pop()
json.dump(timing, open(sys.argv[1], "w"))
END
stamp "$dir/build/char/plain/tt/nand2_1.timing.json"
broken check_tables_short "has 7 tables for 2 arcs"

dir=$(scratch added_without_axis)
python3 - "$dir/build/char/plain/tt/nand2_1.timing.json" <<'END'
import json, sys
timing = json.load(open(sys.argv[1]))
del timing["between_points"]["added"][0]["axis"]
json.dump(timing, open(sys.argv[1], "w"))
END
stamp "$dir/build/char/plain/tt/nand2_1.timing.json"
broken added_without_axis "added point has no axis"

dir=$(scratch no_kit_cell)
sed -i 's/__nand2_1"/__nand2_2"/' "$dir/build/char/plain/tt/nand2_1.timing.json"
stamp "$dir/build/char/plain/tt/nand2_1.timing.json"
broken no_kit_cell "has no cell sky130_fd_sc_hd__nand2_2"

# one edited digit without its checksum: refused, moved aside for make lib to make it again
dir=$(scratch edited_digit)
sed -i '0,/"median_abs_error_pct": 16.4/s//"median_abs_error_pct": 16.5/' "$dir/build/lib/tt/kit_timing.json"
broken edited_digit "refused results .*kit_timing.json: it fails its checksum.*run make lib to make it again"
if [[ -e $dir/build/lib/tt/kit_timing.json || ! -e $dir/build/lib/tt/kit_timing.json.refused ]]; then
    fail edited_digit_moved "kit_timing.json was not moved to kit_timing.json.refused"
else
    pass edited_digit_moved
fi

echo "$failures failed"
[[ $failures -eq 0 ]]
