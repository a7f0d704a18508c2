#!/usr/bin/env bash
# Rate runs
# Runs the four 300-hit streams of benches/rate.toml at both Krummenacher settings, at typical and
# the slow hot corner, three at a time. make rate writes the streams and decks first. Logs and run
# folders go to build/rate/runs, the table and plot to build/rate.
set -uo pipefail
config=benches/rate.toml
out=build/rate/runs
mkdir -p "$out"

# queue the longest runs first, so that the last ones left are short
runs=()
for khz in 250 500 1000 2000; do
  for ikrum in 64e-9 16e-9; do
    for corner in tt_27C_1v20 ss_70C_1v08; do
      runs+=("rate_${khz}khz $corner $ikrum")
    done
  done
done

# run them side by side, one log each with its wall time
export config out
printf '%s\n' "${runs[@]}" | xargs -P "${JOBS:-3}" -I{} bash -c '
  set -- {}
  name=$1_$2_ikrum$3
  echo "running $1 at $2 with ikrum=$3"
  start=$SECONDS
  signoff sim "$config" "$1" --corner "$2" --at ikrum="$3" --out "$out/$name" > "$out/$name.txt" 2>&1
  status=$?
  echo "wall_s = $((SECONDS - start))" >> "$out/$name.txt"
  echo "$name: exit $status after $((SECONDS - start)) s"'

# print each run's figures, then the table and plot of those that ran
source "$(dirname "$0")/report.sh"
report_runs "$out" "^rate_.*count_ratio="
status=$?
python3 -m tilecount.rate_table "$out" --out build/rate || status=1
exit $status
