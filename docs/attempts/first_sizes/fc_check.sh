#!/usr/bin/env bash
# Runs fc_check.sp at one corner: fc_check.sh CORNER TEMP NETLIST OUTDIR
set -eu
corner=$1 temp=$2 netlist=$3 out=$4
mkdir -p "$out/$corner$temp"
sed -e "s|PDKLIB|$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice|" -e "s|CORNER|$corner|" \
    -e "s|TEMP|$temp|g" -e "s|NETLIST|$netlist|" "$(dirname "$0")/fc_check.sp" > "$out/$corner$temp/deck.sp"
cd "$out/$corner$temp" && ngspice -b deck.sp > run.out 2>&1
grep "^span_v" run.out | sed "s/^/$corner $temp /"
