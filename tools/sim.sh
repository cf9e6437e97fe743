#!/usr/bin/env bash
# =============================================================================
# sim.sh               one deck at one corner, outside sign-off
# =============================================================================
# Usage: tools/sim.sh DECK [tt|ss|ff] [NAME=VALUE ...]
set -euo pipefail
deck=$1
corner=${2:-tt}
shift $(( $# > 1 ? 2 : 1 ))
root=$(cd "$(dirname "$0")/.." && pwd)
lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice

# corner table, as in the specification's corners
case $corner in
  tt) process=tt; vdd=1.8;  temp=27;  passive=typical ;;
  ss) process=ss; vdd=1.71; temp=125; passive=high ;;
  ff) process=ff; vdd=1.89; temp=-40; passive=low ;;
  *)  echo "sim.sh: unknown corner $corner" >&2; exit 2 ;;
esac

name=$(basename "$deck" .sp)
tag=$name-$corner${*:+-$(echo "$*" | tr ' =' '_-')}
run=$root/build/sim/$tag
mkdir -p "$run"

# passive corners ride on the typical sections, as the kit pairs them
models() {
  if [ $passive = typical ]; then
    echo ".lib $lib $process"
  else
    sed -n "/^\.lib $process\$/,/^\.endl/p" "$lib" | sed '1d;$d' |
      sed "s#^\.include #.include $(dirname "$lib")/#" |
      sed "s/res_nom/res_$passive/; s/cap_nom/cap_$passive/; s/res_typical__cap_typical/res_${passive}__cap_${passive}/"
  fi
}

# cells as real subcircuits: xschem comments out its top .subckt line
cells=$run/cells.spice
: >"$cells"
for net in $( [ -z "${TOP:-}" ] && ls "$root"/build/netlist/*.spice ); do
  sed 's/^\*\*\.subckt /.subckt /; s/^\*\*\.ends/.ends/; /^\.end$/d' "$net" >>"$cells"
done

{
  head -1 "$deck"
  models
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  echo ".options method=trap"
  echo ".include $cells"
  # TOP swaps the top level for a bench helper (behavioural loop)
  tail -n +2 "$deck" | sed "s#\$ROOT#$root#g" | grep -v '^\.end$' |
    if [ -n "${TOP:-}" ]; then sed "s#$root/spice/atilt_quad.spice#$root/$TOP#"; else cat; fi
  for pair in "$@"; do echo ".param $pair"; done
  echo ".end"
} >"$run/run.sp"

cd "$run"
printf "set num_threads=1\nset ngbehavior=hsa\n" >.spiceinit
start=$(date +%s)
ngspice -b run.sp >run.log 2>&1 || { tail -20 run.log >&2; exit 1; }
if grep -iE '^(error|fatal)|error:|timestep too small|aborted' run.log >&2; then
  echo "sim.sh: $tag failed, log in ${run#$root/}/run.log" >&2
  exit 1
fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' run.log || true
echo "sim.sh: $tag done in $(( $(date +%s) - start )) s, log in ${run#$root/}/run.log"
