#!/usr/bin/env bash
# The flow bench (the architecture, "Benches and models": flow): bosring_ctrl (rtl/) through the
# stock OpenROAD flow on asap7 ($FLOW_HOME, bench/flow/config.mk): Yosys with read_slang, then
# floorplan, placement, clock trees, global and detailed route and the final report (OpenRCX
# parasitics, the merged GDS), then OpenSTA on the routed netlist at the kit's slow and at its
# fast Liberty corner, one session each (bench/flow/sta.tcl), against bench/flow/bosring_ctrl.sdc.
#   bench/flow/run.sh                           by hand: works in build/flow/
#   signoff sim signoff/bosring.toml flow       (the [[bench]] named flow: works in $SIGNOFF_DIR)
#   make flow                                   the same through signoff, and the layout's picture
#                                               copied to doc/plots/logic_layout.png
# Prints, as `name = number`, each read from the flow's or OpenSTA's own reports and logs:
#   failures               steps that failed or left no report: Yosys (the flow's synthesis, with
#                          the slang frontend), each flow step (floorplan, place, cts, route,
#                          finish), OpenSTA at each corner (a crash, a missing line, check_setup
#                          not clean, a loaded net without parasitics), the layout's picture
#                          (KLayout, bench/flow/layout_png.py); a step after a failed one counts
#                          as failed, and a tool that is missing fails its step
#   setup_slack_ps         the worse of OpenSTA's report_worst_slack -max at slow and at fast
#   hold_slack_ps          the worse of report_worst_slack -min at slow and at fast
#   drc_violations         violations in detailed route's DRC report (5_route_drc.rpt)
#   electrical_violations  pins over a slew, capacitance or fanout limit (report_check_types
#                          -violators), slow and fast added
#   wall_s, cpu_s          this bench's wall seconds, and the CPU seconds of it and every tool
# and comment lines (#) with each corner's figures, each step's time and the flow's own summary.
# Exits non-zero when a figure could not be made. The flow runs on NUM_CORES=2 at most: sign-off
# runs one job a core beside it. Nothing is copied into the repository; everything the flow
# writes (results, logs, reports, objects) stays in the work folder.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"
cd "$out" || exit 1
rm -rf results logs reports objects sta_*.log logic_layout.png   # a by-hand run starts clean

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long (known here, "Flow and logic")
export TMPDIR=/tmp
# Take two threads of the installed processors: sign-off sets OMP_NUM_THREADS=1 for every command,
# which plain nproc follows, and the flow's detailed route, most of its time, runs on both. The
# flow starts late in the sign-off, when cores fall idle.
cores=$(nproc --all 2>/dev/null || echo 1)
[ "$cores" -gt 2 ] && cores=2

failures=0
fail() { echo "# FAILED: $*"; failures=$((failures + 1)); }

orfs=(make -f "${FLOW_HOME:-/nonexistent}/Makefile" DESIGN_CONFIG="$root/bench/flow/config.mk"
      BOSRING_ROOT="$root" WORK_HOME="$out" NUM_CORES="$cores")
res=results/asap7/bosring_ctrl/base
logs=logs/asap7/bosring_ctrl/base
rpt=reports/asap7/bosring_ctrl/base

