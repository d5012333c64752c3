#!/usr/bin/env bash
# Mapping and link tests against the Liberty named by LIBERTY
set -u -o pipefail

# abc hangs with a long TMPDIR when TERM is unset or dumb
export TMPDIR=/tmp

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
map_script=$root/designs/map/map.tcl
link_script=$root/sta/link.tcl
design=$root/designs/adder4/adder4.v
top=adder4
prefix=sky130_fd_sc_hd__
kit_liberty=${KIT_LIBERTY:-/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib}

failures=0
pass() { echo "PASS $1"; }
fail() { echo "FAIL $1: $2"; failures=$((failures + 1)); }

# inputs
if [[ -z ${LIBERTY:-} ]]; then
    echo "run_map_tests: LIBERTY is not set" >&2
    exit 2
fi
liberty=$LIBERTY
for path in "$liberty" "$kit_liberty" "$design" "$map_script" "$link_script"; do
    if [[ ! -r $path || ! -f $path ]]; then
        echo "run_map_tests: cannot read $path" >&2
        exit 2
    fi
done
for tool in yosys sta awk; do
    if ! command -v "$tool" > /dev/null; then
        echo "run_map_tests: $tool is not on PATH" >&2
        exit 2
    fi
done

work=$(mktemp -d /tmp/map_tests.XXXXXX)
trap 'rm -rf "$work"' EXIT

# helpers
liberty_cells() {
    awk 'match($0, /^[ \t]*cell[ \t]*\([ \t]*"?[^"() \t]+"?[ \t]*\)/) {
        name = substr($0, RSTART, RLENGTH)
        sub(/^[ \t]*cell[ \t]*\([ \t]*"?/, "", name)
        sub(/"?[ \t]*\)$/, "", name)
        print name
    }' "$1"
}

has_cell() {
    grep -qx "$2" <<< "$(liberty_cells "$1")"
}

# Copy a Liberty with cell groups dropped (drop NAME...) or with only the
# named cell groups kept (keep NAME...). Names to drop must be present.
filter_liberty() {
    local mode=$1 source=$2 target=$3
    shift 3
    awk -v mode="$mode" -v names="$*" '
        BEGIN {
            count = split(names, list, " ")
            for (i = 1; i <= count; i++) wanted[list[i]] = 1
        }
        !skip && match($0, /^[ \t]*cell[ \t]*\([ \t]*"?[^"() \t]+"?[ \t]*\)/) {
            name = substr($0, RSTART, RLENGTH)
            sub(/^[ \t]*cell[ \t]*\([ \t]*"?/, "", name)
            sub(/"?[ \t]*\)$/, "", name)
            if (name in wanted) found[name] = 1
            if ((mode == "drop") == (name in wanted)) { skip = 1; depth = 0; opened = 0 }
        }
        skip {
            opens = gsub(/\{/, "{"); closes = gsub(/\}/, "}")
            depth += opens - closes
            if (opens > 0) opened = 1
            if (opened && depth <= 0) skip = 0
            next
        }
        { print }
        END {
            if (skip) { print "filter_liberty: unterminated cell group" > "/dev/stderr"; exit 1 }
            if (mode == "drop")
                for (name in wanted)
                    if (!(name in found)) { print "filter_liberty: no cell " name > "/dev/stderr"; exit 1 }
        }' "$source" > "$target"
}

run_map() {
    local name=$1 lib=$2
    LIBERTY=$lib DESIGN=$design TOP=$top OUT_V=$work/$name.v OUT_JSON=$work/$name.json \
        yosys -q -c "$map_script" > "$work/$name.log" 2>&1
}

run_link() {
    local name=$1 lib=$2 netlist=$3
    LIBERTY=$lib NETLIST=$netlist TOP=$top \
        sta -no_init -no_splash -exit "$link_script" > "$work/$name.log" 2>&1
}

# instance cell types of a written netlist
netlist_cells() {
    awk '/^[ \t]*module / { next } /^[ \t]*[^ \t]+[ \t]+[^ \t]+[ \t]+\($/ { print $1 }' "$1" | sort | uniq -c
}

# Every instance must be a cell of the Liberty and nothing may be left as a gate.
check_netlist() {
    local name=$1 lib=$2
    local netlist=$work/$name.v
    if [[ ! -s $netlist || ! -s $work/$name.json ]]; then
        echo "no netlist or JSON written"
        return 1
    fi
    if grep -q '\$_' "$netlist"; then
        echo "gate cells left: $(grep -o '\$_[A-Z0-9]*_' "$netlist" | sort -u | tr '\n' ' ')"
        return 1
    fi
    local known
    known=$(liberty_cells "$lib")
    local count type total=0
    while read -r count type; do
        if ! grep -qx "$type" <<< "$known"; then
            echo "cell $type is not in $lib"
            return 1
        fi
        total=$((total + count))
    done < <(netlist_cells "$netlist")
    if (( total == 0 )); then
        echo "no cell instances"
        return 1
    fi
}

elapsed() {
    awk -v start="$1" -v end="$EPOCHREALTIME" 'BEGIN { printf "%.1f", end - start }'
}

census() {
    netlist_cells "$work/$1.v" | awk '{ sub(/^sky130_fd_sc_hd__/, "", $2); printf "%s%s %s", (NR > 1 ? ", " : ""), $2, $1; total += $1 } END { printf " (%d cells)", total }'
}

for cell in fa_1 mux2i_2; do
    if ! has_cell "$liberty" "$prefix$cell"; then
        echo "run_map_tests: $liberty has no $prefix$cell, which these cases assume" >&2
        exit 2
    fi
done

# rules against the cell functions
# Each gate rule is applied to a lone gate and proved against it with the
# functions of LIBERTY, or of the kit Liberty for a cell that LIBERTY lacks.
gate_ports() {
    case $1 in
        '$_NOT_') echo "A" ;;
        '$_NMUX_' | '$_MUX_') echo "A B S" ;;
        '$_AOI3_' | '$_OAI3_') echo "A B C" ;;
        '$_AOI4_' | '$_OAI4_') echo "A B C D" ;;
        '$fa') echo "A B C" ;;
        *) echo "A B" ;;
    esac
}

