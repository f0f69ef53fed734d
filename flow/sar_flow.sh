#!/usr/bin/env bash
# balance_search through the kit's stock OpenROAD flow, then its slack and strobe latency
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SAR_FLOW_RUN:-$root/build/flow}
cores=${NUM_CORES:-2}
: "${FLOW_HOME:?set FLOW_HOME to the OpenROAD flow scripts}"

rm -rf "$run"
mkdir -p "$run"
results=$run/results/ihp-sg13g2/balance_search/base
logs=$run/logs/ihp-sg13g2/balance_search/base

# stock flow, routed and filled
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
        NUM_CORES="$cores" finish > "$run/flow.log" 2>&1; then
    tail -n 40 "$run/flow.log" >&2
    echo "sar_flow: the flow failed, see $run/flow.log" >&2
    exit 1
fi
for file in "$results/6_final.odb" "$results/6_final.v" "$logs/5_2_route.log"; do
    [ -s "$file" ] || { echo "sar_flow: $file is missing" >&2; exit 1; }
done

# parasitics at both corners
SAR_FLOW_ODB=$results/6_final.odb SAR_FLOW_RUN=$run \
SAR_FLOW_RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules \
    openroad -no_init -exit "$root/flow/extract.tcl" > "$run/extract.log" 2>&1 ||
    { tail -n 20 "$run/extract.log" >&2; echo "sar_flow: extraction failed" >&2; exit 1; }

# one corner a session
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    (cd "$root" && SAR_FLOW_CORNER=$corner SAR_FLOW_LIBERTY=$liberty SAR_FLOW_NETLIST=$results/6_final.v \
        SAR_FLOW_SDC=flow/constraint.sdc SAR_FLOW_SPEF=$run/balance_search_$corner.spef \
        sta -no_init -exit flow/sar_sta.tcl) > "$run/timing_$corner.log" 2>&1 ||
        { tail -n 20 "$run/timing_$corner.log" >&2; echo "sar_flow: timing at $corner failed" >&2; exit 1; }
done

cd "$root"
python3 -m bilharm.flow_figures "$logs/5_2_route.log" "$run/timing_slow.log" "$run/timing_fast.log"
