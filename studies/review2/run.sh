#!/usr/bin/env bash
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT must point at the open_pdks install that holds sky130A}"
library="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
[ -f "$library" ] || { echo "no model library at $library" >&2; exit 1; }

studies=$(cd "$(dirname "$0")" && pwd)
build="$(cd "$studies/../.." && pwd)/build/review2"
export OMP_NUM_THREADS=1

run_deck() {
  local deck=$1 corner=$2 temp=$3
  local folder="$build/${deck}_${corner}_${temp/-/m}"
  mkdir -p "$folder"

  # CORNER AND SIMULATOR SETTINGS
  # The kit's ngspice settings go into a .spiceinit beside the run, because ngbehavior must be set before the deck is read.
  printf '.lib %s %s\n.temp %s\n' "$library" "$corner" "$temp" > "$folder/corner.spice"
  printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"

  (cd "$folder" && ngspice -b "$studies/$deck.sp" > ngspice.log 2>&1) || true
  local figures
  figures=$(grep -E '^[a-z0-9_]+ = [-+0-9.eE]+$' "$folder/ngspice.log" || true)
  if [ -z "$figures" ] || grep -qiE '^error|no such vector|singular matrix|timestep too small' "$folder/ngspice.log"; then
    echo "$deck $corner $temp C failed, see $folder/ngspice.log" >&2
    return 1
  fi
  printf '%s\n' "$figures" | sed "s/^/$deck $corner $temp C: /"
}

# CASE 1 SENSE TRANSISTOR AND PASS GATE
for corner in "tt 27" "ss -40" "sf -40"; do
  run_deck m1_current $corner
  run_deck pass_device $corner
done
