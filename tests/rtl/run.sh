#!/usr/bin/env bash
# Self-checking RTL testbenches under Verilator: tests/rtl/run.sh OUTDIR
set -euo pipefail

if [[ $# -ne 1 ]]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
mkdir -p "$1"
outdir=$(cd "$1" && pwd)

# One job and plain optimisation: these builds run beside other simulations
run_bench() {
  local top=$1
  shift
  rm -rf "$outdir/$top"
  verilator --binary --timing --build-jobs 1 -MAKEFLAGS "OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1" \
    -Wno-fatal -Wno-TIMESCALEMOD --top-module "$top" --Mdir "$outdir/$top" -o tb \
    "$root/rtl/tura_pkg.sv" "$@" "$root/tests/rtl/$top.sv" \
    > "$outdir/$top.build.log" 2>&1 \
    || { cat "$outdir/$top.build.log" >&2; exit 1; }
  "$outdir/$top/tb" +verilator+quiet
}

run_bench tb_tura_ser32to16 "$root/rtl/tura_prbs_gen.sv" "$root/rtl/tura_ser32to16.sv"
run_bench tb_tura_prbs "$root/rtl/tura_prbs_gen.sv" "$root/rtl/tura_prbs_check.sv"
run_bench tb_tura_zcal "$root/rtl/tura_zcal.sv"
run_bench tb_tura_phasecal "$root/rtl/tura_phasecal.sv"
run_bench tb_tura_clock_check "$root/rtl/tura_clock_check.sv"
run_bench tb_tura_regs "$root/rtl/tura_regs.sv"
