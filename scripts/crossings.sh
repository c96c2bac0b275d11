#!/usr/bin/env bash
# Runs each block's shortest bench at the crossing corners and collects
# signoff's own tables into doc/crossings.rst.
set -euo pipefail
cd "$(dirname "$0")/.."

config=crossings/ldo_crossings.toml
corners="ff_lowv_hot ss_highv_cold ss_rc_low ff_rc_high"
# iq is left out: its row holds at tt only
benches="${CROSSING_BENCHES:-dc psrr step loop pd start restart noise wake_pulse pgthresh dropout}"
out=build/crossings
drawn=$(python3 -c 'import tomllib; c = tomllib.load(open("signoff/ldo.toml", "rb")); print(", ".join(e["name"] for e in c.get("cell", []) if e.get("layout")) or "none")')
rm -rf "$out"
mkdir -p "$out"

run_bench() {
  local bench=$1 corner status=0 table
  for corner in $corners; do
    # a missed row also ends the run with an error, but still writes its table
    table="$out/$bench.$corner/spec/table.md"
    signoff sim "$config" "$bench" --corner "$corner" --out "$out/$bench.$corner" \
      >"$out/$bench.$corner.log" 2>&1 || true
    if [ -s "$table" ]; then
      cp "$table" "$out/$bench.$corner.md"
    else
      { echo "signoff sim wrote no table; the end of its log:"; tail -n 5 "$out/$bench.$corner.log"; } >"$out/$bench.$corner.md"
      status=1
    fi
  done
  return $status
}
export -f run_bench
export config corners out

# four benches at a time, one ngspice thread each
status=0
printf '%s\n' $benches | xargs -P 4 -I{} bash -c 'run_bench {}' || status=1

{
  echo "Corner crossings"
  echo "================"
  echo
  echo "Written by scripts/crossings.sh (\`\`make crossings\`\`) on $(date -u +%Y-%m-%d) from"
  echo "\`\`signoff sim crossings/ldo_crossings.toml BENCH --corner CORNER\`\`. Each block below"
  echo "is the table that signoff wrote for one bench at one corner, misses included."
  echo "The corners are ff at 3.135 V and 85 C (ff_lowv_hot), ss at 3.465 V and -40 C"
  echo "(ss_highv_cold), ss with resistors and capacitors low (ss_rc_low) and ff with"
  echo "resistors and capacitors high (ff_rc_high)."
  echo
  echo "Cells simulated from their extracted layout: $drawn. signoff writes"
  echo "\"on the schematic\" whenever any cell of a run is a schematic, as the other"
  echo "blocks are."
  for bench in $benches; do
    for corner in $corners; do
      echo
      title="$bench at $corner"
      echo "$title"
      printf '%s\n' "$title" | tr -c '\n' '-'
      echo
      echo "::"
      echo
      sed 's/^/   /' "$out/$bench.$corner.md"
      echo
    done
  done
} >doc/crossings.rst
exit $status
