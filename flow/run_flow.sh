#!/bin/sh
#------------------------------------------------------------------------------
# run_flow.sh  wake-up sequencer through the stock flow
#------------------------------------------------------------------------------
set -eu

fail() {
    echo "run_flow: $*"
    exit 1
}

# lower of two slacks, the second may be empty
lower() {
    if [ -z "$2" ] || awk "BEGIN { exit !($1 < $2) }"; then echo "$1"; else echo "$2"; fi
}

root=$(pwd)
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=${work:-build/flow}
case $work in /*) ;; *) work=$root/$work ;; esac
design=ihp-sg13g2/wake_seq/base
results=$work/results/$design
logs=$work/logs/$design
reports=$work/reports/$design

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"

flow() {
    (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" "$@")
}

# ---- Synthesis to the routed design ----

# The flow's make lvs fails as installed, so LVS is not run here.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! flow finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    fail "the stock flow failed, see $work/flow.log"
fi
echo "run_flow: stock flow done in $(( $(date +%s) - start )) s"

for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "the flow left no $file"
done

# ---- Timing, one corner a session ----

setup=""
hold=""
for corner in slow fast; do
    log=$work/time_$corner.log
    flow run RUN_SCRIPT="$root/flow/time_routed.tcl" TIMING_CORNER=$corner \
        RUN_LOG_NAME_STEM=7_time_$corner > "$log" 2>&1 \
        || { tail -n 20 "$log"; fail "timing at $corner failed, see $log"; }
    if grep -q '^\[\(WARNING\|ERROR\)' "$log"; then
        grep '^\[\(WARNING\|ERROR\)' "$log"
        fail "timing at $corner was not clean, see $log"
    fi
    for check in setup hold; do
        slack=$(sed -n "s/^corner $corner $check \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)\$/\1/p" "$log")
        [ "$(echo "$slack" | wc -w)" -eq 1 ] || fail "no single $check slack at $corner in $log"
        echo "run_flow: $check slack at $corner is $slack ns"
        case $check in
            setup) setup=$(lower "$slack" "$setup") ;;
            hold)  hold=$(lower "$slack" "$hold") ;;
        esac
    done
done

# ---- Router violations ----

# The last count in the log is the final one, and the router's report must hold as many
route_log=$logs/5_2_route.log
drc_report=$reports/5_route_drc.rpt
[ -s "$route_log" ] || fail "the detailed router left no log"
[ -f "$drc_report" ] || fail "the detailed router left no report"
grep -q "Complete detail routing" "$route_log" || fail "the detailed router did not complete"
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$route_log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in $route_log"
listed=$(grep -c "violation type" "$drc_report" || true)
[ "$listed" -eq "$violations" ] \
    || fail "the router's log counts $violations violations and its report lists $listed"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
