#!/bin/sh
# Controller layout and timing

set -u

fail() {
    echo "error: $*" >&2
    exit 1
}

# Check the run folder, kit and tools
[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
mkdir -p "$SIGNOFF_DIR" || fail "cannot make $SIGNOFF_DIR"
ROOT=$(pwd)
RUN=$(cd "$SIGNOFF_DIR" && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK_ROOT
LIBERTY=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
[ -f "$ROOT/rtl/sar_ctrl.sv" ] || fail "run from the project root: rtl/sar_ctrl.sv is missing"
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD flow under FLOW_HOME=$FLOW_HOME"
for tool in make openroad yosys klayout python3; do
    command -v $tool >/dev/null 2>&1 || fail "$tool is not installed"
done
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    [ -f "$LIBERTY/sg13g2_stdcell_$corner.lib" ] || fail "$LIBERTY/sg13g2_stdcell_$corner.lib is missing"
done

# Run the stock flow to a routed and filled layout, from a clean work folder.
# Make's flags from a calling make are dropped, so every step runs alone with
# OpenROAD on two threads.
WORK=$RUN/orfs
rm -rf "$WORK"
unset MAKEFLAGS MFLAGS MAKELEVEL
echo "flow: synthesis to fill, log in $RUN/flow.log"
make -C "$FLOW_HOME" -j1 DESIGN_CONFIG="$ROOT/flow/orfs/config.mk" WORK_HOME="$WORK" NUM_CORES=2 finish \
    >"$RUN/flow.log" 2>&1 || { tail -n 30 "$RUN/flow.log" >&2; fail "the OpenROAD flow failed; see $RUN/flow.log"; }

RESULTS=$WORK/results/ihp-sg13g2/sar_ctrl/base
REPORTS=$WORK/reports/ihp-sg13g2/sar_ctrl/base
LOGS=$WORK/logs/ihp-sg13g2/sar_ctrl/base
for file in "$RESULTS/6_final.odb" "$RESULTS/6_final.spef" "$RESULTS/6_final.gds"; do
    [ -s "$file" ] || fail "the flow ended without $file"
done

# Time the routed layout at each corner alone, with the OpenRCX parasitics
for corner in slow fast; do
    case $corner in
        slow) lib=$LIBERTY/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$LIBERTY/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "flow: timing at the $corner corner"
    CORNER_NAME=$corner CORNER_LIB=$lib DESIGN_ODB=$RESULTS/6_final.odb DESIGN_SPEF=$RESULTS/6_final.spef \
        CONTROLLER_SDC=$ROOT/flow/orfs/sar_ctrl.sdc \
        openroad -no_init -no_splash -exit -threads 2 "$ROOT/flow/orfs/corner_timing.tcl" \
        >"$RUN/timing_$corner.log" 2>&1 || { tail -n 20 "$RUN/timing_$corner.log" >&2; fail "timing at the $corner corner failed"; }
done

# Record the CPU time of every step above
times >"$RUN/times.txt"

python3 "$ROOT/flow/figures.py" \
    --timing "slow=$RUN/timing_slow.log" --timing "fast=$RUN/timing_fast.log" \
    --drc "$REPORTS/5_route_drc.rpt" --route-log "$LOGS/5_2_route.log" \
    --times "$RUN/times.txt" || fail "flow figures could not be read"
