#!/bin/sh
set -eu
here=$(cd "$(dirname "$0")" && pwd)
out=${1:-$here/run}
: "${PDK_ROOT:?run.sh: PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2}"
mkdir -p "$out"

results=""
for name in or8_and2 or16_and2 or8_latch; do
  log=$out/$name.log
  if ! sta -no_init -no_splash -exit "$here/$name.tcl" > "$log" 2>&1; then
    echo "run.sh: sta failed on $name, see $log" >&2
    exit 1
  fi

  # a warning means a figure may rest on a default, so it stops the run too
  if grep -q -E '^(Error|Warning)' "$log"; then
    echo "run.sh: $log has errors or warnings" >&2
    exit 1
  fi
  if [ "$(grep -c '^result ' "$log")" -ne 1 ]; then
    echo "run.sh: $log does not hold exactly one result line" >&2
    exit 1
  fi
  results="$results$(grep '^result ' "$log")
"
done

{
  echo "OpenSTA $(sta -version)"
  grep -h -E '^(liberty|conditions) ' "$out"/*.log | awk '!seen[$0]++'
  echo "energy is the internal energy per clock cycle with A0 following 1100"
  echo
  printf '%-10s  %13s  %13s  %11s  %11s  %10s\n' composition "CLK-OUT rise" "CLK-OUT fall" "A-OUT rise" "A-OUT fall" "energy"
  printf '%-10s  %13s  %13s  %11s  %11s  %10s\n' "" ps ps ps ps fJ
  printf '%s' "$results" | while read -r tag name clock_rise clock_fall data_rise data_fall energy; do
    printf '%-10s  %13s  %13s  %11s  %11s  %10s\n' "$name" "$clock_rise" "$clock_fall" "$data_rise" "$data_fall" "$energy"
  done
} > "$out/report.txt"
cat "$out/report.txt"
