#!/usr/bin/env bash
# ldo_seq testbench on the RTL and on the synthesised gate netlist
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

pdk_root=${PDK_ROOT:-/opt/pdk}
cell_models=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/verilog
work=build/seq/sim
mkdir -p "$work"

# run_bench NAME SOURCES... prints the bench output and sets count to its
# failures line
count=
run_bench() {
    local name=$1
    shift
    local image=$work/$name.vvp log=$work/$name.log
    count=

    if ! iverilog -g2012 -o "$image" "$@"; then
        echo "seq_tb: $name compile failed" >&2
        return 1
    fi
    if ! vvp -n "$image" >"$log" 2>&1; then
        cat "$log"
        echo "seq_tb: $name run failed" >&2
        return 1
    fi

    local line
    line=$(grep -E '^failures = [0-9]+$' "$log" | tail -n 1)
    if [ -z "$line" ]; then
        cat "$log"
        echo "seq_tb: $name printed no failures line" >&2
        return 1
    fi

    grep -v -E '^failures = [0-9]+$' "$log"
    count=${line#failures = }
    echo "${name}_failures = $count"
}

# exit 1 on a tool or bench error
status=0

# The gate netlist is remade by the Makefile's rule, which runs the flow's
# synthesis, so that a patched RTL is simulated as the flow maps it.
if ! make -s build/seq/ldo_seq.v >"$work/synth.log" 2>&1; then
    cat "$work/synth.log"
    echo "seq_tb: synthesis failed, see $work/synth.log" >&2
    exit 1
fi

# The locked row reads the sum, so a fault in either the RTL or the netlist
# that runs in the whole-circuit benches fails it.
rtl_count=
gate_count=
run_bench rtl rtl/ldo_seq.sv rtl/ldo_seq_tb.sv && rtl_count=$count || status=1

if [ -f build/seq/ldo_seq.v ]; then
    run_bench gate -DFUNCTIONAL -DUNIT_DELAY=#1 \
        "$cell_models/primitives.v" "$cell_models/sky130_fd_sc_hd.v" \
        build/seq/ldo_seq.v rtl/ldo_seq_tb.sv && gate_count=$count || status=1
else
    echo "seq_tb: build/seq/ldo_seq.v missing, run the synthesis first" >&2
    status=1
fi

if [ -n "$rtl_count" ] && [ -n "$gate_count" ]; then
    echo "failures = $((rtl_count + gate_count))"
else
    status=1
fi

# Counted failures are figures for the sign-off to judge, so only a tool
# or bench error ends the script with a non-zero status.
exit $status
