# Tests of the lowest-supply search, on stand-in samples, its decks and its results file
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root study supply.tcl]
set scratch [file join $root build tests supply]
file delete -force $scratch
file mkdir $scratch

# Stand-in samples: deviation is a command called with seed and supply
proc drive {seeds deviation} {
    set search [supply::start $seeds]
    while {[dict get $search phase] ne "done"} {
        set figures {}
        foreach seed [dict get $search seeds] {
            foreach vdd [dict get $search supplies] {
                dict set figures $seed $vdd [list [{*}$deviation $seed $vdd] "write A1B1 from Z = 0"]
            }
        }
        set search [supply::advance $search $figures]
    }
    return $search
}

proc healthy {seed vdd} {
    return 0.02
}

# seed 19 fails from 0.11 to 0.35 V and is written again at 0.10 V
proc band {seed vdd} {
    if {$seed == 19 && $vdd > 0.105 && $vdd < 0.35} {
        return 0.6
    }
    return 0.03
}

# every sample fails below its own supply, by more the lower it is
proc threshold {limits seed vdd} {
    set limit [dict get $limits $seed]
    return [expr {$vdd < $limit ? 0.2 + ($limit - $vdd) : 0.05}]
}

test search-below {a search that passes everywhere prints no number} -body {
    set search [drive {1 2 3} healthy]
    list [dict get $search outcome] [dict get $search figure] [supply::figure_text $search]
} -result {below {} {below 0.10 V}}

test search-above {a search that fails at 1.32 V prints no number} -body {
    set search [drive {1 2 3} {threshold {1 0.5 2 1.4 3 0.2}}]
    list [dict get $search outcome] [dict get $search figure] [dict get $search worst_seed] [supply::figure_text $search]
} -result {above {} 2 {above 1.32 V}}

test search-band {a sample that fails in a band and passes below it sets the figure at the band's top} -body {
    set search [drive [lsort -integer [list 19 {*}[lrange {1 2 3 4 5 6 7 8} 0 end]]] band]
    set figure [dict get $search figure]
    list [dict get $search outcome] [expr {$figure >= 0.35 && $figure <= 0.35 + 0.0024}] \
        [expr {$figure - [dict get $search failing] <= 0.0024}] [dict get $search worst_seed] \
        [dict get $search band_seeds]
} -result {figure 1 1 19 19}

test search-band-ends {the band case would pass a search that tried only the two ends} -body {
    list [supply::met [band 19 1.32]] [supply::met [band 19 0.10]] [supply::met [band 19 0.30]]
} -result {1 1 0}

test search-bisection {the figure lies within 2.4 mV above the true limit} -body {
    set search [drive {1 2 3} {threshold {1 0.5 2 0.6123 3 0.2}}]
    set figure [dict get $search figure]
    list [expr {$figure >= 0.6123 && $figure - 0.6123 <= 0.0024}] [dict get $search worst_seed] \
        [dict get $search rounds]
} -result {1 2 6}

test search-counts {the scan counts the failing samples at each of its supplies} -body {
    set search [drive {1 2 3} {threshold {1 0.5 2 0.6123 3 0.2}}]
    set counts [dict get $search scan_counts]
    list [llength $counts] [dict get $counts 0.62] [dict get $counts 0.57] [dict get $counts 0.47] [dict get $counts 0.17]
} -result {52 0 1 2 3}

test scan-supplies {the scan runs from 1.32 V in 50 mV steps to 0.12 V, then the floor} -body {
    set supplies [supply::scan_supplies]
    list [llength $supplies] [lrange $supplies 0 2] [lrange $supplies end-1 end]
} -result {26 {1.32 1.27 1.22} {0.12 0.1}}

test within-inside {a state node 9.9% of VDD from its rail has the state} -body {
    supply::met [supply::deviation [expr {0.099 * 0.5}] 0 0.5]
} -result 1

