#!/usr/bin/env bash
# Logic bench: reset test and self-checking bench of the calibration FSM in Icarus
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    work=$SIGNOFF_DIR
    mkdir -p "$work"
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

fail() {
    echo "logic: $1" >&2
    if [[ -n "${2:-}" && -f "$2" ]]; then
        cat "$2" >&2
    fi
    exit 1
}

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done

build() {
    local name=$1
    shift
    iverilog -g2012 -Wall -o "$work/$name.vvp" "$@" >"$work/$name.compile.log" 2>&1 ||
        fail "compiling the $name test failed" "$work/$name.compile.log"
}

run() {
    local name=$1
    vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1 ||
        fail "the $name test failed" "$work/$name.log"
}

build reset "$root/rtl/cal_fsm.sv" "$root/tests/logic/cal_fsm_reset_tb.sv"
build model "$root/rtl/cal_fsm.sv" "$root/model/replica.sv" "$root/model/comparator.sv" \
    "$root/tests/logic/cal_fsm_model_tb.sv"

# one count a test, printed exactly once
count() {
    local name=$1 figure=$2 line
    line=$(grep -E "^$figure = [0-9]+\$" "$work/$name.log" || true)
    if [[ $(grep -c "^$figure" "$work/$name.log" || true) -ne 1 || -z "$line" ]]; then
        fail "the $name test did not print exactly one count of $figure" "$work/$name.log"
    fi
    echo "$line"
}

# reset test
run reset
unknown=$(count reset unknown_outputs)
grep -E '^reset test:' "$work/reset.log"

# self-checking bench around the model's replica and comparator; its misses stay listed
run model
failures=$(count model failures)
grep -E '^(logic bench:|miss:)' "$work/model.log" || true

echo "$unknown"
echo "$failures"
