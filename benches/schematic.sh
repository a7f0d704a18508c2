#!/usr/bin/env bash
# Schematic runs
# Runs the channel benches at the four locked corners on the schematic of every cell, drawn ones
# too, for the datasheet's schematic column. Logs go to build/schematic.
set -uo pipefail
config=signoff/tilecount.toml
out=build/schematic
mkdir -p "$out"

# one corner-free run list: bench, corner and extra arguments
runs=("inject tt_27C_1v20")
for corner in tt_27C_1v20 ss_70C_1v08 ss_m20C_1v08 ff_m20C_1v32; do
  for bench in hits recovery noise stability model; do
    runs+=("$bench $corner")
  done
  runs+=("trim $corner --samples 20")
done

# run them side by side, one log each
export config out
printf '%s\n' "${runs[@]}" | xargs -P "${JOBS:-4}" -I{} bash -c '
  set -- {}
  name="$1_$2"
  echo "running $*"
  signoff sim "$config" "$1" --corner "$2" "${@:3}" --schematic --out "$out/$name" > "$out/$name.txt" 2>&1
  echo "$name: exit $?"' | sort

# print each run's figures; a run that stopped or printed none fails
source "$(dirname "$0")/report.sh"
report_runs "$out" "^row "
