# powerdown_entry's node and well lines, one row a node and one column a run
function level(volts,    text) {
    text = sprintf("%.3f", volts)
    return text == "-0.000" ? "0.000" : text
}

FNR == 1 { run++ }
$1 == "node" && NF == 5 {
    if (run == 1) { order[++count] = $2 }
    cell[$2, run] = level($3) " to " level($4)
}
$1 == "well" && NF == 3 {
    name = "well " $2
    if (run == 1) { order[++count] = name }
    cell[name, run] = level($3)
}
END {
    if (run != 4 || count == 0) {
        print "powerdown_nodes.awk: expected four runs with node levels" > "/dev/stderr"
        exit 1
    }
    rule = "================================ ================= ================= ================= ================="
    print rule
    printf "%-32s %-17s %-17s %-17s %s\n", "node", "tt, clk low", "ss_cold, clk low", "ff_hot, clk low", "tt, clk high"
    print rule
    for (row = 1; row <= count; row++) {
        name = order[row]
        sub(/^xdut\./, "", name)
        printf "%-32s", name
        for (column = 1; column <= 4; column++) {
            value = cell[order[row], column]
            if (value == "") {
                print "powerdown_nodes.awk: " order[row] " is missing from run " column > "/dev/stderr"
                exit 1
            }
            printf column < 4 ? " %-17s" : " %s", value
        }
        printf "\n"
    }
    print rule
}
