# netlist.tcl -- reading a block's gate-level Verilog: cell counts, our full adders, and the
# depth of the full-adder trees.
#
#   mezadd::block::cell_counts verilog   -> dict master -> count
#   mezadd::block::instances text        -> list of {master name {pin net ...}}  (Yosys's layout)
#   mezadd::block::tree_depth text pattern -> the most cells matching pattern (a regexp of
#                                           masters) on one combinational path
#
# Parameters
#   outputs     pin names that drive a net (the kit's X Y Q Q_N L_HI L_LO, ours SUM COUT CARRY)
#   sequential  masters that cut a path (the kit's flip-flops and latches)
#   arcs        outputs of ours that depend on some inputs only: {master-regexp output inputs}
#               (the compressor's COUT is X1..X3's carry, not CIN's: a row of compressors does
#               not ripple); every other output depends on every input

namespace eval mezadd::block {
    variable outputs {X Y Q Q_N L_HI L_LO Z SUM COUT CARRY}
    variable sequential {^sg13g2_(s?df|dl)}
    variable arcs {{^comp42_} COUT {X1 X2 X3}}
}

# Masters of a netlist: dict master -> count.
proc mezadd::block::cell_counts {verilog} {
    set c [dict create]
    # "master inst (.pin(...)" on one line (OpenROAD) or "master inst (" and the pins below (Yosys)
    foreach {- m} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+\S+\s*\((?:\s*\.|\s*$)} [slurp $verilog]] {
        if {$m in {module macromodule}} continue
        dict incr c $m
    }
    return $c
}

proc mezadd::block::dsum {d} {
    set n 0
    dict for {k v} $d { incr n $v }
    return $n
}

# The instances of a netlist as Yosys writes it (master name ( / .pin(net), / );), one pin a
# line; `assign a = b;` aliases are returned as instances of master "=" (pins A b Y a).
proc mezadd::block::instances {text} {
    set out {}
    set cur ""
    foreach l [split $text \n] {
        if {[regexp {^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;\s*$} $l -> y a]} {
            lappend out [list = assign [list A $a Y $y]]
        } elseif {$cur eq "" && [regexp {^\s*([A-Za-z_]\w*)\s+(\S+)\s*\(\s*$} $l -> m n] && $m ni {module input output wire reg}} {
            set cur [list $m $n]; set pins {}
        } elseif {$cur ne "" && [regexp {^\s*\.(\w+)\((.*)\),?\s*$} $l -> p net]} {
            lappend pins $p [string trim $net]
        } elseif {$cur ne "" && [regexp {^\s*\);} $l]} {
            lappend out [list {*}$cur $pins]; set cur ""
        }
    }
    return $out
}

# The greatest number of cells whose master matches `pattern` on one path from a primary input
# or a register output to a primary output or a register input: the depth of a carry-save tree
# in full-adder levels, or the length of a ripple.
proc mezadd::block::tree_depth {text pattern} {
    variable outputs
    variable sequential
    set driver [dict create]
    set nodes [dict create]
    set i 0
    foreach inst [instances $text] {
        lassign $inst m n pins
        incr i
        if {[regexp $sequential $m]} continue
        set own [regexp "^($pattern)\$" $m]
        set ins [dict create]
        foreach {p net} $pins { if {$p ni $outputs} { dict set ins $p $net } }
        foreach {p net} $pins {
            if {$p ni $outputs} continue
            dict set nodes $i.$p [list $own [dict values [dict filter $ins key {*}[Arc $m $p [dict keys $ins]]]]]
            dict set driver $net $i.$p
        }
    }
    set depth [dict create]
    set best 0
    foreach k [dict keys $nodes] { set best [expr {max($best, [Depth $k $nodes $driver depth])}] }
    return $best
}

# The input pins an output pin of a master depends on (arcs; by default all of them).
proc mezadd::block::Arc {master pin ins} {
    variable arcs
    foreach {re out from} $arcs {
        if {[regexp $re $master] && $pin eq $out} { return $from }
    }
    return $ins
}

proc mezadd::block::Depth {k nodes driver depthvar} {
    upvar 1 $depthvar depth
    if {[dict exists $depth $k]} { return [dict get $depth $k] }
    dict set depth $k 0
    lassign [dict get $nodes $k] own nets
    set d 0
    foreach net $nets {
        if {[dict exists $driver $net]} {
            set d [expr {max($d, [Depth [dict get $driver $net] $nodes $driver depth])}]
        }
    }
    dict set depth $k [expr {$d + $own}]
    return [expr {$d + $own}]
}
