#!/usr/bin/env bash
# Sequencer through the stock flow
set -euo pipefail
root=$(pwd)
work=${SIGNOFF_DIR:-build/seq_flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
config=$root/flow/whirladc_seq/config.mk
cd "$work"

# Run the flow in this folder only
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2)
rm -rf logs objects reports results
start=$(date +%s)
echo "seq_flow: synthesis to detailed routing in $work"
"${flow[@]}" route > flow.log 2>&1 || { tail -40 flow.log >&2; echo "seq_flow: the flow failed" >&2; exit 1; }
echo "seq_flow: flow done in $(( $(date +%s) - start )) s"

results=$work/results/ihp-sg13g2/whirladc_seq/base
logs=$work/logs/ihp-sg13g2/whirladc_seq/base

# Count the detailed router's violations
route_log=$logs/5_2_route.log
[ -s "$route_log" ] || { echo "seq_flow: no detailed routing log" >&2; exit 1; }
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.\{0,1\}$/\1/p' "$route_log" | tail -1)
[ -n "$violations" ] || { echo "seq_flow: no violation count in $route_log" >&2; exit 1; }

# Time the routed design with extracted parasitics
echo "seq_flow: timing the routed design at slow and fast"
slow_libs=$("${flow[@]}" -s print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p')
fast_libs=$("${flow[@]}" -s print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p')
rcx_rules=$("${flow[@]}" -s print-RCX_RULES | sed -n 's/^RCX_RULES: //p')
[ -n "$slow_libs" ] && [ -n "$fast_libs" ] && [ -n "$rcx_rules" ] \
    || { echo "seq_flow: the flow's Liberty or extraction rules are unset" >&2; exit 1; }
SLOW_LIB_FILES=$slow_libs FAST_LIB_FILES=$fast_libs RCX_RULES=$rcx_rules \
ROUTED_ODB=$results/5_route.odb ROUTED_SPEF=$work/routed.spef SEQ_SDC=$root/flow/whirladc_seq/constraint.sdc \
    openroad -exit -no_init -threads 1 "$root/flow/whirladc_seq/routed_timing.tcl" > timing.log 2>&1 \
    || { tail -40 timing.log >&2; echo "seq_flow: routed timing failed" >&2; exit 1; }

# Take the worst of the two corners
worst() {
    local check=$1 values
    values=$(sed -n "s/^routed_timing: \(slow\|fast\) $check \(-\{0,1\}[0-9][0-9.]*\)$/\2/p" timing.log)
    if [ "$(echo "$values" | grep -c .)" -ne 2 ]; then
        echo "seq_flow: expected two $check slacks in timing.log" >&2
        return 1
    fi
    echo "$values" | sort -g | head -1
}
setup=$(worst setup)
hold=$(worst hold)
grep '^routed_timing:' timing.log
echo "seq_flow: total $(( $(date +%s) - start )) s"

echo "violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
