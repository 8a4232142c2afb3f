#!/bin/sh

ROOT=$(pwd)

fail() {
    echo "flow: $*" >&2
    exit 1
}

# SETUP
[ -n "$SIGNOFF_DIR" ] || fail "SIGNOFF_DIR is not set"
[ -n "$FLOW_HOME" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow"
[ -n "$PDK_ROOT" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || fail "PDK_ROOT does not hold ihp-sg13g2"
for tool in make yosys openroad klayout sta python3; do
    command -v $tool >/dev/null 2>&1 || fail "$tool not found"
done
mkdir -p "$SIGNOFF_DIR" && cd "$SIGNOFF_DIR" || fail "cannot enter $SIGNOFF_DIR"

WORK=$SIGNOFF_DIR/orfs
RESULTS=$WORK/results/ihp-sg13g2/state_latch/base
REPORTS=$WORK/reports/ihp-sg13g2/state_latch/base
LOGS=$WORK/logs/ihp-sg13g2/state_latch/base
LIBRARY=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
rm -rf "$WORK"
mkdir -p "$WORK"
touch "$WORK/start"

# FLOW
# make runs from the work folder, because some steps write into the current directory.
export PROJECT_ROOT=$ROOT
started=$(date +%s)
(cd "$WORK" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" NUM_CORES=2 finish drc) \
    >flow.log 2>&1 || { tail -40 flow.log >&2; fail "the flow stopped, see $SIGNOFF_DIR/flow.log"; }
finished=$(date +%s)

written=$(find "$FLOW_HOME" -newer "$WORK/start" -print -quit)
[ -z "$written" ] || fail "the flow wrote into $FLOW_HOME ($written)"

for file in 6_final.odb 6_final.gds 6_final.v 6_final.spef; do
    [ -s "$RESULTS/$file" ] || fail "$file missing"
done

# VIOLATIONS
python3 "$ROOT/flow/violations.py" "$REPORTS" "$LOGS" >violations.log || exit 1

# TIMING
slack() {
    corner=$1
    CORNER_LIB=$LIBRARY/$2 NETLIST=$RESULTS/6_final.v SPEF=$RESULTS/6_final.spef \
    SDC=$ROOT/flow/constraint.sdc \
        sta -no_init -no_splash -exit "$ROOT/flow/sta.tcl" >"sta_$corner.log" 2>&1 \
        || { tail -20 "sta_$corner.log" >&2; fail "timing at $corner did not run"; }
    if grep -q -i -e "^error" -e "^warning" "sta_$corner.log"; then
        grep -i -e "^error" -e "^warning" "sta_$corner.log" >&2
        fail "timing at $corner reported problems"
    fi
    value=$(sed -n 's/^worst_slack_ns = \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p' "sta_$corner.log")
    [ -n "$value" ] || fail "no slack in sta_$corner.log"
    echo "$value"
}

slack_slow=$(slack slow sg13g2_stdcell_slow_1p08V_125C.lib) || exit 1
slack_fast=$(slack fast sg13g2_stdcell_fast_1p32V_m40C.lib) || exit 1

cat violations.log
echo "flow_seconds = $((finished - started))"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
