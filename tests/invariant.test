# Tests of the keeper-invariant study: the split netlist, its decks, figures and results file
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root study invariant.tcl]
source [file join $root study judge.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests invariant]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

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

proc case_split {name cell} {
    return [invariant::split_cell [slurp [file join $::cases $name]] $cell]
}

# Run the study as the Makefile would; returns {exit-code output}. The run
# and its results stay in the scratch folder unless the arguments say otherwise.
proc run_invariant {args} {
    set defaults [list -work [file join $::scratch work] -out [file join $::scratch results.txt]]
    set code [catch {exec tclsh [file join $::root study invariant.tcl] {*}$defaults {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $code $output]
}

# Stand-in netlists under the names the study looks for
set netlists [file join $scratch netlists]
file mkdir $netlists
foreach {name cell} {invariant_c2_wk_1.spice olka_c2_wk_1 invariant_c2sk_1.spice olka_c2sk_1
        invariant_skfoot_4.spice olka_skfoot_4} {
    file copy -force [file join $cases $name] [file join $netlists $cell.spice]
}

# One op of a cell and its split copy side by side, each on its own supply,
# the split copy with xk and xs on x and zk on Z. Returns the figures of both.
proc tie_back {cell vector held} {
    set folder [file join $::scratch tie_back_$cell]
    file mkdir $folder
    set split [case_split [string map {olka_ invariant_} $cell].spice $cell]
    set split_path [file join $folder ${cell}_split.spice]
    ::spice::write $split_path [dict get $split text]
    set function [::cells::logic $cell]
    set fixture [::cells::fixture $cell]
    set vdd 1.2

    set text "* $cell and its split copy tied back\n"
    append text ".lib \"[dict get [::spice::models] library]\" mos_tt\n"
    append text ".include \"[file join $::cases [string map {olka_ invariant_} $cell].spice]\"\n"
    append text ".include \"$split_path\"\n"
    if {$fixture ne ""} {
        append text ".include \"[file join $::cases invariant_skfoot_4.spice]\"\n"
    }
    append text ".temp 25\n"
    foreach copy {1 2} {
        append text "VDD$copy VDD$copy 0 $vdd\n"
        set nodes [lmap port [dict get $function ports] {
            switch -- $port {
                VDD {string cat VDD$copy}
                VSS {string cat 0}
                default {
                    expr {$port in [dict get $function inputs] ? $port : "${port}$copy"}
                }
            }
        }]
        if {$copy == 1} {
            append text "X1 [join $nodes { }] $cell\n"
        } else {
            append text "X2 [join $nodes { }] x2 x2 x2 x2 Z2 ${cell}_split\n"
        }
        if {$fixture ne ""} {
            append text "XF$copy P$copy Q$copy VDD$copy 0 [dict get $fixture cell]\n"
        }
    }
    foreach {name value} $vector {
        append text "V$name $name 0 [expr {$value * $vdd}]\n"
    }
    set z [expr {$held * $vdd}]
    set x [expr {(1 - $held) * $vdd}]
    append text ".nodeset v(Z1)=$z v(Z2)=$z v(x1.x)=$x v(x2)=$x\n"

    set inner [lmap node {n1 p1 kn kp P Q} {
        if {[string first " $node " [dict get $split text]] < 0 && $node ni [dict get $function ports]} continue
        set node
    }]
    append text ".control\nset num_threads=1\nop\n"
    set names {}
    foreach copy {1 2} {
        set pairs [list supply -vdd$copy#branch z v(z$copy) x [expr {$copy == 1 ? "v(x1.x)" : "v(x2)"}]]
        foreach node $inner {
            set lower [string tolower $node]
            lappend pairs $lower [expr {$node in [dict get $function ports] ? "v($lower$copy)" : "v(x$copy.$lower)"}]
        }
        foreach {name expression} $pairs {
            append text "let ${name}_$copy = $expression\necho $::spice::tag 0 ${name}_$copy \$&${name}_$copy\n"
            lappend names ${name}_$copy
        }
    }
    append text "quit\n.endc\n.end\n"
    ::spice::prepare $folder $text
    set outputs [::spice::run_all [list $folder] 1]
    return [dict get [::spice::parse [dict get $outputs $folder] 1 $names] 0]
}

# Names whose two copies differ by more than 0.1%, with a floor of 1 uV or 1 fA
proc differences {figures} {
    set result {}
    dict for {name first} $figures {
        if {![string match *_1 $name]} continue
        set base [string range $name 0 end-2]
        set second [dict get $figures ${base}_2]
        set floor [expr {$base eq "supply" ? 1e-15 : 1e-6}]
        if {abs($first - $second) > 1e-3 * max(abs($first), abs($second)) + $floor} {
            lappend result "$base $first $second"
        }
    }
    return $result
}

# Results as the writer gives them, for one cell at one supply
proc results_fixture {{overrides {}}} {
    set currents {}
    foreach side {pullup pulldown} {
        foreach {name pattern mean} {keeper_ioff - 1e-6 stack_ion - 1e-4 keeper_ion - 1e-6
                stack_ioff A0B1 1e-11 stack_ioff A1B0 2e-11} {
            set current [dict create cell olka_c2_wk_1 vdd 1.2 side $side name $name pattern $pattern \
                samples 4 mean $mean sigma [expr {$mean / 10}] min [expr {$mean / 2}] min_seed 3 \
                max [expr {$mean * 2}] max_seed 2 ln_mean [expr {log($mean)}] ln_sigma 0.1]
            set key [list $side $name $pattern]
            if {[dict exists $overrides $key]} {
                set current [dict merge $current [dict get $overrides $key]]
            }
            lappend currents $current
        }
    }
    set run [dict create section mos_tt_mismatch process tt temp 25 samples 4 first_seed 1 \
        cells olka_c2_wk_1 supplies 1.2]
    return [list $run $currents]
}

proc write_results {name text} {
    set path [file join $::scratch $name]
    ::spice::write $path $text
    return $path
}

# Split netlist

test invariant-split-devices {keepers go to xk and xu with their gates on zk, the stack to xs, the rest stays} -body {
    set split [case_split invariant_c2_wk_1.spice olka_c2_wk_1]
    set text [dict get $split text]
    list [dict get $split keepers] [dict get $split stacks] \
        [regexp -line {^\.subckt olka_c2_wk_1_split A B Z VDD VSS x xk xu xs zk$} $text] \
        [regexp -line {^X4 kp zk xu VDD sg13_lv_pmos } $text] \
        [regexp -line {^X7 kn zk xk VSS sg13_lv_nmos } $text] \
        [regexp -line {^X0 xs A n1 VSS sg13_lv_nmos } $text] \
        [regexp -line {^X8 xs A p1 VDD sg13_lv_pmos } $text] \
        [regexp -line {^X9 Z x VDD VDD sg13_lv_pmos } $text] \
        [llength [regexp -all -line -inline {^Cw\d+ } $text]]
} -result {{X4 X7} {X0 X8} 1 1 1 1 1 1 24}

test invariant-split-shared-leaf {the shared leaf's keepers keep their sources on P and Q} -body {
    set split [case_split invariant_c2sk_1.spice olka_c2sk_1]
    set text [dict get $split text]
    list [dict get $split keepers] [dict get $split stacks] \
        [regexp -line {^X2 P zk xu VDD } $text] [regexp -line {^X5 Q zk xk VSS } $text]
} -result {{X2 X5} {X0 X6} 1 1}

test invariant-split-branches {a keeper branch counts by its Z gate, which need not be on x} -body {
    set split [case_split invariant_c2_cfb_1.spice olka_c2_cfb_1]
    set text [dict get $split text]
    list [dict get $split keepers] [dict get $split stacks] \
        [regexp -line {^X4 xk A kn VSS sg13_lv_nmos } $text] \
        [regexp -line {^X6 kn zk VSS VSS sg13_lv_nmos } $text] \
        [regexp -line {^X9 kp zk VDD VDD sg13_lv_pmos } $text] \
        [regexp -line {^X1 n1 B VSS VSS sg13_lv_nmos } $text] \
        [regexp -line {^X10 Z x VSS VSS sg13_lv_nmos } $text]
} -result {{X4 X5 X7 X8} {X0 X2} 1 1 1 1 1}

test invariant-tie-back-branches {the combinational-feedback cell split by branch and tied back has its operating point} -body {
    set high [tie_back olka_c2_cfb_1 {A 1 B 0} 1]
    set low [tie_back olka_c2_cfb_1 {A 0 B 1} 0]
    list [expr {[dict get $high z_1] > 1.1}] [expr {[dict get $low z_1] < 0.1}] \
        [differences $high] [differences $low]
} -result {1 1 {} {}}

test invariant-reset-write {a write never takes a vector with the reset asserted} -body {
    lmap side {pullup pulldown} {invariant::label [invariant::write_vector olka_c2r_wk_1 $side]}
} -result {A0B0RESET_B1 A1B1RESET_B1}

test invariant-tie-back {the split copy tied back has the operating point of the cell, holding Z high} -body {
    set figures [tie_back olka_c2_wk_1 {A 1 B 0} 1]
    list [expr {[dict get $figures z_1] > 1.1}] [expr {[dict get $figures supply_1] > 0}] [differences $figures]
} -result {1 1 {}}

test invariant-tie-back-shared {the split leaf tied back on its foot has the leaf's operating point, holding Z low} -body {
    set figures [tie_back olka_c2sk_1 {A 0 B 1} 0]
    list [expr {[dict get $figures z_1] < 0.1}] [expr {[dict get $figures supply_1] > 0}] \
        [dict exists $figures q_1] [differences $figures]
} -result {1 1 1 {}}

test invariant-no-keeper {a cell with nothing on x gated by Z fails} -body {
    case_split invariant_no_keeper.spice olka_c2_wk_1
} -returnCodes error -result {olka_c2_wk_1 has no keeper device: no branch from x has a gate on Z}

test invariant-unknown-device {a branch from x gated by neither Z nor an input fails} -body {
    case_split invariant_unknown.spice olka_c2_wk_1
} -returnCodes error -result {olka_c2_wk_1: X6 has x on its channel and its branch (X6 X7) has no gate on Z or an input, so it is neither keeper nor stack}

test invariant-no-state-node {a netlist whose state node is not x fails} -body {
    invariant::split_cell [string map {" x " " x_ "} [slurp [file join $cases invariant_c2_wk_1.spice]]] olka_c2_wk_1
} -returnCodes error -result {olka_c2_wk_1 has no node x}

test invariant-no-subckt {a netlist without the cell fails} -body {
    case_split invariant_skfoot_4.spice olka_c2_wk_1
} -returnCodes error -result {netlist has no .subckt olka_c2_wk_1}

# Operating points and deck

test invariant-write-vectors {the write takes the vector that turns the opposite stack on furthest} -body {
    lmap {cell side} {olka_c2_wk_1 pullup olka_c2_wk_1 pulldown olka_ac2_wk_1 pullup olka_ac2_wk_1 pulldown} {
        invariant::label [invariant::write_vector $cell $side]
    }
} -result {A0B0 A1B1 A0B1 A1B1}

test invariant-operations {each side has a write and one hold per pattern, biased as the invariant says} -body {
    set ops [invariant::operations olka_c2_wk_1 {1.2}]
    lmap op $ops {
        set sources [dict get $op sources]
        list [dict get $op side] [dict get $op kind] [dict get $op pattern] \
            {*}[lmap source {vxk vxu vxs vzk vx} {format %g [dict get $sources $source]}]
    }
} -result {{pullup write A0B0 0.6 0.6 0.6 1.2 0} {pullup hold A0B1 0.12 0 0 1.2 0} {pullup hold A1B0 0.12 0 0 1.2 0} {pulldown write A1B1 0.6 0.6 0.6 0 1.2} {pulldown hold A0B1 1.2 1.08 1.2 0 1.2} {pulldown hold A1B0 1.2 1.08 1.2 0 1.2}}

test invariant-split-polarity {each keeper has its own port: pull-up keepers on xu, pull-down on xk} -body {
    set split [invariant::split_cell [slurp [file join $::cases invariant_c2_cfb_1.spice]] olka_c2_cfb_1]
    set text [dict get $split text]
    list [regexp -line {^\.subckt olka_c2_cfb_1_split A B Z VDD VSS x xk xu xs zk$} $text] \
        [regexp -line {^X4 xk A kn VSS } $text] [regexp -line {^X7 xu A kp VDD } $text] \
        [regexp -line {^X9 kp zk VDD VDD } $text] [regexp -line {^X0 xs A n1 VSS } $text]
} -result {1 1 1 1 1}

test invariant-deck-holding {each op reads the keeper that holds the old state, and adds the other keeper to the stacks} -body {
    set deck [invariant::deck olka_c2_wk_1 mos_tt_mismatch lib.lib {cell.spice} split.spice {1.2} 1 1]
    list [regexp -all -line {^  let keeper = vxk#branch$} $deck] [regexp -all -line {^  let stack = vxs#branch \+ vxu#branch$} $deck] \
        [regexp -all -line {^  let keeper = vxu#branch$} $deck] [regexp -all -line {^  let stack = vxs#branch \+ vxk#branch$} $deck] \
        [regexp -line {^X1 A B Z VDD VSS x xk xu xs zk olka_c2_wk_1_split$} $deck]
} -result {3 3 3 3 1}

test invariant-neighbours {the shared leaf's neighbours sit at the old state of the write} -body {
    lmap op [invariant::operations olka_c2sk_1 {0.45}] {
        list [dict get $op side] [dict get $op kind] [format %g [dict get [dict get $op sources] vn]]
    }
} -result {{pullup write 0.45} {pullup hold 0.45} {pullup hold 0.45} {pulldown write 0} {pulldown hold 0} {pulldown hold 0}}

test invariant-deck {one setseed and reset per sample, then alters and ops, on one thread} -body {
    set deck [invariant::deck olka_c2sk_1 mos_tt_mismatch lib.lib {leaf.spice foot.spice} split.spice {1.2 0.45} 51 3]
    list [regexp -line {^\.lib "lib\.lib" mos_tt_mismatch$} $deck] [regexp -line {^set num_threads=1$} $deck] \
        [regexp -line {^foreach point 0 1 2$} $deck] [regexp {let seed = \$point \+ 51\n  setseed \$&seed\n  reset\n} $deck] \
        [llength [regexp -all -inline -line {^\s*reset$} $deck]] [llength [regexp -all -inline -line {^\s*op$} $deck]] \
        [llength [regexp -all -inline -line {^XN\d [N ]+P Q Z_\d VDD VSS olka_c2sk_1$} $deck]] \
        [regexp -line {^XF P Q VDD VSS olka_skfoot_4$} $deck]
} -result {1 1 1 1 1 12 3 1}

test invariant-deck-neighbours {the shared leaf gets the foot's rating less one neighbours, or as many as -neighbours asks} -body {
    set counts {}
    foreach given {"" 0 7} {
        set neighbours [invariant::neighbours [dict create neighbours $given] olka_c2sk_1]
        set deck [invariant::deck olka_c2sk_1 mos_tt_mismatch lib.lib {leaf.spice foot.spice} split.spice {1.2} 1 1 $neighbours]
        lappend counts $neighbours [llength [regexp -all -inline -line {^XN\d+ .* olka_c2sk_1$} $deck]]
    }
    lappend counts [invariant::neighbours [dict create neighbours 7] olka_c2_wk_1]
} -result {3 3 0 0 7 7 0}

test invariant-neighbours-option {a count of neighbours that is not a whole number, 0 or more, fails} -body {
    lmap count {-1 two 1.5} {
        lindex [split [lindex [run_invariant -neighbours $count olka_c2sk_1] 1] \n] 0
    }
} -result {{invariant: -neighbours must be a whole number of leaves, 0 or more} {invariant: -neighbours must be a whole number of leaves, 0 or more} {invariant: -neighbours must be a whole number of leaves, 0 or more}}

test invariant-seed-ranges {samples are split into contiguous ranges, one per job, none over 200} -body {
    list [invariant::seed_ranges 200 4] [invariant::seed_ranges 450 1] [invariant::seed_ranges 3 8] [invariant::seed_ranges 201 1]
} -result {{{1 50} {51 50} {101 50} {151 50}} {{1 150} {151 150} {301 150}} {{1 1} {2 1} {3 1}} {{1 101} {102 100}}}

# Figures

proc shown {pairs} {
    lmap pair $pairs {list [lindex $pair 0] [format %g [lindex $pair 1]]}
}

# ngspice output of one sample of olka_c2_wk_1 at 1.2 V, currents signed as ngspice gives them
proc sample_output {point seed {overrides {}}} {
    set text "olka_result $point seed $seed\n"
    set values [dict create keeper_0 -1e-5 stack_0 1e-4 keeper_1 -4e-6 stack_1 4e-11 keeper_2 -4e-6 stack_2 7e-11 \
        keeper_3 4e-6 stack_3 -1.4e-4 keeper_4 4.1e-6 stack_4 -3e-11 keeper_5 4e-6 stack_5 -5e-11]
    foreach {name value} [dict merge $values $overrides] {
        if {$value ne ""} {
            append text "olka_result $point $name $value\n"
        }
    }
    return $text
}

test invariant-figures {currents come out as magnitudes, each with its seed} -body {
    set figures [invariant::figures "[sample_output 0 7][sample_output 1 8]" olka_c2_wk_1 {1.2} 7 2 run]
    set samples [invariant::collect {} olka_c2_wk_1 $figures]
    list [llength $figures] [shown [dict get $samples {olka_c2_wk_1 1.2 pullup keeper_ioff -}]] \
        [shown [dict get $samples {olka_c2_wk_1 1.2 pulldown stack_ion -}]] \
        [shown [dict get $samples {olka_c2_wk_1 1.2 pulldown keeper_ion -}]] \
        [shown [dict get $samples {olka_c2_wk_1 1.2 pullup stack_ioff A1B0}]]
} -result {12 {{7 1e-05} {8 1e-05}} {{7 0.00014} {8 0.00014}} {{7 4e-06} {8 4e-06}} {{7 7e-11} {8 7e-11}}}

test invariant-hold-keeper-least {the hold keeper current is the least over the patterns, in either order} -body {
    set first [invariant::collect {} olka_c2_wk_1 [invariant::figures [sample_output 0 1 {keeper_1 -3e-6}] olka_c2_wk_1 {1.2} 1 1 run]]
    set second [invariant::collect {} olka_c2_wk_1 [invariant::figures [sample_output 0 1 {keeper_2 -3e-6}] olka_c2_wk_1 {1.2} 1 1 run]]
    list [shown [dict get $first {olka_c2_wk_1 1.2 pullup keeper_ion -}]] [shown [dict get $second {olka_c2_wk_1 1.2 pullup keeper_ion -}]]
} -result {{{1 3e-06}} {{1 3e-06}}}

test invariant-wrong-sign {a keeper current that flows the wrong way fails} -body {
    invariant::figures [sample_output 0 1 {keeper_0 1e-12}] olka_c2_wk_1 {1.2} 1 1 run
} -returnCodes error -match glob -result {run: seed 1 gives a keeper current of -1e-12 A at 1.2 V, side pullup, write A0B0*}

test invariant-zero-current {a stack current of zero fails} -body {
    invariant::figures [sample_output 0 1 {stack_4 0}] olka_c2_wk_1 {1.2} 1 1 run
} -returnCodes error -match glob -result {run: seed 1 gives a stack current of 0* A at 1.2 V, side pulldown, hold A0B1*}

test invariant-missing-current {a sample without one of its currents fails} -body {
    invariant::figures "[sample_output 0 1][sample_output 1 2 {stack_5 {}}]" olka_c2_wk_1 {1.2} 1 2 run
} -returnCodes error -result {ngspice gave no stack_5 for point 1}

test invariant-wrong-seed {a sample run with another seed fails} -body {
    invariant::figures [sample_output 0 2] olka_c2_wk_1 {1.2} 1 1 run
} -returnCodes error -result {run: sample 0 ran with seed 2, not 1}

test invariant-statistics {mean, sample sigma, extremes with seeds and the ln figures} -body {
    set s [invariant::statistics {{1 2.0} {2 4.0} {3 1.0} {4 8.0}}]
    list [dict get $s mean] [format %.6f [dict get $s sigma]] [dict get $s min] [dict get $s min_seed] \
        [dict get $s max] [dict get $s max_seed] [format %.6f [dict get $s ln_mean]] [format %.6f [dict get $s ln_sigma]]
} -result {3.75 3.095696 1.0 3 8.0 4 1.039721 0.894849}

test invariant-same-samples {samples that do not differ fail} -body {
    invariant::check_spread {olka_c2_wk_1 1.2 pullup keeper_ioff -} {{1 1e-6} {2 1e-6} {3 1e-6} {4 2e-6}} mos_tt_mismatch
} -returnCodes error -match glob -result {olka_c2_wk_1 keeper_ioff (pullup, 1.2 V) has 2 different values in 4 samples*}

test invariant-spread {samples that mostly differ pass} -body {
    invariant::check_spread {olka_c2_wk_1 1.2 pullup keeper_ioff -} {{1 1e-6} {2 1e-6} {3 3e-6} {4 2e-6}} mos_tt_mismatch
} -result {}

# Results file, as the judge reads it

proc written {name {overrides {}}} {
    lassign [results_fixture $overrides] run currents
    return [write_results $name [invariant::results_text "tclsh study/invariant.tcl -samples 4 olka_c2_wk_1" $run $currents]]
}

proc verdicts_of {name {overrides {}}} {
    return [judge::verdicts [judge::read_results [written $name $overrides]] olka_c2_wk_1]
}

# The verdict of one side, condition and form, with the weaker current's pattern
proc margin_of {verdicts side condition form} {
    foreach verdict $verdicts {
        if {[dict get $verdict side] eq $side && [dict get $verdict condition] eq $condition && [dict get $verdict form] eq $form} {
            return [dict merge $verdict [dict create pattern [dict get $verdict weak pattern]]]
        }
    }
    error "no $side $condition $form verdict"
}

test invariant-results-read-back {the writer's output reads back} -body {
    set results [judge::read_results [written back.txt]]
    set first [dict get $results table olka_c2_wk_1 1.2 pullup keeper_ioff -]
    list [dict get $results run] [dict keys [dict get $results table olka_c2_wk_1 1.2 pullup]] \
        [lmap key {samples mean sigma min_seed max_seed} {dict get $first $key}] \
        [dict keys [dict get $results table olka_c2_wk_1 1.2 pulldown stack_ioff]]
} -result {{section mos_tt_mismatch process tt temp 25 samples 4 first_seed 1 cells olka_c2_wk_1 supplies 1.2} {keeper_ioff stack_ion keeper_ion stack_ioff} {4 1e-06 1e-07 3 2} {A0B1 A1B0}}

test invariant-results-missing {results without one current of a side fail} -body {
    lassign [results_fixture] run currents
    set currents [lreplace $currents 6 6]
    judge::verdicts [judge::read_results [write_results missing.txt [invariant::results_text "tclsh study/invariant.tcl" $run $currents]]] olka_c2_wk_1
} -returnCodes error -match glob -result {*no stack_ion for olka_c2_wk_1 at 1.2 V, side pulldown}

test invariant-results-samples {a current with fewer samples than the run fails} -body {
    judge::read_results [written samples.txt {{pullup stack_ion -} {samples 3}}]
} -returnCodes error -match glob -result {*olka_c2_wk_1 stack_ion at 1.2 V, side pullup has 3 samples, the run has 4}

test invariant-results-garbled {a line that is not a run or a current fails} -body {
    set path [written garbled.txt]
    set file [open $path a]
    puts $file "current {cell olka_c2_wk_1 vdd}"
    close $file
    judge::read_results $path
} -returnCodes error -match glob -result {*the current figures are not one dict*}

test invariant-results-no-run {results without a run line fail} -body {
    judge::read_results [write_results no_run.txt "# Generated by tclsh study/invariant.tcl\n"]
} -returnCodes error -match glob -result {*no run line}

# Margins of the writer's output

test invariant-margins {write and hold margins in both forms} -body {
    set verdicts [verdicts_of margins.txt]
    set write [margin_of $verdicts pullup write linear]
    set hold [margin_of $verdicts pullup hold ln]
    list [llength $verdicts] [format %.4f [dict get $write margin]] [dict get $write met] \
        [format %.4g [dict get $hold margin]] [dict get $hold pattern]
} -result {8 53.8462 1 2.744e+04 A1B0}

test invariant-hold-worst-first {the hold margin is the worse pattern's when that pattern comes first} -body {
    set verdicts [verdicts_of worst_first.txt {{pullup stack_ioff A0B1} {mean 3e-11 ln_mean -24.23}}]
    list [dict get [margin_of $verdicts pullup hold linear] pattern] [dict get [margin_of $verdicts pullup hold ln] pattern]
} -result {A0B1 A0B1}

test invariant-hold-worst-second {the hold margin is the worse pattern's when that pattern comes second} -body {
    set verdicts [verdicts_of worst_second.txt]
    list [dict get [margin_of $verdicts pullup hold linear] pattern] [dict get [margin_of $verdicts pullup hold ln] pattern]
} -result {A1B0 A1B0}

test invariant-hold-negative-bound {with the keeper's linear lower bound below zero the worst pattern is still the leakiest} -body {
    set hold [margin_of [verdicts_of negative.txt {{pullup keeper_ion -} {mean 1e-7 sigma 5e-8}}] pullup hold linear]
    list [dict get $hold pattern] [format %.4g [dict get $hold margin]] [dict get $hold met]
} -result {A1B0 -1923 0}

test invariant-margin-limit {a margin just above 1 is met and one just below is not} -body {
    set met {}
    foreach {stack ln} {1.3001e-6 1e-4 1.2999e-6 -1e-4} {
        set verdicts [verdicts_of limit.txt [list {pullup stack_ion -} [list mean $stack sigma 1e-12 ln_mean $ln ln_sigma 1e-12] \
            {pullup keeper_ioff -} {mean 1e-6 sigma 1e-7 ln_mean 0 ln_sigma 1e-12}]]
        lappend met [dict get [margin_of $verdicts pullup write linear] met] [dict get [margin_of $verdicts pullup write ln] met]
    }
    set met
} -result {1 1 0 0}

# Options and configuration

test invariant-nokit {a configuration naming kit nokit fails} -body {
    run_invariant -config [file join $cases char_nokit.toml] -netlists $netlists -work [file join $scratch work] \
        -out [file join $scratch nokit.txt] olka_c2_wk_1
} -result [list 1 "invariant: [file join $cases char_nokit.toml]: kit \"nokit\" is not supported; the study knows only ihp-sg13g2"]

test invariant-nokit-keeps-results {a nokit run leaves the earlier results file as it was} -body {
    set out [file join $scratch kept.txt]
    set earlier "# Generated by an earlier run\nrun {section mos_tt_mismatch}\r\nno newline at the end"
    write_bytes $out $earlier
    lassign [run_invariant -config [file join $cases char_nokit.toml] -netlists $netlists \
        -work [file join $scratch work] -out $out olka_c2_wk_1] code output
    list $code $output [expr {[file exists $out] && [bytes $out] eq $earlier}] [file exists $out.part]
} -result [list 1 "invariant: [file join $cases char_nokit.toml]: kit \"nokit\" is not supported; the study knows only ihp-sg13g2" 1 0]

test invariant-no-config {a configuration that cannot be read fails} -body {
    run_invariant -config [file join $cases absent.toml] olka_c2_wk_1
} -match glob -result {1 {invariant: cannot read configuration *absent.toml}}

test invariant-section-without-mismatch {a section that draws no mismatch fails} -body {
    run_invariant -section mos_tt olka_c2_wk_1
} -match glob -result {1 {invariant: section mos_tt draws no mismatch*}}

test invariant-section-absent {a section the kit does not have fails} -body {
    run_invariant -section mos_ss_stat -netlists $netlists -work [file join $scratch work] \
        -out [file join $scratch absent.txt] olka_c2_wk_1
} -match glob -result {1 {invariant: *cornerMOSlv.lib has no section mos_ss_stat}}

test invariant-options {bad counts, supplies and a missing cell fail} -body {
    lmap arguments {{-samples 0 olka_c2_wk_1} {-jobs two olka_c2_wk_1} {-supplies {1.2 -0.45} olka_c2_wk_1}
            {-supplies {1.2 1.2} olka_c2_wk_1} {-samples 4} {-colour red olka_c2_wk_1}} {
        set result [run_invariant {*}$arguments]
        list [lindex $result 0] [lindex [split [lindex $result 1] \n] 0]
    }
} -result {{1 {invariant: -samples must be a positive integer}} {1 {invariant: -jobs must be a positive integer}} {1 {invariant: -supplies: "-0.45" is not a positive voltage}} {1 {invariant: -supplies names a voltage twice}} {1 {invariant: no cell named}} {1 {invariant: bad option -colour}}}

test invariant-missing-netlist {a cell without a netlist fails} -body {
    run_invariant -netlists $netlists -work [file join $scratch work] -out [file join $scratch none.txt] olka_ac2_wk_1
} -match glob -result {1 {invariant: cannot read netlist *olka_ac2_wk_1.spice}}

# Whole runs on the stand-ins

test invariant-run {a short run writes every current, and a sample does not depend on how the seeds were split} -body {
    set outputs {}
    foreach jobs {2 1} {
        set out [file join $scratch run_$jobs results.txt]
        lassign [run_invariant -netlists $netlists -samples 3 -jobs $jobs -supplies {1.2 0.45} \
            -work [file join $scratch run_$jobs work] -out $out olka_c2_wk_1 olka_c2sk_1] code output
        if {$code} {
            error $output
        }
        lappend outputs [lrange [split [slurp $out] \n] 1 end]
    }
    set results [judge::read_results $out]
    set folders [glob -tails -directory [file join $scratch run_2 work mos_tt_mismatch olka_c2sk_1] seeds_*]
    set verdicts [judge::verdicts $results {olka_c2_wk_1 olka_c2sk_1}]
    list [llength $verdicts] [lsort $folders] [expr {[lindex $outputs 0] eq [lindex $outputs 1]}]
} -result {32 {seeds_0001_0002 seeds_0003_0003} 1}

test invariant-order {a sample does not depend on the order of the device lines in the netlists} -body {
    set reversed [file join $scratch reversed]
    file mkdir $reversed
    foreach name [glob -tails -directory $netlists *.spice] {
        set lines [split [slurp [file join $netlists $name]] \n]
        set devices [lsearch -all -inline -regexp $lines {^X}]
        set others [lsearch -all -inline -not -regexp $lines {^X}]
        set start [lsearch -regexp $others {^\.subckt}]
        ::spice::write [file join $reversed $name] [join [linsert $others $start+1 {*}[lreverse $devices]] \n]
    }
    set outputs {}
    foreach folder [list $netlists $reversed] {
        set out [file join $scratch order_[file tail $folder].txt]
        lassign [run_invariant -netlists $folder -samples 3 -supplies 0.45 \
            -work [file join $scratch order_[file tail $folder]] -out $out olka_c2_wk_1 olka_c2sk_1] code output
        if {$code} {
            error $output
        }
        lappend outputs [lsearch -all -inline -glob [split [slurp $out] \n] current*]
    }
    list [llength [lindex $outputs 0]] [expr {[lindex $outputs 0] eq [lindex $outputs 1]}]
} -result {20 1}

test invariant-canonical {device lines sorted by nodes and model before .ends, other lines kept in place} -body {
    invariant::canonical ".subckt c A Z\nX9 Z A VSS VSS sg13_lv_nmos w=1u\nC1 A Z 1f\nX2 Z A VDD\n+ VDD sg13_lv_pmos w=2u\n.ends c"
} -result ".subckt c A Z\nC1 A Z 1f\nX2 Z A VDD  VDD sg13_lv_pmos w=2u\nX9 Z A VSS VSS sg13_lv_nmos w=1u\n.ends c"

test invariant-outside-named {a device line outside the subcircuit fails the run and names the netlist} -body {
    set folder [file join $scratch outside]
    file mkdir $folder
    file copy -force [file join $cases invariant_outside.spice] [file join $folder olka_c2_wk_1.spice]
    run_invariant -netlists $folder -work [file join $scratch work] -out [file join $scratch outside.txt] olka_c2_wk_1
} -result [list 1 "invariant: [file join $scratch outside olka_c2_wk_1.spice]: device lines outside a .subckt"]

test invariant-canonical-outside {a device line outside a subcircuit fails} -body {
    invariant::canonical "X1 a b c d sg13_lv_nmos\n.end"
} -returnCodes error -result {device lines outside a .subckt}

cleanupTests
