#!/usr/bin/env bash
# The logic's reset test (the specification: a reset test in Icarus that fails on any unknown
# output): bosring_ctrl (rtl/) with bench/logic/reset_tb.sv in Icarus Verilog, four-state.
#   bench/logic/reset.sh                        by hand: builds in build/reset/
#   signoff sim signoff/bosring.toml reset      (the [[bench]] named reset: builds in $SIGNOFF_DIR)
# Prints, as `name = number`:
#   failures          1 if iverilog does not build the logic and the test (an error of any file of
#                     rtl/) or vvp does not run it to its end, plus every sample with an
#                     unknown output or register read-back; a tool that cannot run is a failure
#   samples           samples taken (one as rst_n falls, 16 edges with it low, 400 after its release)
#   unknown_samples   of those, samples with any output bit or any address's cfg_rdata unknown
#   wall_s            the bench's own wall seconds
# Exits 1 when the test could not be built or run to its end. The run is bounded by its count of
# reference cycles (bench/logic/reset_tb.sv), not by the wall clock.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/reset}
mkdir -p "$out"
cd "$root"

failures=0
ran=0
if iverilog -g2012 -o "$out/reset.vvp" -s reset_tb rtl/*.sv bench/logic/reset_tb.sv \
     > "$out/build.log" 2>&1 && [ -f "$out/reset.vvp" ]; then
  echo "# iverilog -g2012: built ($(grep -c . "$out/build.log") lines of messages, $out/build.log)"
  sed 's/^/#   /' "$out/build.log"
  if vvp -n "$out/reset.vvp" > "$out/run.log" 2>&1; then
    grep '^# ' "$out/run.log"
    s=$(sed -n 's/^samples = \([0-9]*\)$/\1/p' "$out/run.log" | tail -n 1)
    u=$(sed -n 's/^unknown_samples = \([0-9]*\)$/\1/p' "$out/run.log" | tail -n 1)
    if [ -n "$s" ] && [ -n "$u" ] && [ "$s" -eq 417 ]; then
      ran=1
      echo "samples = $s"
      echo "unknown_samples = $u"
      failures=$((failures + u))
    else
      echo "# vvp ended without its 417 samples ($out/run.log)"
    fi
  else
    echo "# vvp failed ($out/run.log)"
  fi
else
  echo "# iverilog -g2012 did not build the logic ($out/build.log):"
  sed 's/^/#   /' "$out/build.log"
fi
[ "$ran" -eq 1 ] || failures=$((failures + 1))
echo "failures = $failures"
echo "wall_s = $SECONDS"
[ "$ran" -eq 1 ] || exit 1
exit 0
