#!/usr/bin/env bash
# Design runs behind the LDO core notes. Each deck runs once per listed point.
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
combined="$PDK_ROOT/sky130A/libs.tech/combined"
[ -d "$combined" ] || { echo "no combined model library under $PDK_ROOT" >&2; exit 1; }

studies=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$studies/../.." && pwd)
build="$root/build/ldo_core_study"
mkdir -p "$build"

# CELLS
# xschem's netlist of ldo holds ldo_core and the library cells under it; needs
# `make netlists`. The quarter-size Cc keeps one of mim_cap_cc's four units.
cells="$root/build/schematic/ldo.spice"
[ -f "$cells" ] || { echo "no $cells; run make netlists first" >&2; exit 1; }
cp "$cells" "$build/cells.spice"
grep -v -E '^XC[234] TOP BOT sky130_fd_pr__cap_mim_m3_1 ' "$cells" > "$build/quarter_cc.spice"
[ "$(grep -c 'sky130_fd_pr__cap_mim_m3_1' "$build/quarter_cc.spice")" -eq 1 ] ||
  { echo "quarter-size Cc not written" >&2; exit 1; }

source "$studies/../corner.sh"

run_deck() {
  local deck=$1 cells=$2 fet=$3 res=$4 cap=$5 temp=$6 vdd=$7 iload=$8
  local folder="$build/${deck}_$(basename "$cells" .spice)_${fet}_${temp/-/m}_${vdd}_${iload}"
  mkdir -p "$folder"
  corner_file "$fet" "$res" "$cap" "$temp" "$folder/corner.spice"
  printf '.param vdd=%s iload=%s\n' "$vdd" "$iload" > "$folder/params.spice"
  cp "$cells" "$folder/cells.spice"
  printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"
  (cd "$folder" && ngspice -b "$studies/$deck.sp" > ngspice.log 2>&1) || true
  local figures
  figures=$(grep -E '^[a-z0-9_]+ = [-+0-9.eE]+$' "$folder/ngspice.log" || true)
  if [ -z "$figures" ]; then
    echo "$deck $fet $temp C $vdd V $iload failed, see $folder/ngspice.log" >&2
    return 1
  fi
  printf '%s\n' "$figures" | sed "s/^/$deck $(basename "$cells" .spice) $fet $temp C $vdd V $iload A: /"
}

# INNER LOOP AT FULL LOAD
for point in "tt nom nom 27 1.8" "ss high high -40 1.6" "sf nom nom -40 1.6" "ff low low 125 1.95" "fs nom nom 125 1.95"; do
  set -- $point
  run_deck driver_poles "$build/cells.spice" $1 $2 $3 $4 $5 2m
done

# DRIVER TOP AND PASS LEAKAGE, HOT AND NO LOAD
for point in "ff low low 125 1.95" "fs nom nom 125 1.95"; do
  set -- $point
  run_deck driver_top "$build/cells.spice" $1 $2 $3 $4 $5 0
done

# DRIVER TOP WITH THE AMPLIFIER AT ITS LIMIT
for point in "ff low low 125 1.95" "fs nom nom 125 1.95"; do
  set -- $point
  run_deck driver_off "$build/cells.spice" $1 $2 $3 $4 $5 0
done

# QUIESCENT CURRENT BY BRANCH
for point in "tt nom nom 27 1.8" "ff low low 125 1.95" "fs nom nom 125 1.95" "ss high high -40 1.6"; do
  set -- $point
  run_deck iq_branches "$build/cells.spice" $1 $2 $3 $4 $5 0
done

# QUARTER-SIZE CC THROUGH THE LOOP BENCH
for point in "ff low low 125 1.95" "fs nom nom -40 1.6" "ff low low -40 1.6" "tt nom nom 27 1.8"; do
  set -- $point
  run_deck quarter_loop "$build/quarter_cc.spice" $1 $2 $3 $4 $5 0
done

# SECOND COMPUTATION OF THE PHASE MARGIN
# The loop bench's post script reads the same data that ngspice's own measure used above.
run_deck quarter_loop "$build/cells.spice" tt nom nom 27 1.8 0
python3 "$root/benches/measure.py" loop "$build/quarter_loop_cells_tt_27_1.8_0/loop.txt" | sed 's/^/measure.py on quarter_loop cells tt 27 C 1.8 V 0 A: /'

# DIVIDER MISMATCH
# The divider's own units from the core, with the kit's mismatch and a fixed seed for each
# sample. The seed goes in as an option of the deck, because rndseed in .spiceinit did not
# give repeatable samples.
{
  sed -n '/^\.subckt divider_feedback /,/^\.ends/p' "$cells"
  echo "xdiv sense fb 0 0 divider_feedback"
} > "$build/divider.spice"
grep -q '^XR50 ' "$build/divider.spice" || { echo "no divider_feedback in $cells" >&2; exit 1; }
for seed in $(seq 1 200); do
  folder="$build/divider_mc_$seed"
  mkdir -p "$folder"
  printf '.lib %s tt_mm\n.option seed=%s\n.temp 27\n' "$combined/sky130.lib.spice" "$seed" > "$folder/corner.spice"
  cp "$build/divider.spice" "$folder/divider.spice"
  printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"
  (cd "$folder" && ngspice -b "$studies/divider_mc.sp" > ngspice.log 2>&1) || true
  grep -E '^vout_equivalent = ' "$folder/ngspice.log" || { echo "divider sample $seed failed" >&2; exit 1; }
