# Tests of the reset cell: races and pulses from the function, constraint decks, Liberty and Verilog
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench characterise.tcl]
source [file join $root bench verilog.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests reset]
file delete -force $scratch
file mkdir $scratch

set corner_typ [dict create name typ process tt vdd 1.2 temp 25]
testConstraint iverilog [expr {![catch {exec which iverilog}]}]
testConstraint ngspice [expr {![catch {exec which ngspice}]}]

proc netlist_folder {name files} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    dict for {cell case} $files {
        file copy [file join $::cases $case] [file join $folder $cell.spice]
    }
    return $folder
}

# Constraint deck output for count points
proc constraint_output {count {overrides {}}} {
    set text "Circuit: * stand-in\n"
    for {set point 0} {$point < $count} {incr point} {
        set figures [dict create bracketed 1 offset [expr {($point + 1) * 1e-11}]]
        if {[dict exists $overrides $point]} {
            set figures [dict merge $figures [dict get $overrides $point]]
        }
        dict for {name value} $figures {
            append text "olka_result $point $name $value\n"
        }
    }
    return $text
}

# Function

test races-reset {releasing the reset races only a falling input whose partner is high} -body {
    lmap race [cells::races olka_c2r_wk_1] {
        list [dict get $race reset] [dict get $race pin] [dict get $race input] [dict get $race when] [dict get $race level]
    }
} -result {{RESET_B A fall B 1} {RESET_B B fall A 1}}

test races-none {a cell with no reset has no races and no pulses} -body {
    list [cells::races olka_c2_wk_1] [cells::pulses olka_c2_wk_1] [cells::resets olka_c2_wk_1]
} -result {{} {} {}}

test pulses-reset {a pulse must clear the held 1 in both hold states} -body {
    cells::pulses olka_c2r_wk_1
} -result {{reset RESET_B sides {{A 0 B 1} {A 1 B 0}} others {A B}}}

test arcs-reset {the reset falls Z from every held or forced 1, and releases a rise when A and B are high} -body {
    lmap arc [cells::arcs olka_c2r_wk_1] {
        if {[dict get $arc pin] ne "RESET_B"} continue
        list [dict get $arc input] [dict get $arc edge] [dict get $arc when]
    }
} -result {{rise rise A&B} {fall fall A|B}}

test reset-not-forcing {a reset that leaves a state standing fails} -setup {
    dict set ::cells::table test_reset {ports {A B R Z VDD VSS} inputs {A B R} output Z
        rise {A & B} fall {!A & !B} resets {R}}
} -body {
    cells::resets test_reset
} -cleanup {
    dict unset ::cells::table test_reset
} -returnCodes error -result {cell test_reset does not force Z low with R low and A=0 B=1 R=0}

test reset-not-input {a reset that is not an input fails} -setup {
    dict set ::cells::table test_reset {ports {A B Z VDD VSS} inputs {A B} output Z
        rise {A & B} fall {!A & !B} resets {R}}
} -body {
    cells::resets test_reset
} -cleanup {
    dict unset ::cells::table test_reset
} -returnCodes error -result {cell test_reset has the reset R, which is not an input}

test udp-reset {the model's table forces 0 with the reset low, whatever the other inputs} -body {
    lmap row [cells::udp_rows olka_c2r_wk_1] {
        lassign $row levels state out
        if {[lindex $levels 2] ne "0"} continue
        string cat [join $levels ""] $state $out
    }
} -result {000?0 010?0 100?0 110?0 0x0?0 1x0?0 x00?0 x10?0 xx0?0}

# Decks

test plan-reset {the reset cell gets one race deck per racing pin and one pulse deck per hold state} -body {
    set options [dict create netlists [netlist_folder plan {olka_c2r_wk_1 char_c2r.spice}] work [file join $scratch work]]
    set corner [spice::corner [spice::read_config [file join $root signoff olka.limits.toml]] typ]
    set runs {}
    foreach run [characterise::plan $options $corner olka_c2r_wk_1] {
        if {[dict get $run kind] ni {race pulse}} continue
        lappend runs [list [dict get $run kind] [file tail [dict get $run folder]] \
            [regexp -all -line {^repeat 12$} [dict get $run deck]]]
    }
    set runs
} -result {{race RESET_B_A_fall_B1 16} {race RESET_B_B_fall_A1 16} {pulse RESET_B_pulse_A0_B1 4} {pulse RESET_B_pulse_A1_B0 4}}

