# release.tcl -- cut a release: a version tag and a tarball of lib/ (views and datasheets),
# refused while reports/targets.md holds a row that is not met.
#
#   tclsh flow/release.tcl ?--root DIR? ?--version V?
# Parameters:
#   --root DIR     project tree (a git work tree; default: this one)
#   --version V    version (default: the first line of DIR/VERSION); the tag is vV
# Writes DIR/build/release/mezadd-V.tar.gz (top folder mezadd-V/, holding lib/, VERSION and
# reports/targets.md) and tags HEAD as vV. `make release` first rewrites reports/targets.md
# from the reports (make targets), so the list read here is current.

source [file join [file dirname [info script]] targets.tcl]

namespace eval mezadd::release {
    # the tag's author, stated here and passed on git's command line: a release never depends
    # on a user's git configuration (tools run with the project's own HOME, flow/env.tcl)
    variable tagger_name  "Mezadd release"
    variable tagger_email "release@mezadd.invalid"
}

# Error unless every row of ROOT/reports/targets.md is met; names the unmet rows.
proc mezadd::release::check_targets {root} {
    set rows [mezadd::targets::parse [file join $root reports targets.md]]
    set bad [lsearch -all -inline -index 3 -exact $rows "not met"]
    if {[llength $bad]} {
        set names [lmap r $bad {lindex [split [lindex $r 0] :] 0}]
        error "release refused: [llength $bad] of [llength $rows] targets not met\
            (reports/targets.md): [join $names {, }]"
    }
    return [llength $rows]
}

# Version string of ROOT (from --version or ROOT/VERSION); refuses a malformed one.
proc mezadd::release::version {root v} {
    if {$v eq ""} {
        set p [file join $root VERSION]
        if {![file readable $p]} { error "release: no --version given and $p not found" }
        set f [open $p]; set v [string trim [lindex [split [read $f] \n] 0]]; close $f
    }
    if {![regexp {^\d+\.\d+\.\d+$} $v]} { error "release: version '$v' is not of the form N.N.N" }
    return $v
}

proc mezadd::release::git {root args} {
    exec git -C $root {*}$args 2>@1
}

# Check, tar lib/, tag. Returns the tarball's path.
proc mezadd::release::cut {root v} {
    set v [version $root $v]
    set n [check_targets $root]
    if {![file isdirectory [file join $root lib]]} { error "release: $root/lib not found" }
    if {[git $root tag -l v$v] ne ""} { error "release: tag v$v exists already" }
    set dirty [git $root status --porcelain -- lib reports tech VERSION]
    if {$dirty ne ""} { error "release: uncommitted changes in lib/, reports/ or tech/:\n$dirty" }
    set out [file join $root build release]
    file mkdir $out
    set stage [file join $out mezadd-$v]
    file delete -force $stage
    file mkdir [file join $stage reports]
    file copy [file join $root lib] [file join $stage lib]
    file copy [file join $root reports targets.md] [file join $stage reports targets.md]
    if {[file exists [file join $root VERSION]]} { file copy [file join $root VERSION] $stage }
    set tgz [file join $out mezadd-$v.tar.gz]
    exec tar -czf $tgz -C $out mezadd-$v
    file delete -force $stage
    variable tagger_name; variable tagger_email
    git $root -c user.name=$tagger_name -c user.email=$tagger_email tag -a v$v -m "Mezadd $v: all $n targets met"
    return $tgz
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set v ""
    foreach {k val} $argv {
        switch -- $k {
            --root { set root [file normalize $val] }
            --version { set v $val }
            default { puts stderr "usage: release.tcl ?--root DIR? ?--version V?"; exit 2 }
        }
    }
    if {[catch {mezadd::release::cut $root $v} r]} { puts stderr $r; exit 1 }
    puts "release: $r, tagged v[mezadd::release::version $root $v]"
}