test within-past {a state node 10.1% of VDD from its rail has not} -body {
    list [supply::met [supply::deviation [expr {0.101 * 0.5}] 0 0.5]] \
        [supply::met [supply::deviation [expr {0.899 * 0.5}] 1 0.5]]
} -result {0 0}

test worst-first {the worst sample is found when it comes first} -body {
    set search [drive {3 5} {threshold {3 0.7 5 0.6}}]
    dict get $search worst_seed
} -result 3

test worst-last {the worst sample is found when it comes last} -body {
    set search [drive {3 5} {threshold {3 0.6 5 0.7}}]
    dict get $search worst_seed
} -result 5

test worst-same-supply {of two samples failing at the same supply, the one further from its rail is worst, in either order} -body {
    set first [supply::finish [dict create at_lo {3 {0.4 a} 5 {0.7 b}}]]
    set second [supply::finish [dict create at_lo {3 {0.7 a} 5 {0.4 b}}]]
    list [dict get $first worst_seed] [dict get $second worst_seed]
} -result {5 3}

test sample-missing {a sample missing from a round fails} -body {
    set search [supply::start {1 2}]
    set figures {}
    foreach vdd [dict get $search supplies] {
        dict set figures 1 $vdd {0.01 hold}
    }
    supply::advance $search $figures
} -returnCodes error -result {seed 2 has no figure at 1.32 V}

# Figures of one deck

proc figures_text {lines} {
    return [join [lmap line $lines {string cat "olka_result " $line}] \n]
}

test figures-read {a deck's figures give each seed's worst operation at each supply} -body {
    set text [figures_text {{7 seed 7} {7 points_0 2} {7 level_0 0.45} {7 points_1 2} {7 level_1 0.3}}]
    supply::figures $text olka_c2_wk_1 hold 0 {7} {0.5} folder
} -result {{7 {0.5 {0.4 {hold A1B0 from Z = 0}}}} {}}

test figures-garbled {a garbled line fails} -body {
    supply::figures [figures_text {{7 seed 7} {7 points_0 2} {7 level_0 0.0x5}}] olka_c2_wk_1 write 0 {7} {0.5} folder
} -returnCodes error -result {folder: line 3 cannot be read: olka_result 7 level_0 0.0x5}

test figures-missing-seed {a seed missing from a deck's figures fails} -body {
    supply::figures [figures_text {{7 seed 7} {7 points_0 2} {7 level_0 0.01}}] olka_c2_wk_1 write 0 {7 8} {0.5} folder
} -returnCodes error -result {folder: seed 8 is missing from the output}

test figures-no-convergence {a point let go that did not converge is let go again a decade at a time, never read} -body {
    set text [figures_text {{7 seed 7} {7 points_0 2} {7 level_0 0.49} {7 points_1 1} {7 level_1}
        {7 points_2 2} {7 level_2 0.48} {7 points_3 2} {7 level_3 0.24}}]
    supply::figures $text olka_c2_wk_1 hold 0 {7} {0.5 0.48} folder
} -result {{7 {0.48 {0.5 {hold A1B0 from Z = 0}}}} {{7 0.5}}}

test figures-no-operating-point {a point with no line at all is let go again a decade at a time} -body {
    set text [figures_text {{7 seed 7} {7 points_0 2} {7 level_0 0.01}}]
    supply::figures $text olka_c2_wk_1 write 0 {7} {0.5 0.4} folder
} -result {{7 {0.5 {0.02 {write A1B1 from Z = 0}}}} {{7 0.4}}}

test output-clean {a deck whose points all converged and that reports no failure passes} -body {
    supply::check_output "Doing analysis at TEMP = 25.000000\nNo. of Data Rows : 2\n" folder {}
} -result {}

test output-failed {a failure that ngspice reports, with no point to run again, fails the deck} -body {
    supply::check_output "Error: no such vector v(x1.x)\n" folder {}
} -returnCodes error -result {folder: ngspice line 1: Error: no such vector v(x1.x)}

