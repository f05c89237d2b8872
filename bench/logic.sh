#!/bin/sh
# Controller logic bench

set -u

fail() {
    echo "error: $*" >&2
    exit 1
}

# Check the tools and inputs
[ -f rtl/sar_ctrl.sv ] || fail "run from the project root: rtl/sar_ctrl.sv is missing"
for tool in iverilog vvp awk; do
    command -v $tool >/dev/null 2>&1 || fail "$tool is not installed"
done
ROOT=$(pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
UDP=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
NETLIST=build/logic/sar_ctrl_synth.v
CELLS=build/logic/sg13g2_stdcell_sim.v
MODEL="model/adc_params.sv model/model_noise.sv model/sampler.sv model/cdac.sv model/comparator.sv model/adc_model.sv"
PARAMS=model/nominal.params
SEED=1
for file in $MODEL $PARAMS bench/logic/tb_sar_ctrl.sv bench/logic/tb_reset.sv; do
    [ -f "$file" ] || fail "$file is missing"
done
[ -f "$UDP" ] || fail "the kit's cell primitives $UDP are missing"
for file in $NETLIST $CELLS; do
    [ -f "$file" ] || fail "$file is missing; build it with make logic"
done
[ "$NETLIST" -nt rtl/sar_ctrl.sv ] || echo "logic: note: $NETLIST is not newer than rtl/sar_ctrl.sv; rebuild it with make logic"

# Pick the run folder. A hand run without signoff writes to a new temporary folder.
if [ -n "${SIGNOFF_DIR:-}" ]; then
    mkdir -p "$SIGNOFF_DIR" || fail "cannot make $SIGNOFF_DIR"
    RUN=$(cd "$SIGNOFF_DIR" && pwd)
else
    RUN=$(mktemp -d "${TMPDIR:-/tmp}/logic.XXXXXX") || fail "cannot make a temporary run folder"
    echo "logic: SIGNOFF_DIR is not set, so this run writes to $RUN"
fi

failures=0
unknown=0
broken=""

# Compile one testbench around the model with one controller, run it and add up its misses.
# A bench that prints no count or exits non-zero adds one failure of its own.
run_bench() {
    label=$1
    top=$2
    shift 2

    echo "logic: compiling $label"
    if ! iverilog -g2012 -s "$top" -o "$RUN/$label.vvp" $MODEL "$@" "bench/logic/$top.sv" \
            >"$RUN/$label.compile.log" 2>&1; then
        sed "s/^/logic: $label: /" "$RUN/$label.compile.log"
        echo "logic: $label did not compile"
        failures=$((failures + 1))
        [ "$top" = tb_reset ] && unknown=$((unknown + 1))
        broken="$broken $label"
        return
    fi

    echo "logic: running $label"
    vvp -n "$RUN/$label.vvp" "+params=$ROOT/$PARAMS" "+seed=$SEED" >"$RUN/$label.log" 2>&1
    status=$?
    grep -v '^unknown_outputs = ' "$RUN/$label.log" | sed "s/^/logic: $label: /"

    incomplete=0
    counts=$(sed -n 's/^\([0-9][0-9]*\) passed, \([0-9][0-9]*\) failed$/\1 \2/p' "$RUN/$label.log" | tail -n 1)
    if [ -z "$counts" ]; then
        echo "logic: $label printed no count"
        incomplete=1
    else
        failures=$((failures + ${counts#* }))
    fi
    if [ "$top" = tb_reset ]; then
        count=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$RUN/$label.log" | tail -n 1)
        if [ -z "$count" ]; then
            echo "logic: $label printed no count of unknown outputs"
            incomplete=1
            unknown=$((unknown + 1))
        else
            unknown=$((unknown + count))
            echo "logic: $label: $count unknown outputs"
        fi
    fi
    if [ "$status" -ne 0 ]; then
        echo "logic: $label exited with status $status"
        incomplete=1
    fi
    failures=$((failures + incomplete))
}

# Run both testbenches on the RTL, then on the synthesised netlist
run_bench rtl_bench tb_sar_ctrl rtl/sar_ctrl.sv
run_bench rtl_reset tb_reset rtl/sar_ctrl.sv
run_bench netlist_bench tb_sar_ctrl "$NETLIST" "$CELLS" "$UDP"
run_bench netlist_reset tb_reset "$NETLIST" "$CELLS" "$UDP"

# Report the figures and the CPU time of the simulations
times >"$RUN/times.txt"
cpu=$(awk 'NR == 2 {
    total = 0
    for (field = 1; field <= NF; field++) {
        split($field, part, "m")
        sub("s", "", part[2])
        total += part[1] * 60 + part[2]
    }
    printf "%.2f", total
}' "$RUN/times.txt")
echo "failures = $failures"
echo "unknown_outputs = $unknown"
if [ -n "$cpu" ]; then echo "cpu_s = $cpu"; else echo "logic: note: the CPU time could not be read from $RUN/times.txt"; fi

[ -z "$broken" ] || fail "did not compile:$broken"
exit 0
