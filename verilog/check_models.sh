#!/usr/bin/env bash
set -uo pipefail

usage="usage: check_models.sh MODELS TESTBENCHES|- CELL...   (- compiles the models alone)"
iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}
limit=${VERILOG_TIMEOUT:-60}

fail() {
    echo "check_models: $*" >&2
    exit 1
}

[ $# -ge 3 ] || { echo "$usage" >&2; exit 2; }
models=$1
benches=$2
shift 2
command -v "$iverilog" > /dev/null 2>&1 || fail "iverilog not found: $iverilog"
command -v "$vvp" > /dev/null 2>&1 || fail "vvp not found: $vvp"
work=$(mktemp -d) || fail "no temporary folder"
trap 'rm -rf "$work"' EXIT

for cell in "$@"; do
    model="$models/$cell.v"
    [ -s "$model" ] || fail "model not found: $model"
    bench=
    if [ "$benches" != - ]; then
        bench="$benches/${cell}_tb.v"
        [ -s "$bench" ] || fail "testbench not found: $bench"
    fi

    # Icarus parses the timing checks and ignores them, with one warning each; any other message fails
    if ! "$iverilog" -g2012 -gspecify -o "$work/$cell.vvp" "$model" $bench > "$work/$cell.compile" 2>&1; then
        cat "$work/$cell.compile" >&2
        fail "$cell does not compile"
    fi
    if grep -v 'warning: Timing checks are not supported\.' "$work/$cell.compile" | grep -q .; then
        grep -v 'warning: Timing checks are not supported\.' "$work/$cell.compile" >&2
        fail "$cell compiles with a message"
    fi

    if [ -z "$bench" ]; then
        echo "$cell: compiled with -gspecify"
        continue
    fi

    timeout "$limit" "$vvp" -n "$work/$cell.vvp" > "$work/$cell.run" 2>&1
    status=$?
    [ $status -ne 124 ] || fail "$cell: the testbench timed out after $limit s"
    [ $status -eq 0 ] || { cat "$work/$cell.run" >&2; fail "$cell: vvp failed with status $status"; }
    if grep -q '^FAIL' "$work/$cell.run" || ! grep -qx "PASS $cell" "$work/$cell.run"; then
        cat "$work/$cell.run" >&2
        fail "$cell: the testbench did not pass"
    fi
    echo "$cell: compiled with -gspecify and passed its testbench"
done
