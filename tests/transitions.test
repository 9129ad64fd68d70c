# Tests of the transition study, on hand-written ngspice output and stand-in results
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root study transitions.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# A path outside the repository for the command line to write
proc scratch {} {
    close [file tempfile path transitions.txt]
    return $path
}

# Exit code and output of the command line
proc run_transitions {args} {
    set code [catch {exec tclsh [file join $::root study transitions.tcl] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $code $output]
}

# Setups of the study and, for a cell with a fixture, the leaves study's driven one
proc all_setups {cell} {
    set setups [::transitions::setups $cell]
    if {[::cells::fixture $cell] ne ""} {
        lappend setups driven
    }
    return $setups
}

# Cells with logic, before any reference is registered
set logic_cells [lmap cell [::cells::names] {
    if {![::cells::has_logic $cell]} continue
    set cell
}]

# A run as plan gives it, at 1.2 V, 0.0234 pF and 5 ns
proc study_run {cell setup} {
    set events [::transitions::events $cell]
    set steps [::transitions::sequence $cell $events [::transitions::driven $setup]]
    return [dict create kind transient folder $cell/$setup/1.2_V_0.0234_pF_5_ns deck "" cell $cell setup $setup \
        vdd 1.2 load 0.0234 gap 5e-9 events $events steps $steps]
}

# ngspice output of a run in which every step settles at its rails
proc settled_output {run} {
    set vdd [dict get $run vdd]
    set events [dict get $run events]
    set text "Circuit: * [dict get $run cell] [dict get $run setup], stand-in output\n"
    set steps [dict get $run steps]
    for {set k 1} {$k < [llength $steps]} {incr k} {
        lassign [lindex $steps $k] vector output level index
        append text "$::spice::tag $k supply -2E-14\n"
        append text "$::spice::tag $k current -1E-08\n"
        append text "$::spice::tag $k output [expr {$output * $vdd}]\n"
        append text "$::spice::tag $k state [expr {(1 - $output) * $vdd}]\n"
        if {$index ne "" && [dict get [lindex $events $index] kind] eq "arc"} {
            append text "$::spice::tag $k delay 1.5E-10\n"
        }
    }
    return $text
}

# Records from the ngspice output of olka_ac2_wk_1 alone, edited by a string map
set ac2_log [slurp [case transitions_ac2_ngspice.txt]]
proc ac2_records {{edits {}}} {
    return [::transitions::figures [study_run olka_ac2_wk_1 alone] [string map $edits $::ac2_log]]
}

# Step 3 of olka_ac2_wk_1 is its A last, Z rise
set failed_delay_3 [list \
    "delay_3             =  1.720302e-10 targ=  1.525253e-08 trig=  1.508050e-08\n" \
    "Error: measure  delay_3  trig(TARG) : out of interval\nError: &delay_3: no such variable.\n meas tran delay_3 trig v(a) val=0.6 td=1.5e-08 rise=1 targ v(z) val=0.6 td=1.5e-08 rise=1 failed!\n" \
    "olka_result 3 delay 1.7203E-10\n" "olka_result 3 delay\n"]

proc arc {order edge delay {supply 10} {internal 10}} {
    return [dict create order $order edge $edge pin [lindex $order 0] delay_ns $delay supply_fj $supply internal_fj $internal]
}

proc ignored {order supply} {
    return [dict create order $order supply_fj $supply]
}

set bound [::transitions::read_results [case transitions_bound.txt]]
set ac2_results [::transitions::read_results [case transitions_ac2.txt]]
set library [::liberty::read_file [case transitions_c2.lib]]

# Comparisons of one kind as {cell what met}
proc compared {results kind} {
    set result {}
    foreach comparison [::transitions::comparisons $results $::library] {
        lassign $comparison found cell setup what figure reference error met
        if {$found eq $kind} {
            lappend result [list $cell $what $met]
        }
    }
    return $result
}

# Events

test transitions-events-c2 {a C-element has every order on both edges and four ignored edges} -body {
    lmap event [::transitions::events olka_c2_wk_1] {
        list [dict get $event kind] [dict get $event edge] [dict get $event order]
    }
} -result {{arc rise {A last}} {arc rise {B last}} {arc rise together} {arc fall {A last}} {arc fall {B last}} {arc fall together} {ignored rise {A rises}} {ignored rise {B rises}} {ignored fall {A falls}} {ignored fall {B falls}}}

test transitions-events-ac2-no-b-fall {olka_ac2_wk_1 falls on A alone, once per level of B, and never on B last} -body {
    lmap event [::transitions::events olka_ac2_wk_1] {
        if {[dict get $event kind] ne "arc" || [dict get $event edge] ne "fall"} continue
        list [dict get $event order] [dict get $event before] [dict get $event after]
    }
} -result {{{A last (B low)} {A 1 B 0} {A 0 B 0}} {{A last (B high)} {A 1 B 1} {A 0 B 1}}}

test transitions-events-ac2-ignored {A falling from both high moves Z of olka_ac2_wk_1, so it is no ignored edge} -body {
    lmap event [::transitions::events olka_ac2_wk_1] {
        if {[dict get $event kind] ne "ignored"} continue
        dict get $event order
    }
} -result {{A rises} {B rises} {B falls}}

test transitions-events-arc-edges {an arc moves Z and an ignored edge leaves it, for every cell} -body {
    set wrong {}
    foreach cell $logic_cells {
        foreach event [::transitions::events $cell] {
            set next [::cells::next $cell [dict get $event after] [dict get $event old]]
            set moves [expr {[dict get $event kind] eq "arc"}]
            if {$next != ($moves ? 1 - [dict get $event old] : [dict get $event old])} {
                lappend wrong "$cell [dict get $event order] [dict get $event edge]"
            }
        }
    }
    set wrong
} -result {}

# Steps

test transitions-sequence-every-event {every event comes exactly once, from its inputs, old Z and neighbours' level} -body {
    set wrong {}
    foreach cell $logic_cells {
        set events [::transitions::events $cell]
        if {[llength $events] == 0} {
            lappend wrong "$cell has no event"
        }
        set inputs [dict get [::cells::logic $cell] inputs]
        foreach setup [all_setups $cell] {
            set shared [::transitions::driven $setup]
            set steps [::transitions::sequence $cell $events $shared]
            set counts [lrepeat [llength $events] 0]
            if {[lindex $steps 0 3] ne ""} {
                lappend wrong "$cell $setup: the starting state is an event"
            }
            for {set k 1} {$k < [llength $steps]} {incr k} {
                lassign [lindex $steps $k] vector output level index
                if {$index eq ""} continue
                lset counts $index [expr {[lindex $counts $index] + 1}]
                set event [lindex $events $index]
                set old [dict get $event old]
                lassign [lindex $steps $k-1] before held neighbours
                foreach name $inputs {
                    if {[dict get $before $name] != [dict get $event before $name]
                            || [dict get $vector $name] != [dict get $event after $name]} {
                        lappend wrong "$cell $setup step $k: [dict get $event order] from [dict values $before] to [dict values $vector]"
                    }
                }
                if {$held != $old} {
                    lappend wrong "$cell $setup step $k: [dict get $event order] with Z at $held"
                }
                if {$shared && $neighbours != $old} {
                    lappend wrong "$cell $setup step $k: [dict get $event order] with the neighbours at $neighbours"
                }
            }
            foreach count $counts event $events {
                if {$count != 1} {
                    lappend wrong "$cell $setup: [dict get $event order] [dict get $event edge] comes $count times"
                }
            }
        }
    }
    set wrong
} -result {}

test transitions-sequence-moves {each step moves one input, the neighbours, or every input of a together event} -body {
    set wrong {}
    foreach cell $logic_cells {
        set events [::transitions::events $cell]
        set inputs [dict get [::cells::logic $cell] inputs]
        foreach setup [all_setups $cell] {
            set steps [::transitions::sequence $cell $events [::transitions::driven $setup]]
            lassign [lindex $steps 0] vector output
            if {[::cells::standing $cell $vector] ne $output} {
                lappend wrong "$cell $setup starts from [dict values $vector], which does not force Z to $output"
            }
            for {set k 1} {$k < [llength $steps]} {incr k} {
                lassign [lindex $steps $k-1] before held neighbours
                lassign [lindex $steps $k] vector output level index
                set moved [llength [lmap name $inputs {
                    if {[dict get $before $name] == [dict get $vector $name]} continue
                    set name}]]
                set together [expr {$index ne "" && [dict get [lindex $events $index] order] eq "together"}]
                set wanted [expr {$together ? [llength $inputs] : 1}]
                if {$moved + ($level ne $neighbours) != $wanted || ($level ne $neighbours && ![::transitions::driven $setup])} {
                    lappend wrong "$cell $setup step $k moves $moved inputs and neighbours $neighbours to $level"
                }
                if {$output != [::cells::next $cell $vector $held]} {
                    lappend wrong "$cell $setup step $k gives Z $output"
                }
            }
        }
    }
    set wrong
} -result {}

test transitions-sequence-ac2 {olka_ac2_wk_1 alone in the order that the ngspice output below follows} -body {
    lmap step [::transitions::sequence olka_ac2_wk_1 [::transitions::events olka_ac2_wk_1] 0] {
        lassign $step vector output level index
        list [join [dict values $vector] {}] $output $index
    }
} -result {{00 0 {}} {11 1 2} {01 0 4} {11 1 0} {10 1 7} {00 0 3} {10 0 5} {11 1 1} {01 0 {}} {00 0 {}} {01 0 6}}

# Decks

test transitions-deck-delays {an arc step measures from its last input's edge to Z's, from the step's start} -body {
    set run [study_run olka_ac2_wk_1 alone]
    set deck [::transitions::deck olka_ac2_wk_1 alone [list [case transitions_ac2.spice]] 1.2 0.0234 5e-9 \
        [dict get $run events] [dict get $run steps]]
    regexp -all -inline -line {^meas tran delay_.*$} $deck
} -result {{meas tran delay_1 trig v(a) val=0.6 td=5e-09 rise=1 targ v(z) val=0.6 td=5e-09 rise=1} {meas tran delay_2 trig v(a) val=0.6 td=1e-08 fall=1 targ v(z) val=0.6 td=1e-08 fall=1} {meas tran delay_3 trig v(a) val=0.6 td=1.5e-08 rise=1 targ v(z) val=0.6 td=1.5e-08 rise=1} {meas tran delay_5 trig v(a) val=0.6 td=2.5e-08 fall=1 targ v(z) val=0.6 td=2.5e-08 fall=1} {meas tran delay_7 trig v(b) val=0.6 td=3.5e-08 rise=1 targ v(z) val=0.6 td=3.5e-08 rise=1}}

test transitions-deck-windows {every step has its supply, current, output and state, its window ends at the next step, and the run goes one time step past the last} -body {
    set run [study_run olka_ac2_wk_1 alone]
    set deck [::transitions::deck olka_ac2_wk_1 alone [list [case transitions_ac2.spice]] 1.2 0.0234 5e-9 \
        [dict get $run events] [dict get $run steps]]
    list [regexp -all -line {^meas tran (supply|current|output|state)_\d+ } $deck] \
        [regexp -line -inline {^meas tran supply_10 .*$} $deck] [regexp -line -inline {^meas tran state_4 .*$} $deck] \
        [regexp -line -inline {^tran .*$} $deck] [regexp -all -line {^echo olka_result \d+ delay \$&delay_\d+$} $deck]
} -result {40 {{meas tran supply_10 integ i(vdd) from=5e-08 to=5.5e-08}} {{meas tran state_4 find v(x1.x) at=2.5e-08}} {{tran 1p 5.50033e-08 0 3.33333e-12}} 5}

test transitions-deck-sources {each input steps at its step's time with the slew's ramp} -body {
    set run [study_run olka_ac2_wk_1 alone]
    set deck [::transitions::deck olka_ac2_wk_1 alone [list [case transitions_ac2.spice]] 1.2 0.0234 5e-9 \
        [dict get $run events] [dict get $run steps]]
    regexp -all -inline -line {^V[AB] .*$} $deck
} -result {{VA A 0 PWL(0 0 5e-09 0 5.161e-09 1.2 1e-08 1.2 1.0161e-08 0 1.5e-08 0 1.5161e-08 1.2 2.5e-08 1.2 2.5161e-08 0 3e-08 0 3.0161e-08 1.2 4e-08 1.2 4.0161e-08 0)} {VB B 0 PWL(0 0 5e-09 0 5.161e-09 1.2 2e-08 1.2 2.0161e-08 0 3.5e-08 0 3.5161e-08 1.2 4.5e-08 1.2 4.5161e-08 0 5e-08 0 5.0161e-08 1.2)}}

test transitions-deck-shared {the shared setup holds the leaf in the surroundings of its Liberty, with no source of its own for the neighbours} -body {
    set run [study_run olka_c2sk_1 shared]
    set deck [::transitions::deck olka_c2sk_1 shared [list [case transitions_c2sk.spice] [case transitions_skfoot.spice]] \
        1.2 0.0234 5e-9 [dict get $run events] [dict get $run steps]]
    list [expr {[string first [::spice::surroundings olka_c2sk_1] $deck] >= 0}] [regexp -all -line {^XF } $deck] \
        [regexp -all -line {^V(N|DDN) } $deck] [regexp -all -line {^meas tran neighbour_} $deck]
} -result {1 0 0 0}

test transitions-deck-driven {the driven setup puts three neighbours on the foot, their inputs on N and their supply apart} -body {
    set run [study_run olka_c2sk_1 driven]
    set deck [::transitions::deck olka_c2sk_1 driven [list [case transitions_c2sk.spice] [case transitions_skfoot.spice]] \
        1.2 0.0234 5e-9 [dict get $run events] [dict get $run steps] 3]
    list [regexp -all -inline -line {^X.*$} $deck] [regexp -all -inline -line {^VDDN .*$} $deck] \
        [regexp -all -inline -line {^VN .*$} $deck]
} -result {{{X1 A B P Q Z VDD VSS olka_c2sk_1} {XF P Q VDD VSS olka_skfoot_4} {XN1 N N P Q Z_1 VDDN VSS olka_c2sk_1} {XN2 N N P Q Z_2 VDDN VSS olka_c2sk_1} {XN3 N N P Q Z_3 VDDN VSS olka_c2sk_1}} {{VDDN VDDN 0 1.2}} {{VN N 0 PWL(0 0 1e-08 0 1.0161e-08 1.2 2e-08 1.2 2.0161e-08 0 3.5e-08 0 3.5161e-08 1.2 5e-08 1.2 5.0161e-08 0 6.5e-08 0 6.5161e-08 1.2)}}}

test transitions-gap-unknown {a supply with no gap fails} -body {
    ::transitions::gap 0.8
} -returnCodes error -result {no gap is given for a supply of 0.8 V}

# Records from ngspice output

test transitions-records-log {the ngspice output of a real run gives the records that run wrote} -body {
    set written [::transitions::select [concat [dict get $ac2_results arcs] [dict get $ac2_results ignored]] \
        olka_ac2_wk_1 alone 1.2 0.0234 5]
    set records [ac2_records]
    list [expr {[lmap record $records {lindex $record 1}] eq $written}] [lmap record $records {lindex $record 0}]
} -result {1 {arc arc arc arc arc ignored ignored ignored}}

test transitions-records-energy {energy is the window's charge less its leakage, and a rise leaves C V^2 out of the internal energy} -body {
    lmap record [lrange [ac2_records] 0 4] {
        set body [lindex $record 1]
        dict with body {}
        list $order $edge $delay_ns $supply_fj $internal_fj
    }
} -result {{{A last} rise 0.17203 40.7897 7.09372} {{B last} rise 0.170219 42.1132 8.41717} {together rise 0.182926 40.6154 6.91942} {{A last (B low)} fall 0.149884 13.4733 13.4733} {{A last (B high)} fall 0.147223 12.7763 12.7763}}

test transitions-records-every-cell {settled output gives one record per event, in the order of the events, for every cell and setup} -body {
    set wrong {}
    foreach cell $logic_cells {
        foreach setup [::transitions::setups $cell] {
            set run [study_run $cell $setup]
            set records [::transitions::figures $run [settled_output $run]]
            set got [lmap record $records {list [lindex $record 0] [dict get [lindex $record 1] order]}]
            set wanted [lmap event [dict get $run events] {list [dict get $event kind] [dict get $event order]}]
            if {$got ne $wanted} {
                lappend wrong "$cell $setup: $got"
            }
        }
    }
    set wrong
} -result {}

# Z that never crosses 50% in its window

test transitions-never-crosses-parse {a failed delay measure leaves its step without a delay} -body {
    lassign [::transitions::parse [string map $failed_delay_3 $ac2_log] ac2] results missing
    list $missing [dict exists $results 3 delay] [dict keys [dict get $results 3]]
} -result {3 0 {supply current output state}}

test transitions-never-crosses {a failed delay measure names the order, Z and the window} -body {
    ac2_records $failed_delay_3
} -returnCodes error -result {olka_ac2_wk_1/alone/1.2_V_0.0234_pF_5_ns: A last, Z rise: Z never crosses 50% within the 5 ns after the last input}

test transitions-never-crosses-old-rail {a Z left at its old rail by a failed measure still names the order and the window} -body {
    ac2_records [concat $failed_delay_3 {"olka_result 3 output 1.2\n" "olka_result 3 output 3.7E-08\n" \
        "olka_result 3 state 3.99576E-07\n" "olka_result 3 state 1.2\n"}]
} -returnCodes error -match glob -result {*A last, Z rise*5 ns*}

test transitions-crossing-late {a crossing later than the gap less the ramp fails, with what was measured} -body {
    ac2_records {"olka_result 3 delay 1.7203E-10\n" "olka_result 3 delay 4.85E-09\n"}
} -returnCodes error -result {olka_ac2_wk_1/alone/1.2_V_0.0234_pF_5_ns: A last, Z rise: Z never crosses 50% within the 5 ns after the last input (measured 4.85e-09 s)}

test transitions-crossing-zero {a delay of zero is no delay} -body {
    ac2_records {"olka_result 3 delay 1.7203E-10\n" "olka_result 3 delay 0\n"}
} -returnCodes error -result {olka_ac2_wk_1/alone/1.2_V_0.0234_pF_5_ns: A last, Z rise: Z never crosses 50% within the 5 ns after the last input (measured 0 s)}

test transitions-crossing-late-fails {crossings past the window and at zero give no record} -body {
    lmap delay {4.85E-09 4.9E-09 7E-09 0 -1E-11} {
        catch {ac2_records [list "olka_result 3 delay 1.7203E-10\n" "olka_result 3 delay $delay\n"]}
    }
} -result {1 1 1 1 1}

test transitions-crossing-inside {a crossing just inside the gap less the ramp is a delay} -body {
    dict get [lindex [ac2_records {"olka_result 3 delay 1.7203E-10\n" "olka_result 3 delay 4.83E-09\n"}] 0 1] delay_ns
} -result 4.83

# Missing and garbled ngspice lines

test transitions-missing-supply {a step without its supply figure fails} -body {
    ac2_records {"olka_result 6 supply 1.29177E-15\n" ""}
} -returnCodes error -result {olka_ac2_wk_1/alone/1.2_V_0.0234_pF_5_ns: ngspice gave no supply for step 6}

test transitions-missing-current {a step without its current figure fails} -body {
    ac2_records {"olka_result 4 current -3.70609E-10\n" ""}
} -returnCodes error -result {olka_ac2_wk_1/alone/1.2_V_0.0234_pF_5_ns: ngspice gave no current for step 4}

test transitions-missing-output {a step without its output figure fails} -body {
    ac2_records {"olka_result 9 output 5.54926E-08\n" ""}
} -returnCodes error -result {olka_ac2_wk_1/alone/1.2_V_0.0234_pF_5_ns: ngspice gave no output for step 9}

test transitions-missing-state {a step without the state figure that every other step has fails} -body {
    ac2_records {"olka_result 6 state 1.19899\n" ""}
} -returnCodes error -match glob -result {*state*step 6*}

test transitions-missing-delay-line {an arc step with no delay line and no measure error fails} -body {
    ac2_records {"olka_result 5 delay 1.49884E-10\n" ""}
} -returnCodes error -match glob -result {*: A last (B low), Z fall*5 ns*}

test transitions-not-number {a figure that is not a number fails} -body {
    ac2_records {"olka_result 5 supply -1.13013E-14" "olka_result 5 supply -1.13013E-1x"}
} -returnCodes error -match glob -result {*: ngspice line * cannot be read: olka_result 5 supply -1.13013E-1x}

test transitions-bare-delay {a delay line with no value and no measure error fails} -body {
    ac2_records {"olka_result 3 delay 1.7203E-10" "olka_result 3 delay"}
} -returnCodes error -match glob -result {*: ngspice line * cannot be read: olka_result 3 delay}

test transitions-repeated {a figure given twice fails} -body {
    ac2_records {"olka_result 2 output 5.44697E-08\n" "olka_result 2 output 5.44697E-08\nolka_result 2 output 5.44697E-08\n"}
} -returnCodes error -match glob -result {*: ngspice line * repeats output of step 2}

test transitions-error-other-measure {an ngspice error about a measure other than a delay fails} -body {
    ac2_records {"supply_6            =" "Error: measure  supply_6  from(TRIG) : out of interval\nsupply_6 ="}
} -returnCodes error -match glob -result {*: ngspice line *: Error: measure  supply_6  from(TRIG) : out of interval}

test transitions-error-variable {a missing figure other than a delay fails on its error line} -body {
    ac2_records {"olka_result 4 current -3.70609E-10\n" "Error: &current_4: no such variable.\nolka_result 4 current\n"}
} -returnCodes error -match glob -result {*: ngspice line *: Error: &current_4: no such variable.}

test transitions-error-timestep {a transient that stopped fails} -body {
    ac2_records {"No. of Data Rows" "doAnalyses: TRAN:  Timestep too small; time = 2.1e-08\nNo. of Data Rows"}
} -returnCodes error -match glob -result {*: ngspice line *: doAnalyses: TRAN:  Timestep too small; time = 2.1e-08}

# Rails at a step's end

test transitions-output-high-past {Z 5.1% below its high rail at a step's end fails} -body {
    ac2_records {"olka_result 4 output 1.2\n" "olka_result 4 output 1.139\n"}
} -returnCodes error -result {olka_ac2_wk_1/alone/1.2_V_0.0234_pF_5_ns: step 4 leaves the output at 1.139 V, not within 5% of 1.2 V, after 5 ns}

test transitions-output-high-inside {Z 4.9% below its high rail is settled} -body {
    llength [ac2_records {"olka_result 4 output 1.2\n" "olka_result 4 output 1.141\n"}]
} -result 8

test transitions-output-low-past {Z 5.1% above its low rail at a step's end fails} -body {
    ac2_records {"olka_result 6 output 3.52402E-07" "olka_result 6 output 0.061"}
} -returnCodes error -result {olka_ac2_wk_1/alone/1.2_V_0.0234_pF_5_ns: step 6 leaves the output at 0.061 V, not within 5% of 0 V, after 5 ns}

test transitions-output-low-inside {Z 4.9% above its low rail is settled} -body {
    llength [ac2_records {"olka_result 6 output 3.52402E-07" "olka_result 6 output 0.059"}]
} -result 8

test transitions-state-low-past {the state node 5.1% above its low rail fails} -body {
    ac2_records {"olka_result 4 state 9.64774E-06" "olka_result 4 state 0.061"}
} -returnCodes error -result {olka_ac2_wk_1/alone/1.2_V_0.0234_pF_5_ns: step 4 leaves the state node at 0.061 V, not within 5% of its rail, after 5 ns}

test transitions-state-low-inside {the state node 4.9% above its low rail is settled} -body {
    llength [ac2_records {"olka_result 4 state 9.64774E-06" "olka_result 4 state 0.059"}]
} -result 8

test transitions-state-high-past {the state node 5.1% below its high rail fails} -body {
    ac2_records {"olka_result 6 state 1.19899" "olka_result 6 state 1.139"}
} -returnCodes error -result {olka_ac2_wk_1/alone/1.2_V_0.0234_pF_5_ns: step 6 leaves the state node at 1.139 V, not within 5% of its rail, after 5 ns}

test transitions-state-high-inside {the state node 4.9% below its high rail is settled} -body {
    llength [ac2_records {"olka_result 6 state 1.19899" "olka_result 6 state 1.141"}]
} -result 8

# Results file

test transitions-results-read {a trimmed results file gives its run, arcs and ignored edges} -body {
    list [dict get $ac2_results command] [dict get $ac2_results date] [dict get $ac2_results commit] \
        [dict get $ac2_results run cells] [llength [dict get $ac2_results arcs]] [llength [dict get $ac2_results ignored]]
} -result {{tclsh study/transitions.tcl run, trimmed to olka_ac2_wk_1 at 1.2 V} 2026-12-23 bb07309 olka_ac2_wk_1 15 9}

test transitions-results-round-trip {what results_text writes, read_results reads back} -body {
    set path [scratch]
    set records [ac2_records]
    ::spice::write $path [::transitions::results_text "tclsh study/transitions.tcl run -out $path" [dict get $ac2_results run] $records]
    set results [::transitions::read_results $path]
    set head [gets [set file [open $path]]]
    close $file
    file delete $path
    list [expr {[dict get $results arcs] eq [lmap record [lrange $records 0 4] {lindex $record 1}]}] \
        [expr {[dict get $results ignored] eq [lmap record [lrange $records 5 end] {lindex $record 1}]}] \
        [expr {$head eq "# Generated by tclsh study/transitions.tcl run -out $path"}]
} -result {1 1 1}

test transitions-results-missing {a results file that does not exist fails} -body {
    ::transitions::read_results [case transitions_none.txt]
} -returnCodes error -result "[case transitions_none.txt]: no such file"

test transitions-results-no-generated {a results file without its Generated by line fails} -body {
    ::transitions::read_results [case transitions_results_no_generated.txt]
} -returnCodes error -result "[case transitions_results_no_generated.txt]: no Generated by line"

test transitions-results-no-date {a results file without its date line fails} -body {
    ::transitions::read_results [case transitions_results_no_date.txt]
} -returnCodes error -result "[case transitions_results_no_date.txt]: no date line"

test transitions-results-keys {an arc line short of a key fails} -body {
    ::transitions::read_results [case transitions_results_keys.txt]
} -returnCodes error -match glob -result {*transitions_results_keys.txt line 5: the arc line has keys cell setup vdd load gap_ns edge order pin side supply_fj internal_fj, not cell setup vdd load gap_ns edge order pin side delay_ns supply_fj internal_fj}

test transitions-results-word {a delay that is a word fails} -body {
    ::transitions::read_results [case transitions_results_word.txt]
} -returnCodes error -match glob -result {*transitions_results_word.txt line 5: delay_ns is not a number: fast}

test transitions-results-nan {a delay that is NaN fails} -body {
    ::transitions::read_results [case transitions_results_nan.txt]
} -returnCodes error -match glob -result {*transitions_results_nan.txt line 5: delay_ns is not a number: NaN}

test transitions-results-two-runs {a second run line fails} -body {
    ::transitions::read_results [case transitions_results_two_runs.txt]
} -returnCodes error -match glob -result {*transitions_results_two_runs.txt line 5: a second run line}

test transitions-results-no-run {a results file without a run line fails} -body {
    ::transitions::read_results [case transitions_results_no_run.txt]
} -returnCodes error -result "[case transitions_results_no_run.txt]: no run line"

test transitions-results-no-arc {a results file without an arc line fails} -body {
    ::transitions::read_results [case transitions_results_no_arc.txt]
} -returnCodes error -result "[case transitions_results_no_arc.txt]: no arc line"

test transitions-results-unknown {a line of another word fails} -body {
    ::transitions::read_results [case transitions_results_unknown.txt]
} -returnCodes error -match glob -result {*transitions_results_unknown.txt line 5: not a line of transition results: acr *}

# Worst and largest figures

test transitions-worst-a-slower {A last slower than B last is the worst, in the order given} -body {
    ::transitions::worst_delay [list [arc {A last} rise 0.21] [arc {B last} rise 0.2] [arc {A last} fall 0.19]]
} -result {0.21 {{A last, Z rise}}}

test transitions-worst-b-slower {B last slower than A last is the worst, coming second} -body {
    ::transitions::worst_delay [list [arc {A last} rise 0.2] [arc {B last} rise 0.21] [arc {A last} fall 0.19]]
} -result {0.21 {{B last, Z rise}}}

test transitions-worst-equal {two equal worst delays are both named} -body {
    ::transitions::worst_delay [list [arc {A last} rise 0.2] [arc {B last} rise 0.2] [arc {A last} fall 0.19]]
} -result {0.2 {{A last, Z rise} {B last, Z rise}}}

test transitions-worst-equal-written-apart {equal delays written differently are still equal} -body {
    ::transitions::worst_delay [list [arc {A last} fall 0.20] [arc {B last} fall 2e-1]]
} -result {0.20 {{A last, Z fall} {B last, Z fall}}}

test transitions-largest-first {largest takes the larger value when it comes first} -body {
    ::transitions::largest [list [arc {A last} rise 0.3] [arc {B last} rise 0.1]] delay_ns ::transitions::order_label
} -result {0.3 {{A last}}}

test transitions-largest-second {largest takes the larger value when it comes second} -body {
    ::transitions::largest [list [arc {A last} rise 0.1] [arc {B last} rise 0.3]] delay_ns ::transitions::order_label
} -result {0.3 {{B last}}}

test transitions-largest-empty {no figure at all fails} -body {
    ::transitions::largest {} delay_ns ::transitions::order_label
} -returnCodes error -result {no figures to take the largest delay_ns of}

test transitions-edge-energy-a-larger {the larger energy of an edge wins when it comes first, and the other edge is left out} -body {
    ::transitions::edge_energy [list [arc {A last} rise 0.2 42 9] [arc {B last} rise 0.2 41 8] [arc {A last} fall 0.2 60 60]] rise supply_fj
} -result {42 {{A last}}}

test transitions-edge-energy-b-larger {the larger energy of an edge wins when it comes second} -body {
    ::transitions::edge_energy [list [arc {A last} fall 0.2 13 13] [arc {A last} rise 0.2 90 90] [arc {B last} fall 0.2 14 14]] fall internal_fj
} -result {14 {{B last}}}

test transitions-edge-energy-equal {two equal energies of an edge are both named} -body {
    ::transitions::edge_energy [list [arc {A last} rise 0.2 42 9] [arc {B last} rise 0.2 41 9]] rise internal_fj
} -result {9 {{A last} {B last}}}

test transitions-worst-ignored-first {the larger ignored energy wins when it comes first, below zero too} -body {
    ::transitions::worst_ignored [list [ignored {A rises} -0.04] [ignored {B rises} -1.6] [ignored {B falls} -0.5]]
} -result {-0.04 {{A rises}}}

test transitions-worst-ignored-second {the larger ignored energy wins when it comes second} -body {
    ::transitions::worst_ignored [list [ignored {A rises} 0.66] [ignored {B falls} 1.45]]
} -result {1.45 {{B falls}}}

test transitions-order-delay {the delay of one order and edge} -body {
    set arcs [::transitions::arcs_at $ac2_results olka_ac2_wk_1 alone 1.2]
    list [::transitions::order_delay $arcs {B last} rise] [::transitions::order_delay $arcs {A last (B high)} fall]
} -result {0.170219 0.147223}

test transitions-order-delay-no-arc {the B to Z fall of olka_ac2_wk_1 is no arc, not a delay} -body {
    ::transitions::order_delay [::transitions::arcs_at $ac2_results olka_ac2_wk_1 alone 1.2] {B last} fall
} -result {no arc}

# Settling when the gap doubles

test transitions-settle-ac2 {the largest change of a real run's delays when the gap doubles} -body {
    format %.4g [::transitions::settle_change $ac2_results olka_ac2_wk_1 alone 1.2]
} -result 0.0006815

proc settle_results {nominal doubled} {
    set arcs {}
    foreach gap {5 10} delays [list $nominal $doubled] {
        foreach order {{A last} {B last}} delay $delays {
            lappend arcs [dict merge [arc $order rise $delay] [dict create cell c setup alone vdd 1.2 load 0.0234 gap_ns $gap]]
        }
    }
    return [dict create path settle.txt run [dict get $::ac2_results run] arcs $arcs]
}

test transitions-settle-first {the larger change wins when it comes first} -body {
    format %.4g [::transitions::settle_change [settle_results {0.2 0.3} {0.21 0.303}] c alone 1.2]
} -result 0.05

test transitions-settle-second {the larger change wins when it comes second, a fall as much as a rise} -body {
    format %.4g [::transitions::settle_change [settle_results {0.2 0.3} {0.202 0.27}] c alone 1.2]
} -result 0.1

test transitions-settle-count {a doubled gap with fewer arcs fails} -body {
    set results [settle_results {0.2 0.3} {0.2 0.3}]
    dict set results arcs [lrange [dict get $results arcs] 0 end-1]
    ::transitions::settle_change $results c alone 1.2
} -returnCodes error -result {settle.txt: c alone has 1 arcs with the gap doubled, 2 without}

test transitions-settle-order {a doubled gap with its arcs in another order fails} -body {
    set results [settle_results {0.2 0.3} {0.2 0.3}]
    set arcs [dict get $results arcs]
    dict set results arcs [list {*}[lrange $arcs 0 1] [lindex $arcs 3] [lindex $arcs 2]]
    ::transitions::settle_change $results c alone 1.2
} -returnCodes error -result {settle.txt: c alone has arcs in another order with the gap doubled}

# Second opinions at their bounds

test transitions-within-delay {a delay 1.99% off either way is within 2%, 2.01% is not} -body {
    lmap figure {0.20398 0.19602 0.20402 0.19598} {
        lassign [::transitions::within $figure 0.2 $::transitions::delay_limit] error met
        list [format %+.2f [expr {100 * $error}]] $met
    }
} -result {{+1.99 1} {-1.99 1} {+2.01 0} {-2.01 0}}

test transitions-within-energy {an energy 4.9% off either way is within 5%, 5.1% is not} -body {
    lmap figure {10.49 9.51 10.51 9.49} {
        lassign [::transitions::within $figure 10 $::transitions::energy_limit] error met
        list [format %+.1f [expr {100 * $error}]] $met
    }
} -result {{+4.9 1} {-4.9 1} {+5.1 0} {-5.1 0}}

test transitions-within-limits {the limits are 2% for delay and 5% for energy} -body {
    list $::transitions::delay_limit $::transitions::energy_limit
} -result {0.02 0.05}

test transitions-within-zero {a reference of zero fails} -body {
    ::transitions::within 0.1 0 0.02
} -returnCodes error -result {a reference of zero}

test transitions-compare-delay-bound {comparisons hold delays 1.99% off the Liberty within and 2.01% past, both ways} -body {
    compared $bound delay
} -result {{olka_c2_wk_1 {A last, Z rise} 1} {olka_c2_wk_1 {A last, Z fall} 1} {olka_c2_wk_1 {B last, Z rise} 0} {olka_c2_wk_1 {B last, Z fall} 0}}

test transitions-compare-internal-bound {comparisons hold internal energies 4.9% off the Liberty within and 5.1% past, both ways} -body {
    compared $bound internal
} -result {{olka_c2_wk_1 {A last, Z rise} 1} {olka_c2_wk_1 {A last, Z fall} 1} {olka_c2_wk_1 {B last, Z rise} 0} {olka_c2_wk_1 {B last, Z fall} 0}}

test transitions-compare-load-bound {comparisons hold a load's energy 4.9% off (C2 - C1) V^2 within and 5.1% past, both ways} -body {
    lmap comparison [::transitions::comparisons $bound $library] {
        lassign $comparison kind cell setup what figure reference error met
        if {$kind ne "load"} continue
        list $cell $what [format %.3f $reference] [format %+.1f [expr {100 * $error}]] $met
    }
} -result {{olka_c2_wk_1 {A last, Z rise} 59.616 +4.9 1} {olka_c2_wk_1 {B last, Z rise} 59.616 -5.1 0} {olka_c2_wk_1 {together, Z rise} 59.616 +5.1 0} {kit_c2 {A last, Z rise} 59.616 -4.9 1} {kit_c2 {B last, Z rise} 59.616 +0.0 1}}

test transitions-compare-together-left-out {the Liberty arc is held to the last-input orders, not to both inputs together} -body {
    lmap comparison [::transitions::comparisons $bound $library] {
        lassign $comparison kind cell setup what figure
        if {$kind ne "delay"} continue
        set figure
    }
} -result {0.20398 0.19602 0.20402 0.19598}

test transitions-liberty-setup {the shared leaf is compared with its neighbours holding, every other cell alone, and a foot rated for one leaf alone} -body {
    set table $::cells::table
    set result [lmap cell {olka_c2sk_1 olka_c2_wk_1 olka_c2_maj_1} {::transitions::liberty_setup $cell}]
    dict set ::cells::table olka_skfoot_4 rating 1
    lappend result [::transitions::liberty_setup olka_c2sk_1]
    set ::cells::table $table
    set result
} -result {shared alone alone alone}

test transitions-compare-ac2-no-b-fall {olka_ac2_wk_1 is compared on its three arcs, with no B last fall} -body {
    list [compared $ac2_results delay] [compared $ac2_results internal]
} -result {{{olka_ac2_wk_1 {A last, Z rise} 1} {olka_ac2_wk_1 {A last, Z fall} 1} {olka_ac2_wk_1 {B last, Z rise} 1}} {{olka_ac2_wk_1 {A last, Z rise} 1} {olka_ac2_wk_1 {A last, Z fall} 1} {olka_ac2_wk_1 {B last, Z rise} 1}}}

test transitions-compare-ac2-a-fall {the A fall of olka_ac2_wk_1 takes the slower of its two levels of B} -body {
    lmap comparison [::transitions::comparisons $ac2_results $library] {
        lassign $comparison kind cell setup what figure
        if {$what ne "A last, Z fall"} continue
        list $kind $figure
    }
} -result {{delay 0.149884} {internal 13.4733}}

test transitions-compare-no-second-load {a rise with no record at the second load fails} -body {
    set results $bound
    dict set results arcs [lmap record [dict get $bound arcs] {
        if {[dict get $record load] == 0.0648 && [dict get $record order] eq "B last"} continue
        set record
    }]
    ::transitions::comparisons $results $library
} -returnCodes error -match glob -result {*transitions_bound.txt: olka_c2_wk_1 alone has 0 records of B last, Z rise at 0.0648 pF}

test transitions-compare-no-figure {a Liberty arc with no figure fails} -body {
    set results $bound
    dict set results arcs [lmap record [dict get $bound arcs] {
        if {[dict get $record order] eq "A last" && [dict get $record edge] eq "fall"} continue
        set record
    }]
    ::transitions::comparisons $results $library
} -returnCodes error -match glob -result {*transitions_bound.txt: no figure of olka_c2_wk_1 for its arc from A, Z fall}

# The reference of kit cells

test transitions-reference-parts {the reference uses two NAND2 and one O21AI} -body {
    ::transitions::parts kit_c2
} -result {sg13g2_nand2_1 sg13g2_o21ai_1 sg13g2_nand2_1}

test transitions-makefile-parts {the Makefile extracts exactly the kit cells that the references use} -body {
    set makefile [slurp [file join $::root Makefile]]
    regexp -line {^KIT_PARTS\s*:=\s*(.*)$} $makefile -> listed
    set used {}
    foreach name [dict keys $::transitions::references] {
        lappend used {*}[::transitions::parts $name]
    }
    expr {[lsort -unique $used] eq [lsort [string trim $listed]]}
} -result 1

test transitions-reference-area {the reference's area is the sum of its parts' LEF sizes} -body {
    format %.4f [::transitions::reference_area [case transitions_kit.lef] kit_c2]
} -result 18.1440

test transitions-reference-area-missing {a part missing from the LEF fails} -body {
    ::transitions::reference_area [case cost_ab.lef] kit_c2
} -returnCodes error -match glob -result {*cost_ab.lef has no MACRO sg13g2_nand2_1}

test transitions-reference-register {the reference takes the function of olka_c2_wk_1 and no keeper} -body {
    ::transitions::register kit_c2
    list [::cells::stable_states kit_c2] [dict get [::cells::function kit_c2] keeper]
} -result {{{{A 0 B 0} 0} {{A 0 B 1} 0} {{A 0 B 1} 1} {{A 1 B 0} 0} {{A 1 B 0} 1} {{A 1 B 1} 1}} 0}

test transitions-reference-leakage {the mean over the six stable states of the kit cells' leakage at their pins' levels} -body {
    ::transitions::register kit_c2
    format %.4f [::transitions::reference_leakage [::liberty::read_file [case transitions_kit.lib]] [case transitions_parts] kit_c2]
} -result 506.6667

test transitions-reference-leakage-twice {a state that two leakage_power groups of a part hold for fails} -body {
    ::transitions::register kit_c2
    ::transitions::reference_leakage [::liberty::read_file [case transitions_kit_twice.lib]] [case transitions_parts] kit_c2
} -returnCodes error -result {Liberty: sg13g2_nand2_1 has 2 leakage_power groups for A=0 B=1 Y=1}

test transitions-reference-simulated-leakage {the reference's own leakage run gives the mean over its states that the real run wrote} -body {
    ::transitions::register kit_c2
    set run [dict create kind leakage folder kit_c2/leakage cell kit_c2 \
        corner [dict create process tt temp 25 vdd 1.2 name tt]]
    ::transitions::figures $run [slurp [case transitions_kit_leakage_ngspice.txt]]
} -result {{leakage {cell kit_c2 vdd 1.2 states 6 pw 283.541}}}

test transitions-reference-leakage-no-part {a part with no netlist fails} -body {
    ::transitions::register kit_c2
    ::transitions::reference_leakage [::liberty::read_file [case transitions_kit.lib]] $cases kit_c2
} -returnCodes error -match glob -result {cannot read *sg13g2_nand2_1.spice}

# Runs

test transitions-study-cells {cells without logic are left out and the reference comes last} -body {
    ::transitions::study_cells {olka_skfoot_4 olka_ac2_wk_1 olka_c2sk_1}
} -result {olka_ac2_wk_1 olka_c2sk_1 kit_c2}

test transitions-plan-reference {the reference runs at each supply with the gap and twice the gap, once more at 1.2 V, and once for leakage} -body {
    ::transitions::register kit_c2
    set runs [::transitions::plan [dict create netlists [case transitions_parts] work work] kit_c2]
    lmap run $runs {
        list [dict get $run kind] [file split [dict get $run folder]]
    }
} -result {{transient {work kit_c2 alone 1.2_V_0.0234_pF_5_ns}} {transient {work kit_c2 alone 1.2_V_0.0648_pF_5_ns}} {transient {work kit_c2 alone 1.2_V_0.0234_pF_10_ns}} {transient {work kit_c2 alone 0.9_V_0.0234_pF_10_ns}} {transient {work kit_c2 alone 0.9_V_0.0234_pF_20_ns}} {transient {work kit_c2 alone 0.6_V_0.0234_pF_40_ns}} {transient {work kit_c2 alone 0.6_V_0.0234_pF_80_ns}} {transient {work kit_c2 alone 0.45_V_0.0234_pF_200_ns}} {transient {work kit_c2 alone 0.45_V_0.0234_pF_400_ns}} {leakage {work kit_c2 leakage}}}

test transitions-plan-fixture-leakage {the shared leaf also runs once for leakage, alone on one foot without its neighbours} -body {
    set folder [file join [file dirname [scratch]] transitions_fixture_plan]
    file mkdir $folder
    file copy -force [case transitions_c2sk.spice] [file join $folder olka_c2sk_1.spice]
    file copy -force [case transitions_skfoot.spice] [file join $folder olka_skfoot_4.spice]
    set runs [::transitions::plan [dict create netlists $folder work work] olka_c2sk_1]
    set leakage [lsearch -all -inline -index 0 [lmap run $runs {list [dict get $run kind] $run}] leakage]
    set deck [dict get [lindex $leakage 0 1] deck]
    list [llength $leakage] [file split [dict get [lindex $leakage 0 1] folder]] \
        [llength [regexp -all -inline -line {^xneighbour\d } $deck]] [regexp -line {^XF P Q VDD VSS olka_skfoot_4$} $deck]
} -result {1 {work olka_c2sk_1 leakage} 0 1}

# Options

test transitions-options-check {check takes its results and Liberty} -body {
    set options [::transitions::options {check -results r.txt -lib l.lib}]
    list [dict get $options action] [dict get $options results] [dict get $options lib]
} -result {check r.txt l.lib}

test transitions-options-run {run takes its cells, with one job unless told} -body {
    set options [::transitions::options {run -netlists n -out o.txt olka_c2_wk_1 olka_ac2_wk_1}]
    list [dict get $options cells] [dict get $options jobs] [dict get $options netlists] [dict get $options out]
} -result {{olka_c2_wk_1 olka_ac2_wk_1} 1 n o.txt}

test transitions-options-no-results {check without -results fails} -body {
    ::transitions::options {check -lib l.lib}
} -returnCodes error -result "-results is missing\n$::transitions::usage"

test transitions-options-unknown {an unknown option fails} -body {
    ::transitions::options {check -results r.txt -lib l.lib -speed 2}
} -returnCodes error -result "bad option -speed\n$::transitions::usage"

test transitions-options-other-action {an option of run given to check fails} -body {
    ::transitions::options {check -results r.txt -lib l.lib -jobs 2}
} -returnCodes error -result "bad option -jobs\n$::transitions::usage"

test transitions-options-no-value {an option without its value fails} -body {
    ::transitions::options {check -lib l.lib -results}
} -returnCodes error -result "bad option -results\n$::transitions::usage"

test transitions-options-no-action {no action fails} -body {
    ::transitions::options {-results r.txt -lib l.lib}
} -returnCodes error -result "no action run or check\n$::transitions::usage"

test transitions-options-check-cell {check with a cell fails} -body {
    ::transitions::options {check -results r.txt -lib l.lib olka_c2_wk_1}
} -returnCodes error -result "check takes no cell: olka_c2_wk_1\n$::transitions::usage"

test transitions-options-no-cell {run with no cell fails} -body {
    ::transitions::options {run -netlists n -out o.txt}
} -returnCodes error -result "no cell named\n$::transitions::usage"

test transitions-options-jobs {a number of jobs that is not a positive integer fails} -body {
    lmap jobs {0 -1 two 1.5} {
        catch {::transitions::options [list run -netlists n -out o.txt -jobs $jobs olka_c2_wk_1]} message
        set message
    }
} -result {{-jobs must be a positive integer} {-jobs must be a positive integer} {-jobs must be a positive integer} {-jobs must be a positive integer}}

# Command line

test transitions-cli-check-within {check passes when every second opinion is within its limit} -body {
    lassign [run_transitions check -results [case transitions_ac2.txt] -lib [case transitions_c2.lib]] code output
    list $code [regexp -all -line {^transitions: (load|delay|internal) .* within$} $output] \
        [regexp -all -line {^transitions: 9 second opinions, 0 past their limit \(2% delay, 5% energy\)$} $output]
} -result {0 9 1}

test transitions-cli-check-past {check fails when a second opinion is past its limit, and names each} -body {
    lassign [run_transitions check -results [case transitions_bound.txt] -lib [case transitions_c2.lib]] code output
    list $code [regexp -all -line {^transitions: .* PAST$} $output] \
        [regexp -all -line {^transitions: 6 second opinions disagree$} $output] \
        [regexp -all -line {^transitions: delay    olka_c2_wk_1   alone  B last, Z fall .* -2\.01% PAST$} $output]
} -result {1 6 1 1}

test transitions-cli-no-action {the command line without an action fails with its usage} -body {
    run_transitions
} -result [list 1 "transitions: no action run or check\n$::transitions::usage"]

test transitions-cli-missing-results {check without -results fails} -body {
    run_transitions check -lib [case transitions_c2.lib]
} -result [list 1 "transitions: -results is missing\n$::transitions::usage"]

test transitions-cli-no-results-file {check on a results file that does not exist fails} -body {
    run_transitions check -results [case transitions_none.txt] -lib [case transitions_c2.lib]
} -result [list 1 "transitions: [case transitions_none.txt]: no such file"]

test transitions-cli-nokit {run with a configuration naming kit nokit fails before any simulation and writes nothing} -body {
    set out [scratch]
    file delete $out
    lassign [run_transitions run -netlists $cases -out $out -work [file join [file dirname $out] transitions_work] \
        -config [case char_nokit.toml] olka_c2_wk_1] code output
    list $code $output [file exists $out]
} -result [list 1 "transitions: [case char_nokit.toml]: kit \"nokit\" is not supported; the study knows only ihp-sg13g2" 0]

cleanupTests
