#!/usr/bin/env bash
# run.sh: sar_fsm through the kit's stock OpenROAD flow, then its routed figures.
# From the project's root: bash flow/fsm/run.sh. Prints route_violations, setup_slack_ns and
# hold_slack_ns (worst of the slow and fast corners, 5% derate), the elapsed time and cpu_s
# (CPU seconds of this script and the tools it ran); exits non-zero when the flow fails or a
# figure can't be read. NUM_CORES (default 2) threads.
set -euo pipefail
start=$(date +%s.%N)
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/flow/fsm
cores=${NUM_CORES:-2}
export TMPDIR=/tmp TERM=xterm   # abc hangs with a long TMPDIR or TERM=dumb

die() { echo "run.sh: $*" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME holds no flow Makefile"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || die "PDK_ROOT holds no ihp-sg13g2"
openroad=${OPENROAD_EXE:-$FLOW_HOME/../tools/install/OpenROAD/bin/openroad}
[ -x "$openroad" ] || die "no OpenROAD at $openroad"

# Each run starts empty, so no earlier result can be read.
rm -rf "$work"
mkdir -p "$work"

# Tracks on the cells' grid (0.48 um sites, rows of 9 x 0.42 um) on the signal layers: the
# platform's miss it, and the router's pin access took twice as long (48 s in place of 72 s).
cat > "$work/make_tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1
make_tracks TopMetal2
TCL

results=$work/results/ihp-sg13g2/sar_fsm/base
logs=$work/logs/ihp-sg13g2/sar_fsm/base
# Through fill and the final report (6_final.odb and its SPEF); the GDS merge is left out.
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/fsm/config.mk" WORK_HOME="$work" \
  NUM_CORES="$cores" MAKE_TRACKS="$work/make_tracks.tcl" "$logs/6_report.log" \
  > "$work/flow.log" 2>&1 \
  || { tail -n 30 "$work/flow.log" >&2; die "the flow failed (build/flow/fsm/flow.log)"; }
for f in 1_2_yosys.v 6_final.odb 6_final.spef; do
  [ -s "$results/$f" ] || die "the flow left no $f"
done

# SYNTHESIS was defined: both clock gates are the kit's cell.
gates=$(grep -c '^ *sg13g2_lgcp_1 ' "$results/1_2_yosys.v" || true)
[ "$gates" = 2 ] || die "$gates sg13g2_lgcp_1 in the netlist, 2 expected"

# Detailed route: the router's last violation count, in its log and in its metrics.
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
metric=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.json")
[ -n "$violations" ] || die "no violation count in the detailed router's log"
[ "$violations" = "$metric" ] || die "route violations: $violations in the log, '$metric' in the metrics"

# Slack: one corner loaded at a time; the worst of the two.
worst_setup= worst_hold=
for corner in slow fast; do
  out=$work/slack_$corner.txt
  FSM_ROOT=$root FSM_RESULTS=$results CORNER=$corner \
    "$openroad" -no_init -exit -no_splash "$root/flow/fsm/slack.tcl" > "$out" 2>&1 \
    || { tail -n 20 "$out" >&2; die "slack.tcl failed at $corner (build/flow/fsm/slack_$corner.txt)"; }
  num='-\?[0-9][0-9]*\.[0-9]*'
  setup=$(sed -n "s/^setup_slack_${corner}_ns = \($num\)$/\1/p" "$out")
  hold=$(sed -n "s/^hold_slack_${corner}_ns = \($num\)$/\1/p" "$out")
  [ -n "$setup" ] && [ -n "$hold" ] || die "no slack read at $corner (build/flow/fsm/slack_$corner.txt)"
  echo "$corner corner: setup slack $setup ns, hold slack $hold ns"
  worst_setup=$(awk -v a="$setup" -v b="${worst_setup:-$setup}" 'BEGIN { print (a < b) ? a : b }')
  worst_hold=$(awk -v a="$hold" -v b="${worst_hold:-$hold}" 'BEGIN { print (a < b) ? a : b }')
done

echo "route_violations = $violations"
echo "setup_slack_ns = $worst_setup"
echo "hold_slack_ns = $worst_hold"
awk -v s="$start" -v e="$(date +%s.%N)" 'BEGIN { printf "Total elapsed time (seconds) = %.1f\n", e - s }'

# CPU seconds, user + system, of this shell and of every child it waited for (the flow's tools):
# bash's times prints two lines, the shell's and its children's, each 'XmY.YYYs XmY.YYYs' (the
# decimal point the locale's). Written to a file, as times in $(...) would run in a subshell.
times > "$work/times.txt"
cpu=$(LC_ALL=C awk 'NF != 2 { bad = 1 }
  { for (i = 1; i <= NF; i++) {
      if ($i !~ /^[0-9]+m[0-9]+([.,][0-9]+)?s$/) { bad = 1; continue }
      split($i, p, "m"); sec = substr(p[2], 1, length(p[2]) - 1); sub(",", ".", sec)
      total += p[1] * 60 + sec } }
  END { if (bad || NR != 2) exit 1; printf "%.2f\n", total }' "$work/times.txt") \
  || die "times printed what this script can't read (build/flow/fsm/times.txt)"
echo "cpu_s = $cpu"
