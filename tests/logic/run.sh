#!/bin/sh
# ---------------------------------------------------------------------------
# run.sh  delay_decode self-checking bench under Icarus
# ---------------------------------------------------------------------------
# Usage, from anywhere:  sh tests/logic/run.sh
# The decode's gates are covered inside the control block's logic bench.
# Prints the bench's lines, then failures = N and unknown_outputs = N.
# Exit status: non-zero on any failure, unknown output or build error.

set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
mode=rtl
build=$root/build/logic
sources="$root/rtl/delay_decode.sv"
mkdir -p "$build"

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
