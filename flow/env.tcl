# env.tcl -- one place for the kit paths and tool commands every Mezadd step uses.
#
# The machine may export PDK=sky130A; the kit's .spiceinit and xschemrc read $PDK,
# so we force the IHP kit here (and in the Makefile and .ci/run).

namespace eval mezadd {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set ::env(PDK) ihp-sg13g2
    variable kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python"}]
}

# Path of a file inside the kit, e.g. [mezadd::kit_path libs.tech magic ihp-sg13g2.magicrc].
proc mezadd::kit_path {args} {
    variable kit
    set p [file join $kit {*}$args]
    if {![file exists $p]} {
        error "kit file missing: $p (is PDK_ROOT=$::env(PDK_ROOT) right?)"
    }
    return $p
}

# Path inside the project tree. Generated files go under build/, or under
# $MEZADD_BUILD when set (the test runner gives each test file its own, so test files
# running in parallel never write the same netlist).
proc mezadd::path {args} {
    variable root
    if {[lindex $args 0] eq "build" && [info exists ::env(MEZADD_BUILD)] && $::env(MEZADD_BUILD) ne ""} {
        return [file join $::env(MEZADD_BUILD) {*}[lrange $args 1 end]]
    }
    return [file join $root {*}$args]
}

# Every tool this project runs gets a HOME of the project's own, <build>/home (MEZADD_BUILD, else
# build/), with the .xschem folder xschem expects already made: nothing in a user's configuration
# (~/.xschem, ~/.gnuplot, ~/.klayout, ~/.spiceinit, ~/.gitconfig) changes a result, a missing or
# empty HOME breaks nothing (xschem crashed with HOME unset), and workers with their own build
# folders never share one. Set once, when this file is first read.
proc mezadd::private_home {} {
    set h [mezadd::path build home]
    file mkdir [file join $h .xschem]
    set ::env(HOME) $h
    return $h
}
mezadd::private_home

# Build folder of one cell (created on demand).
proc mezadd::build_dir {cell args} {
    set d [mezadd::path build $cell {*}$args]
    file mkdir $d
    return $d
}

# Run an external tool; stderr is merged into the log, never an error by itself.
# Returns {exitcode log}. The log is also written to $logfile when given.
proc mezadd::run {cmd {logfile ""} {dir ""}} {
    set here [pwd]
    if {$dir ne ""} { cd $dir }
    set rc [catch {exec {*}$cmd 2>@1} out opts]
    if {$dir ne ""} { cd $here }
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set code [lindex $ec 2]
        } elseif {[lindex $ec 0] eq "CHILDKILLED"} {
            # ended by a signal: never an exit 0
            set code 128
        } elseif {[lindex $ec 0] eq "POSIX"} {
            set code 127
        }
    }
    if {$logfile ne ""} {
        set f [open $logfile w]; puts $f $out; close $f
    }
    return [list $code $out]
}

# Write a file that other processes may read at any moment (a shared cache): the text goes to
# a temporary name beside it, which is then renamed over the file, so a reader sees the old
# file or the new one, never half of one.
proc mezadd::write_atomic {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set f [open $tmp w]; puts -nonewline $f $text; close $f
    file rename -force $tmp $path
    return $path
}
