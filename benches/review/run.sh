#!/usr/bin/env bash
# Review study benches
set -euo pipefail

export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
models=$PDK_ROOT/$PDK/libs.tech/ngspice
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d /tmp/review_benches.XXXXXX)

# stage decks and kit set-up
cp "$here"/is1_powerdown.spice "$here"/is6_follower.spice "$here"/dr2_gate_follower.spice "$models"/.spiceinit "$work"/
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

# derive the DR-2 decks of the two extreme corners, each follower current tracking K_N as the
# kit parameter table gives it
sed -e 's/mos_tt$/mos_ss/' -e 's/^\.temp 27$/.temp 125/' -e 's/supply=3.3 current=8u/supply=3.0 current=4.635u/' \
    dr2_gate_follower.spice > dr2_gate_follower_ss_hot.spice
sed -e 's/mos_tt$/mos_ff/' -e 's/^\.temp 27$/.temp -40/' -e 's/supply=3.3 current=8u/supply=3.3 current=12.84u/' \
    dr2_gate_follower.spice > dr2_gate_follower_ff_cold.spice
for deck in dr2_gate_follower_ss_hot.spice dr2_gate_follower_ff_cold.spice; do
  grep -q 'current=8u' "$deck" && { echo "corner edit missing in $deck"; exit 1; }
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
run dr2_gate_follower.spice dr2_tt
run dr2_gate_follower_ss_hot.spice dr2_ss_hot
run dr2_gate_follower_ff_cold.spice dr2_ff_cold
echo "done, logs in $work"
