#!/usr/bin/env bash
# Crossed corners
# Runs one bench of benches/crossed.toml at every crossing of the specification's ranges:
# benches/crossings.sh BENCH [extra signoff sim arguments]. Logs go to build/crossed/BENCH, or to
# build/crossed/TAG when TAG is set.
set -uo pipefail
bench=$1
shift
config=benches/crossed.toml
out=build/crossed/${TAG:-$bench}
mkdir -p "$out"

# process with both temperatures and both supplies, then passives against the transistors
crossings=()
for corner in ss_70C_1v08 ff_m20C_1v32; do
  for temp in -20 70; do
    for vdd in 1.08 1.32; do
      crossings+=("$corner --at temp=$temp --at vdd=$vdd")
    done
  done
done
# Temperature is given here too, because a row's own crossing would otherwise add its temperature.
for vdd in 1.08 1.32; do
  crossings+=("ss_m20C_bcs --at temp=-20 --at vdd=$vdd" "ff_70C_wcs --at temp=70 --at vdd=$vdd")
  crossings+=("ss_70C_bcs --at temp=70 --at vdd=$vdd" "ff_m20C_wcs --at temp=-20 --at vdd=$vdd")
done

# run them side by side, one log each
export bench config out
printf '%s\n' "${crossings[@]}" | xargs -P "${JOBS:-6}" -I{} bash -c '
  set -- {}
  name=$(echo "$*" | sed "s/--at //g; s/ /_/g; s/=//g")
  echo "running $bench at $*"
  signoff sim "$config" "$bench" --corner "$@" --out "$out/$name" '"$*"' > "$out/$name.txt" 2>&1
  echo "$name: exit $?"' | sort

# print each run's figures; a run that stopped or printed none fails
source "$(dirname "$0")/report.sh"
report_runs "$out" "^$bench .*="
