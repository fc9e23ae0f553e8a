#!/usr/bin/env bash
# Sizing study of the multiplier
#
# usage: benches/review/study.sh POINT [--samples N] [--corners "C ..."] [--benches "B ..."]
#
# Each point is the drawn multiplier with a few sizes or nets edited. The benches run on the
# schematics in a copy of the tree under build/study/POINT, by default every bench at tt, ss_hot
# and ff_cold, and the figures are written to build/study/POINT.txt. A corner may be a crossing of
# benches/review/crossing_config.py (ss_cold_3v0, ss_cold_3v3, ff_hot_3v0); --samples sets the
# dc bench's mismatch samples.
set -euo pipefail
cd "$(dirname "$0")/../.."
export PDK=ihp-sg13g2

point=${1:?name a point: first pair12x5 follower9x5.5 ota56x5 quarter wells_vref follower9 follower12 follower14 follower18 copies256 chosen}
shift
samples=0
corners="tt ss_hot ff_cold"
benches="dc supply ac settle thd"
while [ $# -gt 0 ]; do
  case $1 in
    --samples) samples=${2:?--samples needs a count} ;;
    --corners) corners=${2:?--corners needs a list} ;;
    --benches) benches=${2:?--benches needs a list} ;;
    *) echo "study.sh: unknown option $1" >&2; exit 2 ;;
  esac
  shift 2
done

# edits of xschem/fqam.cir, xschem/cdta.cir and design/fqam.yaml for each point; the sizes
# file moves with the netlists, so that the hand constant is the point's own
pair_first='s/^\(XM[PN] .*\) w=10u l=8.5u/\1 w=12u l=5u/'
pair_first_yaml='s/triode: {device: sg13_hv_nmos, w: 10u, l: 8.5u,/triode: {device: sg13_hv_nmos, w: 12u, l: 5u,/'
wells_vref='s/^\(XM[PN] V1 G[PN] [PN]\) V1 /\1 VREF /'
follower() {
  echo "s/^\(XF[PN] .*\) w=16u l=6.7u/\1 w=$1 l=$2/"
}
follower_yaml() {
  echo "/^follower:/,/^  source:/{s/^  w: 16u$/  w: $1/; s/^  l: 6.7u$/  l: $2/}; s/XFP: {device: sg13_hv_pmos, w: 16u, l: 6.7u,/XFP: {device: sg13_hv_pmos, w: $1, l: $2,/"
}
sources_first='s/^\(XMG[56] .*\) w=128u l=8u/\1 w=64u l=4u/'
sources_first_yaml='s/source: {device: sg13_hv_pmos, w: 128u, l: 8u}/source: {device: sg13_hv_pmos, w: 64u, l: 4u}/'
copies256='s/^\(XMG[347] .*\) w=80u l=4u/\1 w=160u l=4u/; s/^\(XMG[56] .*\) w=128u l=8u/\1 w=256u l=8u/'
copies256_yaml='s/source: {device: sg13_hv_pmos, w: 128u, l: 8u}/source: {device: sg13_hv_pmos, w: 256u, l: 8u}/'
ota_first='s/^\(XO[NP][12] .*\) w=112u l=10u/\1 w=56u l=5u/'
ota_first_yaml='s/input: {device: sg13_hv_nmos, w: 112u, l: 10u}/input: {device: sg13_hv_nmos, w: 56u, l: 5u}/'
quarter='s/^\(XMG2 .*\) w=8u l=4u/\1 w=2u l=4u/; s/^\(XMG3 .*\) w=80u l=4u/\1 w=20u l=4u/'
case $point in
  first) fqam="$pair_first; $wells_vref; $(follower 9u 5.5u); $sources_first; $quarter" cdta=$ota_first
         yaml="$pair_first_yaml; $(follower_yaml 9u 5.5u); $sources_first_yaml; $ota_first_yaml" ;;
  pair12x5) fqam=$pair_first cdta= yaml=$pair_first_yaml ;;
  follower9x5.5) fqam=$(follower 9u 5.5u) cdta= yaml=$(follower_yaml 9u 5.5u) ;;
  ota56x5) fqam= cdta=$ota_first yaml=$ota_first_yaml ;;
  quarter) fqam=$quarter cdta= yaml= ;;
  wells_vref) fqam="$wells_vref; $(follower 9u 6.7u)" cdta= yaml=$(follower_yaml 9u 6.7u) ;;
  follower9) fqam=$(follower 9u 6.7u) cdta= yaml=$(follower_yaml 9u 6.7u) ;;
  follower12) fqam=$(follower 12u 6.7u) cdta= yaml=$(follower_yaml 12u 6.7u) ;;
  follower14) fqam=$(follower 14u 6.7u) cdta= yaml=$(follower_yaml 14u 6.7u) ;;
  follower18) fqam=$(follower 18u 6.7u) cdta= yaml=$(follower_yaml 18u 6.7u) ;;
  copies256) fqam=$copies256 cdta= yaml=$copies256_yaml ;;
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

# draw, netlist and write a configuration of the chosen corners
python=$(pwd)/.venv/bin/python
[ -x "$python" ] || python=python3
(cd "$work" && PYTHONPATH=src "$python" -m titmouse.kit > kit.log 2>&1 && python3 xschem/draw.py > /dev/null &&
   make --no-print-directory blocks benches PYTHON="$python" > make.log)
crossings=()
for corner in $corners; do
  case $corner in tt|ss_hot|ff_cold) ;; *) crossings+=("$corner") ;; esac
done
if [ ${#crossings[@]} -gt 0 ]; then
  bench_options=()
  for bench in $benches; do bench_options+=(--bench "$bench"); done
  (cd "$work" && mkdir -p build && python3 benches/review/crossing_config.py "${crossings[@]}" \
     "${bench_options[@]}" --rows > build/study_crossings.toml)
fi

# run each bench at each corner
out=$(pwd)/build/study/$point.txt
: > "$out"
for corner in $corners; do
  case $corner in tt|ss_hot|ff_cold) chosen=signoff/fqam.toml ;; *) chosen=build/study_crossings.toml ;; esac
  for bench in $benches; do
    echo "running $bench at $corner on $point"
    count=0
    [ "$bench" = dc ] && count=$samples
    # a missed row ends signoff sim with 1, so only a run without figures stops the study
    (cd "$work" && signoff sim "$chosen" "$bench" --corner "$corner" --schematic --samples "$count" \
       -D python="$python" || true) | grep -E "^($bench|row) " >> "$out" ||
      { echo "study.sh: $bench at $corner on $point gave no figures" >&2; exit 1; }
  done
done
echo "figures of $point in $out"
