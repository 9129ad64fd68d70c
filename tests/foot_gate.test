# The feet's gate leakage: feet in a netlist, the power accounting, the second opinion and the results file
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root study foot_gate.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests foot_gate]
file delete -force $scratch
file mkdir $scratch

set corner [spice::corner [spice::read_config [file join $root signoff olka.limits.toml]] typ]

proc bytes {path} {
    set file [open $path rb]
    set data [read $file]
    close $file
    return $data
}

proc write_bytes {path data} {
    set file [open $path wb]
    puts -nonewline $file $data
    close $file
}

proc case {name} {
    return [file join $::cases $name]
}

# A netlist folder holding the given case files under the cells' names
proc netlists {name files} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    foreach {cell file} $files {
        file copy -force [case $file] [file join $folder $cell.spice]
    }
    return $folder
}

set standins [netlists standins {olka_c2_wk_1 invariant_c2_wk_1.spice olka_c2sk_1 invariant_c2sk_1.spice
    olka_skfoot_4 invariant_skfoot_4.spice}]

# Run the study as the Makefile would; returns {exit-code output}
proc run_foot_gate {args} {
    set code [catch {exec tclsh [file join $::root study foot_gate.tcl] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $code $output]
}

proc feet_of {folder cell} {
    return [foot_gate::feet [dict create netlists $folder] $cell [file join $::scratch moved $cell]]
}

# Feet in a netlist

test foot_gate-move {the feet of the private-foot cell are found and only their gates move} -body {
    set moved [foot_gate::move_gates [::spice::read_text [case invariant_c2_wk_1.spice]] olka_c2_wk_1]
    set text [dict get $moved text]
    list [lmap foot [dict get $moved feet] {
            list [dict get $foot device] [dict get $foot type] [dict get $foot source] \
                [format %.3g [dict get $foot w]] [format %.3g [dict get $foot l]]
        }] \
        [regexp -line {^\.global foot_olka_c2_wk_1_X3 foot_olka_c2_wk_1_X6$} $text] \
        [regexp -line {^X3 VDD foot_olka_c2_wk_1_X3 kp VDD sg13_lv_pmos ad=0\.19565p .* l=1\.3u pre_layout=0$} $text] \
        [regexp -line {^X6 VSS foot_olka_c2_wk_1_X6 kn VSS sg13_lv_nmos } $text] \
        [regexp -line {^X7 kn Z x VSS sg13_lv_nmos } $text] [llength [regexp -all -inline {foot_olka} $text]]
} -result {{{X3 pmos kp 1.5e-07 1.3e-06} {X6 nmos kn 1.5e-07 1.3e-06}} 1 1 1 1 4}

test foot_gate-deck-nodes {a foot's terminals are named as the leakage deck sees them, inside the cell or on the fixture's nodes} -body {
    set private [dict get [feet_of $standins olka_c2_wk_1] feet]
    set shared [feet_of $standins olka_c2sk_1]
    list [lmap foot $private {list [dict get $foot drain_node] [dict get $foot source_node] [dict get $foot bulk_node]}] \
        [lmap foot [dict get $shared feet] {list [dict get $foot cell] [dict get $foot drain_node] [dict get $foot source_node]}] \
        [lmap path [dict get $shared netlists] {file tail $path}]
} -result {{{VDD x1.kp VDD} {VSS x1.kn VSS}} {{olka_skfoot_4 VDD P} {olka_skfoot_4 VSS Q}} {olka_c2sk_1.spice olka_skfoot_4.spice}}

test foot_gate-extra {each foot gate gets a source at its supply's level and four figures} -body {
    set extra [foot_gate::extra [dict get [feet_of $standins olka_c2_wk_1] feet] 1.2]
    list [dict get $extra sources] [lrange [dict get $extra probes] 0 3]
} -result {{Vfoot_0 foot_olka_c2_wk_1_X3 0 0
Vfoot_1 foot_olka_c2_wk_1_X6 0 1.2
} {foot_0_gate vfoot_0#branch foot_0_drain v(VDD)}}

test foot_gate-no-pmos-foot {a cell whose long PMOS has its gate on VDD has no PMOS foot and fails} -body {
    feet_of [netlists no_pmos {olka_c2_wk_1 foot_gate_no_pmos_foot.spice}] olka_c2_wk_1
} -returnCodes error -match glob -result {olka_c2_wk_1 has no foot PMOS (gate on VSS) in *no_pmos/olka_c2_wk_1.spice}

test foot_gate-fixture-no-nmos {a shared leaf whose foot cell has no NMOS foot fails} -body {
    feet_of [netlists no_nmos {olka_c2sk_1 invariant_c2sk_1.spice olka_skfoot_4 foot_gate_skfoot_no_nmos.spice}] olka_c2sk_1
} -returnCodes error -match glob -result {olka_c2sk_1 has no foot NMOS (gate on VDD) in *olka_c2sk_1.spice, *olka_skfoot_4.spice}

test foot_gate-garbled {a foot with three terminals fails} -body {
    feet_of [netlists garbled {olka_c2_wk_1 foot_gate_garbled.spice}] olka_c2_wk_1
} -returnCodes error -match glob -result {*garbled/olka_c2_wk_1.spice: olka_c2_wk_1: X6 has 3 terminals; a sg13_lv_nmos has four}

test foot_gate-bad-length {a foot whose length cannot be read fails} -body {
    set text [string map {"w=0.15u l=1.3u" "w=0.15u l=1.3uu"} [::spice::read_text [case invariant_skfoot_4.spice]]]
    foot_gate::move_gates $text olka_skfoot_4
} -returnCodes error -result {cannot read "1.3uu" as a number}

test foot_gate-missing-netlist {a cell without a netlist fails} -body {
    feet_of [netlists empty {}] olka_c2_wk_1
} -returnCodes error -match glob -result {cannot read netlist *empty/olka_c2_wk_1.spice}

test foot_gate-no-subckt {a netlist without the cell's subcircuit fails} -body {
    foot_gate::move_gates [::spice::read_text [case invariant_skfoot_4.spice]] olka_c2_wk_1
} -returnCodes error -result {netlist has no .subckt olka_c2_wk_1}

test foot_gate-values {SPICE numbers with scale suffixes} -body {
    lmap text {1.3u 13.5f 0.15U 2meg 1e-6 -0.5m} {format %.4g [::spice::value $text]}
} -result {1.3e-06 1.35e-14 1.5e-07 2e+06 1e-06 -0.0005}

# Power accounting, on stand-in ngspice output

set standin_feet [list [dict create index 0 device X3 type pmos supply VSS] [dict create index 1 device X6 type nmos supply VDD]]

# Output of the plain and the moved run of olka_c2_wk_1 in every state. The
# plain run draws 250 pA from VDD. In the moved run VDD gives 150 pA and the
# NMOS gate source 100 pA, and the PMOS gate's 10 pA go into its 0 V source.
proc standin_output {kind {overrides {}}} {
    set values [dict create supply_current [expr {$kind eq "total" ? -2.5e-10 : -1.5e-10}] current_A 0 current_B 0]
    if {$kind eq "gate"} {
        set values [dict merge $values [dict create foot_0_gate 1e-11 foot_0_drain 1.2 foot_0_source 1.2 \
            foot_0_bulk 1.2 foot_1_gate -1e-10 foot_1_drain 0 foot_1_source 2e-6 foot_1_bulk 0]]
    }
    set values [dict merge $values $overrides]
    set text ""
    set point 0
    foreach state [cells::stable_states olka_c2_wk_1] {
        dict set values output_level [expr {[lindex $state 1] * 1.2}]
        dict for {name value} $values {
            append text "olka_result $point $name $value\n"
        }
        incr point
    }
    return $text
}

proc standin_figures {{overrides {}}} {
    foot_gate::figures olka_c2_wk_1 $::corner $::standin_feet [standin_output total] [standin_output gate $overrides] run
}

test foot_gate-accounting {both feet are charged at VDD: 1.2 V times 110 pA of 300 pW} -body {
    lsort -unique [lmap state [standin_figures] {
        list [format %.6g [dict get $state total]] [format %.6g [dict get $state feet]] [format %.4f [dict get $state share]] \
            [dict map {index cost} [dict get $state costs] {format %.6g $cost}]
    }]
} -result {{300 132 0.4400 {0 12 1 120}}}

test foot_gate-labels {every stable state in order} -body {
    lmap state [standin_figures] {dict get $state label}
} -result {00/Z0 01/Z0 01/Z1 10/Z0 10/Z1 11/Z1}

test foot_gate-pmos-sign {a PMOS foot whose gate current flows into the gate fails} -body {
    standin_figures {foot_0_gate -1e-11}
} -returnCodes error -result {run: state 00/Z0: the gate current of foot X3 (pmos) is 1e-11 A out of its source; it must flow out of the gate}

test foot_gate-nmos-sign {an NMOS foot whose gate current flows out of the gate fails} -body {
    standin_figures {foot_1_gate 1e-10 supply_current -4.5e-10}
} -returnCodes error -result {run: state 00/Z0: the gate current of foot X6 (nmos) is -1e-10 A out of its source; it must flow into the gate}

test foot_gate-total-moved {a moved run whose total differs from the plain run fails} -body {
    standin_figures {supply_current -1.6e-10}
} -returnCodes error -result {run: state 00/Z0: moving the gates changed the total from 300 to 312 pW}

test foot_gate-total-moved-inside {a difference of 0.09% passes} -body {
    format %.6g [dict get [lindex [standin_figures {supply_current -1.50225e-10}] 0] feet]
} -result 132

test foot_gate-missing-figure {a moved run without a foot's drain level fails} -body {
    foot_gate::figures olka_c2_wk_1 $corner $standin_feet [standin_output total] \
        [regsub -all -line {^olka_result \d foot_1_drain .*$} [standin_output gate] ""] run
} -returnCodes error -result {ngspice gave no foot_1_drain for point 0}

# Second opinion

test foot_gate-worst-order {the ratio furthest from 1 is picked in either order, and a non-positive ratio is furthest} -body {
    list [foot_gate::worst {{1.1 a} {0.85 b}}] [foot_gate::worst {{0.85 b} {1.1 a}}] \
        [foot_gate::worst {{1.5 a} {-1 b}}] [foot_gate::worst {{-1 b} {1.5 a}}]
} -result {{0.85 b} {0.85 b} {-1 b} {-1 b}}

# Opinions on one NMOS foot that costs 120 pW in two states. Ratios give the
# isolated device's power at its own length over the cell's figure, and at
# half and double length over the power scaled by area, per state.
proc standin_opinion {ratios} {
    set feet [list [dict create index 0 device X6 type nmos cell olka_c2_wk_1 w 0.15e-6 l 1.3e-6]]
    set states {}
    set powers {}
    set point 0
    foreach {same half double} $ratios {
        lappend states [dict create label state$point costs {0 120}]
        set own [expr {120 * $same}]
        dict set powers s${point}f0same $own
        dict set powers s${point}f0half [expr {0.5 * $own * $half}]
        dict set powers s${point}f0double [expr {2 * $own * $double}]
        incr point
    }
    set opinion [lindex [foot_gate::opinions $feet $states $powers] 0]
    list [lmap name {same half double} {
        lassign [dict get $opinion $name] ratio label
        list [format %.4f $ratio] $label
    }] [dict get $opinion agree]
}

test foot_gate-same-bound {the isolated foot agrees within 1.02 either way and not beyond} -body {
    lmap same [list 1.0199 1.0201 [expr {1 / 1.0199}] [expr {1 / 1.0201}]] {
        lindex [standin_opinion [list $same 1 1]] 1
    }
} -result {1 0 1 0}

test foot_gate-area-printed {area scaling is printed and does not judge, even far off} -body {
    lmap ratios [list {1 1.1499 1} {1 0.5 1} [list 1 1 [expr {1 / 1.1499}]] {1 1 3}] {
        lindex [standin_opinion $ratios] 1
    }
} -result {1 1 1 1}

test foot_gate-worst-state {each comparison reports its worst state, whichever comes first} -body {
    list [standin_opinion {1.01 0.9 1.05 1.001 0.88 1.1}] [standin_opinion {1.001 0.88 1.1 1.01 0.9 1.05}]
} -result {{{{1.0100 state0} {0.8800 state1} {1.1000 state1}} 1} {{{1.0100 state1} {0.8800 state0} {1.1000 state0}} 1}}

test foot_gate-single-deck {one isolated device per state, foot and length, each terminal on its own source} -body {
    set feet [dict get [feet_of $standins olka_c2_wk_1] feet]
    set states [list [dict create bias {foot_0_drain 1.2 foot_0_source 1.1999998 foot_0_bulk 1.2 foot_1_drain 0 foot_1_source 2.4e-6 foot_1_bulk 0}]]
    set single [foot_gate::single_deck olka_c2_wk_1 $corner $feet $states]
    set deck [dict get $single text]
    list [llength [dict get $single devices]] \
        [regexp -all -line {^Xs0f[01](same|half|double) d_\S+ g_\S+ s_\S+ b_\S+ sg13_lv_[np]mos } $deck] \
        [regexp -inline -all -line {^Xs0f1\S+ .* l=\S+} $deck] \
        [regexp -line {^Vs0f0same_s s_s0f0same 0 1.1999998$} $deck] [regexp -line {^Vs0f1half_g g_s0f1half 0 1.2$} $deck] \
        [regexp -line {^set num_threads=1$} $deck]
} -result {6 6 {{Xs0f1same d_s0f1same g_s0f1same s_s0f1same b_s0f1same sg13_lv_nmos ad=0.13105p pd=1.15u as=13.5f ps=0.33u w=0.15u l=1.3u} {Xs0f1half d_s0f1half g_s0f1half s_s0f1half b_s0f1half sg13_lv_nmos ad=0.13105p pd=1.15u as=13.5f ps=0.33u w=0.15u l=0.65u} {Xs0f1double d_s0f1double g_s0f1double s_s0f1double b_s0f1double sg13_lv_nmos ad=0.13105p pd=1.15u as=13.5f ps=0.33u w=0.15u l=2.6u}} 1 1 1}

test foot_gate-single-powers {an isolated device's power counts every terminal's source} -body {
    set devices [list [dict create name n levels {d 0 g 1.2 s 0 b 0}] [dict create name p levels {d 1.2 g 0 s 1.2 b 1.2}]]
    set text "olka_result 0 n_d 6e-11\nolka_result 0 n_g -1e-10\nolka_result 0 n_s 3e-11\nolka_result 0 n_b 1e-11\n"
    append text "olka_result 0 p_d -4e-12\nolka_result 0 p_g 1e-11\nolka_result 0 p_s -5e-12\nolka_result 0 p_b -1e-12\n"
    dict map {name power} [foot_gate::single_powers $text $devices] {format %.4g $power}
} -result {n 120 p 12}

# Liberty

test foot_gate-liberty {the Liberty's leakage of each state, by its when} -body {
    set states [lmap state [cells::stable_states olka_c2_wk_1] {dict create vector [lindex $state 0] held [lindex $state 1]}]
    foot_gate::liberty_values [liberty::read_file [case foot_gate_typ.lib]] olka_c2_wk_1 $states
} -result {346.165 366.262 332.587 340.321 359.893 325.266}

test foot_gate-liberty-short {a Liberty without one state's leakage fails} -body {
    set states [lmap state [cells::stable_states olka_c2_wk_1] {dict create vector [lindex $state 0] held [lindex $state 1]}]
    foot_gate::liberty_values [liberty::read_file [case foot_gate_short.lib]] olka_c2_wk_1 $states
} -returnCodes error -result {the Liberty gives olka_c2_wk_1 0 leakage values when A&B&Z}

test foot_gate-liberty-no-cell {a Liberty without the cell fails} -body {
    foot_gate::liberty_values [liberty::read_file [case foot_gate_short.lib]] olka_ac2_wk_1 {}
} -returnCodes error -result {Liberty: cell olka_ac2_wk_1 is not in the library}

# Results file

test foot_gate-results-read {a results file reads back} -body {
    set results [foot_gate::read_results [case foot_gate_results.txt]]
    list [dict get $results command] [llength [dict get $results states]] [lindex [dict get $results states] 1] \
        [lmap foot [dict get $results feet] {lindex $foot 1}]
} -result {{tclsh study/foot_gate.tcl -netlists build/extracted -out foot_gate_results.txt olka_c2_wk_1} 2 {olka_c2_wk_1 11/Z1 325.266 222.078 0.6828 -} {X3 X6}}

test foot_gate-results-bad {missing, garbled, inconsistent and unheaded results files fail} -body {
    lmap name {foot_gate_none.txt foot_gate_results_garbled.txt foot_gate_results_misfit.txt foot_gate_results_no_header.txt} {
        catch {foot_gate::read_results [case $name]} message
        string map [list $::cases/ ""] $message
    }
} -result {{foot_gate_none.txt: no such file} {foot_gate_results_garbled.txt line 4: neither a state nor a foot line: stat olka_c2_wk_1 11/Z1 325.266 222.078 0.6828 -} {foot_gate_results_misfit.txt line 3: total 346.165, feet 222.077 and share 0.3208 do not fit} {foot_gate_results_no_header.txt: the first line does not say what generated it}}

# Options and configuration

test foot_gate-options {bad counts, a missing cell, an unknown option and a cell without states fail} -body {
    lmap arguments {{-jobs 0 olka_c2_wk_1} {-work x} {-colour red olka_c2_wk_1} {olka_skfoot_4}} {
        set result [run_foot_gate {*}$arguments]
        list [lindex $result 0] [lindex [split [lindex $result 1] \n] 0]
    }
} -result {{1 {foot_gate: -jobs must be a positive integer}} {1 {foot_gate: no cell named}} {1 {foot_gate: bad option -colour}} {1 {foot_gate: cell olka_skfoot_4 has no stable states to measure}}}

test foot_gate-nokit {a configuration naming kit nokit fails} -body {
    run_foot_gate -config [case char_nokit.toml] -netlists $standins -work [file join $scratch work] \
        -out [file join $scratch nokit.txt] olka_c2_wk_1
} -result [list 1 "foot_gate: [case char_nokit.toml]: kit \"nokit\" is not supported; the characteriser knows only ihp-sg13g2"]

test foot_gate-run-no-foot {a run on a cell without a PMOS foot exits 1 and writes no results} -body {
    set out [file join $scratch no_foot.txt]
    set result [run_foot_gate -netlists [netlists no_pmos {olka_c2_wk_1 foot_gate_no_pmos_foot.spice}] \
        -work [file join $scratch work] -out $out olka_c2_wk_1]
    list [lindex $result 0] [string match "foot_gate: olka_c2_wk_1 has no foot PMOS*" [lindex $result 1]] [file exists $out]
} -result {1 1 0}

test foot_gate-run-keeps-earlier {a run on a garbled netlist fails and leaves the earlier results file as it was} -body {
    set out [file join $scratch kept.txt]
    set earlier "# Generated by an earlier run\nstate olka_c2_wk_1 00/Z0 1 0.5 0.5 -\r\nno newline at the end"
    write_bytes $out $earlier
    set folder [netlists garbled {olka_c2_wk_1 foot_gate_garbled.spice}]
    lassign [run_foot_gate -netlists $folder -work [file join $scratch work] -out $out olka_c2_wk_1] code output
    list $code $output [expr {[file exists $out] && [bytes $out] eq $earlier}] [file exists $out.part]
} -result [list 1 "foot_gate: [file join $scratch garbled olka_c2_wk_1.spice]: olka_c2_wk_1: X6 has 3 terminals; a sg13_lv_nmos has four" 1 0]

# Whole run on the stand-ins

test foot_gate-run {the private cell's totals are the Liberty's, the shared leaf's deck is the characteriser's, and every foot agrees with its isolated device} -body {
    set out [file join $scratch run results.txt]
    set work [file join $scratch run work]
    lassign [run_foot_gate -netlists $standins -work $work -out $out -jobs 2 \
        -liberty [case foot_gate_typ.lib] olka_c2_wk_1 olka_c2sk_1] code output
    if {$code} {
        error $output
    }
    set results [foot_gate::read_results $out]
    set states [dict get $results states]
    set off {}
    foreach row $states {
        lassign $row cell state total feet share liberty
        if {$share <= 0 || $share >= 1 || ($cell eq "olka_c2_wk_1" && abs($total - $liberty) > 1e-5 * $liberty)} {
            lappend off $row
        }
    }
    set characterised [::spice::leakage_deck olka_c2sk_1 $corner [::characterise::netlists [dict create netlists $standins] olka_c2sk_1] {} 1]
    set written [::spice::read_text [file join $work olka_c2sk_1 total deck.cir]]
    list [string match "tclsh study/foot_gate.tcl *" [dict get $results command]] [llength $states] $off \
        [expr {$written eq $characterised}] [llength [regexp -all -inline -line {^xneighbour\d } $written]] \
        [lmap foot [dict get $results feet] {list [lindex $foot 1] [lindex $foot end]}]
} -result {1 12 {} 1 3 {{X3 agree} {X6 agree} {olka_skfoot_4/X0 agree} {olka_skfoot_4/X1 agree}}}

file delete -force $scratch
cleanupTests
