#!/usr/bin/env bash
# Logic bench: reset test of the calibration FSM in Icarus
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

# reset test
run reset
figure=$(grep -E '^unknown_outputs = [0-9]+$' "$work/reset.log" || true)
if [[ $(grep -c '^unknown_outputs' "$work/reset.log" || true) -ne 1 || -z "$figure" ]]; then
    fail "the reset test did not print exactly one count of unknown outputs" "$work/reset.log"
fi
grep -E '^reset test:' "$work/reset.log"
echo "$figure"
