# Run log report, sourced by the scripts that run benches side by side
# report_runs FOLDER PATTERN prints the lines of each FOLDER/*.txt that match PATTERN, and returns 1
# when a run stopped, failed a measure or printed no such line.
report_runs() {
  local folder=$1 pattern=$2 failed=0 log
  for log in "$folder"/*.txt; do
    if grep -qE "not measured|gave no value|exited with|ngspice: |error:" "$log" || ! grep -qE "$pattern" "$log"; then
      echo "$(basename "$log" .txt): FAILED"
      grep -E "ngspice: |exited with|error:" "$log" | head -n 2
      failed=1
    else
      grep -E "$pattern" "$log"
    fi
  done
  return $failed
}