done | python3 -c '
import statistics, sys
values = [float(line.split("=")[1]) for line in sys.stdin]
if len(values) != 200:
    sys.exit("divider Monte Carlo: %d of 200 samples" % len(values))
print("divider_mc tt 27 C 200 samples: mean = %.5f" % statistics.mean(values))
print("divider_mc tt 27 C 200 samples: sigma_mv = %.3f" % (1000 * statistics.stdev(values)))
'

# SIGN-OFF BENCHES ON ALTERED CELLS
# Runs a bench of benches/ on a cell file of this study and prints the figures it names.
run_bench() {
  local bench=$1 cells=$2 fet=$3 res=$4 cap=$5 temp=$6 vdd=$7 figures=$8
  local folder="$build/${bench}_${cells}_${fet}_${temp/-/m}"
  mkdir -p "$folder"
  corner_file "$fet" "$res" "$cap" "$temp" "$folder/corner.spice"
  {
    echo "* $bench bench on $cells"
    echo ".include corner.spice"
    echo ".param vdd=$vdd"
    echo ".include $build/$cells.spice"
    sed -n '/^xdut/,$p' "$root/benches/$bench.spice"
  } > "$folder/deck.sp"
  printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"
  (cd "$folder" && ngspice -b deck.sp > ngspice.log 2>&1) || true
  grep -E "^($figures) +=" "$folder/ngspice.log" | sed "s/^/$bench $cells $fet $temp C $vdd V: /" | grep . ||
    { echo "$bench on $cells failed, see $folder/ngspice.log" >&2; exit 1; }
}

# START-UP BENCHES AGAINST A DEAD START-UP BRANCH
# Both start-up benches of the sign-off, with MS3 removed so the reference can stay off.
grep -q '^XMS3 ' "$build/cells.spice" || { echo "no MS3 in the core" >&2; exit 1; }
grep -v '^XMS3 ' "$build/cells.spice" > "$build/dead_startup.spice"
for bench in startup startup_en; do
  for cells in cells dead_startup; do
    run_bench $bench $cells tt nom nom 27 1.8 'vout_20us|vout_20us_repeat'
  done
done

# PASS ARRAY AGAINST THE DRIVER'S FLOOR
# The halved array keeps the finger width and has half the fingers, rounded up (6 of 11).
sed -E 's/^(XM1 D G S S sky130_fd_pr__pfet_01v8) L=0.18 W=55 nf=11 /\1 L=0.18 W=30 nf=6 /' \
  "$build/cells.spice" > "$build/halved_pass.spice"
grep -q 'L=0.18 W=30 nf=6' "$build/halved_pass.spice" || { echo "halved array not written" >&2; exit 1; }
for cells in cells halved_pass; do
  for point in "ss high high -40 1.6" "sf nom nom -40 1.6"; do
    set -- $point
    run_deck pass_floor "$build/$cells.spice" $1 $2 $3 $4 $5 0
  done
done

# HALVED ARRAY THROUGH THE LOAD STEP
for cells in cells halved_pass; do
  for point in "ss high high -40 1.6" "sf nom nom -40 1.6"; do
    set -- $point
    run_bench load_step $cells $1 $2 $3 $4 $5 'undershoot_mv|vout_least|vout_after'
  done
done

# QUARTER-SIZE CC THROUGH THE PHASE-MARGIN ROWS
# The loop bench of the sign-off at every point of its rows, on the xschem
# netlists with Cc cut to a quarter. The configuration differs from
# signoff/ldo.toml only in its name and its schematic folder. Needs `make netlists`.
quarter="$build/quarter_signoff"
mkdir -p "$quarter"
cp "$build/quarter_cc.spice" "$quarter/ldo.spice"
cp "$quarter/ldo.spice" "$quarter/ldo_core.spice"
sed -E -e 's|^schematic = .*|schematic = "build/ldo_core_study/quarter_signoff/{cell}.spice"|' \
  -e '/^\[\[cell\]\]/,/^parasitics/d' \
  -e '1i name = "ldo_core_study_quarter_cc"' "$root/signoff/ldo.toml" > "$quarter/quarter_cc.toml"
# signoff sim exits non-zero when a row is missed, so the row lines are the check.
(cd "$root" && signoff sim -j 1 "$quarter/quarter_cc.toml" loop --schematic > "$quarter/sim.log" 2>&1) || true
[ "$(grep -c -E '^row phase_margin(_midload)?, ' "$quarter/sim.log")" -eq 2 ] ||
  { echo "loop bench on the quarter-size Cc failed, see $quarter/sim.log" >&2; exit 1; }
grep '^row ' "$quarter/sim.log" | sed 's/^/quarter_cc loop bench: /'
sort -t, -k3 -g "$root/build/signoff/ldo_core_study_quarter_cc.sim.loop/spec/values.csv" |
  grep '^phase_margin,' | head -3 | sed 's/^/quarter_cc lowest no-load and full-load margins: /'
