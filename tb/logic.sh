#!/bin/sh

ROOT=$(pwd)

fail() {
    echo "logic: $*" >&2
    exit 1
}

[ -n "$SIGNOFF_DIR" ] || fail "SIGNOFF_DIR is not set"
[ -f "$ROOT/rtl/state_latch.sv" ] || fail "rtl/state_latch.sv not found"
for tool in iverilog vvp; do
    command -v $tool >/dev/null 2>&1 || fail "$tool not found"
done
mkdir -p "$SIGNOFF_DIR" && cd "$SIGNOFF_DIR" || fail "cannot enter $SIGNOFF_DIR"

# One figure line, exactly once, from a finished run
figure() {
    name=$1
    log=$2
    count=$(grep -c "^$name = [0-9][0-9]*\$" "$log")
    [ "$count" = 1 ] || fail "$name not printed exactly once in $log"
    grep "^$name = " "$log" | sed "s/^$name = //"
}

# Icarus reports unsupported constructs as "sorry" and may go on without them,
# so a compile that prints one is treated as failed.
run_bench() {
    bench=$1
    rm -f "$bench.vvp" "$bench.log"
    iverilog -g2012 -Wall -Wno-timescale -o "$bench.vvp" "$ROOT/rtl/state_latch.sv" "$ROOT/tb/$bench.sv" \
        >"$bench.compile.log" 2>&1 || { cat "$bench.compile.log" >&2; fail "$bench does not compile"; }
    if grep -qi "sorry" "$bench.compile.log"; then
        cat "$bench.compile.log" >&2
        fail "$bench uses a construct Icarus does not support"
    fi
    vvp -n "$bench.vvp" >"$bench.log" 2>&1 || { cat "$bench.log" >&2; fail "$bench did not finish"; }
    grep -q "\$finish called" "$bench.log" || fail "$bench stopped before \$finish"
}

# BENCHES
run_bench state_latch_tb
run_bench state_latch_reset_tb

failures=$(figure failures state_latch_tb.log) || exit 1
unknowns=$(figure unknowns state_latch_reset_tb.log) || exit 1

grep -h -e "^mismatch at" -e "^unknown at" state_latch_tb.log state_latch_reset_tb.log
echo "failures = $failures"
echo "unknowns = $unknowns"
