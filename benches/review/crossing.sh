#!/usr/bin/env bash
# Block and multiplier benches at a corner crossing
#
# usage: benches/review/crossing.sh [ss_cold_3v0|ff_hot_3v0] [BENCH ...]
set -euo pipefail
cd "$(dirname "$0")/../.."
export PDK=ihp-sg13g2

crossing=${1:-ss_cold_3v0}
shift || true
case $crossing in
  ss_cold_3v0) process=ss temp=-40 models=wcs ;;
  ff_hot_3v0) process=ff temp=125 models=bcs ;;
  *) echo "crossing.sh: unknown crossing $crossing" >&2; exit 2 ;;
esac
benches=("$@")
if [ ${#benches[@]} -eq 0 ]; then
  benches=(operating ratio startup dc ac thd supply settle)
fi

# write a configuration of the benches with the crossing as its only corner
mkdir -p build
config=build/crossing_$crossing.toml
{
  echo 'kind = "analog"'
  echo 'kit = "ihp-sg13g2"'
  echo '[[corner]]'
  echo "name = \"$crossing\""
  echo "process = \"$process\""
  echo 'vdd = 3.0'
  echo "temp = $temp"
  echo "res = \"$models\""
  echo "cap = \"$models\""
  sed -n '/^\[vars\]/,/^# Own rows/p' signoff/fqam.toml | sed '$d'
} > "$config"

# run each bench on the schematics, without mismatch
make --no-print-directory blocks benches > /dev/null
for bench in "${benches[@]}"; do
  echo "running $bench at $crossing"
  signoff sim "$config" "$bench" --corner "$crossing" --schematic --samples 0
done
