#!/usr/bin/env bash
# Review study benches
set -euo pipefail

export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
models=$PDK_ROOT/$PDK/libs.tech/ngspice
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d /tmp/review_benches.XXXXXX)

# stage decks and kit set-up
cp "$here"/is1_powerdown.spice "$here"/is6_follower.spice "$models"/.spiceinit "$work"/
cd "$work"
echo "staged in $work"

# derive the slow hot IS-1 deck
# The corner is a .lib section, which cannot be switched from .control, so a copy is edited.
sed -e 's/mos_tt$/mos_ss/' -e 's/^\.temp 27$/.temp 125/' \
    -e 's/supply=3.3 reference=1.65/supply=3.0 reference=1.5/' \
    is1_powerdown.spice > is1_powerdown_ss.spice
for pattern in 'mos_ss$' '^\.temp 125$' 'supply=3.0 reference=1.5'; do
  grep -q "$pattern" is1_powerdown_ss.spice || { echo "ss edit missing: $pattern"; exit 1; }
done

# run one deck and print its figures
run() {
  local deck=$1 prefix=$2
  echo "running $deck"
  if ! ngspice -b "$deck" > "${deck%.spice}.log" 2>&1; then
    echo "ngspice failed on $deck, see $work/${deck%.spice}.log"
    exit 1
  fi
  if grep -qi 'error' "${deck%.spice}.log"; then
    echo "errors in $work/${deck%.spice}.log"
    exit 1
  fi
  grep -E '^[a-z0-9_]+ = ' "${deck%.spice}.log" | sed "s/^/${prefix}_/"
}

run is1_powerdown.spice is1_tt27
run is1_powerdown_ss.spice is1_ss125
run is6_follower.spice is6_tt27
echo "done, logs in $work"
