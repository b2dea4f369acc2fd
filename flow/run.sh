#!/usr/bin/env bash
# The logic through the stock OpenROAD flow (ORFS in $FLOW_HOME) on sky130hd, from rtl/*.sv to a routed design,
# then its timing at the slow and the fast corner and its power at typical, printed as 'name = number'.
# Everything the flow writes goes under $SIGNOFF_DIR:  SIGNOFF_DIR=/some/folder bash flow/run.sh
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${SIGNOFF_DIR:?set SIGNOFF_DIR to the run's folder}"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts' flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
for tool in make yosys openroad python3; do
  command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

mkdir -p "$SIGNOFF_DIR"
run=$(cd "$SIGNOFF_DIR" && pwd)
work="$run/orfs"
# The flow's threads (NUM_CORES), fixed: not $(nproc), which gave 1 inside a signoff run. Two, since the flow
# shares the CI's cores with the other benches and has none of its own: on four beside them (the release run) the
# global placement alone took 219 CPU-s and its first pass 52, against 50 and 6.5 on two, the threads waiting on
# each other; the whole flow took 2418 CPU-s there and 2206 on two.
cores=2
# OpenMP threads that wait sleep at once rather than spin, so that a thread kept from its core by the other benches
# does not cost the rest their CPU time (libgomp spins by default)
export OMP_WAIT_POLICY=PASSIVE
started=$(date +%s)

# THE FLOW: synthesis to the filled, routed and extracted design (6_final.odb and .spef); no GDS is streamed.
# Its work, logs, results and reports stay in $work; make runs in the run folder.
rm -rf "$work"
mkdir -p "$work"
make_args=(-f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base
           NUM_CORES="$cores")
results="$work/results/sky130hd/whipcord/base"
logs="$work/logs/sky130hd/whipcord/base"
reports="$work/reports/sky130hd/whipcord/base"
if ! (cd "$run" && make "${make_args[@]}" "$logs/6_report.log") > "$run/flow.log" 2>&1; then
  tail -40 "$run/flow.log" >&2
  echo "the flow failed; see $run/flow.log" >&2
  exit 1
fi
echo "flow: $(( $(date +%s) - started )) s" >&2

# TIMING AND POWER of the routed design: one OpenROAD session a corner, each with the SDC's 5 % derate and the
# flow's own extraction (OpenRCX, 6_final.spef). The slow and fast Liberty are the flow's own (config.mk); the
# power is at the typical one.
liberty() {
  (cd "$run" && make -s "${make_args[@]}" "print-$1") | sed -n "s/^$1: //p"
}
slow_lib=$(liberty SLOW_LIB_FILES)
fast_lib=$(liberty FAST_LIB_FILES)
typical_lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
for file in "$results/6_final.odb" "$results/6_final.spef" "$slow_lib" "$fast_lib" "$typical_lib"; do
  [ -s "$file" ] || { echo "missing: $file" >&2; exit 1; }
done
for corner in slow fast typical; do
  case $corner in slow) lib=$slow_lib ;; fast) lib=$fast_lib ;; typical) lib=$typical_lib ;; esac
  rm -f "$run/sta_$corner.rpt"
  if ! STA_CORNER=$corner STA_LIBERTY=$lib STA_ODB="$results/6_final.odb" STA_SPEF="$results/6_final.spef" \
       STA_SDC="$root/flow/whipcord.sdc" STA_REPORT="$run/sta_$corner.rpt" \
       openroad -threads 1 -no_init -no_splash -exit "$root/flow/sta.tcl" > "$run/sta_$corner.log" 2>&1; then
    tail -20 "$run/sta_$corner.log" >&2
    echo "timing at $corner failed; see $run/sta_$corner.log" >&2
    exit 1
  fi
done

# FIGURES, each read from its report
python3 "$root/flow/figures.py" --route-log "$logs/5_2_route.log" --drc "$reports/5_route_drc.rpt" \
  --slow "$run/sta_slow.rpt" --fast "$run/sta_fast.rpt" --typical "$run/sta_typical.rpt"

# The run's CPU time: the shell's own and its waited-for children's (make, yosys, openroad, python), from bash's
# times, whose two lines read "XmY.YYYs XmY.YYYs" (user, system)
times > "$run/times.txt"  # in this shell: a pipe's subshell would see none of the children
awk '{ for (i = 1; i <= 2; i++) { split($i, t, "m"); sub("s", "", t[2]); total += 60 * t[1] + t[2] } }
     END { if (NR != 2) exit 1; printf "cpu_s = %.1f\n", total }' "$run/times.txt"

# For the record (stderr): the design's size and the run's wall time
sed -n '/^== area/,/^== cells/p' "$run/sta_slow.rpt" | grep -i "design area" >&2 || true
sed -n '/^== cells/,$p' "$run/sta_slow.rpt" >&2
echo "flow and timing: $(( $(date +%s) - started )) s wall, $cores threads" >&2
