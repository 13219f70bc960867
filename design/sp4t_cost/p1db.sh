#!/bin/bash
# usage: p1db.sh FOLDER, the folder of one staircase run
set -euo pipefail

log=$1/log
grep -q "^level_dbm = " "$log" || { echo "$log: no levels" >&2; exit 1; }

awk '
$1 == "level_dbm" {
  count++
  level[count] = $3; gain[count] = $6; drift = $6 - $9
  unsettled[count] = (drift > 0.05 || drift < -0.05)
  printf "level_dbm = %s gain_db = %.3f drift_db = %.4f%s\n", $3, $6, drift, unsettled[count] ? " unsettled" : ""
}
$1 == "fourier_gain_db" { fourier = $3 }
$1 == "cpu_s" { cpu = $3 }
END {
  printf "fourier_gain_db = %.3f (top level, last cycle)\n", fourier
  # the first level is the small-signal reference
  target = gain[1] - 1
  for (i = 2; i <= count; i++) {
    if (gain[i] <= target) {
      p1db = level[i-1] + (target - gain[i-1]) * (level[i] - level[i-1]) / (gain[i] - gain[i-1])
      printf "p1db_dbm = %.2f", p1db
      break
    }
  }
  if (i > count)
    printf "p1db_dbm > %s (compression %.3f dB at the top level)", level[count], gain[1] - gain[count]
  for (j = 1; j <= count; j++)
    if (unsettled[j]) { printf ", level %s unsettled", level[j]; failed = 1 }
  printf "\ncpu_s = %s\n", cpu
  exit failed
}' "$log"
