# Tests of the characteriser: arcs from the function, output parsing, failures
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench characterise.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests characterise]
file delete -force $scratch
file mkdir $scratch

# ngspice runs of our own go to a temporary folder, one run folder each
set temporary [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] olka-characterise-[pid]]
file delete -force $temporary
file mkdir $temporary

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

# Arc deck output for every grid point, with figures that can be overridden
proc arc_output {overrides {level 1.2}} {
    set text "Circuit: * stand-in\n"
    set points [expr {[llength $liberty::slews] * [llength $liberty::loads]}]
    for {set point 0} {$point < $points} {incr point} {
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

test parse-nan {a figure of nan fails, since Tcl reads it as a double} -body {
    spice::parse "olka_result 0 delay 2.4E-10\nolka_result 0 transition nan\n" 1 {delay transition}
} -returnCodes error -result {ngspice line 2 cannot be read: olka_result 0 transition nan}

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

set points [expr {[llength $liberty::slews] * [llength $liberty::loads]}]
set last [expr {$points - 1}]

test settle-just-inside {a rising output 0.951 of the way up has settled} -body {
    set figures [characterise::arc_figures [arc_output [list $last {output_end 1.1412}]] $corner_typ $rise_arc stand-in]
    dict size $figures
} -result $points

test settle-just-past {a rising output 0.949 of the way up has not settled} -body {
    characterise::arc_figures [arc_output [list $last {output_end 1.1388}]] $corner_typ $rise_arc stand-in
} -returnCodes error -match glob -result "*did not settle at point $last*"

test settle-fall-just-inside {a falling output 0.049 of the way up has settled} -body {
    dict size [characterise::arc_figures [arc_output {3 {output_end 0.0588}} 0] $corner_typ $fall_arc stand-in]
} -result $points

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
    spice::prepare $folder [spice::arc_deck olka_c2_wk_1 $corner [list [file join $cases char_c2.spice]] \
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

# Asymmetric cell: decks and Liberty only for the arcs its function allows

# A folder of netlists under the names the characteriser looks for
proc netlist_folder {name files} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    dict for {cell case} $files {
        file copy [file join $::cases $case] [file join $folder $cell.spice]
    }
    return $folder
}

test plan-asymmetric {the asymmetric cell gets a deck for each allowed arc and side, and none from B to a falling Z} -body {
    set options [dict create netlists [netlist_folder ac2 {olka_ac2_wk_1 char_ac2.spice}] work [file join $scratch work]]
    set corner [spice::corner [spice::read_config [file join $root signoff olka.limits.toml]] typ]
    set arcs {}
    set titles {}
    foreach run [characterise::plan $options $corner olka_ac2_wk_1] {
        if {[dict get $run kind] ne "arc"} continue
        set arc [dict get $run arc]
        lappend arcs [list [dict get $arc pin] [dict get $arc input] [dict get $arc edge] [dict get $arc when] [dict get $run side]]
        lappend titles [lindex [split [dict get $run deck] \n] 0]
    }
    list $arcs [lsearch -all -inline $titles "* B * to fall*"]
} -result {{{A rise rise B {B 1}} {A fall fall {} {B 0}} {A fall fall {} {B 1}} {B rise rise A {A 1}}} {}}

# Timing groups of a pin in a Liberty cell, as {related_pin when tables}
proc timing_groups {cell pin} {
    lmap timing [liberty::groups [lindex [liberty::groups $cell pin $pin] 0] timing] {
        list [liberty::attribute $timing related_pin] [liberty::attribute $timing when ""] \
            [lmap group [dict get $timing groups] {dict get $group kind}]
    }
}

# Liberty of one cell from canned figures
proc canned_text {cell {capacitances {}}} {
    set entries {}
    foreach arc [cells::arcs $cell] {
        set edge [dict get $arc edge]
        set figures [characterise::arc_figures [arc_output {} [expr {$edge eq "rise" ? 1.2 : 0}]] \
            $::corner_typ $arc stand-in]
        lappend entries [dict create arc $arc figures $figures capacitance 0.003]
    }
    set leakage {}
    if {[cells::has_logic $cell]} {
        foreach state [cells::stable_states $cell] {
            lappend leakage [list {*}$state 300.0 ""]
        }
    } else {
        set leakage {{{} {} 200.0 {}}}
    }
    set text [liberty::header olka_typ_1p20V_25C $::corner_typ]
    append text [characterise::cell_text $cell 10 $entries $leakage $capacitances] "\}\n"
    return $text
}

proc canned_cell {cell {capacitances {}}} {
    return [liberty::cell [liberty::parse [canned_text $cell $capacitances]] $cell]
}

# Yosys reads the Liberty as the flow's synthesis does: black boxes, then white boxes
proc flow_yosys {text name} {
    set path [file join $::scratch $name.lib]
    spice::write $path $text
    set script "read_liberty -overwrite -setattr liberty_cell -lib $path; "
    append script "read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses $path"
    if {[catch {exec yosys -q -p $script 2>@1} output]} {
        return "fails: [lindex [regexp -inline -line {ERROR.*$} $output] 0]"
    }
    return reads
}

# The grid: the kit's drive-1 points, read from the kit's own Liberty, plus ours

# Slews and loads of the kit's drive-1 delay template at a corner's library
proc kit_grid {library} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
        [string map {olka_ sg13g2_stdcell_} $library].lib]
    set kit [liberty::read_file $path]
    set templates [liberty::groups $kit lu_table_template TIMING_DELAY_7x7ds1]
    if {[llength $templates] != 1} {
        error "$path has [llength $templates] templates TIMING_DELAY_7x7ds1"
    }
    set template [lindex $templates 0]
    lmap key {index_1 index_2} {
        lmap value [split [lindex [liberty::attribute $template $key] 0] ,] {string trim $value}
    }
}

