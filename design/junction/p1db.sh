#!/bin/bash
# usage: p1db.sh CORNER NETLIST, after run.sh has run its levels
set -euo pipefail

out=${JUNCTION_RUNS:-/tmp/junction_runs}
folder=$out/$1/$2

for log in "$folder"/*/log; do
  awk '$2 == "=" { value[$1] = $3 }
    END {
      if (!("gain_db" in value)) { print FILENAME ": no gain_db" > "/dev/stderr"; exit 1 }
      printf "%s %s %s %s\n", value["level_dbm"], value["gain_db"], value["gain_early_db"], value["body_nw_peak_v"]
    }' "$log"
done | sort -g | awk -v corner="$1" -v netlist="$2" '
{ level[NR] = $1; gain[NR] = $2; drift = $2 - $3; peak[NR] = $4
  printf "%s %s level_dbm = %s gain_db = %.3f drift_db = %.4f body_nw_peak_v = %.3f%s\n",
    corner, netlist, $1, $2, drift, $4, (drift > 0.05 || drift < -0.05) ? " unsettled" : "" }
END {
  # the lowest level is the small-signal reference
  target = gain[1] - 1
  for (i = 2; i <= NR; i++) {
    if (gain[i] <= target) {
      p1db = level[i-1] + (target - gain[i-1]) * (level[i] - level[i-1]) / (gain[i] - gain[i-1])
      printf "%s %s p1db_dbm = %.2f\n", corner, netlist, p1db
      exit
    }
  }
  printf "%s %s p1db_dbm > %s (compression %.3f dB at the top level)\n", corner, netlist, level[NR], gain[1] - gain[NR]
}'
