# Tests of the characteriser: arcs from the function, output parsing, failures
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench characterise.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests characterise]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc arc_names {cell} {
    lmap arc [cells::arcs $cell] {
        string cat [dict get $arc pin] " " [dict get $arc input] " " [dict get $arc edge] " when {" [dict get $arc when] "}"
    }
}

# Run the characteriser as the Makefile does; returns {exit-code output}
proc run_characterise {args} {
    set code [catch {exec tclsh [file join $::root bench characterise.tcl] {*}$args 2>@1} output]
    return [list $code $output]
}

# Arc deck output for 25 points, with figures that can be overridden
proc arc_output {overrides {level 1.2}} {
    set text "Circuit: * stand-in\n"
    for {set point 0} {$point < 25} {incr point} {
        set figures [dict create delay 1e-10 transition 5e-11 supply_charge -1e-14 supply_end -1e-10 \
            input_charge -4e-15 input_end 0 output_end $level window 5e-09]
        if {[dict exists $overrides $point]} {
            set figures [dict merge $figures [dict get $overrides $point]]
        }
        dict for {name value} $figures {
            append text "olka_result $point $name $value\n"
        }
    }
    return $text
}

set corner_typ [dict create name typ process tt vdd 1.2 temp 25]
set rise_arc [dict create pin A input rise edge rise when B]
set fall_arc [dict create pin A input fall edge fall when !B]

# Arcs and their when, from the function

test arcs-symmetric {the C-element has exactly the four per-edge arcs} -body {
    arc_names olka_c2_wk_1
} -result {{A rise rise when {B}} {A fall fall when {!B}} {B rise rise when {A}} {B fall fall when {!A}}}

test arcs-majority {the majority gate has the same arcs as the weak-feedback cell} -body {
    expr {[arc_names olka_c2_maj_1] eq [arc_names olka_c2_wk_1]}
} -result 1

test arcs-asymmetric {B never makes Z fall in the asymmetric cell, and A falls it in every state of B} -body {
    arc_names olka_ac2_wk_1
} -result {{A rise rise when {B}} {A fall fall when {}} {B rise rise when {A}}}

test arcs-asymmetric-sides {the unconditional fall from A is measured in both states of B} -body {
    foreach arc [cells::arcs olka_ac2_wk_1] {
        if {[dict get $arc pin] eq "A" && [dict get $arc edge] eq "fall"} {
            return [dict get $arc sides]
        }
    }
} -result {{B 0} {B 1}}

test arcs-three-inputs {a three-input C-element gets a when on both other inputs} -setup {
    dict set ::cells::table test_c3 {ports {A B C Z VDD VSS} inputs {A B C} output Z rise {A & B & C} fall {!A & !B & !C}}
} -body {
    arc_names test_c3
} -cleanup {
    dict unset ::cells::table test_c3
} -result {{A rise rise when {B&C}} {A fall fall when {!B&!C}} {B rise rise when {A&C}} {B fall fall when {!A&!C}} {C rise rise when {A&B}} {C fall fall when {!A&!B}}}

test when-merges {side states that differ in one input join into one term} -body {
    list [cells::when {B C} {{B 1 C 0} {B 1 C 1}}] [cells::when {B C} {{B 0 C 0} {B 1 C 1}}] \
        [cells::when {B C} [cells::vectors {B C}]]
} -result {B (!B&!C)|(B&C) {}}

test walk-holds-output {the walk to a hold state never moves the output} -body {
    list [cells::walk olka_c2_wk_1 0 {A 0 B 1}] [cells::walk olka_c2_wk_1 1 {B 0 A 1}]
} -result {{{A 0 B 0} {A 0 B 1}} {{A 1 B 1} {A 1 B 0}}}

test statetable-asymmetric {the asymmetric cell holds only in A and not B} -body {
    cells::statetable olka_ac2_wk_1
} -result {{L L : - : L} {L H : - : L} {H L : - : N} {H H : - : H}}

test stable-states {both held values of the hold states are leakage states} -body {
    lmap state [cells::stable_states olka_c2_wk_1] {string cat [join [dict values [lindex $state 0]] ""] /Z [lindex $state 1]}
} -result {00/Z0 01/Z0 01/Z1 10/Z0 10/Z1 11/Z1}

