#!/bin/sh
# kite_stimseq testbench in Icarus
set -u

# pick the run folder
if [ -n "${SIGNOFF_DIR:-}" ]; then
    run_dir=$SIGNOFF_DIR
    mkdir -p "$run_dir" || exit 1
else
    mkdir -p build/rtl || exit 1
    run_dir=$(mktemp -d build/rtl/stimseq.XXXXXX) || exit 1
fi
vvp_file=$run_dir/kite_stimseq_tb.vvp
log_file=$run_dir/kite_stimseq_tb.log

# compile the RTL with its testbench
echo "compiling kite_stimseq and its testbench into $vvp_file"
if ! iverilog -g2012 -s kite_stimseq_tb -o "$vvp_file" \
        rtl/kite_stimseq.sv rtl/tb/kite_stimseq_ref.sv rtl/tb/kite_stimseq_tb.sv; then
    echo "iverilog failed"
    exit 1
fi

# run and show the testbench's output
echo "running $vvp_file"
vvp -n "$vvp_file" > "$log_file" 2>&1
status=$?
grep -v -E '^failures = ' "$log_file"
if [ "$status" -ne 0 ]; then
    echo "vvp exited with status $status"
    exit 1
fi

# end with the count
result=$(grep -E '^failures = [0-9]+$' "$log_file" | tail -n 1)
if [ -z "$result" ]; then
    echo "the testbench printed no failures line"
    exit 1
fi
echo "$result"
