# Leakage decks run in ngspice, and corners the characteriser must refuse
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench characterise.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests leakage]
file delete -force $scratch
file mkdir $scratch

set cell olka_c2_wk_1
set corner [spice::corner [spice::read_config [file join $root signoff olka.limits.toml]] typ]
set netlists [list [file join $cases char_c2.spice]]

# Run the characteriser as the Makefile does; returns {exit-code output}
proc run_characterise {args} {
    set code [catch {exec tclsh [file join $::root bench characterise.tcl] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $code $output]
}

# State as the tests print it, e.g. 01/Z1
proc state_label {vector held} {
    return "[join [dict values $vector] {}]/[dict get [cells::function $::cell] output]$held"
}

# 0 or 1 for a rail, else the volts as given
proc logic_level {volts vdd} {
    if {$volts == 0} {
        return 0
    }
    return [expr {$volts == $vdd ? 1 : $volts}]
}

# Operating points of a leakage deck in order, each as {label names}: the
# state its parameters hold at the op, and the figures echoed after it
proc deck_points {deck} {
    set vdd [dict get $::corner vdd]
    set inputs [dict get [cells::function $::cell] inputs]
    set levels {}
    if {[regexp -line {^\.param (.*)$} $deck -> params]} {
        foreach param $params {
            lassign [split $param =] name value
            dict set levels $name $value
        }
    }
    set points {}
    foreach line [split $deck \n] {
        if {[regexp {^alterparam (\w+)=(\S+)$} $line -> name value]} {
            dict set levels $name $value
        } elseif {$line eq "op"} {
            set vector {}
            foreach name $inputs {
                dict set vector $name [logic_level [dict get $levels level_$name] $vdd]
            }
            set held [logic_level [dict get $levels held] $vdd]
            lappend points [list [state_label $vector $held] {}]
        } elseif {[regexp {^echo olka_result (\d+) (\w+) } $line -> point name]} {
            if {$point != [llength $points] - 1} {
                error "the deck echoes point $point where point [expr {[llength $points] - 1}] is due"
            }
            lset points end 1 [list {*}[lindex $points end 1] $name]
        }
    }
    return $points
}

proc leakage_deck {} {
    return [spice::leakage_deck $::cell $::corner $::netlists]
}

# One ngspice run of the deck in its own folder, shared by the tests below
proc leakage_output {} {
    global leakage_output
    if {![info exists leakage_output]} {
        set folder [file join $::scratch $::cell leakage]
        spice::prepare $folder [leakage_deck]
        set leakage_output [dict get [spice::run_all [list $folder] 1] $folder]
    }
    return $leakage_output
}

# The deck

test leakage-deck-state-node {the state node is nodeset opposite the output, as drawn and as extracted} -body {
    set drawn [lindex [regexp -inline -line {^\.nodeset .*$} [leakage_deck]] 0]
    set extracted [lindex [regexp -inline -line {^\.nodeset .*$} \
        [spice::leakage_deck olka_c2_wk_1 $corner [list [file join $cases invariant_c2_wk_1.spice]]]] 0]
    set none [lindex [regexp -inline -line {^\.nodeset .*$} \
        [spice::leakage_deck olka_c2_wk_1 $corner [list [file join $cases invariant_no_state.spice]]]] 0]
    list $drawn $extracted $none
} -result {{.nodeset v(Z)={held} v(x1.x_)={1.2-held}} {.nodeset v(Z)={held} v(x1.x)={1.2-held}} {.nodeset v(Z)={held}}}

test leakage-deck-states {the deck holds every stable state exactly once} -body {
    set labels [lmap point [deck_points [leakage_deck]] {lindex $point 0}]
    set counts {}
    foreach state [cells::stable_states $cell] {
        set label [state_label {*}$state]
        lappend counts $label [llength [lsearch -all -exact $labels $label]]
    }
    list [llength $labels] $counts
} -result {6 {00/Z0 1 01/Z0 1 01/Z1 1 10/Z0 1 10/Z1 1 11/Z1 1}}

test leakage-deck-sources {each state reads the supply's current and that of every input held high} -body {
    set vdd [dict get $corner vdd]
    lmap point [deck_points [leakage_deck]] {
        lassign $point label names
        set sources {}
        if {"supply_current" in $names} {
            lappend sources VDD
        }
        foreach name [dict get [cells::function $cell] inputs] level [split [lindex [split $label /] 0] ""] {
            if {$level == 1 && "current_$name" in $names} {
                lappend sources $name
            }
        }
        list $label $sources
    }
} -result {{00/Z0 VDD} {01/Z0 {VDD B}} {01/Z1 {VDD B}} {10/Z0 {VDD A}} {10/Z1 {VDD A}} {11/Z1 {VDD A B}}}

# The run

test ngspice-leakage-sources {ngspice gives every state a current drawn from the supply and one for each input held high} -body {
    set results [spice::parse [leakage_output] 0 {}]
    set index 0
    lmap state [cells::stable_states $cell] {
        lassign $state vector held
        set figures [expr {[dict exists $results $index] ? [dict get $results $index] : {}}]
        incr index
        set sources {}
        if {[dict exists $figures supply_current] && [dict get $figures supply_current] < 0} {
            lappend sources VDD
        }
        dict for {name level} $vector {
            if {$level == 1 && [dict exists $figures current_$name]} {
                lappend sources $name
            }
        }
        list [state_label $vector $held] $sources
    }
} -result {{00/Z0 VDD} {01/Z0 {VDD B}} {01/Z1 {VDD B}} {10/Z0 {VDD A}} {10/Z1 {VDD A}} {11/Z1 {VDD A B}}}

# The stand-in leaks 330 to 380 pW in each state at typ
test ngspice-leakage-figures {the characteriser's figures cover every state in order, each between 100 pW and 1 nW} -body {
    set folder [file join $scratch $cell leakage]
    lmap figure [characterise::leakage_figures [leakage_output] $corner $cell $folder] {
        lassign $figure vector held power
        list [state_label $vector $held] [expr {$power > 100 && $power < 1000}]
    }
} -result {{00/Z0 1} {01/Z0 1} {01/Z1 1} {10/Z0 1} {10/Z1 1} {11/Z1 1}}

# Corners without a key the decks need

foreach {name key} {typ temp slow vdd fast process} {
    test corner-no-$key "a corner without $key stops the characteriser and writes no Liberty" -body {
        set out [file join $scratch olka_${name}.lib]
        list {*}[run_characterise -config [file join $cases char_corner_keys.toml] -corner $name \
            -netlists $cases -lef $scratch -area 5 -out $out -work [file join $scratch work] $cell] [file exists $out]
    } -result [list 1 "characterise: corner $name has no $key" 0]
}

file delete -force $scratch
cleanupTests
