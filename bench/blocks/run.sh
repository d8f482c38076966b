#!/usr/bin/env bash
# Runs one block design deck outside signoff, with a header like signoff's:
#   bench/blocks/run.sh DECK CORNER [PARAM=VALUE ...]
# CORNER is tt, ss or ff with the specification's supply, temperature and R/C scales; VDD, TEMP,
# RSCALE and CSCALE in the environment replace the corner's own (the crossings: make crossings).
# The deck instantiates cells by name; every ip/*.sp leaf is included, and the deck may .include
# other project files by their path from the project's root (ngspice's sourcepath).
# Design aid only: the specification's figures come from `signoff run`.
set -eu
deck=$1; corner=${2:-tt}; shift 2 || true
root=$(cd "$(dirname "$0")/../.." && pwd)
case $corner in
  tt) model=TT; vdd=0.70;  temp=25;  rs=1.0; cs=1.0 ;;
  ss) model=SS; vdd=0.665; temp=125; rs=1.2; cs=1.2 ;;
  ff) model=FF; vdd=0.735; temp=-40; rs=0.8; cs=0.8 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
out=${OUT:-$root/build/blocks/$(basename "$deck" .sp)-$corner}
mkdir -p "$out"
{
  echo "* header: $corner"
  echo ".include $PDK_ROOT/asap7/models/ngspice/7nm_$model.pm"
  echo ".temp ${TEMP:-$temp}"
  echo ".param vdd=${VDD:-$vdd} rscale=${RSCALE:-$rs} cscale=${CSCALE:-$cs} cwire=1.5e-16 mm=0 sigvt=0.015"
  for p in "$@"; do echo ".param $p"; done
} > "$out/header.spice"
cat "$root"/ip/*.sp > "$out/cells.spice"
cat > "$out/.spiceinit" <<EOI
set num_threads=1
set ng_nomodcheck
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
setcs sourcepath = ( \$sourcepath '$root' )
EOI
{
  head -n 1 "$root/$deck"
  echo ".include $out/header.spice"
  echo ".include $out/cells.spice"
  tail -n +2 "$root/$deck"
} > "$out/deck.sp"
cd "$out" && SPICE_USERINIT_DIR="$out" ngspice -b deck.sp
