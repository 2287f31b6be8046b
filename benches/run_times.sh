#!/usr/bin/env bash
# Print the transient points and time of every bench run under a sign-off folder
set -euo pipefail
top=${1:?usage: run_times.sh SPEC_FOLDER}
[ -d "$top" ] || { echo "run_times: no folder $top" >&2; exit 1; }

# list each run log with its points and analysis time
find "$top" -name run.log | sort | while read -r log; do
    run=${log#"$top"/}
    points=$(grep -m1 -o 'Transient timepoints = [0-9]*' "$log" | grep -o '[0-9]*$' || true)
    seconds=$(grep -m1 -o 'Transient analysis time = [0-9.eE+-]*' "$log" | grep -o '[0-9.eE+-]*$' || true)
    printf '%-48s points %-10s seconds %s\n' "${run%/run.log}" "${points:--}" "${seconds:--}"
done
