# dont_touch.tcl -- keep OpenROAD's resizer and CTS from changing our full-adder cells.
#   mezadd_dont_touch set|unset ?pattern?   on every instance whose master matches pattern
# Sourced by the ORFS hooks in this folder (post_pdn.tcl, pre_cts.tcl, post_cts.tcl).
proc mezadd_dont_touch {what {pattern {^(mirror28|domino27)_}}} {
    set n 0
    foreach inst [[ord::get_db_block] getInsts] {
        if {[regexp $pattern [[$inst getMaster] getName]]} {
            if {$what eq "set"} { set_dont_touch [get_cells [$inst getName]] } else { unset_dont_touch [get_cells [$inst getName]] }
            if {[$inst isDoNotTouch] != ($what eq "set")} { error "mezadd: dont_touch $what did not take on [$inst getName]" }
            incr n
        }
    }
    puts "mezadd: dont_touch $what on $n instances of /$pattern/"
    return $n
}
