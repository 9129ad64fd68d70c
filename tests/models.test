# Tests of the models sign-off configuration against the locked limits
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl pending.tcl]
set cases [file join $root tests cases]
set locked [file join $root signoff olka.limits.toml]
set models [file join $root signoff olka_models.toml]

# Differences in kit and corners between two configurations, as lines; none when they agree
proc differences {first second} {
    set one [spice::read_config $first]
    set two [spice::read_config $second]
    set lines {}
    if {[dict get $one kit] ne [dict get $two kit]} {
        lappend lines "kit [dict get $one kit] against [dict get $two kit]"
    }
    set corners [dict get $one corners]
    set others [dict get $two corners]
    if {[dict size $corners] == 0} {
        lappend lines "no corner in $first"
    }
    foreach name [lsort -unique [concat [dict keys $corners] [dict keys $others]]] {
        if {![dict exists $corners $name] || ![dict exists $others $name]} {
            lappend lines "corner $name is in one file only"
            continue
        }
        set a [dict get $corners $name]
        set b [dict get $others $name]
        foreach key [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
            set x [expr {[dict exists $a $key] ? [dict get $a $key] : "(none)"}]
            set y [expr {[dict exists $b $key] ? [dict get $b $key] : "(none)"}]
            if {$x ne $y} {
                lappend lines "corner $name $key $x against $y"
            }
        }
    }
    return $lines
}

test models-corners {the models configuration has exactly the locked kit and corners} -body {
    differences $locked $models
} -result {}

test models-cells {both configurations judge the same cells} -body {
    expr {[pending::library_cells $models] eq [pending::library_cells [file join $root signoff olka.toml]]}
} -result 1

test models-kind {the models configuration is of kind models and names itself apart} -body {
    set text [pending::slurp $models]
    list [regexp -line {^kind = "models"$} $text] [regexp -line {^name = "olka_models"$} $text]
} -result {1 1}

# The comparison itself, on stand-in configurations

test differences-temp {a corner one degree off is found} -body {
    differences $locked [file join $cases models_temp.toml]
} -result {{corner slow temp 125 against 124}}

test differences-missing-corner {a corner that is left out is found, whichever file lacks it} -body {
    list [differences $locked [file join $cases models_two_corners.toml]] \
        [differences [file join $cases models_two_corners.toml] $locked]
} -result {{{corner fast is in one file only}} {{corner fast is in one file only}}}

test differences-kit {another kit is found} -body {
    differences $locked [file join $cases char_nokit.toml]
} -match glob -result {{kit ihp-sg13g2 against nokit} *}

test differences-garbled {a configuration that cannot be read fails} -body {
    differences $locked [file join $cases models_garbled.toml]
} -returnCodes error -match glob -result {*cannot read*}

test differences-no-corner {a configuration without corners is never taken as equal} -body {
    differences [file join $cases models_no_corner.toml] [file join $cases models_no_corner.toml]
} -match glob -result {{no corner in *models_no_corner.toml}}

cleanupTests
