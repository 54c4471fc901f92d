#!/usr/bin/env bash
# ==========================================================================
# run.sh: digital side through the OpenROAD flow
# ==========================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# ------------------------------------------------------------ fresh run
# KLayout and Qt write under HOME and XDG_RUNTIME_DIR, so both are kept
# inside the run folder. Its path is made absolute, because the flow runs
# from inside it and a relative one would nest.
rm -rf "$work"
mkdir -p "$work/home"
mkdir -m 700 "$work/runtime"
work=$(cd "$work" && pwd)
export HOME=$work/home XDG_RUNTIME_DIR=$work/runtime

# The flow runs from the run folder, because some steps leave scratch files
# in the working directory.
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" --no-print-directory \
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
      finish) > "$work/make.log" 2>&1; then
  tail -n 40 "$work/make.log" >&2
  echo "run.sh: the OpenROAD flow failed (see $work/make.log)" >&2
  exit 1
fi

design=lulpipe_logic
results=$work/results/sky130hd/$design/base
reports=$work/reports/sky130hd/$design/base
logs=$work/logs/sky130hd/$design/base
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" \
            "$logs/5_2_route.json"; do
  [[ -s $file ]] || { echo "run.sh: missing $file" >&2; exit 1; }
done

# A clean route leaves its DRC report empty, so only its presence is required.
[[ -f $reports/5_route_drc.rpt ]] || { echo "run.sh: missing $reports/5_route_drc.rpt" >&2; exit 1; }

# ------------------------------------------------------- corner timing
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cat > "$work/corner_sta.tcl" <<'TCL'
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05
read_spef $::env(RESULTS)/6_final.spef
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min -digits 3 -fields {slew cap fanout}
if {$::env(CORNER_NAME) eq "slow"} {
  puts "antenna_violations [check_antennas]"
}
TCL

declare -A slack
for corner in slow fast; do
  case $corner in
    slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  log=$work/sta_$corner.log
  if ! CORNER_NAME=$corner CORNER_LIB=$lib RESULTS=$results \
      openroad -no_init -no_splash -threads 1 -exit "$work/corner_sta.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "run.sh: timing at the $corner corner failed (see $log)" >&2
    exit 1
  fi
  slack[setup_$corner]=$(awk '$1 == "worst" && $3 == "max" {print $4}' "$log")
  slack[hold_$corner]=$(awk '$1 == "worst" && $3 == "min" {print $4}' "$log")
done
antenna=$(awk '$1 == "antenna_violations" {print $2}' "$work/sta_slow.log")

# ------------------------------------------------------ route violations
drc_metric=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
             "$logs/5_2_route.json")
drc_report=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
[[ $drc_metric =~ ^[0-9]+$ ]] || { echo "run.sh: unreadable DRC count '$drc_metric'" >&2; exit 1; }
drc=$(( drc_metric > drc_report ? drc_metric : drc_report ))

# ---------------------------------------------------------------- check
number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
for value in "$drc" "$antenna" "${slack[@]}"; do
  [[ $value =~ $number ]] || { echo "run.sh: unreadable figure '$value'" >&2; exit 1; }
done
[[ $drc =~ ^[0-9]+$ && $antenna =~ ^[0-9]+$ ]] || { echo "run.sh: non-integer count" >&2; exit 1; }

# -------------------------------------------------------------- figures
echo "route_violations = $((drc + antenna))"
echo "setup_slack_slow_ns = ${slack[setup_slow]}"
echo "hold_slack_slow_ns = ${slack[hold_slow]}"
echo "setup_slack_fast_ns = ${slack[setup_fast]}"
echo "hold_slack_fast_ns = ${slack[hold_fast]}"
