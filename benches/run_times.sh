#!/usr/bin/env bash
# Print the transient points and time of every bench run under a sign-off folder
set -euo pipefail
top=${1:?usage: run_times.sh SPEC_FOLDER}
[ -d "$top" ] || { echo "run_times: no folder $top" >&2; exit 1; }

# add up every transient of each run log; a run with none is an operating point or AC run
find "$top" -name run.log | sort | while read -r log; do
    run=${log#"$top"/}
    awk -v run="${run%/run.log}" '
        /Transient timepoints = / { points += $NF; found = 1 }
        /Transient analysis time = / { seconds += $NF }
        END {
            if (found) printf "%-48s points %-10d seconds %.1f\n", run, points, seconds
            else printf "%-48s no transient\n", run
        }' "$log"
done