test output-again {the failures of points that are let go again do not fail the deck} -body {
    supply::check_output "Error: The operating point could not be simulated successfully.\n" folder {{7 0.5}}
} -result {}

test settle-levels {a continuation gives each item's level at the last decade} -body {
    supply::settle_levels [figures_text {{0 points 16} {0 level 0.491} {1 points 16} {1 level 0.001}}] \
        {{7 0.5 0 0} {7 0.5 1 0}} folder
} -result {0.491 0.001}

test settle-short {an item that stopped before the last decade fails} -body {
    supply::settle_levels [figures_text {{0 points 16} {0 level 0.49} {1 points 15} {1 level}}] \
        {{7 0.5 0 0} {8 0.5 0 0}} folder
} -returnCodes error -result {folder: item 1 (seed 8 at 0.5 V) did not converge at every decade}

test settle-missing {an item missing from the output fails} -body {
    supply::settle_levels [figures_text {{0 points 16} {0 level 0.49}}] {{7 0.5 0 0} {8 0.5 0 0}} folder
} -returnCodes error -result {folder: item 1 (seed 8 at 0.5 V) did not converge at every decade}

test settle-garbled {a garbled continuation line fails} -body {
    supply::settle_levels [figures_text {{0 points 16} {0 level 0,49}}] {{7 0.5 0 0}} folder
} -returnCodes error -result {folder: line 2 cannot be read: olka_result 0 level 0,49}

test settle-deck {a continuation deck holds the state node at its old level and lets it go over 15 decades} -body {
    set deck [supply::settle_deck {olka_c2sk_1 shared} {leaf.spice foot.spice} x mos_tt_mismatch hold \
        {{4 0.5 0 1} {4 0.4 1 0} {5 0.5 0 0}} 0 0]
    list [regexp -line {^Bforce x1.x force I=\(V\(x1.x\)-V\(force\)\)\*exp\(-V\(release\)\)$} $deck] \
        [llength [regexp -all -inline -line {^reset$} $deck]] [regexp -all -inline -line {^alter vforce dc = .*$} $deck] \
        [llength [regexp -all -inline -line {^dc vrelease 0 35.6901 2.30259$} $deck]] [regexp -line {^\.temp 125$} $deck] \
        [regexp -line {^let level = v\(x1.x\)\[15\]$} $deck]
} -result {1 2 {{alter vforce dc = 0.5} {alter vforce dc = 0} {alter vforce dc = 0.5}} 3 1 1}

# Operations and decks

test operations-write {a write applies each vector that forces the other state, the state node to the old level of Z} -body {
    list [supply::operations olka_c2_wk_1 write 0] [supply::operations olka_ac2_wk_1 write 1]
} -result {{{A1B1 {A 1 B 1} 0 0}} {{A0B0 {A 0 B 0} 1 1} {A0B1 {A 0 B 1} 1 1}}}

test operations-hold {a hold applies each vector that holds, the state node at the other level of Z} -body {
    supply::operations olka_c2_wk_1 hold 1
} -result {{A0B1 {A 0 B 1} 0 1} {A1B0 {A 1 B 0} 0 1}}

test deck-shared {the shared leaf's deck has its neighbours at the old level and the state node held through Rforce} -body {
    set deck [supply::deck {olka_c2sk_1 shared} {leaf.spice foot.spice} x mos_tt_mismatch write 1 {4 5} {0.5} 0]
    list [regexp -line {^XN3 N N P Q Z_3 VDD VSS olka_c2sk_1$} $deck] [regexp -line {^XN4 } $deck] \
        [regexp -line {^Rforce force x1.x 1$} $deck] [regexp -line {^  alter vforce dc = 0$} $deck] \
        [regexp -line {^  alter vn dc = 0.5$} $deck] [regexp -line {^  setseed \$seed$} $deck] \
        [regexp -line {^\.temp 25$} $deck] [regexp -line {^  let points = length\(v\(x1\.x\)\)$} $deck]
} -result {1 0 1 1 1 1 1 1}

