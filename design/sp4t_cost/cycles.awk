# Gain of every carrier cycle from a run's rf1.txt (wrdata of the 40-point grid)
#   awk -v settle=99 -v hold=149 -f cycles.awk rf1.txt
# prints: cycle, level in dBm, gain in dB

BEGIN {
  f0 = 1.9e9; pi = atan2(0, -1)
  split("0 15 17 19 21", levels, " ")
}

{
  sample = NR - 1
  cycle = int(sample / 40)
  phase = 2 * pi * f0 * $1
  re[cycle] += $2 * cos(phase) / 20
  im[cycle] += $2 * sin(phase) / 20
}

END {
  for (c = 0; c < int(NR / 40); c++) {
    step = (c < settle) ? 0 : int((c - settle) / hold)
    level = levels[(step > 4 ? 4 : step) + 1]
    amplitude = sqrt(8 * 50 * 10 ^ ((level - 30) / 10))
    printf "%d %s %.4f\n", c, level, 20 * log(2 * sqrt(re[c] ^ 2 + im[c] ^ 2) / amplitude) / log(10)
  }
}