# Points of a list that another list lacks, compared as numbers
proc lacking {points index} {
    lmap point $points {expr {[lsearch -real $index $point] < 0 ? $point : [continue]}}
}

test grid-kit-points {the grid holds every slew and load of the kit's drive-1 template at each corner} -body {
    set result {}
    foreach library {olka_typ_1p20V_25C olka_slow_1p08V_125C olka_fast_1p32V_m40C} {
        lassign [kit_grid $library] slews loads
        lappend result [llength $slews] [llength $loads] [lacking $slews $liberty::slews] [lacking $loads $liberty::loads]
    }
    set result
} -result {7 7 {} {} 7 7 {} {} 7 7 {} {}}

test grid-rising {the grid's slews and loads rise, with no point twice} -body {
    list [expr {$liberty::slews eq [lsort -real -unique $liberty::slews]}] \
        [expr {$liberty::loads eq [lsort -real -unique $liberty::loads]}] \
        [llength $liberty::slews] [llength $liberty::loads]
} -result {1 1 10 9}

test grid-lacking {a kit point left out is named} -body {
    lacking {0.001 0.0234 0.039} {0.001 0.039}
} -result 0.0234

test grid-committed {every table of the committed Liberty files is on the grid} -body {
    set off {}
    foreach path [glob [file join $root lib *.lib]] {
        set library [liberty::read_file $path]
        foreach cell [liberty::groups $library cell] {
            foreach pin [liberty::groups $cell pin] {
                foreach group [concat [liberty::groups $pin timing] [liberty::groups $pin internal_power]] {
                    foreach table [dict get $group groups] {
                        set grid [liberty::read_table $table]
                        if {[dict get $grid index_1] != $liberty::slews || [dict get $grid index_2] != $liberty::loads} {
                            lappend off "[file tail $path] [dict get $cell args] [dict get $table kind]"
                        }
                    }
                }
            }
        }
    }
    set off
} -result {}

test model-point {the Verilog delay point is the kit's second slew and load} -body {
    list $liberty::model_slew $liberty::model_load
} -result {0.0966 0.0234}

test liberty-flow-yosys {the flow's Yosys reads the state-holding cells as white boxes} -body {
    list [flow_yosys [canned_text olka_c2_wk_1] flow_wk] [flow_yosys [canned_text olka_c2sk_1 {P 0.0002 Q 0.0003}] flow_sk]
} -result {reads reads}