rule_check() {
    local cell=$1 gate=$2 lib=$3
    local name=rule_${cell}_${gate//[^A-Za-z0-9]/}
    local rtlil=$work/$name.il
    local width=1 outputs=Y index=1 port
    if [[ $gate == '$fa' ]]; then
        width=2
        outputs="X Y"
    fi
    {
        echo 'module \gold'
        for port in $(gate_ports "$gate"); do
            echo "  wire width $width input $index \\$port"
            index=$((index + 1))
        done
        for port in $outputs; do
            echo "  wire width $width output $index \\$port"
            index=$((index + 1))
        done
        echo "  cell $gate \\gate"
        [[ $gate == '$fa' ]] && echo "    parameter \\WIDTH $width"
        for port in $(gate_ports "$gate") $outputs; do
            echo "    connect \\$port \\$port"
        done
        echo '  end'
        echo 'end'
    } > "$rtlil"
    yosys -q -p "read_rtlil $rtlil; copy gold gate;
        techmap -map $root/designs/map/rules_$cell.v gate;
        select -assert-none gate/t:\$*; select -assert-count $width gate/t:$prefix$cell;
        read_liberty -ignore_miss_func $lib;
        miter -equiv -flatten -make_assert gold gate miter; hierarchy -check -top miter;
        sat -verify -prove-asserts miter" > "$work/$name.log" 2>&1
}

for rules in "$root"/designs/map/rules_*.v; do
    cell=$(basename "$rules" .v)
    cell=${cell#rules_}
    source_lib=$liberty
    if ! has_cell "$liberty" "$prefix$cell"; then
        source_lib=$kit_liberty
    fi
    gates=$(grep -o '^module \\\$[A-Za-z0-9_]*' "$rules" | sed 's/^module \\//')
    if [[ -z $gates ]]; then
        fail "rules $cell" "no gate rules in $rules"
        continue
    fi
    for gate in $gates; do
        if rule_check "$cell" "$gate" "$source_lib"; then
            pass "rule $gate onto $cell (functions from $(basename "$source_lib"))"
        else
            fail "rule $gate onto $cell" "$(grep -m 3 -E 'ERROR|Assertion' "$work/rule_${cell}_${gate//[^A-Za-z0-9]/}.log" | tr '\n' ' ')"
        fi
    done
done

# 1: adder4 onto LIBERTY
start=$EPOCHREALTIME
if ! run_map full "$liberty"; then
    fail "map onto LIBERTY" "$(tail -n 3 "$work/full.log" | tr '\n' ' ')"
elif ! problem=$(check_netlist full "$liberty"); then
    fail "map onto LIBERTY" "$problem"
else
    pass "map onto LIBERTY in $(elapsed "$start") s: $(census full)"
fi

# 2: LIBERTY without mux2i_2
# fa_1 alone builds NOT, AND, OR, XOR and XNOR, which is a complete set, so the
# mapping must still succeed, with no mux2i_2 in the netlist.
if ! filter_liberty drop "$liberty" "$work/no_mux2i.lib" "${prefix}mux2i_2"; then
    fail "map without mux2i_2" "could not drop mux2i_2 from $liberty"
elif ! run_map no_mux2i "$work/no_mux2i.lib"; then
    fail "map without mux2i_2" "$(tail -n 3 "$work/no_mux2i.log" | tr '\n' ' ')"
elif ! problem=$(check_netlist no_mux2i "$work/no_mux2i.lib"); then
    fail "map without mux2i_2" "$problem"
else
    pass "map without mux2i_2: $(census no_mux2i)"
fi

# 2a: fa_1 and mux2i_2 only, then fa_1 only
for cells in "fa_1 mux2i_2" "fa_1"; do
    name=only_${cells// /_}
    start=$EPOCHREALTIME
    if ! filter_liberty keep "$liberty" "$work/$name.lib" $(printf "$prefix%s " $cells); then
        fail "map onto $cells" "could not filter $liberty"
    elif ! run_map "$name" "$work/$name.lib"; then
        fail "map onto $cells" "$(tail -n 3 "$work/$name.log" | tr '\n' ' ')"
    elif ! problem=$(check_netlist "$name" "$work/$name.lib"); then
        fail "map onto $cells" "$problem"
    else
        pass "map onto $cells in $(elapsed "$start") s: $(census "$name")"
    fi
done

# 2b: cells that cannot build AND, and no rule cell at all
cat > "$work/xnor_only.lib" << EOF
library (xnor_only) {
  cell ("${prefix}xnor2_1") {
    pin ("A") { direction : input; }
    pin ("B") { direction : input; }
    pin ("Y") { direction : output; function : "!(A^B)"; }
  }
}
EOF
cat > "$work/ebufn_only.lib" << EOF
library (ebufn_only) {
  cell ("${prefix}ebufn_4") {
    pin ("A") { direction : input; }
    pin ("TE_B") { direction : input; }
    pin ("Z") { direction : output; function : "A"; three_state : "TE_B"; }
  }
}
EOF
if run_map xnor_only "$work/xnor_only.lib"; then
    fail "map onto xnor2_1 only" "mapping succeeded"
elif ! grep -q 'no gate type for AND' "$work/xnor_only.log"; then
    fail "map onto xnor2_1 only" "failed without naming AND: $(tail -n 2 "$work/xnor_only.log" | tr '\n' ' ')"
else
    pass "map onto xnor2_1 only fails naming AND"
fi
if run_map ebufn_only "$work/ebufn_only.lib"; then
    fail "map onto ebufn_4 only" "mapping succeeded"
elif ! grep -q 'none of the cells with rules' "$work/ebufn_only.log"; then
    fail "map onto ebufn_4 only" "unclear failure: $(tail -n 2 "$work/ebufn_only.log" | tr '\n' ' ')"
else
    pass "map onto ebufn_4 only fails naming the cells with rules"
fi

# 2c: a wrong rule must fail the equivalence step
mkdir -p "$work/bad_rules"
cp "$root"/designs/map/*.tcl "$root"/designs/map/rules_*.v "$work/bad_rules/"
sed -i 's/\.COUT(X\[i\]), \.SUM(Y\[i\])/.COUT(Y[i]), .SUM(X[i])/' "$work/bad_rules/rules_fa_1.v"
if cmp -s "$root/designs/map/rules_fa_1.v" "$work/bad_rules/rules_fa_1.v"; then
    fail "wrong rule" "could not swap the adder outputs"
elif LIBERTY=$liberty DESIGN=$design TOP=$top OUT_V=$work/bad_rules.v OUT_JSON=$work/bad_rules.json \
        yosys -q -c "$work/bad_rules/map.tcl" > "$work/bad_rules.log" 2>&1; then
    fail "wrong rule" "mapping with swapped adder outputs succeeded"
elif ! grep -q 'is not equivalent' "$work/bad_rules.log"; then
    fail "wrong rule" "failed outside the equivalence step: $(tail -n 2 "$work/bad_rules.log" | tr '\n' ' ')"
elif [[ -e $work/bad_rules.v || -e $work/bad_rules.json ]]; then
    fail "wrong rule" "outputs written despite the failed equivalence"
else
    pass "wrong rule fails the equivalence step"
fi

# 2d: a gate type with no rule for the present cells must be named
mkdir -p "$work/no_or_rule"
cp "$root"/designs/map/*.tcl "$root"/designs/map/rules_*.v "$work/no_or_rule/"
awk '/^module \\\$_OR_ / { skip = 1 } !skip { print } skip && /^endmodule/ { skip = 0 }' \
    "$root/designs/map/rules_fa_1.v" > "$work/no_or_rule/rules_fa_1.v"
if grep -q '_OR_' "$work/no_or_rule/rules_fa_1.v"; then
    fail "gate without a rule" "could not remove the OR rule"
elif [[ ! -s $work/only_fa_1.lib ]]; then
    fail "gate without a rule" "no fa_1 Liberty from case 2a"
elif LIBERTY=$work/only_fa_1.lib DESIGN=$design TOP=$top OUT_V=$work/no_or_rule.v OUT_JSON=$work/no_or_rule.json \
        yosys -q -c "$work/no_or_rule/map.tcl" > "$work/no_or_rule.log" 2>&1; then
    fail "gate without a rule" "mapping without an OR rule succeeded"
elif ! grep -q 'cells left .*\$_OR_' "$work/no_or_rule.log"; then
    fail "gate without a rule" "failure does not name \$_OR_: $(tail -n 2 "$work/no_or_rule.log" | tr '\n' ' ')"
else
    pass "gate without a rule fails naming \$_OR_"
fi

# 3: missing or garbled inputs
if run_map missing_lib "$work/no_such.lib"; then
    fail "missing Liberty" "mapping succeeded"
elif ! grep -q 'cannot read' "$work/missing_lib.log"; then
    fail "missing Liberty" "unclear failure: $(tail -n 2 "$work/missing_lib.log" | tr '\n' ' ')"
else
    pass "missing Liberty fails"
fi

head -n "$(( $(wc -l < "$liberty") / 2 ))" "$liberty" > "$work/truncated.lib"
if run_map truncated "$work/truncated.lib"; then
    fail "truncated Liberty" "mapping succeeded"
else
    pass "truncated Liberty fails: $(grep -m 1 -E 'ERROR|^map:.*(yosys|no cell)' "$work/truncated.log" | cut -c 1-100)"
fi

awk -v cell="${prefix}fa_1" '
    match($0, /^[ \t]*cell[ \t]*\(/) { inside = (index($0, "\"" cell "\"") > 0 || index($0, "(" cell ")") > 0) }
    inside && /^[ \t]*function[ \t]*:/ { next }
    { print }' "$liberty" > "$work/no_function.lib"
if run_map no_function "$work/no_function.lib"; then
    fail "Liberty without the fa_1 function" "mapping succeeded"
elif ! grep -q "gives no function for ${prefix}fa_1" "$work/no_function.log"; then
    fail "Liberty without the fa_1 function" "unclear failure: $(tail -n 2 "$work/no_function.log" | tr '\n' ' ')"
else
    pass "Liberty without the fa_1 function fails"
fi

echo 'module adder4 (input a, output y); assign y = ' > "$work/garbled.v"
if LIBERTY=$liberty DESIGN=$work/garbled.v TOP=$top OUT_V=$work/garbled_out.v OUT_JSON=$work/garbled_out.json \
        yosys -q -c "$map_script" > "$work/garbled.log" 2>&1; then
    fail "garbled design" "mapping succeeded"
else
    pass "garbled design fails"
fi

if env -u TOP LIBERTY="$liberty" DESIGN="$design" OUT_V="$work/no_top.v" OUT_JSON="$work/no_top.json" \
        yosys -q -c "$map_script" > "$work/no_top.log" 2>&1; then
    fail "missing TOP" "mapping succeeded"
elif ! grep -q 'TOP is not set' "$work/no_top.log"; then
    fail "missing TOP" "unclear failure: $(tail -n 2 "$work/no_top.log" | tr '\n' ' ')"
else
    pass "missing TOP fails"
fi

# 4: clean link of the mapped netlist
if [[ ! -s $work/full.v ]]; then
    fail "link" "no mapped netlist from case 1"
elif ! run_link link "$liberty" "$work/full.v"; then
    fail "link" "$(tail -n 3 "$work/link.log" | tr '\n' ' ')"
else
    linked=$(sed -n 's/^link: .* linked with \([0-9]*\) cells.*/\1/p' "$work/link.log")
    mapped=$(netlist_cells "$work/full.v" | awk '{ total += $1 } END { print total + 0 }')
    if [[ $linked != "$mapped" ]]; then
        fail "link" "linked ${linked:-no} cells, netlist has $mapped"
    else
        pass "link: $(grep '^link:' "$work/link.log")"
    fi
fi

# 5: a cell that the Liberty lacks, and a missing netlist
if [[ -s $work/full.v ]]; then
    awk 'done == 0 && /^[ \t]*sky130_fd_sc_hd__[^ \t]+[ \t]+[^ \t]+[ \t]+\($/ { sub(/sky130_fd_sc_hd__[^ \t]+/, "sky130_fd_sc_hd__absent_1"); done = 1 } { print }' \
        "$work/full.v" > "$work/foreign.v"
    if ! grep -q absent_1 "$work/foreign.v"; then
        fail "link with a foreign cell" "could not place the foreign cell"
    elif run_link foreign "$liberty" "$work/foreign.v"; then
        fail "link with a foreign cell" "link succeeded"
    elif ! grep -q 'absent_1' "$work/foreign.log"; then
        fail "link with a foreign cell" "failure does not name the cell: $(tail -n 2 "$work/foreign.log" | tr '\n' ' ')"
    else
        pass "link with a foreign cell fails"
    fi
else
    fail "link with a foreign cell" "no mapped netlist from case 1"
fi

if run_link missing_netlist "$liberty" "$work/no_such.v"; then
    fail "link with a missing netlist" "link succeeded"
else
    pass "link with a missing netlist fails"
fi

if (( failures > 0 )); then
    echo "run_map_tests: $failures failed"
    exit 1
fi
echo "run_map_tests: all passed"
