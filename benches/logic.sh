#!/usr/bin/env bash
# ==========================================================================
# logic.sh: runs the digital side's benches under Icarus
# ==========================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$run"
run=$(cd "$run" && pwd)
cd "$root"

fail() {
  echo "logic.sh: $*" >&2
  exit 1
}

# ------------------------------------------------------------ compile
compile() {
  local bench=$1
  shift
  if ! iverilog -g2012 -o "$run/$bench.vvp" -s "$bench" "$@" > "$run/$bench.compile.log" 2>&1; then
    cat "$run/$bench.compile.log" >&2
    fail "$bench does not compile"
  fi
}

rtl=(rtl/correction.sv rtl/calibration.sv rtl/lulpipe_logic.sv)
compile logic_bench "${rtl[@]}" model/lulpipe_model.sv benches/logic_bench.sv
compile logic_reset "${rtl[@]}" benches/logic_reset.sv

# ------------------------------------------------------------ run
simulate() {
  local bench=$1 log=$2
  shift 2
  if ! vvp -n "$run/$bench.vvp" "$@" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "$bench did not run to its end (see $log)"
  fi
}

# One run a stage 1 offset: none, inside the trim range, at its two ends
# and beyond them.
cases=(model_ideal model_offset_small_negative model_offset_small_positive
       model_offset_trim_max model_offset_trim_min model_offset_beyond_max
       model_offset_beyond_min)
for case in "${cases[@]}"; do
  [[ -f tests/cases/$case.txt ]] || fail "missing tests/cases/$case.txt"
  simulate logic_bench "$run/logic_bench.$case.log" "+params=$root/tests/cases/$case.txt"
done
simulate logic_reset "$run/logic_reset.log"

# ------------------------------------------------------------ figures
# A figure counts only if its bench printed it exactly once, as an integer.
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = " "$log" || true)
  if [[ $(grep -c . <<< "$lines") -ne 1 ]] || ! [[ $lines =~ ^$name\ =\ ([0-9]+)$ ]]; then
    fail "no readable '$name' in $log"
  fi
  echo "${BASH_REMATCH[1]}"
}

failures=0
checks=0
for case in "${cases[@]}"; do
  log=$run/logic_bench.$case.log
  case_failures=$(figure failures "$log")
  case_checks=$(figure checks "$log")
  (( case_checks > 0 )) || fail "logic_bench made no checks on $case"
  echo "$case: $case_checks checks, $case_failures failed"
  failures=$(( failures + case_failures ))
  checks=$(( checks + case_checks ))
done
unknown=$(figure unknown_outputs "$run/logic_reset.log")
instants=$(figure instants "$run/logic_reset.log")
(( instants > 0 )) || fail "logic_reset inspected nothing"

echo "logic_bench: $checks checks over ${#cases[@]} cases"

echo "failures = $failures"
echo "unknown_outputs = $unknown"
