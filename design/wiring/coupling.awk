# Sum of the extracted capacitors across the devices of a stack, D to n1, n1 to n2 and so on
# to S (D to S for a single device), in fF, printed after a blank
/^C/ {
    a = $2; b = $3
    sub(/__.*/, "", a); sub(/__.*/, "", b)
    pair[a < b ? a " " b : b " " a] += $4 * 1e15
    for (i = 2; i <= 3; i++) {
        node = i == 2 ? a : b
        if (node ~ /^n[0-9]+$/ && substr(node, 2) + 0 > last) last = substr(node, 2) + 0
    }
}
END {
    if (last == 0) {
        sum = pair["D S"]
    } else {
        sum = pair["D n1"] + pair["S n" last]
        for (k = 1; k < last; k++) sum += pair["n" k " n" k + 1]
    }
    printf " %.3f\n", sum
}
