#!/usr/bin/env bash
# Logic testbenches, lint, synthesis check and planted logic bugs

set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=$(mktemp -d "${TMPDIR:-/tmp}/ebering_rtl.XXXXXX")
trap 'rm -rf "$work"' EXIT

passed=0
failed=0
sources=("$root"/rtl/*.sv)

pass() {
    echo "PASS $1"
    passed=$((passed + 1))
}

fail() {
    echo "FAIL $1${2:+ ($2)}"
    failed=$((failed + 1))
}

# Lint with Verilator
echo "CASE rtl_lint"
if verilator --lint-only -Wall --top-module ebering_ctrl "${sources[@]}" > "$work/lint.log" 2>&1; then
    pass rtl_lint
else
    sed -n '1,40p' "$work/lint.log"
    fail rtl_lint "Verilator warnings"
fi

# Compile with Icarus, which must print nothing
echo "CASE rtl_icarus_compile"
if iverilog -g2012 -Wall -o "$work/rtl.vvp" "${sources[@]}" > "$work/compile.log" 2>&1 \
        && [ ! -s "$work/compile.log" ]; then
    pass rtl_icarus_compile
else
    cat "$work/compile.log"
    fail rtl_icarus_compile "Icarus messages"
fi

# Synthesise with Yosys: no latches and no initial blocks
echo "CASE rtl_synthesis"
if grep -nwE 'initial|\$display|#[0-9]' "${sources[@]}" > "$work/initial.log"; then
    cat "$work/initial.log"
    fail rtl_synthesis "simulation-only constructs in the RTL"
elif ! (cd "$root" && yosys -q -p 'read_slang rtl/*.sv --top ebering_ctrl; synth -top ebering_ctrl; check -assert; select -assert-none t:$*latch* t:$_DLATCH*; tee -o '"$work"'/stat.log stat') \
        > "$work/yosys.log" 2>&1; then
    tail -n 20 "$work/yosys.log"
    fail rtl_synthesis "Yosys"
else
    cells=$(awk '/ cells$/ { print $1 }' "$work/stat.log" | tail -n 1)
    echo "  $cells cells, no latches"
    pass rtl_synthesis
fi

# Run each testbench
for bench in "$here"/tb_*.sv; do
    name=$(basename "$bench" .sv)
    echo "BENCH $name"
    if ! iverilog -g2012 -Wall -o "$work/$name.vvp" "${sources[@]}" "$bench" > "$work/$name.compile" 2>&1; then
        cat "$work/$name.compile"
        fail "$name" "does not compile"
        continue
    fi
    finished=0
    : > "$work/$name.failed"
    while IFS= read -r line; do
        case "$line" in
            "PASS "*) echo "$line"; passed=$((passed + 1)) ;;
            "FAIL "*) echo "$line"; failed=$((failed + 1)); echo "${line%% (*}" >> "$work/$name.failed" ;;
            END) finished=1 ;;
            *'$finish called'*) ;;
            *) echo "$line" ;;
        esac
    done < <(vvp -n "$work/$name.vvp" 2>&1)
    if [ "$finished" -ne 1 ]; then
        fail "$name" "stopped before its end"
    fi
done

# Plant each logic bug in a copy of the RTL: a case of the bench named in its
# header that passes on the real RTL must fail
# Patches to the schematics belong to the sign-off's faults, not here
for planted in "$root"/tests/cases/*.patch; do
    grep -q '^--- a/rtl/' "$planted" || continue
    name=planted_$(basename "$planted" .patch)
    copy="$work/$name"
    echo "CASE $name"
    target=$(sed -n 's/.*expects \(tb_[a-z_]*\) to fail.*/\1/p' "$planted" | head -n 1)
    if [ -z "$target" ] || [ ! -f "$here/$target.sv" ]; then
        fail "$name" "its header names no bench in tests/rtl"
        continue
    fi
    mkdir -p "$copy"
    cp -r "$root/rtl" "$copy/"
    if ! patch -s -p1 -d "$copy" < "$planted" > "$copy/patch.log" 2>&1; then
        cat "$copy/patch.log"
        fail "$name" "the patch does not apply"
        continue
    fi
    if ! iverilog -g2012 -Wall -o "$copy/$target.vvp" "$copy"/rtl/*.sv "$here/$target.sv" \
            > "$copy/compile.log" 2>&1; then
        cat "$copy/compile.log"
        fail "$name" "does not compile"
        continue
    fi
    vvp -n "$copy/$target.vvp" > "$copy/run.log" 2>&1
    failures=$(grep -c '^FAIL ' "$copy/run.log")
    cases=$(grep -c '^CASE ' "$copy/run.log")
    caught=0
    if [ -f "$work/$target.failed" ]; then
        grep '^FAIL ' "$copy/run.log" | sed 's/ (.*//' | sort > "$copy/failed"
        sort "$work/$target.failed" > "$copy/failed_before"
        caught=$(comm -13 "$copy/failed_before" "$copy/failed" | wc -l)
    fi
    if ! grep -qx END "$copy/run.log"; then
        fail "$name" "$target stopped before its end"
    elif [ ! -f "$work/$target.failed" ]; then
        fail "$name" "$target did not run on the real RTL"
    elif [ "$caught" -eq 0 ]; then
        fail "$name" "$target passed with the planted bug, apart from cases that fail without it"
    else
        awk '/^CASE / { name = $2 } /departs/ { print "  " name ": departs by " $(NF - 1) " cycle" }' "$copy/run.log"
        echo "  $failures of $cases $target cases failed, $caught of them only with the bug, as expected"
        pass "$name"
    fi
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
