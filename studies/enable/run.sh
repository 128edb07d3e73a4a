#!/usr/bin/env bash
# Enable-input runs behind the LDO core note (Bias and enable): the EN thresholds
# at every locked point, the enable-path faults through the shutdown and en_level
# benches, and the shorted divider unit through the whole schematic-level sign-off.
# Needs `make netlists` first. JOBS sets how many ngspice runs go at once.
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
combined="$PDK_ROOT/sky130A/libs.tech/combined"
[ -d "$combined" ] || { echo "no combined model library under $PDK_ROOT" >&2; exit 1; }

studies=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$studies/../.." && pwd)
build="$root/build/enable_study"
jobs=${JOBS:-2}
cells="$root/build/schematic/ldo.spice"
[ -f "$cells" ] || { echo "no $cells; run make netlists first" >&2; exit 1; }
rm -rf "$build"
mkdir -p "$build"
cd "$root"

source "$studies/../corner.sh"

# EN THRESHOLDS
# One run per locked corner, temperature and supply; the corners' resistor and
# capacitor settings are those of signoff/ldo.limits.toml.
threshold_run() {
  local fet=$1 res=$2 cap=$3 temp=$4 vdd=$5
  local folder="$build/threshold_${fet}_${temp/-/m}_${vdd}"
  mkdir -p "$folder"
  corner_file "$fet" "$res" "$cap" "$temp" "$folder/corner.spice"
  printf '.param vdd=%s\n' "$vdd" > "$folder/params.spice"
  cp "$cells" "$folder/cells.spice"
  printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"
  (cd "$folder" && ngspice -b "$studies/en_threshold.sp" > ngspice.log 2>&1) || true
  local figures
  figures=$(grep -E '^(rise_frac|fall_frac|vout_on) = [-+0-9.eE]+$' "$folder/ngspice.log" | tr '\n' ' ')
  [ "$(wc -w <<< "$figures")" -eq 9 ] || { echo "threshold $fet $temp C $vdd V failed, see $folder/ngspice.log" >&2; return 1; }
  echo "en_threshold $fet $temp C $vdd V: $figures"
}
export -f threshold_run corner_file
export build cells studies combined
for corner in "tt nom nom" "ss high high" "ff low low" "sf nom nom" "fs nom nom"; do
  for temp in -40 27 125; do
    for vdd in 1.6 1.95; do
      echo "$corner $temp $vdd"
    done
  done
done | xargs -P "$jobs" -L 1 bash -c 'threshold_run "$@"' _ | sort

# PASS DEVICE LENGTH
# A lone pass device at the two lengths: leakage with the gate at VIN, 1.95 V
# across source and gate and VOUT at 0.48 V (the shutdown state of the first
# core at ff, 125 C), and drive with the gate at 0.062 V and VOUT at 1.164 V
# (the driver's floor at ss, -40 C, 1.6 V).
length_run() {
  local label=$1 fet=$2 res=$3 cap=$4 temp=$5 vsup=$6 vgate=$7 vdrain=$8
  local folder="$build/pass_length_$label"
  mkdir -p "$folder"
  corner_file "$fet" "$res" "$cap" "$temp" "$folder/corner.spice"
  printf '.param vsup=%s vgate=%s vdrain=%s\n' "$vsup" "$vgate" "$vdrain" > "$folder/params.spice"
  printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"
  (cd "$folder" && ngspice -b "$studies/pass_length.sp" > ngspice.log 2>&1) || true
  local figures
  figures=$(grep -E '^l01[58]_w[45]5?_ua = [-+0-9.eE]+$' "$folder/ngspice.log" | tr '\n' ' ')
  [ "$(wc -w <<< "$figures")" -eq 9 ] || { echo "pass_length $label failed, see $folder/ngspice.log" >&2; exit 1; }
  echo "pass_length $label $fet $temp C: $figures"
}
length_run leakage ff low low 125 1.95 1.95 0.48
length_run drive ss high high -40 1.6 0.062 1.164

