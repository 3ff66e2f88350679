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

rm -rf "$outdir/tb_tura_ser32to16"
verilator --binary --timing -Wno-fatal -Wno-TIMESCALEMOD --top-module tb_tura_ser32to16 \
  --Mdir "$outdir/tb_tura_ser32to16" -o tb \
  "$root/rtl/tura_pkg.sv" "$root/rtl/tura_prbs_gen.sv" "$root/rtl/tura_ser32to16.sv" \
  "$root/tests/rtl/tb_tura_ser32to16.sv" \
  > "$outdir/tb_tura_ser32to16.build.log" 2>&1 \
  || { cat "$outdir/tb_tura_ser32to16.build.log" >&2; exit 1; }
"$outdir/tb_tura_ser32to16/tb" +verilator+quiet
