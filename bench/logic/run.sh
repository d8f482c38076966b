#!/usr/bin/env bash
# The logic bench (the architecture, "Benches and models": logic): bosring_ctrl (rtl/) linted,
# synthesised and closed around the real-number models (model/) in Verilator, one run a case.
#   bench/logic/run.sh              by hand: builds in build/logic/
#   signoff sim signoff/bosring.toml logic     (the [[bench]] named logic: builds in $SIGNOFF_DIR)
# Prints, as `name = number`:
#   failures                every failed case, every warning of `verilator --lint-only -Wall` on
#                           rtl/, and 1 if Yosys (read_slang, synth) fails or finds a latch; a tool
#                           that cannot run counts as a failure
#   short_band_flagged      of the two short-band cases, how many ended in the fail flag
#   short_band_false_locks  rising edges of lock in those two cases
#   wall_s                  the bench's own wall seconds (CI prints every bench's)
# and a comment line a case: `# case NAME pass|fail`. Every wait in a case is bounded by a count of
# reference cycles or of simulated ns (bench/logic/tb.sv); nothing here is timed by the wall clock.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
cd "$root"

cases=(
  dr2_c8_near8 dr2_c8_near9 dr2_c11_near11 dr2_c11_near12
  dr2_band0_near0 dr2_band0_near1 dr2_band31_near30 dr2_band31_near31
  dr2_beyond_low dr2_beyond_high
  short_all_short short_all_beyond
  slip_0p3pct dr7_band_cannot_hold
  ref_220 ref_250 ref_280
  dr5_wake_220 dr5_wake_280 dr5_wake_from_reset
  dr6_ref_lost rv18_cold_250 rv18_cold_280
  sleep_one_cycle sleep_in_search sleep_in_acquire sleep_released_early
  reset_in_reset reset_in_force reset_in_search reset_in_align reset_in_acquire
  reset_in_locked reset_in_stop reset_in_standby reset_in_wake reset_in_hold reset_in_fail
  ovr_band_loaded ovr_band_wrong fail_search_request
  regs_zero regs_too_large regs_undefined
  rv19_w_write_early rv19_w_write_middle rv19_w_write_last rv19_w_write_end rv19_w_write_wake
  rv19_m_write_early rv19_m_write_middle rv19_m_write_last
  rv19_k_write_early rv19_k_write_middle rv19_k_write_last
  rv19_thr_write_early rv19_thr_write_middle rv19_thr_write_last rv19_thr_floor_m64
  rv21_reset_asleep_wake rv21_reset_asleep_band_written rv21_power_up_asleep_wake
  rv21_power_up_asleep_band_written rv21_reset_sleep_one_cycle rv23_band0_past_threshold
  rv24_lock_0128 rv24_lock_011a rv24_lock_042a rv24_k8_w1024_wake
)

failures=0
crashed=0

# ---- lint: every warning of -Wall on the logic is a failure -----------------------------------
if verilator --lint-only -Wall --top-module bosring_ctrl rtl/*.sv > "$out/lint.log" 2>&1; then
  lint_rc=0
else
  lint_rc=$?
fi
lint_n=$(grep -c -E '^%(Warning|Error)' "$out/lint.log")
if [ "$lint_rc" -ne 0 ] && [ "$lint_n" -eq 0 ]; then lint_n=1; fi   # could not run
echo "# lint (verilator --lint-only -Wall): $lint_n warnings or errors"
grep -E '^%(Warning|Error)' "$out/lint.log" | sed 's/^/#   /'
failures=$((failures + lint_n))

# ---- synthesis: Yosys read_slang, synth; a latch, a problem found by check, or a failure --------
if TMPDIR=/tmp yosys -q -l "$out/yosys.log" -p "read_slang rtl/*.sv --top bosring_ctrl; \
     synth -top bosring_ctrl; check -assert; \
     select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$_DLATCH_* t:\$_DLATCHSR_* t:\$_SR_*; \
     stat" > /dev/null 2>&1; then
  echo "# yosys (read_slang, synth): no latch, check clean"
else
  echo "# yosys (read_slang, synth): FAILED or found a latch (see $out/yosys.log)"
  failures=$((failures + 1))
fi

# ---- the simulation, built outside the source tree ---------------------------------------------
if verilator --binary --timing --timescale 1ns/1fs -Wno-fatal -Wno-lint -Wno-style \
     --top-module tb -Imodel rtl/*.sv model/*.sv bench/logic/tb.sv \
     -Mdir "$out/obj" --build-jobs 1 -o sim > "$out/build.log" 2>&1 && [ -x "$out/obj/sim" ]; then
  built=1
else
  built=0
  echo "# the simulation did not build (see $out/build.log): every case fails"
fi

flagged=0
false_locks=0
fl_missing=0
for c in "${cases[@]}"; do
  log="$out/case_$c.log"
  if [ "$built" -eq 1 ]; then
    "$out/obj/sim" +verilator+seed+1 +verilator+rand+reset+2 +case="$c" > "$log" 2>&1
  else
    echo "not built" > "$log"
  fi
  res=$(sed -n "s/^RESULT $c \(PASS\|FAIL\)$/\1/p" "$log" | tail -n 1)
  if [ "$res" = PASS ]; then
    echo "# case $c pass"
  else
    if [ -z "$res" ]; then crashed=$((crashed + 1)); fi
    echo "# case $c fail"
    grep -E '^  check failed' "$log" | sed 's/^/#   /'
    failures=$((failures + 1))
  fi
  case $c in
    short_all_short|short_all_beyond)
      f=$(sed -n 's/^FLAG \([0-9]*\)$/\1/p' "$log" | tail -n 1)
      l=$(sed -n 's/^FALSE_LOCKS \([0-9]*\)$/\1/p' "$log" | tail -n 1)
      flagged=$((flagged + ${f:-0}))
      if [ -n "$l" ]; then false_locks=$((false_locks + l)); else fl_missing=1; fi
      ;;
  esac
done

echo "failures = $failures"
echo "short_band_flagged = $flagged"
# not measured (a short-band case did not run to its end): no figure, so its row fails
if [ "$fl_missing" -eq 0 ] && [ "$built" -eq 1 ]; then
  echo "short_band_false_locks = $false_locks"
fi
echo "wall_s = $SECONDS"
if [ "$built" -eq 0 ] || [ "$crashed" -gt 0 ]; then exit 1; fi
exit 0
