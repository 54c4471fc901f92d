#!/usr/bin/env bash
# ==========================================================================
# logic.sh: runs the correction logic benches under Icarus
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

compile logic_bench rtl/correction.sv model/lulpipe_model.sv benches/logic_bench.sv
compile logic_reset rtl/correction.sv benches/logic_reset.sv

# ------------------------------------------------------------ run
simulate() {
  local bench=$1
  shift
  if ! vvp -n "$run/$bench.vvp" "$@" > "$run/$bench.log" 2>&1; then
    tail -n 20 "$run/$bench.log" >&2
    fail "$bench did not run to its end (see $run/$bench.log)"
  fi
}

simulate logic_bench "+params=$root/tests/cases/model_ideal.txt"
simulate logic_reset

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

failures=$(figure failures "$run/logic_bench.log")
checks=$(figure checks "$run/logic_bench.log")
unknown=$(figure unknown_outputs "$run/logic_reset.log")
instants=$(figure instants "$run/logic_reset.log")
(( checks > 0 )) || fail "logic_bench made no checks"
(( instants > 0 )) || fail "logic_reset inspected nothing"

echo "failures = $failures"
echo "unknown_outputs = $unknown"