test liberty-flow-yosys-no-iq {without the internal IQ pin the flow's Yosys stops} -body {
    flow_yosys [regsub {pin \(IQ\) \{[^\}]*\}} [canned_text olka_c2_wk_1] ""] flow_no_iq
} -result {fails: ERROR: Can't resolve wire name IQ in olka_c2_wk_1.}

test liberty-asymmetric {the asymmetric cell's Liberty has exactly the arcs its function needs} -body {
    timing_groups [canned_cell olka_ac2_wk_1] Z
} -result {{A B {cell_rise rise_transition}} {A {} {cell_fall fall_transition}} {B A {cell_rise rise_transition}}}

test liberty-asymmetric-power {B has rise power only, and one capacitance} -body {
    set cell [canned_cell olka_ac2_wk_1]
    set power [lindex [liberty::groups [lindex [liberty::groups $cell pin Z] 0] internal_power] 1]
    set pin [lindex [liberty::groups $cell pin B] 0]
    list [liberty::attribute $power related_pin] [lmap group [dict get $power groups] {dict get $group kind}] \
        [liberty::attribute $pin capacitance] [liberty::attribute $pin rise_capacitance none]
} -result {B rise_power 0.003 none}

test liberty-inouts {the leaf's P and Q are inouts with a capacitance and nothing else} -body {
    set cell [canned_cell olka_c2sk_1 {P 0.0002 Q 0.0003}]
    lmap pin {P Q} {
        set group [lindex [liberty::groups $cell pin $pin] 0]
        list [dict get $group attributes] [llength [dict get $group groups]]
    }
} -result {{{direction inout capacitance 0.0002} 0} {{direction inout capacitance 0.0003} 0}}

test liberty-inout-missing {a leaf without a figure for Q fails} -body {
    canned_cell olka_c2sk_1 {P 0.0002}
} -returnCodes error -result {no run of olka_c2sk_1 gives the capacitance of Q}

test liberty-foot {the foot has area, one leakage and two inouts, and no function} -body {
    set cell [canned_cell olka_skfoot_4 {P 0.001 Q 0.002}]
    list [dict get $cell attributes] [lmap group [dict get $cell groups] {
        list [dict get $group kind] [dict get $group args] [dict get $group attributes]
    }]
} -result {{area 10 cell_leakage_power 200} {{pin P {direction inout capacitance 0.001}} {pin Q {direction inout capacitance 0.002}}}}

# Cells with and without logic

test foot-no-logic {the foot has no arcs, and its logic procs say it has none} -body {
    list [cells::arcs olka_skfoot_4] [catch {cells::statetable olka_skfoot_4} message] $message \
        [catch {cells::stable_states olka_skfoot_4} message] $message
} -result {{} 1 {cell olka_skfoot_4 has no logic function} 1 {cell olka_skfoot_4 has no logic function}}

test off-vectors {each of the leaf's inouts is held off by a vector that forces Z} -body {
    list [cells::off_vector olka_c2sk_1 P] [cells::standing olka_c2sk_1 [cells::off_vector olka_c2sk_1 P]] \
        [cells::off_vector olka_c2sk_1 Q] [cells::standing olka_c2sk_1 [cells::off_vector olka_c2sk_1 Q]]
} -result {{A 1 B 1} 1 {A 0 B 0} 0}

test off-vector-holding {an off vector in which the output holds fails} -setup {
    dict set ::cells::table test_sk {ports {A B P Z VDD VSS} inputs {A B} output Z rise {A & B} fall {!A & !B} inouts {P {A 1 B 0}}}
} -body {
    cells::off_vector test_sk P
} -cleanup {
    dict unset ::cells::table test_sk
} -returnCodes error -match glob -result {*does not force Z}

test signals {Verilog ports leave out the supplies and keep the cell's order} -body {
    list [cells::signals olka_c2sk_1] [cells::signals olka_skfoot_4] [cells::signals olka_c2_wk_1]
} -result {{A B P Q Z} {P Q} {A B Z}}

# Netlist ports

test ports-continued {ports continued on a + line are read} -body {
    set folder [netlist_folder plus {olka_c2_wk_1 char_ports_plus.spice}]
    file tail [characterise::netlist [dict create netlists $folder] olka_c2_wk_1]
} -result olka_c2_wk_1.spice

test ports-continued-wrong {a continuation line with the ports out of order fails} -body {
    set folder [netlist_folder plus_wrong {olka_c2_wk_1 char_ports_plus_wrong.spice}]
    characterise::netlist [dict create netlists $folder] olka_c2_wk_1
} -returnCodes error -match glob -result {*gives olka_c2_wk_1 the ports "A B VDD Z VSS"; expected "A B Z VDD VSS"}

test foot-netlist-missing {a leaf whose foot has no netlist stops the characteriser} -body {
    set out [file join $scratch olka_typ_1p20V_25C.lib]
    list {*}[run_characterise -corner typ -netlists [netlist_folder no_foot {olka_c2sk_1 char_sk.spice}] \
        -lef $scratch -area 5 -out $out -work [file join $scratch work] olka_c2sk_1] [file exists $out]
} -match glob -result {1 {*cannot read netlist */olka_skfoot_4.spice*} 0}

test foot-netlist-ports {a foot netlist with its supplies swapped stops the characteriser} -body {
    set out [file join $scratch olka_typ_1p20V_25C.lib]
    set folder [netlist_folder bad_foot {olka_c2sk_1 char_sk.spice olka_skfoot_4 char_foot_ports.spice}]
    list {*}[run_characterise -corner typ -netlists $folder -lef $scratch -area 5 -out $out \
        -work [file join $scratch work] olka_c2sk_1] [file exists $out]
} -match glob -result {1 {*gives olka_skfoot_4 the ports "P Q VSS VDD"; expected "P Q VDD VSS"*} 0}

test fixture-rating {the leaf carries its foot's rating, a cell with no fixture one, and a rating that is not a whole number fails} -body {
    set table $cells::table
    set result [list [cells::rating olka_c2sk_1] [cells::rating olka_c2_wk_1]]
    foreach rating {0 2.5 {}} {
        dict set cells::table olka_skfoot_4 rating $rating
        catch {cells::rating olka_c2sk_1} message
        lappend result $message
    }
    dict unset cells::table olka_skfoot_4 rating
    catch {cells::rating olka_c2sk_1} message
    set cells::table $table
    lappend result $message
} -result {4 1 {cell olka_skfoot_4 has the rating "0"; expected a whole number of leaves, 1 or more} {cell olka_skfoot_4 has the rating "2.5"; expected a whole number of leaves, 1 or more} {cell olka_skfoot_4 has the rating ""; expected a whole number of leaves, 1 or more} {cell olka_skfoot_4 has no rating}}

test fixture-in-decks {every deck of the leaf includes the foot and places it on P Q VDD VSS} -body {
    set options [dict create netlists [netlist_folder decks {olka_c2sk_1 char_sk.spice olka_skfoot_4 char_foot.spice}] \
        work [file join $scratch work]]
    set corner [spice::corner [spice::read_config [file join $root signoff olka.limits.toml]] typ]
    set result {}
    foreach run [characterise::plan $options $corner olka_c2sk_1] {
        set deck [dict get $run deck]
        set foot [regexp -inline -line {^XF .*$} $deck]
        set included [regexp -all -line {^\.include .*/olka_skfoot_4\.spice"$} $deck]
        dict lappend result [dict get $run kind] [list $included {*}$foot]
    }
    dict map {kind decks} $result {lsort -unique $decks}
} -result {arc {{1 {XF P Q VDD VSS olka_skfoot_4}}} pin {{1 {XF P free_Q VDD VSS olka_skfoot_4}} {1 {XF free_P Q VDD VSS olka_skfoot_4}}} leakage {{1 {XF P Q VDD VSS olka_skfoot_4}}}}

# Leakage with a fixture, and of the foot

proc sk_leakage_output {} {
    set text ""
    set point 0
    foreach state [cells::stable_states olka_c2sk_1] {
        set held [lindex $state 1]
        append text "olka_result $point supply_current -3e-10\nolka_result $point current_A -1e-11\n"
        append text "olka_result $point current_B -2e-11\nolka_result $point output_level [expr {$held * 1.2}]\n"
        foreach {node current level} {P -5e-12 1.2 Q 4e-12 0.0001 VDD 1e-10 1.2 VSS -9e-11 0} {
            append text "olka_result $point leaf_current_$node $current\nolka_result $point node_level_$node $level\n"
        }
        incr point
    }
    return $text
}

test leakage-leaf-alone {with a foot, the cell's own leakage is the power into it through every port} -body {
    set figures [characterise::leakage_figures [sk_leakage_output] $corner_typ olka_c2sk_1 stand-in]
    lmap state $figures {format "%.4g %.4g" [lindex $state 2] [lindex $state 3]}
} -result {{360 114} {384 138} {384 138} {372 126} {372 126} {396 150}}

proc foot_leakage_output {p q} {
    return "olka_result 0 supply_current -2e-10\nolka_result 0 level_P $p\nolka_result 0 level_Q $q\n"
}

test leakage-foot {the foot's one state counts the supply and has no figure of its own} -body {
    characterise::leakage_figures [foot_leakage_output 1.2 0] $corner_typ olka_skfoot_4 stand-in
} -result {{{} {} 240.0 {}}}

test leakage-foot-level-just-inside {a foot that leaves P at 0.91 of VDD holds it} -body {
    llength [characterise::leakage_figures [foot_leakage_output 1.092 0.108] $corner_typ olka_skfoot_4 stand-in]
} -result 1

test leakage-foot-level-just-past {a foot that leaves P at 0.89 of VDD does not hold it} -body {
    characterise::leakage_figures [foot_leakage_output 1.068 0] $corner_typ olka_skfoot_4 stand-in
} -returnCodes error -match glob -result {*leaves P at 1.068 V, not at 1.2 V}

test leakage-foot-q-just-past {a foot that leaves Q at 0.11 of VDD does not hold it} -body {
    characterise::leakage_figures [foot_leakage_output 1.2 0.132] $corner_typ olka_skfoot_4 stand-in
} -returnCodes error -match glob -result {*leaves Q at 0.132 V, not at 0 V}

# Inout charge runs

proc pin_output {output_end} {
    return "olka_result 0 rise_charge -2.4e-15\nolka_result 0 rise_end -1e-7\nolka_result 0 fall_charge 2.4e-15\nolka_result 0 fall_end 0\nolka_result 0 output_end $output_end\nolka_result 0 window 2e-9\nolka_result 0 held 1.2\n"
}

test pin-steady-current {the steady current at the window's end comes off the charge} -body {
    set figures [characterise::pin_figures [pin_output 1.2] $corner_typ olka_c2sk_1 stand-in]
    dict map {edge value} $figures {format %.4g $value}
} -result {rise 0.001833 fall 0.002}

test pin-state-just-inside {an output that ends 0.09 of VDD from its state has kept it} -body {
    dict size [characterise::pin_figures [pin_output 1.092] $corner_typ olka_c2sk_1 stand-in]
} -result 2

test pin-state-just-past {an output that ends 0.11 of VDD from its state has lost it} -body {
    characterise::pin_figures [pin_output 1.068] $corner_typ olka_c2sk_1 stand-in
} -returnCodes error -match glob -result {*moved Z from 1.2 V to 1.068 V}

# Run pin decks of the stand-in leaf and foot; returns pin -> {rise fall} in pF
proc measure_pins {name cases vectors} {
    set corner [spice::corner [spice::read_config [file join $::root signoff olka.limits.toml]] typ]
    set netlists [lmap case $cases {file join $::cases $case}]
    set folders {}
    dict for {pin vector} $vectors {
        set folder [file join $::temporary $name $pin]
        spice::prepare $folder [spice::pin_deck olka_c2sk_1 $corner $netlists $pin $vector [lindex $liberty::slews_si 0]]
        lappend folders $folder
    }
    set outputs [spice::run_all $folders 1]
    set result {}
    foreach pin [dict keys $vectors] folder $folders {
        dict set result $pin [characterise::pin_figures [dict get $outputs $folder] $corner olka_c2sk_1 $folder]
    }
    return $result
}

# Within 2% of a value in pF, on both edges
proc near {figures value} {
    expr {abs([dict get $figures rise] - $value) < 0.02 * $value && abs([dict get $figures fall] - $value) < 0.02 * $value}
}

test ngspice-pin-off {P and Q measured with their devices off see 2 fF, not the 52 fF behind the switch} -body {
    set figures [measure_pins off {char_sk.spice char_foot.spice} \
        [dict create P [cells::off_vector olka_c2sk_1 P] Q [cells::off_vector olka_c2sk_1 Q]]]
    list [near [dict get $figures P] 0.002] [near [dict get $figures Q] 0.002]
} -result {1 1}

test ngspice-pin-wrong-state {measured in the state that turns their switches on, P and Q would see 52 fF} -body {
    set figures [measure_pins on {char_sk.spice char_foot.spice} \
        [dict create P [cells::off_vector olka_c2sk_1 Q] Q [cells::off_vector olka_c2sk_1 P]]]
    list [near [dict get $figures P] 0.052] [near [dict get $figures Q] 0.052]
} -result {1 1}

# Small-signal runs of the foot

test admittance-just-inside {figures 4.9% apart a decade up give the lower one} -body {
    characterise::admittance_figures "olka_result 0 low_capacitance 1e-15\nolka_result 0 high_capacitance 1.049e-15\n" stand-in
} -result 0.001

test admittance-just-past {figures 5.1% apart a decade up fail} -body {
    characterise::admittance_figures "olka_result 0 low_capacitance 1e-15\nolka_result 0 high_capacitance 0.949e-15\n" stand-in
} -returnCodes error -match glob -result {*differs by 5.1%, more than 5%}

# Run the foot's small-signal decks on a stand-in; returns pin -> figure or error
proc measure_foot {name case} {
    set corner [spice::corner [spice::read_config [file join $::root signoff olka.limits.toml]] typ]
    set folders {}
    foreach pin {P Q} {
        set folder [file join $::temporary $name $pin]
        spice::prepare $folder [spice::admittance_deck olka_skfoot_4 $corner [list [file join $::cases $case]] $pin]
        lappend folders $folder
    }
    set outputs [spice::run_all $folders 1]
    set result {}
    foreach pin {P Q} folder $folders {
        if {[catch {characterise::admittance_figures [dict get $outputs $folder] $folder} value]} {
            set value [lindex [split $value :] end]
        } else {
            set value [format %.4g $value]
        }
        dict set result $pin $value
    }
    return $result
}

test ngspice-foot {the foot's pins at their own levels give their capacitances} -body {
    measure_foot foot char_foot.spice
} -result {P 0.003 Q 0.004}

test ngspice-foot-corner {a capacitance behind 10 Mohm is above its corner at 1 MHz and fails} -body {
    measure_foot slow char_foot_slow.spice
} -match glob -result {P { the capacitance a decade up differs by *%, more than 5%} Q 0.004}

# Second opinion on the inout capacitances: a small step in a transient

# Step of 10 mV around the pin's level with a 10 ps edge, then 3 ns to
# settle. A 2 ps edge over the 2 ps steps lost 1% of the charge on 3 fF.
set step_height 0.01
set step_edge 10e-12
set step_start 0.1e-9
set step_stop 3.1e-9
set step_corner [spice::corner [spice::read_config [file join $root signoff olka.limits.toml]] typ]

# Capacitance in pF seen by a source that steps pin around level, with the
# other elements of the deck in lines. The charge is taken less the final
# current over the window, and the edge's share of the resistive current is
# put back, so that a resistor in parallel with a capacitor comes out exact.
proc step_capacitance {name netlists lines pin level} {
    global step_height step_edge step_start step_stop step_corner
    set corner $step_corner
    set n spice::number
    set low [$n [expr {$level - $step_height / 2}]]
    set high [$n [expr {$level + $step_height / 2}]]
    set start [$n $step_start]
    set stop [$n $step_stop]

    set deck "* $pin step of [$n $step_height] V at [$n $level] V\n"
    append deck ".lib \"[dict get [spice::models] library]\" mos_[dict get $corner process]\n"
    foreach netlist $netlists {
        append deck ".include \"[file normalize $netlist]\"\n"
    }
    append deck ".temp [dict get $corner temp]\n"
    append deck "VDD VDD 0 [$n [dict get $corner vdd]]\nVSS VSS 0 0\n" $lines
    append deck "Vstep $pin 0 PWL(0 $low $start $low [$n [expr {$step_start + $step_edge}]] $high)\n"
    append deck ".control\nset num_threads=1\nset numdgt=9\n"
    append deck "tran 0.5p [$n [expr {$step_stop + 10e-12}]] 0 2p\n"
    append deck "meas tran before find i(vstep) at=$start\n"
    append deck "meas tran charge integ i(vstep) from=$start to=$stop\n"
    append deck "meas tran after find i(vstep) at=$stop\n"

    # The steady current can carry a thousand times the step's charge, more
    # than echo's six digits can take apart, so the sum is made in ngspice.
    # The source's current is negative while it charges the pin.
    set window [$n [expr {$step_stop - $step_start}]]
    set share [$n [expr {$step_edge / 2}]]
    append deck "let capacitance = (after*$window - charge + $share*(before - after))/[$n $step_height]\n"
    append deck "echo olka_result 0 capacitance \$&capacitance\n"
    append deck "quit\n.endc\n.end\n"

    set folder [file join $::scratch step $name]
    spice::prepare $folder $deck
    set results [spice::parse [dict get [spice::run_all [list $folder] 1] $folder] 1 capacitance]
    set capacitance [dict get $results 0 capacitance]
    if {$capacitance <= 0} {
        error "$folder: step capacitance of $capacitance F"
    }
    return [expr {$capacitance * 1e12}]
}

# Foot alone, the other pin left to it; P sits at VDD and Q at VSS
proc foot_step {name netlist pin} {
    set level [expr {[dict get {P 1 Q 0} $pin] * [dict get $::step_corner vdd]}]
    return [step_capacitance $name [list $netlist] "X1 P Q VDD VSS olka_skfoot_4\n" $pin $level]
}

# Leaf with its inputs at levels (A B) and the foot on the other pin only,
# as in the characteriser's charge run; the step sits at mid-supply
proc leaf_step {name netlists pin levels} {
    set vdd [dict get $::step_corner vdd]
    lassign $levels a b
    set lines "VA A 0 [expr {$a * $vdd}]\nVB B 0 [expr {$b * $vdd}]\n.nodeset v(Z)=[expr {$a * $vdd}]\n"
    append lines "X1 A B P Q Z VDD VSS olka_c2sk_1\n"
    append lines "XF [string map [list $pin free_$pin] {P Q VDD VSS}] olka_skfoot_4\n"
    return [step_capacitance $name $netlists $lines $pin [expr {$vdd / 2}]]
}

# The characteriser's figures in pF on the stand-ins, each run once
proc characteriser_figures {} {
    global characterised
    if {[info exists characterised]} {
        return $characterised
    }
    set foot [file join $::cases char_foot.spice]
    foreach pin {P Q} {
        set folder [file join $::scratch step ac_$pin]
        spice::prepare $folder [spice::admittance_deck olka_skfoot_4 $::step_corner [list $foot] $pin]
        dict set characterised foot $pin \
            [characterise::admittance_figures [dict get [spice::run_all [list $folder] 1] $folder] $folder]
    }
    set ramps [measure_pins ramp {char_sk.spice char_foot.spice} \
        [dict create P [cells::off_vector olka_c2sk_1 P] Q [cells::off_vector olka_c2sk_1 Q]]]
    dict for {pin edges} $ramps {
        dict set characterised leaf $pin [expr {([dict get $edges rise] + [dict get $edges fall]) / 2}]
    }
    return $characterised
}

# ok when figure lies within tolerance of the second opinion, else both in fF
proc verdict {figure opinion tolerance} {
    if {abs($figure - $opinion) <= $tolerance * $opinion} {
        return ok
    }
    return [format "off: %.4g fF against %.4g fF" [expr {$figure * 1e3}] [expr {$opinion * 1e3}]]
}

test verdict-limits {15% either side of the second opinion passes, just past it fails} -body {
    lmap figure {1.149 1.151 0.851 0.849} {verdict $figure 1.0 0.15}
} -result {ok {off: 1151 fF against 1000 fF} ok {off: 849 fF against 1000 fF}}

test verdict-limits-leaf {the leaf's 10% holds the same way} -body {
    lmap figure {1.099 1.101 0.901 0.899} {verdict $figure 1.0 0.10}
} -result {ok {off: 1101 fF against 1000 fF} ok {off: 899 fF against 1000 fF}}

test step-exact {a step on 100 kohm in parallel with 3 fF gives 3 fF} -body {
    set netlist [file join $scratch step rc.spice]
    file mkdir [file dirname $netlist]
    spice::write $netlist ".subckt step_rc P VSS\nR1 P VSS 100k\nC1 P VSS 3f\n.ends\n"
    format %.4f [expr {[step_capacitance rc [list $netlist] "X1 P VSS step_rc\n" P 0.6] * 1e3}]
} -result 3.0000

test step-floating {a step on a pin the deck never connects fails} -body {
    step_capacitance floating {} "" P 0.6
} -returnCodes error -match glob -result {*step capacitance of 0 F}

test step-missing-netlist {a step on a netlist that is not there fails} -body {
    step_capacitance missing [list [file join $scratch step none.spice]] "X1 P VSS step_rc\n" P 0.6
} -returnCodes error -match glob -result {*missing: ngspice failed*}

test step-foot {the foot's small-signal figures agree with a step at each pin's level} -body {
    set figures [characteriser_figures]
    lmap pin {P Q} {
        list $pin [verdict [dict get $figures foot $pin] [foot_step foot_$pin [file join $cases char_foot.spice] $pin] 0.15]
    }
} -result {{P ok} {Q ok}}

test step-foot-doubled {a foot figure twice too large is caught} -body {
    set figures [characteriser_figures]
    verdict [expr {2 * [dict get $figures foot P]}] [foot_step foot_doubled [file join $cases char_foot.spice] P] 0.15
} -match glob -result {off: 6* fF against 3* fF}

# The ramp's charge over the swing gives the average capacitance from VSS
# to VDD, and a step the value at one level. Junction capacitance changes
# steadily over the swing, so the value at mid-supply sits close to the
# average; on the extracted leaf at typ the two were within 1%. With the
# keeper on, the extracted leaf's step was 15 to 19% above the ramp figure,
# so 10% tells the two states apart on the drawn cell too.
test step-leaf {the leaf's ramp figures agree with a step at mid-supply with the keeper off} -body {
    set figures [characteriser_figures]
    set netlists [lmap case {char_sk.spice char_foot.spice} {file join $cases $case}]
    lmap {pin levels} {P {1 1} Q {0 0}} {
        list $pin [verdict [dict get $figures leaf $pin] [leaf_step leaf_$pin $netlists $pin $levels] 0.10]
    }
} -result {{P ok} {Q ok}}

# On the stand-in the keeper adds 50 fF, on the extracted leaf about 0.1 fF
test step-leaf-keeper-on {a step with the keeper on sees far more than the ramp figure} -body {
    set figures [characteriser_figures]
    set netlists [lmap case {char_sk.spice char_foot.spice} {file join $cases $case}]
    lmap {pin levels} {P {0 0} Q {1 1}} {
        list $pin [verdict [dict get $figures leaf $pin] [leaf_step on_$pin $netlists $pin $levels] 0.10]
    }
} -match glob -result {{P {off: 2* fF against 5* fF}} {Q {off: 2* fF against 5* fF}}}

file delete -force $temporary
file delete -force $scratch
cleanupTests
