# Means over each block of 10 carrier cycles from bias_drift.sp's nodes.txt (20 samples a cycle):
# the amplitude of rf1 at 1.9 GHz, then the mean of every other saved node

BEGIN {
  f0 = 1.9e9; pi = atan2(0, -1); block = 200
  split("rfc s1g1 s1g2 s1g3 s1b1 s1b2 s1b3 s1n1 s1n2 h1g1 h1g2 h1g3 h1b1 h1b2 h1b3 h1n1 h1n2 " \
        "s2g1 s2g2 s2g3 s2b1 s2b2 s2b3 s2n1 s2n2 h2g1 h2g2 h2g3 h2b1 h2b2 h2b3 h2n1 h2n2", names, " ")
  printf "cycle rf1_v"
  for (k = 1; k <= 33; k++) printf " %s", names[k]
  printf "\n"
}

{
  phase = 2 * pi * f0 * $1
  re += $2 * cos(phase); im += $2 * sin(phase)
  for (k = 1; k <= 33; k++) sum[k] += $(2 * k + 2)
  if (NR % block == 0) {
    printf "%d %.4f", NR / 20, 2 * sqrt(re ^ 2 + im ^ 2) / block
    for (k = 1; k <= 33; k++) { printf " %.4f", sum[k] / block; sum[k] = 0 }
    printf "\n"
    re = 0; im = 0
  }
}