# FAULTED CELLS
# Each fault is one edit of a copy of the cells, as the catastrophic-fault draws
# made them: a drain opened onto a node of its own, or two nodes joined by 1 Ohm.
# "before" is the core as it stood when the draws were made, "after" the core
# of the design source now. Each copy gets a configuration of its own that
# differs from signoff/ldo.toml only in its name and its schematic folder.
{
  sed -n '/^\.subckt ldo /,/^\.ends/p' "$cells"
  grep -v '^\*' "$studies/ldo_core_before.spice"
} > "$build/before.spice"
cp "$cells" "$build/after.spice"

variant() {
  local name=$1 ldo=$2
  local folder="$build/$name"
  mkdir -p "$folder"
  cp "$ldo" "$folder/ldo.spice"
  cp "$ldo" "$folder/ldo_core.spice"
  grep -q '^\.subckt ldo_core ' "$folder/ldo_core.spice" || { echo "$name: no ldo_core" >&2; exit 1; }
  # The core's layout is left out: these runs judge the schematic.
  sed -E -e "s|^schematic = .*|schematic = \"build/enable_study/$name/{cell}.spice\"|" \
    -e '/^\[\[cell\]\]/,/^parasitics/d' \
    -e "1i name = \"enable_study_$name\"" signoff/ldo.toml > "$build/$name.toml"
}

fault() {
  local name=$1 source=$2 edit=$3
  sed -E "$edit" "$build/$source.spice" > "$build/$name.edited"
  cmp -s "$build/$name.edited" "$build/$source.spice" && { echo "fault $name changed nothing" >&2; exit 1; }
  variant "$name" "$build/$name.edited"
}

variant before "$build/before.spice"
for source in before after; do
  fault "${source}_me2_drain_open" $source 's/^(XME2) pb /\1 me2_open /'
  fault "${source}_mi1_drain_open" $source 's/^(XMI1) enb /\1 mi1_open /'
  fault "${source}_mi1_gate_source_short" $source '/^\.subckt ldo_core /a RSHORT_MI1 EN VIN 1'
done
fault after_divider_unit_short after 's/^XR3 (net3 net2) SUB .*/RSHORT_R3 \1 1/'

# SHUTDOWN BENCH
# The unfaulted core before the change, and each enable-path fault, through the
# shutdown bench at every point of its two rows.
for name in before before_me2_drain_open before_mi1_drain_open before_mi1_gate_source_short \
            after_me2_drain_open after_mi1_drain_open after_mi1_gate_source_short; do
  # signoff sim exits non-zero when a row is missed, so the two row lines are the check.
  signoff sim -j "$jobs" "$build/$name.toml" shutdown --schematic > "$build/$name.sim.log" 2>&1 || true
  [ "$(grep -c -E '^row shutdown(_en_level)?, ' "$build/$name.sim.log")" -eq 2 ] ||
    { echo "shutdown bench on $name failed, see $build/$name.sim.log" >&2; exit 1; }
  grep '^row ' "$build/$name.sim.log" | sed "s/^/$name: /"
done

# EN AT 0.7 VIN ON THE CORE BEFORE THE CHANGE
# One point of the en_level bench: fs, 125 C, 1.95 V, 2 mA, near where the
# review's held-out check saw the relaxation oscillation.
signoff sim -j 1 "$build/before.toml" en_level --schematic --corner fs --at temp=125 --at vdd=1.95 \
  --at iload=0.002 > "$build/before.en_level.log" 2>&1 || true
grep -E '^en_level fs ' "$build/before.en_level.log" | sed 's/^/before: /' | grep . ||
  { echo "en_level bench on before failed, see $build/before.en_level.log" >&2; exit 1; }

# SHORTED DIVIDER UNIT
# One unit of the divider's upper half shorted, through every row of the
# schematic-level sign-off. Set DIVIDER_SHORT=0 to leave this long run out.
if [ "${DIVIDER_SHORT:-1}" = 1 ]; then
  signoff run "$build/after_divider_unit_short.toml" > "$build/after_divider_unit_short.run.log" 2>&1 || true
  grep -E '^(PASS|FAIL|OPEN|N/A) +spec|row |missed|SIGNOFF' "$build/after_divider_unit_short.run.log" |
    sed 's/^/after_divider_unit_short: /'
fi
