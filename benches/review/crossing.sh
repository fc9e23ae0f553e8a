#!/usr/bin/env bash
# Block and multiplier benches at a corner crossing
#
# usage: benches/review/crossing.sh [ss_cold_3v0|ss_cold_3v3|ff_hot_3v0] [BENCH ...]
#        benches/review/crossing.sh rows [CROSSING ...]
#
# The first form runs each bench once without mismatch. The second holds the dc bench's rows of
# the specification (constant, nonlinearity, and offset and offset_v2 over 40 samples) at each
# crossing, by default at ss, -40 C on both supplies, and exits 1 when a row misses.
set -euo pipefail
cd "$(dirname "$0")/../.."
export PDK=ihp-sg13g2
python=$(pwd)/.venv/bin/python
[ -x "$python" ] || python=python3
mkdir -p build

if [ "${1:-}" = rows ]; then
  shift
  crossings=("$@")
  [ ${#crossings[@]} -gt 0 ] || crossings=(ss_cold_3v0 ss_cold_3v3)
  config=build/crossing_rows.toml
  python3 benches/review/crossing_config.py "${crossings[@]}" --bench dc --rows > "$config"
  make --no-print-directory blocks benches PYTHON="$python" > /dev/null
  status=0
  for crossing in "${crossings[@]}"; do
    echo "running the dc rows at $crossing over 40 samples"
    signoff sim "$config" dc --corner "$crossing" --schematic --samples 40 -D python="$python" || status=1
  done
  exit $status
fi

crossing=${1:-ss_cold_3v0}
shift || true
benches=("$@")
if [ ${#benches[@]} -eq 0 ]; then
  benches=(operating ratio startup dc ac thd supply settle)
fi

# write a configuration of the benches with the crossing as its only corner
config=build/crossing_$crossing.toml
bench_options=()
for bench in "${benches[@]}"; do bench_options+=(--bench "$bench"); done
python3 benches/review/crossing_config.py "$crossing" "${bench_options[@]}" > "$config"

# run each bench on the schematics, without mismatch
make --no-print-directory blocks benches PYTHON="$python" > /dev/null
for bench in "${benches[@]}"; do
  echo "running $bench at $crossing"
  signoff sim "$config" "$bench" --corner "$crossing" --schematic --samples 0 -D python="$python"
done
