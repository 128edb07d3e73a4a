#!/usr/bin/env bash
# Runs probe_sweep once on each select-decode swap, applied to a copy of the project.
set -euo pipefail
cd "$(dirname "$0")/../.."
root=$(pwd)
corner=${CORNER:-tt}

for patch in tests/faults/select_decode_swapped_*.patch; do
  name=$(basename "$patch" .patch)
  copy=build/work/$name
  rm -rf "$copy"
  mkdir -p "$copy/build"
  rsync -a --exclude build --exclude .git ./ "$copy/"
  ln -s "$root/build/venv" "$copy/build/venv"
  git -C "$copy" init -q
  git -C "$copy" apply "$root/$patch"

  # PRIVATE CONFIGURATION
  cat > "$copy/swap.toml" <<EOF
include = "signoff/ldo.limits.toml"
name = "work_$name"

[library]
cells = ["probe"]
layout = ""
schematic = "build/schematic/{cell}.spice"

[[bench]]
name = "probe_sweep"
deck = "build/benches/probe_sweep.spice"
post = "build/venv/bin/python benches/probe_sweep.py"
EOF

  make -C "$copy" build/schematic/probe.spice build/benches/probe_sweep.spice PYTHON="$root/build/venv/bin/python" >/dev/null
  echo "== $name ($corner)"
  (cd "$copy" && signoff sim swap.toml probe_sweep --schematic --corner "$corner" --samples 0) | grep -E "error_mv" || true
done