test unknown-cell {a cell with no function fails} -body {
    cells::arcs olka_nothing_1
} -returnCodes error -match glob -result {*no function*}

# Parsing ngspice output

test parse-good {a clean output gives every figure} -body {
    spice::parse [slurp [file join $cases char_good.txt]] 2 {delay transition}
} -result {0 {delay 2.38991E-10 transition 1.68112E-10} 1 {delay 2.71914E-10 transition 1.7E-10}}

test parse-garbled {a garbled result line fails} -body {
    spice::parse [slurp [file join $cases char_garbled.txt]] 2 {delay transition}
} -returnCodes error -match glob -result {*cannot be read*}

test parse-failed-meas {a failed measurement fails} -body {
    spice::parse [slurp [file join $cases char_failed.txt]] 2 {delay transition}
} -returnCodes error -match glob -result {*Error: measure*}

test parse-missing {a figure that never came fails} -body {
    spice::parse [slurp [file join $cases char_short.txt]] 2 {delay transition}
} -returnCodes error -result {ngspice gave no delay for point 1}

test parse-repeated {a figure given twice fails} -body {
    spice::parse "olka_result 0 delay 1e-10\nolka_result 0 delay 2e-10\n" 1 delay
} -returnCodes error -match glob -result {*repeats delay*}

# Figures and their limits

test figures-units {delay in ns, internal energy less the load's CV2 in pJ, capacitance in pF} -body {
    set figures [characterise::arc_figures [arc_output {}] $corner_typ $rise_arc stand-in]
    set first [dict get $figures 0]
    list [format %.4g [dict get $first delay]] [format %.4g [dict get $first energy]] [format %.4g [dict get $first capacitance]]
} -result {0.1 0.01056 0.003333}

test settle-just-inside {a rising output 0.951 of the way up has settled} -body {
    set figures [characterise::arc_figures [arc_output {24 {output_end 1.1412}}] $corner_typ $rise_arc stand-in]
    dict size $figures
} -result 25

test settle-just-past {a rising output 0.949 of the way up has not settled} -body {
    characterise::arc_figures [arc_output {24 {output_end 1.1388}}] $corner_typ $rise_arc stand-in
} -returnCodes error -match glob -result {*did not settle at point 24*}

test settle-fall-just-inside {a falling output 0.049 of the way up has settled} -body {
    dict size [characterise::arc_figures [arc_output {3 {output_end 0.0588}} 0] $corner_typ $fall_arc stand-in]
} -result 25

test settle-fall-just-past {a falling output 0.051 of the way up has not settled} -body {
    characterise::arc_figures [arc_output {3 {output_end 0.0612}} 0] $corner_typ $fall_arc stand-in
} -returnCodes error -match glob -result {*did not settle at point 3*}

test transition-zero {a transition of zero is never written} -body {
    characterise::arc_figures [arc_output {7 {transition 0}}] $corner_typ $rise_arc stand-in
} -returnCodes error -match glob -result {*transition of 0 s at point 7*}

test worst-both-orders {the worst side state is taken point by point, whichever comes first} -body {
    set slow {0 {delay 2.0 energy 1.0} 1 {delay 1.0 energy 3.0}}
    set fast {0 {delay 1.0 energy 2.0} 1 {delay 2.0 energy 1.0}}
    list [characterise::worst [list $slow $fast]] [characterise::worst [list $fast $slow]]
} -result {{0 {delay 2.0 energy 2.0} 1 {delay 2.0 energy 3.0}} {0 {delay 2.0 energy 2.0} 1 {delay 2.0 energy 3.0}}}

proc leakage_output {level current} {
    set text ""
    set point 0
    foreach state [cells::stable_states olka_c2_wk_1] {
        set held [lindex $state 1]
        set out [expr {$point == 2 ? $level : $held * 1.2}]
        append text "olka_result $point supply_current -2e-10\nolka_result $point current_A $current\n"
        append text "olka_result $point current_B -1e-11\nolka_result $point output_level $out\n"
        incr point
    }
    return $text
}

