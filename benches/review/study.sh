#!/usr/bin/env bash
# Sizing study of the multiplier
#
# usage: benches/review/study.sh POINT [--samples N]
#
# Each point is the drawn multiplier with a few sizes edited. The benches run on the
# schematics at tt, ss_hot and ff_cold in a copy of the tree under build/study/POINT, and the
# figures are written to build/study/POINT.txt.
set -euo pipefail
cd "$(dirname "$0")/../.."
export PDK=ihp-sg13g2

point=${1:?name a point: first pair12x5 follower9x5.5 ota56x5 quarter chosen}
samples=0
if [ "${2:-}" = "--samples" ]; then
  samples=${3:?--samples needs a count}
fi

# edits of xschem/fqam.cir, xschem/cdta.cir and design/fqam.yaml for each point; the sizes
# file moves with the netlists, so that the hand constant is the point's own
pair_first='s/^\(XM[PN] .*\) w=10u l=8.5u/\1 w=12u l=5u/'
pair_first_yaml='s/triode: {device: sg13_hv_nmos, w: 10u, l: 8.5u}/triode: {device: sg13_hv_nmos, w: 12u, l: 5u}/'
follower_first='s/^\(XF[PN] .*\) w=9u l=6.7u/\1 w=9u l=5.5u/'
follower_first_yaml='s/^  l: 6.7u$/  l: 5.5u/'
sources_first='s/^\(XMG[56] .*\) w=128u l=8u/\1 w=64u l=4u/'
sources_first_yaml='s/source: {device: sg13_hv_pmos, w: 128u, l: 8u}/source: {device: sg13_hv_pmos, w: 64u, l: 4u}/'
ota_first='s/^\(XO[NP][12] .*\) w=112u l=10u/\1 w=56u l=5u/'
ota_first_yaml='s/input: {device: sg13_hv_nmos, w: 112u, l: 10u}/input: {device: sg13_hv_nmos, w: 56u, l: 5u}/'
quarter='s/^\(XMG2 .*\) w=8u l=4u/\1 w=2u l=4u/; s/^\(XMG3 .*\) w=80u l=4u/\1 w=20u l=4u/'
case $point in
  first) fqam="$pair_first; $follower_first; $sources_first; $quarter" cdta=$ota_first
         yaml="$pair_first_yaml; $follower_first_yaml; $sources_first_yaml; $ota_first_yaml" ;;
  pair12x5) fqam=$pair_first cdta= yaml=$pair_first_yaml ;;
  follower9x5.5) fqam=$follower_first cdta= yaml=$follower_first_yaml ;;
  ota56x5) fqam= cdta=$ota_first yaml=$ota_first_yaml ;;
  quarter) fqam=$quarter cdta= yaml= ;;
  chosen) fqam= cdta= yaml= ;;
  *) echo "study.sh: unknown point $point" >&2; exit 2 ;;
esac

# copy the tree and edit it, refusing an edit that matches nothing
work=build/study/$point
mkdir -p "$work"
rsync -a --delete --exclude build --exclude .git --exclude .venv ./ "$work"/
for pair in "xschem/fqam.cir:$fqam" "xschem/cdta.cir:$cdta" "design/fqam.yaml:$yaml"; do
  file=${pair%%:*}
  edit=${pair#*:}
  [ -n "$edit" ] || continue
  cp "$work/$file" "$work/$file.drawn"
  sed -i "$edit" "$work/$file"
  if cmp -s "$work/$file" "$work/$file.drawn"; then
    echo "study.sh: the edits of $point change nothing in $file" >&2
    exit 1
  fi
done

# draw, netlist and run each bench at each corner
python=$(pwd)/.venv/bin/python
[ -x "$python" ] || python=python3
(cd "$work" && PYTHONPATH=src "$python" -m titmouse.kit > kit.log 2>&1 && python3 xschem/draw.py > /dev/null &&
   make --no-print-directory blocks benches PYTHON="$python" > make.log)
out=$(pwd)/build/study/$point.txt
: > "$out"
for corner in tt ss_hot ff_cold; do
  for bench in dc supply ac settle thd; do
    echo "running $bench at $corner on $point"
    count=0
    [ "$bench" = dc ] && count=$samples
    # a missed row ends signoff sim with 1, so only a run without figures stops the study
    (cd "$work" && signoff sim signoff/fqam.toml "$bench" --corner "$corner" --schematic --samples "$count" \
       -D python="$python" || true) | grep -E "^($bench|row) " >> "$out" ||
      { echo "study.sh: $bench at $corner on $point gave no figures" >&2; exit 1; }
  done
done
echo "figures of $point in $out"