test race-deck-order {the release leads the pin's edge by the offset, and passing means the released-first level} -body {
    set race [lindex [cells::races olka_c2r_wk_1] 0]
    set deck [spice::race_deck olka_c2r_wk_1 $corner_typ [file join $cases char_c2r.spice] $race {B 1} {2e-11}]
    list [regexp -line {^VRESET_B RESET_B 0 PWL\(0 0 \{edge-offset-reset_slew/1.2\} 0 } $deck] \
        [regexp -line {^VA A 0 PWL\(0 1.2 } $deck] [regexp -line {^VB B 0 1.2$} $deck] \
        [regexp -line {^  if zend > 0.6$} $deck]
} -result {1 1 1 1}

# Figures

test constraint-figures {offsets come back in ns, point by point} -body {
    characterise::constraint_figures [constraint_output 3] run 3
} -result {0.01 0.02 0.03}

test constraint-unbracketed {a point whose bracket does not hold fails and names the run} -body {
    characterise::constraint_figures [constraint_output 3 {1 {bracketed 0}}] run/race 3
} -returnCodes error -result {run/race: the output does not change sides within the bracket at point 1}

test constraint-missing {a point that never came fails} -body {
    characterise::constraint_figures [constraint_output 2] run 3
} -returnCodes error -result {ngspice gave no bracketed for point 2}

test constraint-garbled {a garbled offset fails} -body {
    characterise::constraint_figures [string map {"offset 2e-11" "offset 2e-1x"} [constraint_output 3]] run 3
} -returnCodes error -match glob -result {ngspice line 5 cannot be read: *}

test constraint-worst-both-orders {the worst side state is taken point by point, whichever comes first} -body {
    list [characterise::worst_constraint {{1 5 2} {3 4 2.5}}] [characterise::worst_constraint {{3 4 2.5} {1 5 2}}]
} -result {{3 5 2.5} {3 5 2.5}}

# Liberty and Verilog

# The reset cell's Liberty from canned figures
proc reset_cell {} {
    set entries {}
    foreach arc [cells::arcs olka_c2r_wk_1] {
        set figures {}
        for {set point 0} {$point < [llength $liberty::slews] * [llength $liberty::loads]} {incr point} {
            dict set figures $point [dict create delay 0.2 transition 0.05 energy 0.001 capacitance 0.002]
        }
        lappend entries [dict create arc $arc figures $figures capacitance 0.002]
    }
    set leakage [lmap state [cells::stable_states olka_c2r_wk_1] {list {*}$state 300.0 ""}]
    set rows {{0.1 0.2 0.3 0.4} {0.11 0.21 0.31 0.41} {0.12 0.22 0.32 0.42} {0.13 0.23 0.33 0.43}}
    set constraints {}
    foreach race [cells::races olka_c2r_wk_1] {
        lappend constraints [dict merge $race [dict create kind race values $rows]]
    }
    lappend constraints [dict create kind pulse reset RESET_B values {0.15 0.5 0.9 1.5}]
    set text [liberty::header olka_typ_1p20V_25C $::corner_typ 1]
    append text [characterise::cell_text olka_c2r_wk_1 10 $entries $leakage {} $constraints] "\}\n"
    return $text
}

test liberty-reset-constraints {RESET_B has recovery and removal against each falling partner and a low pulse width} -body {
    set cell [liberty::cell [liberty::parse [reset_cell]] olka_c2r_wk_1]
    set pin [lindex [liberty::groups $cell pin RESET_B] 0]
    lmap timing [liberty::groups $pin timing] {
        set table [lindex [dict get $timing groups] 0]
        list [liberty::attribute $timing related_pin] [liberty::attribute $timing timing_type] \
            [liberty::attribute $timing when ""] [dict get $table kind] \
            [string trim [lindex [split [lindex [liberty::attribute $table values] 0] ,] 0]]
    }
} -result {{A recovery_falling B rise_constraint 0.1} {A removal_falling B rise_constraint -0.1} {B recovery_falling A rise_constraint 0.1} {B removal_falling A rise_constraint -0.1} {RESET_B min_pulse_width {} fall_constraint 0.15}}

test liberty-reset-clear {the reset's fall arc is a clear, its rise arc combinational, both positive} -body {
    set cell [liberty::cell [liberty::parse [reset_cell]] olka_c2r_wk_1]
    set pin [lindex [liberty::groups $cell pin Z] 0]
    lmap timing [liberty::groups $pin timing] {
        if {[liberty::attribute $timing related_pin] ne "RESET_B"} continue
        list [liberty::attribute $timing timing_type] [liberty::attribute $timing timing_sense] \
            [liberty::attribute $timing when] [lindex [dict get [lindex [dict get $timing groups] 0] kind]]
    }
} -result {{combinational positive_unate A&B cell_rise} {clear positive_unate A|B cell_fall}}

test liberty-reset-sta {OpenSTA reads the reset cell's Liberty with no warning} -body {
    set path [file join $scratch reset.lib]
    spice::write $path [reset_cell]
    set script [file join $scratch read.tcl]
    spice::write $script "read_liberty $path\nexit\n"
    exec sta -no_init -no_splash -exit $script 2>@1
} -result {}

test verilog-reset-checks {the model's checks are the first point of each constraint table} -body {
    set library [liberty::parse [reset_cell]]
    verilog::checks $library olka_c2r_wk_1
} -result {{recrem RESET_B A fall B 0.1 -0.1} {recrem RESET_B B fall A 0.1 -0.1} {width RESET_B 0.15}}

test verilog-reset-missing-removal {a reset without its removal fails} -body {
    set text [regsub {related_pin : "A";(\s+)timing_type : removal_falling;} [reset_cell] {related_pin : "A";\1timing_type : hold_falling;}]
    verilog::checks [liberty::parse $text] olka_c2r_wk_1
} -returnCodes error -result {Liberty: olka_c2r_wk_1 has no removal of RESET_B against A falling}

test verilog-reset-simulates {Icarus runs the reset cell's model: reset, C-element, and a release that races nothing} -constraints iverilog -body {
    set library [liberty::parse [reset_cell]]
    set model [file join $scratch olka_c2r_wk_1.v]
    spice::write $model [verilog::text olka_c2r_wk_1 [verilog::delays $library olka_c2r_wk_1] test [verilog::checks $library olka_c2r_wk_1]]
    set bench [file join $scratch reset_tb.v]
    spice::write $bench "`timescale 1ns/1ps\nmodule tb; reg a = 1, b = 1, r = 1; wire z;\n\
        olka_c2r_wk_1 dut (.A(a), .B(b), .RESET_B(r), .Z(z));\n\
        initial begin #5 \$write(\"%b\", z); r = 0; #5 \$write(\"%b\", z); a = 0; #5 r = 1; #5 \$write(\"%b\", z);\n\
        a = 1; #5 \$write(\"%b\", z); b = 0; #5 \$write(\"%b\", z); a = 0; #5 \$display(\"%b\", z); \$finish; end\nendmodule\n"
    exec iverilog -o [file join $scratch reset.vvp] $bench $model
    string trim [exec vvp -n [file join $scratch reset.vvp]]
} -match glob -result {100110*}

# ngspice

# One race point at the lightest slews on a stand-in netlist; returns {bracketed offset_ns}
proc race_point {case} {
    set folder [file join $::scratch race_[file rootname $case]]
    set race [lindex [cells::races olka_c2r_wk_1] 0]
    set deck [spice::race_deck olka_c2r_wk_1 $::corner_typ [file join $::cases $case] $race {B 1} {1.86e-11}]
    spice::prepare $folder $deck
    set output [dict get [spice::run_all [list $folder] 1] $folder]
    set result [dict get [spice::parse $output 1 {bracketed offset}] 0]
    list [dict get $result bracketed] [expr {[dict get $result offset] * 1e9}]
}

test ngspice-race {the release must lead A's fall by tens of picoseconds for Z to end high} -constraints ngspice -body {
    lassign [race_point char_c2r.spice] bracketed offset
    list $bracketed [expr {$offset > 0.02 && $offset < 0.2}]
} -result {1 1}

test ngspice-reset-loses {with the reset PMOS alone the main stack holds Z high in reset, so the clear arc never crosses} -constraints ngspice -body {
    set folder [file join $scratch clear_pmos_only]
    set arc [lsearch -inline -index 1 [lmap arc [cells::arcs olka_c2r_wk_1] {list $arc [dict get $arc pin][dict get $arc edge]}] RESET_Bfall]
    set deck [spice::arc_deck olka_c2r_wk_1 $corner_typ [list [file join $cases char_c2r_pmos_only.spice]] [lindex $arc 0] {A 1 B 1} {1.86e-11} {1e-15}]
    spice::prepare $folder $deck
    set output [dict get [spice::run_all [list $folder] 1] $folder]
    set end [dict get [spice::parse $output 1 {output_end}] 0 output_end]
    characterise::check_settled $folder 0 [lindex $arc 0] 1.2 $end
} -returnCodes error -match glob -result {ngspice line *: Error: measure  delay  trig(TARG) : out of interval}

test ngspice-reset-wins {with the series NMOS the same clear arc settles low} -constraints ngspice -body {
    set folder [file join $scratch clear_series]
    set arc [lsearch -inline -index 1 [lmap arc [cells::arcs olka_c2r_wk_1] {list $arc [dict get $arc pin][dict get $arc edge]}] RESET_Bfall]
    set deck [spice::arc_deck olka_c2r_wk_1 $corner_typ [list [file join $cases char_c2r.spice]] [lindex $arc 0] {A 1 B 1} {1.86e-11} {1e-15}]
    spice::prepare $folder $deck
    set output [dict get [spice::run_all [list $folder] 1] $folder]
    set end [dict get [spice::parse $output 1 {output_end}] 0 output_end]
    characterise::check_settled $folder 0 [lindex $arc 0] 1.2 $end
} -result {}

cleanupTests
