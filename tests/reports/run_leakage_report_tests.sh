#!/usr/bin/env bash
# scripts/leakage_report.py on the hand-made inputs of tests/cases/leakage_report, whose left-out
# cell xor2_1 has the timing file of a skipped cell, each case in a scratch root
set -u -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cases=$root/tests/cases/leakage_report
report=reports/leakage_tt.md

source "$(dirname "${BASH_SOURCE[0]}")/harness.sh"

work=$(mktemp -d /tmp/opgate_leakage_report.XXXXXX)
trap 'rm -rf "$work"' EXIT

# The script finds its inputs beside its own folder, so each case gets a copy of it.
scratch() {
    local dir=$work/$1
    mkdir -p "$dir/scripts"
    cp "$root/scripts/report_input.py" "$root/scripts/leakage_report.py" "$dir/scripts/"
    cp -r "$cases/build" "$dir/"
    echo "$dir"
}

run() { python3 "$1/scripts/leakage_report.py" tt "test run" > "$1/out" 2> "$1/err"; }

# known figures; a stray file in build/char is never read
dir=$(scratch good)
echo "not results" > "$dir/build/char/plain/tt/inv_1.json"
if ! run "$dir"; then
    fail good "exit non-zero: $(cat "$dir/err")"
elif ! grep -qF '| !A&!B | 18.000 | 3.600 | 21.600 | 20.000 | +8.0 | 6 | 0.1234 | 0.56 | 0.012 |' "$dir/$report"; then
    fail good "no !A&!B row of nand2_1 with 21.600 pW against the kit's 20.000 pW"
elif ! grep -qF '| A&B | 90.000 | 1.800 | 91.800 | 83.000 | +10.6 | 8 | 0.2500 | below 1 pA | 0.500 |' "$dir/$report"; then
    fail good "no A&B row of nand2_1"
elif ! grep -q '^## xor2_1$' "$dir/$report"; then
    fail good "no section of the left-out cell xor2_1"
elif ! grep -qF 'Cells left out: xor2_1 (kit leakage median 64.6% is above 40%).' "$dir/$report"; then
    fail good "xor2_1 is not listed as left out"
elif ! grep -qF 'gmin stepping at `0.375 V`' "$dir/$report"; then
    fail good "the stepped point of the second sweep is not named"
else
    pass good
fi

dir=$(scratch missing_results)
rm "$dir/build/char/plain/tt/xor2_1.json"
broken missing_results "xor2_1.json is missing; run make lib first"

dir=$(scratch missing_key)
sed -i '/"pins"/,/^ \]/d' "$dir/build/char/plain/tt/nand2_1.json"
stamp "$dir/build/char/plain/tt/nand2_1.json"
broken missing_key "nand2_1.json has no pins"

# one edited digit without its checksum: refused, moved aside for make lib to make it again
dir=$(scratch edited_digit)
sed -i 's/"vpwr_at_vdd": 1e-11/"vpwr_at_vdd": 1e-10/' "$dir/build/char/plain/tt/nand2_1.json"
broken edited_digit "refused results .*nand2_1.json: it fails its checksum (edited or cut short). It was moved to nand2_1.json.refused; run make lib to make it again"
if [[ -e $dir/build/char/plain/tt/nand2_1.json || ! -e $dir/build/char/plain/tt/nand2_1.json.refused ]]; then
    fail edited_digit_moved "nand2_1.json was not moved to nand2_1.json.refused"
else
    pass edited_digit_moved
fi

# the extracted view reads its own results and set and writes its own report
dir=$(scratch extracted)
mv "$dir/build/char/plain" "$dir/build/char/extracted"
mv "$dir/build/lib/tt" "$dir/build/lib/tt_extracted"
if ! python3 "$dir/scripts/leakage_report.py" tt "test run" extracted > "$dir/out" 2> "$dir/err"; then
    fail extracted_view "exit non-zero: $(cat "$dir/err")"
elif [[ -e $dir/$report ]] || ! grep -qx '# Leakage fits at tt, extracted view' "$dir/reports/leakage_tt_extracted.md"; then
    fail extracted_view "no reports/leakage_tt_extracted.md with its title, or the plain report written"
else
    pass extracted_view
fi
rm "$dir/build/char/extracted/tt/xor2_1.json"
if python3 "$dir/scripts/leakage_report.py" tt "test run" extracted > "$dir/out" 2> "$dir/err"; then
    fail extracted_view_remedy "exit 0 without xor2_1.json"
elif ! grep -q "xor2_1.json is missing; run make lib VIEW=extracted first" "$dir/err"; then
    fail extracted_view_remedy "$(cat "$dir/err")"
else
    pass extracted_view_remedy
fi

dir=$(scratch unknown_view)
if python3 "$dir/scripts/leakage_report.py" tt "test run" nokit > "$dir/out" 2> "$dir/err"; then
    fail unknown_view "exit 0"
elif ! grep -qF "view nokit is not a netlist view (plain or extracted)" "$dir/err" || [[ -d $dir/reports ]]; then
    fail unknown_view "$(cat "$dir/err")"
else
    pass unknown_view
fi

echo "$failures failed"
[[ $failures -eq 0 ]]
