# The keeper invariant's judge on stand-in results files
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root study judge.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

# Run the judge as CI does; returns {exit-code output}
proc run_judge {results pending args} {
    set code [catch {exec tclsh [file join $::root study judge.tcl] -results [case $results] \
        -pending [case $pending] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $code $output]
}

# Verdicts of one side and condition as {form met margin pattern ...}
proc verdicts_of {results side condition} {
    set found {}
    foreach verdict [judge::verdicts [judge::read_results [case $results]] olka_c2_wk_1] {
        if {[dict get $verdict side] eq $side && [dict get $verdict condition] eq $condition} {
            lappend found [dict get $verdict form] [dict get $verdict met] \
                [format %.4f [dict get $verdict margin]] [dict get $verdict weak pattern]
        }
    }
    return $found
}

# Exit code and output as one line of text, for inputs that must fail
proc judge_fails {results args} {
    lassign [run_judge $results judge_pending_none {*}$args] code output
    return "$code $output"
}

proc summary_line {output} {
    lindex [split $output \n] end
}

# Margins at 1

test judge-above {a margin of 1.002 is met in both forms, for a write and a hold} -body {
    list [verdicts_of judge_above.txt pullup write] [verdicts_of judge_above.txt pulldown hold]
} -result {{linear 1 1.0020 - ln 1 1.0020 -} {linear 1 1.0020 A1B0 ln 1 1.0020 A1B0}}

test judge-below {a margin of 0.998 misses in both forms, for a write and a hold} -body {
    list [verdicts_of judge_below.txt pullup write] [verdicts_of judge_below.txt pulldown hold]
} -result {{linear 0 0.9980 - ln 0 0.9980 -} {linear 0 0.9980 A1B0 ln 0 0.9980 A1B0}}

test judge-above-run {the judge passes the file just above 1} -body {
    set result [run_judge judge_above.txt judge_pending_none]
    list [lindex $result 0] [summary_line [lindex $result 1]]
} -result {0 {invariant: 8 conditions, 8 met, 0 listed misses, 0 unlisted misses, 0 stale rows}}

# Linear and ln forms

test judge-linear-only {a wide spread of ln I misses the ln form while the linear form is met} -body {
    verdicts_of judge_linear_only.txt pullup write
} -result {linear 1 5.3846 - ln 0 0.9076 -}

test judge-ln-only {a keeper Ion whose mean - 3 sigma is negative misses the linear form only} -body {
    verdicts_of judge_ln_only.txt pulldown hold
} -result {linear 0 -1230.7692 A1B0 ln 1 263.4854 A1B0}

# The worst hold pattern

test judge-worst-ab {of two hold patterns the leakier one is judged} -body {
    verdicts_of judge_worst_ab.txt pullup hold
} -result {linear 0 0.7000 A0B1 ln 0 0.6860 A0B1}

test judge-worst-ba {the same patterns in the other order give the same verdict} -body {
    verdicts_of judge_worst_ba.txt pullup hold
} -result {linear 0 0.7000 A0B1 ln 0 0.6860 A0B1}

test judge-worst-negative {the leakier pattern stays the worst when the keeper's lower bound is negative} -body {
    lrange [verdicts_of judge_ln_only.txt pulldown hold] 0 3
} -result {linear 0 -1230.7692 A1B0}

# The printed hold lines, spaces squeezed, of a file judged on the command line
proc hold_lines {results} {
    set output [lindex [run_judge $results judge_pending_none] 1]
    lmap line [regexp -all -inline -line {^(?:met|miss) +\S+/hold/.*$} $output] {regsub -all { +} $line " "}
}

test judge-hold-line-pattern {each hold line names the leakiest pattern, in either order} -body {
    list [hold_lines judge_worst_ab.txt] [hold_lines judge_worst_ba.txt]
} -result [lrepeat 2 {{miss olka_c2_wk_1/tt/0.45/pullup/hold/linear 0.700 pattern A0B1} {miss olka_c2_wk_1/tt/0.45/pullup/hold/ln 0.686 pattern A0B1} {met olka_c2_wk_1/tt/0.45/pulldown/hold/linear 862 pattern A1B0} {met olka_c2_wk_1/tt/0.45/pulldown/hold/ln 878 pattern A1B0}}]

# Pending rows

test judge-listed {misses that are each listed pass} -body {
    set result [run_judge judge_below.txt judge_pending_all]
    list [lindex $result 0] [summary_line [lindex $result 1]]
} -result {0 {invariant: 8 conditions, 4 met, 4 listed misses, 0 unlisted misses, 0 stale rows}}

test judge-listed-unlisted {a listed and an unlisted miss arriving together fail} -body {
    set result [run_judge judge_below.txt judge_pending_some]
    list [lindex $result 0] [regexp -all -inline -line {^unlisted miss .*$} [lindex $result 1]] \
        [summary_line [lindex $result 1]]
} -result {1 {{unlisted miss study:invariant:olka_c2_wk_1/tt/0.45/pullup/write/ln margin 0.998}} {invariant: 8 conditions, 4 met, 3 listed misses, 1 unlisted misses, 0 stale rows}}

test judge-unlisted-line {an unlisted miss of the linear form names its key and margin} -body {
    set result [run_judge judge_ln_only.txt judge_pending_none]
    list [lindex $result 0] [regexp -all -inline -line {^unlisted miss .*$} [lindex $result 1]]
} -result {1 {{unlisted miss study:invariant:olka_c2_wk_1/tt/0.45/pulldown/hold/linear margin -1.23e+03}}}

test judge-stale {a listed row under which nothing misses fails; other cells and the slow run are left alone} -body {
    set result [run_judge judge_good.txt judge_pending_stale]
    list [lindex $result 0] [regexp -all -inline -line {^stale row .*$} [lindex $result 1]] \
        [summary_line [lindex $result 1]]
} -result {1 {{stale row study:invariant:olka_c2_wk_1/tt/0.45/pullup/write/ln: nothing under it misses}} {invariant: 8 conditions, 8 met, 0 listed misses, 0 unlisted misses, 1 stale rows}}

test judge-broad {a row for the whole cell lists none of its misses and is itself stale} -body {
    set result [run_judge judge_below.txt judge_pending_broad]
    list [lindex $result 0] [summary_line [lindex $result 1]]
} -result {1 {invariant: 8 conditions, 4 met, 0 listed misses, 4 unlisted misses, 1 stale rows}}

test judge-other-cell {rows of cells that are not judged are ignored} -body {
    set rows [pending::read_rows [case judge_pending_stale]]
    set judged [judge::judge [judge::read_results [case judge_good.txt]] $rows olka_c2_wk_1]
    lmap row [dict get $judged stale] {lindex $row 0}
} -result {study:invariant:olka_c2_wk_1/tt/0.45/pullup/write/ln}

# Rows of the 1000-sample run

test judge-prefix-listed {misses listed under study:mc1000 pass when the judge is given that prefix} -body {
    set result [run_judge judge_below.txt judge_pending_mc1000 -prefix study:mc1000:]
    list [lindex $result 0] [summary_line [lindex $result 1]]
} -result {0 {invariant: 8 conditions, 4 met, 4 listed misses, 0 unlisted misses, 0 stale rows}}

test judge-prefix-other {misses listed under study:invariant are unlisted for the 1000-sample run, and its rows are not stale there} -body {
    set result [run_judge judge_below.txt judge_pending_all -prefix study:mc1000:]
    list [lindex $result 0] [summary_line [lindex $result 1]]
} -result {1 {invariant: 8 conditions, 4 met, 0 listed misses, 4 unlisted misses, 0 stale rows}}

test judge-prefix-default {the 200-sample judge does not read rows under study:mc1000} -body {
    set result [run_judge judge_below.txt judge_pending_mc1000]
    list [lindex $result 0] [summary_line [lindex $result 1]]
} -result {1 {invariant: 8 conditions, 4 met, 0 listed misses, 4 unlisted misses, 0 stale rows}}

test judge-prefix-garbled {a prefix without its colon fails} -body {
    judge_fails judge_good.txt -prefix study:mc1000
} -result {1 judge: -prefix must be a row of the study with its colon, such as study:mc1000:, not "study:mc1000"}

# Inputs that must fail

test judge-missing {a missing results file fails} -body {
    judge_fails judge_none.txt
} -match glob -result {1 judge: *judge_none.txt: no such file}

test judge-garbled {a line that is neither run nor current fails} -body {
    judge_fails judge_garbled.txt
} -match glob -result {1 judge: *judge_garbled.txt line 11: neither a run nor a current line: curent *}

test judge-unparsed {a current whose dict does not parse fails} -body {
    judge_fails judge_unparsed.txt
} -match glob -result {1 judge: *judge_unparsed.txt line 7: the current figures are not one dict: *}

test judge-not-number {a figure that is not a number fails} -body {
    judge_fails judge_not_number.txt
} -match glob -result {1 judge: *judge_not_number.txt line 6: mean is not a number: 1.5e-07A}

test judge-short {a current one sample short fails} -body {
    judge_fails judge_short.txt
} -match glob -result {1 judge: *judge_short.txt line 12: olka_c2_wk_1 stack_ion at 0.45 V, side pulldown has 199 samples, the run has 200}

test judge-equal {a current with every sample equal fails} -body {
    judge_fails judge_equal.txt
} -match glob -result {1 judge: *judge_equal.txt line 5: * has a sigma of 0: every sample is equal, so section mos_tt_mismatch was not loaded}

test judge-incomplete {a missing current fails} -body {
    judge_fails judge_incomplete.txt
} -match glob -result {1 judge: *judge_incomplete.txt: no keeper_ion for olka_c2_wk_1 at 0.45 V, side pulldown}

test judge-no-run {a file without a run line fails} -body {
    judge_fails judge_no_run.txt
} -match glob -result {1 judge: *judge_no_run.txt: no run line}

test judge-zero-mean {a mean of zero fails} -body {
    judge_fails judge_zero_mean.txt
} -match glob -result {1 judge: *judge_zero_mean.txt line 8: * has a mean of 0 A, not positive}

test judge-unknown-cell {a cell the run did not measure fails} -body {
    judge_fails judge_good.txt -cells olka_ac2_wk_1
} -match glob -result {1 judge: *judge_good.txt: olka_ac2_wk_1 is not among the run's cells}

cleanupTests
