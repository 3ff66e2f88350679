#!/usr/bin/env bash
# Build the logic cosimulation libraries for d_cosim: tools/build_cosim.sh OUTDIR
set -euo pipefail

if [[ $# -ne 1 ]]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
logic=("$root/rtl/tura_pkg.sv" "$root/rtl/tura_prbs_gen.sv" "$root/rtl/tura_prbs_check.sv"
       "$root/rtl/tura_ser32to16.sv" "$root/rtl/tura_clock_check.sv" "$root/rtl/tura_zcal.sv"
       "$root/rtl/tura_phasecal.sv" "$root/rtl/tura_regs.sv" "$root/rtl/tura_sequencer.sv"
       "$root/rtl/tura_digital.sv")
tops=(tura_lane_cosim tura_zcal_cosim tura_phasecal_cosim)

for tool in ngspice verilator g++; do
  command -v "$tool" > /dev/null || { echo "build_cosim: $tool not found" >&2; exit 1; }
done
for source in "${logic[@]}" "${tops[@]/%/.sv}"; do
  [[ $source == /* ]] || source=$root/rtl/$source
  [[ -f $source ]] || { echo "build_cosim: missing $source" >&2; exit 1; }
done

# Flags from the environment reach Verilator's make, and -march=native miscompiles here
if [[ "${CFLAGS:-} ${CXXFLAGS:-} ${CPPFLAGS:-}" == *march=native* ]]; then
  echo "build_cosim: remove -march=native from the compiler flags" >&2
  exit 1
fi

mkdir -p "$1"
outdir=$(cd "$1" && pwd)

build() {
  local top=$1
  local sources=("${logic[@]}" "$root/rtl/$top.sv")
  local work="$outdir/vlnggen_$top"
  local library="$outdir/$top.so"
  rm -rf "$work" "$library"
  mkdir -p "$work"

  # Lint. The cosimulation tops leave host, checker and calibration outputs open on purpose, and
  # the calibration tops read only a few of the package's register constants
  local waivers=(-Wno-PINCONNECTEMPTY)
  [[ $top != tura_lane_cosim ]] && waivers+=(-Wno-UNUSEDPARAM)
  verilator --lint-only -Wall "${waivers[@]}" -I"$root/rtl" --top-module "$top" "${sources[@]}"

  # vlnggen names the library after its first .v argument, so the sources are read through a
  # wrapper of that name. It also exits 0 when Verilator or g++ fails, so the result is judged
  # by its log and by the library it leaves.
  (
    cd "$work"
    for source in "${sources[@]}"; do
      echo "\`include \"$source\""
    done > "$top.v"
    if ! ngspice vlnggen -- -I"$root/rtl" --top-module "$top" "$top.v" < /dev/null \
         > vlnggen.log 2>&1; then
      cat vlnggen.log >&2
      echo "build_cosim: vlnggen failed for $top" >&2
      exit 1
    fi
    if grep -q -E '%Error|error:' vlnggen.log || [[ ! -s $top.so ]]; then
      cat vlnggen.log >&2
      echo "build_cosim: no library built for $top, see $work/vlnggen.log" >&2
      exit 1
    fi
    mv "$top.so" "$library"
  )
  echo "built $library"
}

for top in "${tops[@]}"; do
  build "$top"
done
