#!/usr/bin/env bash
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT must point at the open_pdks install that holds sky130A}"
library="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
[ -f "$library" ] || { echo "no model library at $library" >&2; exit 1; }

studies=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$studies/../.." && pwd)
folder="$root/build/mim_cap"
mkdir -p "$folder"
export OMP_NUM_THREADS=1

# CELL NETLISTS
make -C "$root" build/schematic/mim_cap_cc.spice build/schematic/mim_cap_small.spice
printf '.include %s\n' "$root/build/schematic/mim_cap_cc.spice" "$root/build/schematic/mim_cap_small.spice" > "$folder/cells.spice"

# CORNER AND SIMULATOR SETTINGS
printf '.lib %s tt\n.temp 27\n' "$library" > "$folder/corner.spice"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"

(cd "$folder" && ngspice -b "$studies/capacitance.sp" > ngspice.log 2>&1) || true
figures=$(grep -E '^[a-z_]+ = [-+0-9.eE]+$' "$folder/ngspice.log" || true)
if [ -z "$figures" ] || grep -qiE '^error|no such vector' "$folder/ngspice.log"; then
  echo "capacitance run failed, see $folder/ngspice.log" >&2
  exit 1
fi
printf '%s\n' "$figures"
