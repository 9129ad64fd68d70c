# Tests of the foot bench deck on stand-in leaves
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests foot]
file delete -force $scratch
file mkdir $scratch

# The deck as signoff runs it: its title, then models, supply, cells, and the rest
# Runs are kept by leaf and deck, since several cases read the same run
set runs {}
proc foot_run {leaf {deck foot.cir} {feet foot_feet.spice}} {
    if {[dict exists $::runs $leaf $deck]} {
        return [dict get $::runs $leaf $deck]
    }
    set file [open [file join $::root bench $deck]]
    set lines [split [read $file] \n]
    close $file
    set models [::spice::models]
    set text "[lindex $lines 0]\n"
    append text ".lib \"[dict get $models library]\" mos_tt\n.param vdd=1.2\n.temp 25\n"
    foreach name [list $leaf $feet] {
        append text ".include \"[file join $::cases $name]\"\n"
    }
    append text [join [lrange $lines 1 end] \n]
    set folder [file join $::scratch [file rootname $deck]_[file rootname $leaf]]
    ::spice::prepare $folder $text
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b deck.cir 2>@1} output]
    cd $here
    set figures {}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error|no such|could not|unable} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "ngspice printed $name = $value"
            }
            dict set figures $name $value
        }
    }
    set prefix [expr {$deck eq "foot.cir" ? "" : "four_"}]
    if {$code || ![dict exists $figures ${prefix}written] || ![dict exists $figures ${prefix}held]} {
        error "the foot bench gave no verdict for $leaf"
    }
    dict set ::runs $leaf $deck $figures
    return $figures
}

proc figure {figures name} {
    return [dict get $figures $name]
}

test foot-good {the drawn leaf on its foot is written and held with positive margins} -body {
    set figures [foot_run foot_leaf.spice]
    list [figure $figures written] [figure $figures held] \
        [expr {[figure $figures written_margin_mv] > 100 && [figure $figures written_margin_mv] < 1200}] \
        [expr {[figure $figures held_margin_mv] > 100 && [figure $figures held_margin_mv] < 1200}]
} -result {1 1 1 1}

test foot-worst-write-second {the write margin is the smaller one when write up is weaker} -body {
    set figures [foot_run foot_leaf.spice]
    set down [figure $figures write_down_margin_mv]
    set up [figure $figures write_up_margin_mv]
    list [expr {$up < $down}] [expr {[figure $figures written_margin_mv] == $up}]
} -result {1 1}

test foot-worst-write-first {the write margin is the smaller one when write down is weaker} -body {
    set figures [foot_run foot_leaf_weak_pulldown.spice]
    set down [figure $figures write_down_margin_mv]
    set up [figure $figures write_up_margin_mv]
    list [expr {$down < $up}] [expr {[figure $figures written_margin_mv] == $down}]
} -result {1 1}

test foot-worst-hold {the hold margin is the least of the four hold cases} -body {
    set figures [foot_run foot_leaf.spice]
    set margins [lmap name {hold_high_a hold_high_b hold_low_a hold_low_b} {figure $figures ${name}_margin_mv}]
    expr {[figure $figures held_margin_mv] == [tcl::mathfunc::min {*}$margins]}
} -result 1

test foot-no-keeper {a leaf without keeper devices is not held, and its hold margin is negative} -body {
    set figures [foot_run foot_leaf_no_keeper.spice]
    list [figure $figures written] [figure $figures held] [expr {[figure $figures held_margin_mv] < 0}]
} -result {1 0 1}

test foot-strong-keeper {a keeper as strong as the stacks is not written, and its write margin is negative} -body {
    set figures [foot_run foot_leaf_strong_keeper.spice]
    list [figure $figures written] [expr {[figure $figures written_margin_mv] < 0}]
} -result {0 1}

test foot-missing-leaf {a missing leaf netlist fails the run} -body {
    foot_run foot_leaf_missing.spice
} -returnCodes error -match glob -result {ngspice: *}

test foot-four-neighbours {neighbours driven to the old state shrink the write margin but the leaf is still written} -body {
    set one [foot_run foot_leaf.spice]
    set four [foot_run foot_leaf.spice foot4.cir]
    list [figure $four four_written] [figure $four four_held] \
        [expr {[figure $four four_written_margin_mv] < [figure $one written_margin_mv]}]
} -result {1 1 1}

test foot-four-strong-keeper {four strong-keeper leaves are not written} -body {
    set figures [foot_run foot_leaf_strong_keeper.spice foot4.cir]
    list [figure $figures four_written] [expr {[figure $figures four_written_margin_mv] < 0}]
} -result {0 1}

test foot-decks-current {the committed decks are what bench/foot_deck.tcl writes} -body {
    set folder [file join $::scratch decks]
    file mkdir $folder
    exec tclsh [file join $::root bench foot_deck.tcl] $folder
    lmap name {foot.cir foot4.cir} {
        set file [open [file join $folder $name]]
        set built [read $file]
        close $file
        set file [open [file join $::root bench $name]]
        set committed [read $file]
        close $file
        expr {$built eq $committed}
    }
} -result {1 1}

cleanupTests