tools_ok=1
for t in make yosys openroad sta klayout; do
  command -v "$t" > /dev/null || { fail "$t is not on PATH"; tools_ok=0; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { fail "no ORFS under FLOW_HOME"; tools_ok=0; }
# the layout's picture: KLayout's module in the machine's tool Python, not the project's
"${PYTHON_EXE:-/nonexistent}" -c "import klayout.db, klayout.lay" 2> /dev/null ||
  { fail "PYTHON_EXE (${PYTHON_EXE:-unset}) cannot import klayout"; tools_ok=0; }

# ---- the flow, a make target a step; each must leave its own results and reports --------------
#   step        target     what it must leave (yosys: the flow's synthesis, read_slang and synth)
steps=(
  "yosys      synth      $res/1_synth.odb $res/1_2_yosys.v $rpt/synth_check.txt"
  "floorplan  floorplan  $res/2_floorplan.odb"
  "place      place      $res/3_place.odb"
  "cts        cts        $res/4_cts.odb"
  "route      route      $res/5_route.odb $rpt/5_route_drc.rpt $logs/5_2_route.log"
  "finish     finish     $res/6_final.odb $res/6_final.v $res/6_final.spef $res/6_final.gds $rpt/6_finish.rpt"
)
flow_ok=$tools_ok
for s in "${steps[@]}"; do
  read -r name target outputs <<< "$s"
  if [ "$flow_ok" -eq 0 ]; then
    fail "flow step $name not run (an earlier step failed)"
    continue
  fi
  "${orfs[@]}" "$target" > "flow_$name.log" 2>&1
  rc=$?
  missing=""
  for f in $outputs; do [ -s "$f" ] || [ "$f" = "$rpt/5_route_drc.rpt" -a -f "$f" ] || missing="$missing $f"; done
  if [ "$rc" -ne 0 ] || [ -n "$missing" ]; then
    fail "flow step $name (make $target exit $rc${missing:+; missing:$missing}; see $out/flow_$name.log)"
    flow_ok=0
  fi
  # Yosys: the flow's synthesis must have read the RTL through the slang frontend
  if [ "$name" = yosys ] && [ "$flow_ok" -eq 1 ] &&
     ! grep -q 'Executing SLANG frontend' "$logs/1_1_yosys_canonicalize.log" 2> /dev/null; then
    fail "yosys: the flow's synthesis did not read the RTL with read_slang"
    flow_ok=0
  fi
done
for f in "$logs"/*.log; do
  [ -f "$f" ] || continue
  t=$(sed -n 's/^Elapsed time: \([0-9:.]*\).*CPU time: user \([0-9.]*\) sys \([0-9.]*\).*/\1 wall, \2 + \3 s CPU/p' "$f" | tail -n 1)
  [ -n "$t" ] && echo "# step $(basename "$f" .log): $t"
done
if [ -f "$rpt/synth_check.txt" ]; then
  echo "# yosys check: $(grep -h 'Found and reported' "$rpt/synth_check.txt")"
fi
[ -f "$logs/6_report.log" ] && grep -h '^Design area' "$logs/6_report.log" | sed 's/^/# /'

# ---- detailed route's DRC report ----------------------------------------------------------------
drc=""
if [ "$flow_ok" -eq 1 ]; then
  drc=$(grep -c '^ *violation type:' "$rpt/5_route_drc.rpt")
  last=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
  echo "# detailed route: $drc violations in 5_route_drc.rpt, ${last:-none} in its log's last iteration"
  if [ "$drc" != "$last" ]; then
    fail "detailed route: the DRC report ($drc) and the route log (${last:-none}) disagree"
    drc=""
  fi
fi

# ---- OpenSTA at each corner -----------------------------------------------------------------------
declare -A smax smin elec
if [ "$flow_ok" -eq 1 ]; then
  # the flow's own Liberty lists for its corners (the platform's WC and BC NLDM files)
  libs=$("${orfs[@]}" -s print-SLOW_LIB_FILES print-FAST_LIB_FILES 2> /dev/null)
fi
for corner in slow fast; do
  if [ "$flow_ok" -eq 0 ]; then fail "OpenSTA at $corner not run (the flow failed)"; continue; fi
  key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  cl=$(printf '%s\n' "$libs" | sed -n "s/^$key: //p")
  log="sta_$corner.log"
  STA_CORNER=$corner STA_LIBS="$cl" STA_NETLIST="$res/6_final.v" STA_SPEF="$res/6_final.spef" \
    STA_SDC="$root/bench/flow/bosring_ctrl.sdc" \
    sta -no_init -exit "$root/bench/flow/sta.tcl" > "$log" 2>&1
  rc=$?
  v() { sed -n "s/^$1 \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$log" | tail -n 1; }
  cs=$(v 'sta: check_setup'); ua=$(v 'sta: unannotated_loaded')
  wmax=$(v 'worst slack max'); wmin=$(v 'worst slack min')
  ns=$(v 'sta: max slew violation count'); nc=$(v 'sta: max cap violation count')
  nf=$(v 'sta: max fanout violation count'); ao=$(v 'sta: analog_out_ps')
  ae=$(v 'sta: analog_out_early_ps')
  if [ "$rc" -ne 0 ] || ! grep -q '^sta: done$' "$log" || [ -z "$cl" ] ||
     [ -z "$cs$ua" ] || [ -z "$wmax" ] || [ -z "$wmin" ] || [ -z "$ns" ] || [ -z "$nc" ] || [ -z "$nf" ]; then
    fail "OpenSTA at $corner (exit $rc, or a line missing; see $out/$log)"
    continue
  fi
  [ "$cs" = 0 ] || fail "OpenSTA at $corner: check_setup is not clean (see $out/$log)"
  [ "$ua" = 0 ] || fail "OpenSTA at $corner: $ua loaded nets without parasitics (see $out/$log)"
  smax[$corner]=$wmax; smin[$corner]=$wmin; elec[$corner]=$((ns + nc + nf))
  echo "# OpenSTA $corner: setup $wmax ps, hold $wmin ps; over a limit: slew $ns, cap $nc, fanout $nf; analog outputs ${ae:-?} to ${ao:-?} ps after the clk_ref port's edge"
done
if [ -f "$rpt/6_finish.rpt" ]; then
  echo "# the flow's final report (both corners in one session): $(grep -h -E '^(worst slack (max|min)|max (slew|fanout|cap) violation count)' "$rpt/6_finish.rpt" | paste -sd ';' -)"
fi

# ---- the layout's picture (KLayout through PYTHON_EXE) ---------------------------------------------
if [ "$flow_ok" -eq 1 ]; then
  if "$PYTHON_EXE" "$root/bench/flow/layout_png.py" "$res/6_final.gds" logic_layout.png > layout_png.log 2>&1; then
    sed 's/^/# /' layout_png.log
  else
    fail "the layout's picture (see $out/layout_png.log)"
  fi
else
  fail "the layout's picture not made (the flow failed)"
fi

# ---- figures ------------------------------------------------------------------------------------
made=1
worse() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }
echo "failures = $failures"
if [ -n "${smax[slow]:-}" ] && [ -n "${smax[fast]:-}" ]; then
  echo "setup_slack_ps = $(worse "${smax[slow]}" "${smax[fast]}")"
  echo "hold_slack_ps = $(worse "${smin[slow]}" "${smin[fast]}")"
  echo "electrical_violations = $((elec[slow] + elec[fast]))"
else
  made=0
fi
if [ -n "$drc" ]; then echo "drc_violations = $drc"; else made=0; fi
echo "wall_s = $SECONDS"
times > times.txt                 # in this shell: a subshell's children start from zero
cpu=$(awk '{ for (i = 1; i <= 2; i++) { split($i, t, /[ms]/); n += t[1] * 60 + t[2] } }
           END { printf "%.0f", n }' times.txt)
echo "cpu_s = $cpu"
[ "$made" -eq 1 ] || exit 1
exit 0
