# figures.tcl -- comparing a report's table regenerated from source with the committed one,
# shared by tests/stacks.test and tests/corners.test.

# The cells of a Markdown table's rows (header and rule rows left out): list of cell lists.
proc table_rows {text} {
    set out {}
    foreach l [split $text \n] {
        if {![string match "| *" $l] || [string match "|---*" $l]} continue
        set c [lmap x [lrange [split $l |] 1 end-1] {string trim $x}]
        if {[lindex $c 0] in {cell corner}} continue
        lappend out $c
    }
    return $out
}

# "" when rows a and b are the same but for measured numbers within 0.5 % (Magic writes an
# extraction's lines in another order from run to run, and ngspice's sums follow the order);
# every other cell exact. Else what differs first.
proc same_figures {a b} {
    if {[llength $a] != [llength $b]} { return "[llength $a] rows against [llength $b]" }
    foreach ra $a rb $b {
        if {[llength $ra] != [llength $rb]} { return "row {$ra} against {$rb}" }
        foreach x $ra y $rb {
            if {$x eq $y} continue
            if {[string is double -strict $x] && [string is double -strict $y] && abs($x - $y) <= 0.005 * max(abs($x), abs($y))} continue
            return "row {$ra} against {$rb}"
        }
    }
    return ""
}
