#!/usr/bin/env bash
# Block benches at the ss, -40 C, 3.0 V crossing
set -euo pipefail
cd "$(dirname "$0")/../.."
export PDK=ihp-sg13g2

# write a configuration of the blocks' benches with the crossing as its only corner
mkdir -p build
{
  echo 'kind = "analog"'
  echo 'kit = "ihp-sg13g2"'
  echo '[[corner]]'
  echo 'name = "ss_cold_3v0"'
  echo 'process = "ss"'
  echo 'vdd = 3.0'
  echo 'temp = -40'
  echo 'res = "wcs"'
  echo 'cap = "wcs"'
  sed -n '/^\[vars\]/,/^# Own rows/p' signoff/fqam.toml | sed '$d'
} > build/crossing.toml

# run the follower and bias benches on the schematics, without mismatch
make --no-print-directory blocks benches > /dev/null
for bench in operating ratio startup; do
  echo "running $bench at ss_cold_3v0"
  signoff sim build/crossing.toml "$bench" --corner ss_cold_3v0 --schematic --samples 0
done
