#!/usr/bin/env bash
# ============================================================================
# counter_tb.sh    Icarus run of the frequency counter testbench
# ============================================================================
set -euo pipefail

out_dir=${SIGNOFF_DIR:-build/counter_tb}
mkdir -p "$out_dir"
log="$out_dir/freq_counter_tb.log"

# Compile and run
iverilog -g2012 -Wall -o "$out_dir/freq_counter_tb.vvp" rtl/freq_counter.sv tb/freq_counter_tb.sv
if ! vvp -n "$out_dir/freq_counter_tb.vvp" > "$log" 2>&1; then
    cat "$log" >&2
    echo "counter_tb: simulation failed" >&2
    exit 1
fi

# Figure lines
grep '^FAIL' "$log" >&2 || true
status=0
for figure in failures checks unknown_outputs; do
    lines=$(grep -E "^$figure = [0-9]+\$" "$log" || true)
    if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ]; then
        echo "counter_tb: expected one '$figure = N' line in $log" >&2
        status=1
    else
        printf '%s\n' "$lines"
    fi
done
exit $status