test leakage-every-source {leakage adds the power of the inputs that sit at VDD} -body {
    set figures [characterise::leakage_figures [leakage_output 1.2 -5e-11] $corner_typ olka_c2_wk_1 stand-in]
    lmap state $figures {format %.4g [lindex $state 2]}
} -result {240 252 252 300 300 312}

test leakage-state-just-inside {a held 1 at 0.91 of VDD keeps its state} -body {
    llength [characterise::leakage_figures [leakage_output 1.092 -5e-11] $corner_typ olka_c2_wk_1 stand-in]
} -result 6

test leakage-state-just-past {a held 1 at 0.89 of VDD has lost its state} -body {
    characterise::leakage_figures [leakage_output 1.068 -5e-11] $corner_typ olka_c2_wk_1 stand-in
} -returnCodes error -match glob -result {*lost state 01/Z1*}

# Command line failures

test kit-nokit {a kit other than ihp-sg13g2 stops the characteriser} -body {
    run_characterise -config [file join $cases char_nokit.toml] -corner typ -netlists $cases -lef $scratch \
        -area 5 -out [file join $scratch olka_typ_1p20V_25C.lib] -work $scratch olka_c2_wk_1
} -match glob -result {1 {*kit "nokit" is not supported*}}

test netlist-missing {a missing netlist stops the characteriser and writes no Liberty} -body {
    set out [file join $scratch olka_typ_1p20V_25C.lib]
    spice::write $out "stale\n"
    list {*}[run_characterise -corner typ -netlists [file join $scratch none] -lef $scratch -area 5 \
        -out $out -work $scratch olka_c2_wk_1] [file exists $out]
} -match glob -result {1 {*cannot read netlist*} 0}

test lef-missing {a missing LEF is an error unless -area is given} -body {
    run_characterise -corner typ -netlists $cases -lef [file join $scratch none] \
        -out [file join $scratch olka_typ_1p20V_25C.lib] -work $scratch olka_c2_wk_1
} -match glob -result {1 {*for the area of olka_c2_wk_1*}}

test library-name {the output file must carry the corner's library name} -body {
    run_characterise -corner slow -netlists $cases -lef $scratch -area 5 \
        -out [file join $scratch olka_typ_1p20V_25C.lib] -work $scratch olka_c2_wk_1
} -match glob -result {1 {*must end in olka_slow_1p08V_125C.lib*}}

test missing-measurement {a stand-in whose output never moves fails on the missing measurement} -setup {
    file mkdir [file join $scratch stuck]
    file copy -force [file join $cases char_stuck.spice] [file join $scratch stuck olka_c2_wk_1.spice]
} -body {
    set out [file join $scratch olka_typ_1p20V_25C.lib]
    list {*}[run_characterise -corner typ -netlists [file join $scratch stuck] -lef $scratch -area 5 \
        -out $out -work [file join $scratch work] -jobs 2 olka_c2_wk_1] [file exists $out]
} -match glob -result {1 {*measure*delay*} 0}

# One real arc deck on a stand-in netlist with the kit's devices

testConstraint ngspice [expr {![catch {exec which ngspice}]}]

test ngspice-arc {delays of one arc grow with the load at every slew} -constraints ngspice -body {
    set folder [file join $scratch arc]
    set arc [lindex [cells::arcs olka_c2_wk_1] 0]
    set corner [spice::corner [spice::read_config [file join $root signoff olka.limits.toml]] typ]
    spice::prepare $folder [spice::arc_deck olka_c2_wk_1 $corner [file join $cases char_c2.spice] \
        $arc {B 1} $liberty::slews_si $liberty::loads_si]
    set output [dict get [spice::run_all [list $folder] 1] $folder]
    set rows [characterise::rows [characterise::arc_figures $output $corner $arc $folder] delay]
    set growing 1
    for {set i 0} {$i < 5} {incr i} {
        for {set j 1} {$j < 5} {incr j} {
            if {[lindex $rows $i $j] <= [lindex $rows $i $j-1]} {set growing 0}
        }
    }
    list $growing [expr {[lindex $rows 1 1] > 0.05 && [lindex $rows 1 1] < 1.0}]
} -result {1 1}

file delete -force $scratch
cleanupTests
