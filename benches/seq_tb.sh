#!/usr/bin/env bash
# Sequencer logic bench and reset test
set -euo pipefail
root=$(pwd)
work=${SIGNOFF_DIR:-build/seq_bench}
mkdir -p "$work"
cd "$work"

# Build and run the Verilator bench around the converter model
echo "seq_tb: building the Verilator bench"
verilator --binary --timing --timescale 1ns/1ps -Wall -Wno-fatal --top-module seq_tb \
    -Mdir verilator "$root/rtl/whirladc_seq.sv" "$root/tests/seq/seq_tb.sv" > verilator.log 2>&1 \
    || { cat verilator.log; exit 1; }
verilator/Vseq_tb > seq_tb.out
grep '^seq_tb:' seq_tb.out || true

# Run the Icarus reset test
echo "seq_tb: running the Icarus reset test"
iverilog -g2012 -o reset.vvp "$root/rtl/whirladc_seq.sv" "$root/tests/seq/seq_reset_tb.sv"
vvp -n reset.vvp > reset.out

# Report the counts; a bench that printed none has not run
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' seq_tb.out)
unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' reset.out)
wrong=$(sed -n 's/^reset_wrong_bits = \([0-9][0-9]*\)$/\1/p' reset.out)
if [ -z "$failures" ] || [ -z "$unknowns" ] || [ -z "$wrong" ]; then
    echo "seq_tb: a count is missing" >&2
    cat seq_tb.out reset.out >&2
    exit 1
fi
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
echo "reset_wrong_bits = $wrong"
