#!/bin/sh
# ---------------------------------------------------------------------------
# run.sh  delay_decode self-checking bench under Icarus
# ---------------------------------------------------------------------------
# Usage, from anywhere:  sh tests/logic/run.sh [rtl|gates]
#   rtl    the bench on rtl/delay_decode.sv (default)
#   gates  the bench on build/logic/delay_decode_mapped.v (from
#          flow/logic_synth.tcl) with the kit's functional cell models
# Prints the bench's lines, then failures = N and unknown_outputs = N.
# Exit status: non-zero on any failure, unknown output or build error.

set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
mode=${1:-rtl}
build=$root/build/logic
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$build"

case $mode in
    rtl)
        sources="$root/rtl/delay_decode.sv"
        ;;
    gates)
        sources="$models/primitives.v $models/sky130_fd_sc_hd.v $build/delay_decode_mapped.v"
        ;;
    *)
        echo "run.sh: unknown mode $mode (rtl or gates)" >&2
        exit 2
        ;;
esac

# functional cell models, unit delay; the bench waits 10 ns a vector
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$build/delay_decode_tb_$mode.vvp" \
    $sources "$root/tests/logic/delay_decode_tb.sv"

# vvp -N: the bench's $stop on failure gives exit status 1
status=0
vvp -N "$build/delay_decode_tb_$mode.vvp" > "$build/delay_decode_tb_$mode.log" || status=$?
cat "$build/delay_decode_tb_$mode.log"

failed=$(sed -n 's/^[0-9]* passed, \([0-9]*\) failed$/\1/p' "$build/delay_decode_tb_$mode.log" | tail -1)
unknown=$(sed -n 's/^unknown outputs: \([0-9]*\)$/\1/p' "$build/delay_decode_tb_$mode.log" | tail -1)
if [ -z "$failed" ] || [ -z "$unknown" ]; then
    echo "run.sh: the bench printed no summary" >&2
    exit 1
fi
echo "failures = $failed"
echo "unknown_outputs = $unknown"
exit $status
