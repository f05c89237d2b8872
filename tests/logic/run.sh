#!/bin/sh
# Logic tests in Icarus

cd "$(dirname "$0")/../.." || exit 1

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
UDP=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
NETLIST=build/logic/sar_ctrl_synth.v
MODELS=build/logic/sg13g2_stdcell_sim.v
WORK=build/logic/tests

failures=0
unknown=0

# Check the tools and inputs
for tool in iverilog vvp; do
    command -v $tool >/dev/null || { echo "run.sh: $tool is not installed" >&2; exit 1; }
done
for file in rtl/sar_ctrl.sv "$UDP" "$NETLIST" "$MODELS"; do
    if [ ! -f "$file" ]; then
        echo "run.sh: $file is missing (make build/logic/sar_ctrl_synth.v build/logic/sg13g2_stdcell_sim.v)" >&2
        exit 1
    fi
done
mkdir -p $WORK

# Compile and run one bench, adding up its failures and unknown outputs
run_bench() {
    name=$1
    bench=$2
    shift 2
    echo "run.sh: $name"
    log=$WORK/$name.log
    if ! iverilog -g2012 -o $WORK/$name.vvp "$@" tests/logic/$bench >$log 2>&1; then
        cat $log
        echo "run.sh: $name did not compile"
        failures=$((failures + 1))
        return
    fi
    vvp -n $WORK/$name.vvp >>$log 2>&1
    status=$?
    grep -E "^FAIL|passed|unknown_outputs" $log
    counts=$(grep -E "^[0-9]+ passed, [0-9]+ failed" $log | tail -n 1)
    if [ -z "$counts" ]; then
        echo "run.sh: $name printed no result"
        failures=$((failures + 1))
    else
        failures=$((failures + $(echo "$counts" | sed 's/.*passed, \([0-9]*\) failed.*/\1/')))
    fi
    if [ $status -ne 0 ] && echo "$counts" | grep -q " 0 failed"; then
        echo "run.sh: $name exited with status $status"
        failures=$((failures + 1))
    fi
    case $bench in
        tb_reset.sv)
            count=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' $log | tail -n 1)
            unknown=$((unknown + ${count:-1}))
            ;;
    esac
}

run_bench rtl_bench tb_sar_ctrl.sv rtl/sar_ctrl.sv
run_bench rtl_reset tb_reset.sv rtl/sar_ctrl.sv
run_bench gate_bench tb_sar_ctrl.sv "$NETLIST" "$MODELS" "$UDP"
run_bench gate_reset tb_reset.sv "$NETLIST" "$MODELS" "$UDP"

# Report the figures
echo "failures = $failures"
echo "unknown_outputs = $unknown"
[ $failures -eq 0 ] && [ $unknown -eq 0 ]
