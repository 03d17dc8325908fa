#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow, then final checks and the netlist bench
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")/orfs
config=$root/flow/config.mk
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in make openroad yosys iverilog vvp python3; do
    command -v "$tool" > /dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done

# Yosys's abc hangs with a long TMPDIR, and other jobs share the machine
export TMPDIR=/tmp
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" NUM_CORES=2)

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Flow, and the platform's KLayout DRC on its GDS
start=$SECONDS
for target in all drc; do
    if ! "${orfs[@]}" "$target" >> flow.log 2>&1; then
        tail -40 flow.log
        echo "error: the flow stopped at $target, see $work/flow.log" >&2
        exit 1
    fi
done
echo "flow took $((SECONDS - start)) s"
results=results/sky130hd/cds_sequencer/base
reports=reports/sky130hd/cds_sequencer/base

# Final checks, one corner loaded at a time
corner_logs=()
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    libs=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    [ -n "$libs" ] || { echo "error: the flow gives no $variable" >&2; exit 1; }
    if ! FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef \
         SEQUENCER_SDC=$root/flow/cds_sequencer.sdc CORNER=$corner CORNER_LIBS=$libs \
         openroad -exit -no_init "$root/flow/final_checks.tcl" > "checks_$corner.log" 2>&1; then
        tail -20 "checks_$corner.log"
        echo "error: final checks at $corner did not finish" >&2
        exit 1
    fi
    corner_logs+=(--corner "$work/checks_$corner.log")
done

# Netlist bench
# The kit's functional cell models give registers one unit delay and
# combinational cells none.
netlist=(-DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#1 "$results/6_final.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v")
bench=$root/benches/sequencer
iverilog -g2012 -s sequencer_tb -o netlist_bench.vvp \
    "$bench/sequencer_tb.sv" "$bench/phase_model.sv" "${netlist[@]}"
iverilog -g2012 -s sequencer_reset_tb -o netlist_reset.vvp "$bench/reset_tb.sv" "${netlist[@]}"
for run in netlist_bench netlist_reset; do
    if ! vvp -n "$run.vvp" > "$run.log" 2>&1; then
        cat "$run.log"
        echo "error: $run did not finish" >&2
        exit 1
    fi
    grep -E '^(FAIL|UNKNOWN)' "$run.log" || true
done

cd "$root"
PYTHONPATH=$root python3 -m readout.flow --drc "$work/$reports/5_route_drc.rpt" \
    --layout-drc "$work/$reports/6_drc.lyrdb" \
    "${corner_logs[@]}" \
    --netlist-bench "$work/netlist_bench.log" --netlist-reset "$work/netlist_reset.log"
