#!/usr/bin/env bash
# Sequencer bench at three HOLD lengths and the reset test, in Icarus
set -euo pipefail

here=benches/sequencer
out=${SIGNOFF_DIR:-build/sequencer}
rtl=rtl/cds_sequencer.sv
mkdir -p "$out"

# figure NAME LOG: the single "NAME = integer" line that a run printed
figure() {
    local lines
    lines=$(grep -E "^$1 = [0-9]+$" "$2" || true)
    if [ "$(printf '%s' "$lines" | grep -c .)" != 1 ]; then
        echo "error: $2 has no single '$1 = N' line, the run did not finish" >&2
        exit 1
    fi
    echo "${lines##* }"
}

# run NAME TOP ARGS...: compile and simulate, show what failed
run() {
    local name=$1 top=$2
    shift 2
    iverilog -g2012 -Wall -s "$top" -o "$out/$name.vvp" "$@"
    if ! vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1; then
        cat "$out/$name.log"
        echo "error: $name did not finish" >&2
        exit 1
    fi
    grep -E '^(FAIL|UNKNOWN|note|further)' "$out/$name.log" || true
}

# Self-checking bench
# 200 is the benches' HOLD, 40 a short one and 700 a length whose frame
# counter needs one more bit.
failures=0
for hold in 200 40 700; do
    run "bench_hold$hold" sequencer_tb -P "sequencer_tb.HOLD_COUNTS=$hold" \
        "$here/sequencer_tb.sv" "$here/phase_model.sv" "$rtl"
    count=$(figure failures "$out/bench_hold$hold.log")
    echo "failures_hold$hold = $count"
    failures=$((failures + count))
done

# Reset test
run reset sequencer_reset_tb "$here/reset_tb.sv" "$rtl"
unknowns=$(figure unknowns "$out/reset.log")

echo "failures = $failures"
echo "unknowns = $unknowns"