test deck-nominal {a nominal deck draws nothing and a hold runs hot} -body {
    set deck [supply::deck {olka_c2_wk_1 alone} {cell.spice} x mos_tt hold 0 {0} {0.5 0.4} 1]
    list [regexp {setseed} $deck] [regexp -line {^\.temp 125$} $deck] [regexp {XF|XN} $deck] \
        [llength [regexp -all -inline -line {^  dc rforce} $deck]]
} -result {0 1 0 4}

# Results file

proc results_file {name lines} {
    set path [file join $::scratch $name]
    set text "# Generated by tclsh study/supply.tcl run stand-in\n# date 2026-12-23, commit stand-in\n"
    append text "run {section mos_tt_mismatch process tt samples 200 first_seed 1 temps {write 25 hold 125} top 1.32 floor 0.10 step 0.05 resolution 0.0024 within 0.10 redone 0 subjects olka_c2_wk_1/alone}\n"
    append text [join $lines \n]\n
    ::spice::write $path $text
    return $path
}

proc search_line {test model {changes {}}} {
    set record [dict create cell olka_c2_wk_1 setup alone test $test model $model section mos_tt_mismatch neighbours 0 \
        outcome figure figure 0.398125 failing 0.396563 worst_seed 54 worst_deviation 0.64 worst_at 0.396563 \
        worst_label {write A0B0 from Z = 1} rounds 6 scan_counts {1.32 0} band_seeds -]
    return "search [list [dict merge $record $changes]]"
}

test results-read {a complete results file reads back} -body {
    set path [results_file complete.txt [list [search_line write mismatch] [search_line write nominal] \
        [search_line hold mismatch {outcome below figure - failing -}] [search_line hold nominal]]]
    set results [supply::read_results $path]
    list [dict size [dict get $results searches]] [supply::figure_text [dict get $results searches {olka_c2_wk_1 alone hold mismatch}]] \
        [supply::figure_text [dict get $results searches {olka_c2_wk_1 alone write mismatch}]]
} -result {4 {below 0.10 V} {0.398 V}}

test results-missing {a results file without one of its searches fails} -body {
    supply::read_results [results_file missing.txt [list [search_line write mismatch] [search_line write nominal] [search_line hold mismatch]]]
} -returnCodes error -match glob -result {*missing.txt: no nominal hold search of olka_c2_wk_1 alone}

test results-garbled {a results line that is not a dict fails} -body {
    supply::read_results [results_file garbled.txt [list "search \{cell olka_c2_wk_1 setup"]]
} -returnCodes error -match glob -result {*garbled.txt line 4: the search figures are not one dict*}

test results-order {a figure at or below its last failing supply fails} -body {
    supply::read_results [results_file order.txt [list [search_line write mismatch {failing 0.4}]]]
} -returnCodes error -match glob -result {*line 4: the last failing supply 0.4 V is not below the figure 0.398125 V}

test results-above-number {an outcome above with a number fails} -body {
    supply::read_results [results_file above.txt [list [search_line write mismatch {outcome above}]]]
} -returnCodes error -match glob -result {*line 4: an outcome above has no figure, but the line gives 0.398125 V}

test results-none {a missing results file fails} -body {
    supply::read_results [file join $scratch none.txt]
} -returnCodes error -match glob -result {*none.txt: no such file}

# Second opinion

test sweep-supplies {the sweep runs the last bracket in 1 mV steps, both ends included} -body {
    supply::sweep_supplies 0.396563 0.398125
} -result {0.396563 0.397 0.398 0.398125}

test sweep-agrees {a sweep that fails at the foot and passes at the top agrees} -body {
    supply::agreement {0.396563 0.397 0.398 0.398125} {0 0 1 1}
} -result {1 0.398}

