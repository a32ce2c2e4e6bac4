#!/usr/bin/env bash
# Sequencer bench and reset test in Icarus
set -u -o pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
    work=$(mktemp -d) || exit 1
fi
params="$root/model/params_tt.txt"

for file in rtl/romvik_seq.sv model/romvik_model.sv model/params_tt.txt benches/cosim/romvik_seq_cosim.sv \
            benches/seq/romvik_seq_tb.sv benches/seq/romvik_seq_reset_tb.sv; do
    if [ ! -f "$root/$file" ]; then
        echo "seq: $file is missing" >&2
        exit 1
    fi
done

# Compile
iverilog -g2012 -o "$work/romvik_seq_tb.vvp" -s romvik_seq_tb \
    "$root/rtl/romvik_seq.sv" "$root/benches/cosim/romvik_seq_cosim.sv" "$root/model/romvik_model.sv" \
    "$root/benches/seq/romvik_seq_tb.sv" \
    || { echo "seq: the bench did not compile" >&2; exit 1; }
iverilog -g2012 -o "$work/romvik_seq_reset_tb.vvp" -s romvik_seq_reset_tb \
    "$root/rtl/romvik_seq.sv" "$root/benches/seq/romvik_seq_reset_tb.sv" \
    || { echo "seq: the reset test did not compile" >&2; exit 1; }

# Run, then demand exactly one figure line from each
status=0

run() {
    local name=$1 figure=$2
    shift 2
    local log="$work/$name.log"
    timeout 600 vvp -n "$work/$name.vvp" "$@" >"$log" 2>&1
    local code=$?
    cat "$log"
    if [ "$code" -ne 0 ]; then
        echo "seq: $name ended with exit code $code" >&2
        status=1
    fi
    local lines
    lines=$(grep -c -E "^$figure = [0-9]+\$" "$log")
    if [ "$lines" -ne 1 ] || [ "$(grep -c "^$figure " "$log")" -ne 1 ]; then
        echo "seq: $name printed $lines readable '$figure' lines, not one" >&2
        status=1
    fi
}

run romvik_seq_tb failures "+model_params=$params"
run romvik_seq_reset_tb unknown_outputs

exit "$status"