test sweep-passes-at-foot {a sweep that passes at the bracket's foot disagrees} -body {
    supply::agreement {0.396563 0.397 0.398125} {1 1 1}
} -result {0 0.396563}

test sweep-fails-at-top {a sweep that fails at the bracket's top disagrees} -body {
    supply::agreement {0.396563 0.397 0.398125} {0 1 0}
} -result {0 -}

test sweep-short {a sweep of one point fails} -body {
    supply::agreement {0.4} {1}
} -returnCodes error -result {a sweep needs a verdict at each of two or more supplies}

# Report section

proc opinion_file {name records} {
    set path [file join $::scratch $name]
    set text "# Generated by tclsh study/supply.tcl check stand-in\n# date 2026-12-23, commit stand-in\nrun {results stand-in step 0.001}\n"
    foreach record $records {
        append text "opinion [list [dict merge [dict create cell olka_c2_wk_1 setup alone test write model mismatch seed 54 \
            failing 0.396563 figure 0.398125 supplies {0.396563 0.397 0.398 0.398125} verdicts {0 1 1 1} change 0.397 agree 1] $record]]\n"
    }
    ::spice::write $path $text
    return $path
}

proc section_results {} {
    return [results_file section.txt [list [search_line write mismatch {band_seeds {26 30}}] \
        [search_line write nominal {outcome below figure - failing -}] \
        [search_line hold mismatch {outcome above figure - failing -}] [search_line hold nominal]]]
}

test section-table {the section gives the figures, the worst seed and the samples that fail in a band} -body {
    set lines [supply::section [section_results] [opinion_file opinions.txt [list {} {test hold model nominal}]]]
    list [lsearch -inline -glob $lines {| olka_c2_wk_1 | 0.398 V*}] [lsearch -inline -glob $lines {- olka_c2_wk_1, write*}] \
        [llength [lsearch -all -glob $lines {| olka_c2_wk_1 | * | yes |}]]
} -result {{| olka_c2_wk_1 | 0.398 V | 54 | below 0.10 V | above 1.32 V | 54 | 0.398 V | -, -, -, - |} {- olka_c2_wk_1, write: 2 samples (seeds 26, 30)} 2}

test section-no-sweep {a search with a figure and no sweep fails the section} -body {
    supply::section [section_results] [opinion_file one.txt [list {}]]
} -returnCodes error -match glob -result {*one.txt: no sweep of olka_c2_wk_1 alone hold nominal}

test section-garbled-opinion {a garbled sweep line fails the section} -body {
    set path [opinion_file garbled_opinion.txt {}]
    set file [open $path a]
    puts $file "opinion {cell olka_c2_wk_1 setup alone}"
    close $file
    supply::section [section_results] $path
} -returnCodes error -match glob -result {*garbled_opinion.txt line 4: the opinion line has keys cell setup, not *}

# Command line

proc run_supply {args} {
    set code [catch {exec tclsh [file join $::root study supply.tcl] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $code $output]
}

test options-action {a command without run or check fails with the usage} -body {
    lindex [split [lindex [run_supply -out x] 1] \n] 0
} -result {supply: no action run or check}

test options-samples {a sample count of 0 fails} -body {
    run_supply run -netlists x -out y -samples 0 olka_c2_wk_1
} -result {1 {supply: -samples must be a positive integer}}

test options-section {a section that draws no mismatch fails} -body {
    lindex [run_supply run -netlists x -out y -section mos_tt olka_c2_wk_1] 1
} -match glob -result {supply: section mos_tt draws no mismatch*}

test options-missing-netlist {a run on a folder without the cell's netlist fails and names it} -body {
    lindex [run_supply run -netlists [file join $scratch nothing] -out [file join $scratch out.txt] \
        -work [file join $scratch work] olka_c2_wk_1] 1
} -match glob -result {supply: *nothing/olka_c2_wk_1.spice*}

cleanupTests
