# Cost figures of a keeper resize: area, leakage and worst delay, and their change
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root study cost.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

set library [cost::library [case cost_typ.lib]]

# Exit code and output of the command line
proc run_cost {args} {
    set code [catch {exec tclsh [file join $::root study cost.tcl] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $code $output]
}

# A path outside the repository for the command line to write
proc scratch {} {
    close [file tempfile path cost.txt]
    return $path
}

# Worst delay

test cost-worst-ab {the slower arc is picked when it comes first} -body {
    cost::worst_delay $library cost_ab
} -result {ns 0.3 related_pin A pin Z edge rise slew 0.0966 load 0.0234}

test cost-worst-ba {the slower arc is picked when it comes second} -body {
    cost::worst_delay $library cost_ba
} -result {ns 0.3 related_pin B pin Z edge fall slew 0.0966 load 0.0234}

test cost-second-point {the delay is the entry at the kit's second slew and load, not the first} -body {
    dict get [cost::worst_delay $library cost_grid] ns
} -result 0.79

test cost-second-point-unsorted {the kit's second slew and load are found by value in an unsorted index} -body {
    cost::worst_delay $library cost_unsorted
} -result {ns 0.25 related_pin A pin Z edge fall slew 0.0966 load 0.0234}

test cost-no-output {a cell with no output has no delay} -body {
    cost::worst_delay $library cost_foot
} -result {ns - related_pin - pin - edge - slew - load -}

# Leakage

test cost-leakage {each state is read with its when, after the cell leakage} -body {
    cost::leakage $library cost_ab
} -result {- 300 !A&!B&!Z 310 A&B&Z 290 !A&B&!Z 305}

test cost-leakage-foot {a cell with no states has its cell leakage alone} -body {
    cost::leakage $library cost_foot
} -result {- 222}

# Area

test cost-area-sites {each committed cell is a whole number of 0.48 um sites, 3.78 um high} -body {
    set wrong {}
    foreach {cell sites} {olka_c2_wk_1 12 olka_ac2_wk_1 11 olka_c2sk_1 7 olka_skfoot_4 4 olka_c2_maj_1 10} {
        set area [cost::area [file join $root lef] $cell]
        if {abs($area - $sites * 0.48 * 3.78) > 1e-9} {
            lappend wrong $cell $area
        }
    }
    set wrong
} -result {}

test cost-area-case {the area of a three-site stand-in} -body {
    cost::area $cases cost_ab
} -result 5.4432

# Inputs that must fail

test cost-missing-lef {a cell with no LEF fails} -body {
    cost::area $cases cost_grid
} -returnCodes error -match glob -result {*cost_grid.lef: no such file, so cost_grid has no area}

test cost-missing-macro {a LEF without the cell's MACRO fails} -body {
    cost::area $cases cost_other
} -returnCodes error -match glob -result {*cost_other.lef has no MACRO cost_other}

test cost-missing-size {a MACRO without SIZE fails} -body {
    cost::area $cases cost_nosize
} -returnCodes error -match glob -result {*cost_nosize.lef: MACRO cost_nosize has no SIZE}

test cost-garbled-size {a SIZE line that does not parse fails} -body {
    cost::area $cases cost_badsize
} -returnCodes error -match glob -result {*cost_badsize.lef line 4: SIZE is not two positive numbers: SIZE 1.440 3.780 ;}

test cost-missing-cell {a cell not in the Liberty fails} -body {
    cost::leakage $library cost_none
} -returnCodes error -result {Liberty: cell cost_none is not in the library}

test cost-missing-lib {a missing Liberty file fails} -body {
    cost::library [case cost_none.lib]
} -returnCodes error -match glob -result {cannot read Liberty file *cost_none.lib}

test cost-garbled-lib {a Liberty that does not parse fails} -body {
    cost::library [case cost_garbled.lib]
} -returnCodes error -result "[case cost_garbled.lib]: Liberty: attribute area at line 6 is not closed by ;"

test cost-units {a Liberty in other units fails} -body {
    cost::library [case cost_ps.lib]
} -returnCodes error -match glob -result {*cost_ps.lib: time_unit is "1ps", not 1ns}

test cost-no-cell-leakage {a cell without cell_leakage_power fails} -body {
    cost::leakage $library cost_no_leakage
} -returnCodes error -result {Liberty: cell cost_no_leakage has no cell_leakage_power}

test cost-no-when {a leakage_power without when fails} -body {
    cost::leakage $library cost_no_when
} -returnCodes error -result {Liberty: cost_no_when has a leakage_power with no when}

test cost-no-timing {an output without timing fails} -body {
    cost::worst_delay $library cost_no_timing
} -returnCodes error -result {Liberty: cost_no_timing has output Z but no cell_rise or cell_fall}

# The figures file

test cost-file {the command line writes what the procs read, under a generated line} -body {
    set out [scratch]
    lassign [run_cost -lef $cases -lib [case cost_typ.lib] -out $out cost_ab cost_foot] code output
    set file [open $out]
    set head [gets $file]
    close $file
    set same [expr {[cost::read_figures $out] eq [cost::figures $cases [case cost_typ.lib] {cost_ab cost_foot}]}]
    file delete $out
    list $code $same [string match "# Generated by tclsh study/cost.tcl -lef $cases -lib *cost_typ.lib -out $out cost_ab cost_foot, from *CELL.lef and *cost_typ.lib *" $head]
} -result {0 1 1}

test cost-file-fails {the command line fails on a missing cell and writes nothing} -body {
    set out [scratch]
    file delete $out
    lassign [run_cost -lef $cases -lib [case cost_typ.lib] -out $out cost_ab cost_none] code output
    list $code [file exists $out] $output
} -match glob -result {1 0 {cost: *cost_none.lef: no such file, so cost_none has no area}}

test cost-provenance {files outside git are not committed} -body {
    set out [scratch]
    set result [cost::provenance [list $out]]
    file delete $out
    set result
} -result {not committed}

test cost-figures-missing {a missing figures file fails} -body {
    cost::read_figures [case cost_none.txt]
} -returnCodes error -match glob -result {*cost_none.txt: no such file}

test cost-figures-garbled {a line that does not parse fails} -body {
    cost::read_figures [case cost_figures_garbled.txt]
} -returnCodes error -match glob -result {*cost_figures_garbled.txt line 4: not an area, leakage or delay line: laekage *}

test cost-figures-comments-only {a file of comments alone fails and names itself} -body {
    cost::read_figures [case cost_figures_comments.txt]
} -returnCodes error -result "[case cost_figures_comments.txt]: no figures"

test cost-figures-no-area {a cell without its area fails} -body {
    cost::read_figures [case cost_figures_no_area.txt]
} -returnCodes error -match glob -result {*cost_figures_no_area.txt: no area of cost_ab}

# Comparing

test cost-compare-sign {a growth is positive and a fall negative, in both units} -body {
    lmap row [cost::compare [case cost_ref.txt] [case cost_now.txt]] {
        dict with row {}
        list $cell $figure $state $arc $reference_arc [format %.4g $change] \
            [expr {$percent eq "-" ? "-" : [format %.4g $percent]}]
    }
} -result {{cost_ab area - {} {} 1 10} {cost_ab leakage - {} {} -10 -5} {cost_ab leakage !A&!B&!Z {} {} 0 0} {cost_ab delay - {B Z fall} {A Z rise} 0.05 25} {cost_foot area - {} {} 0 0} {cost_foot leakage - {} {} 0 0}}

test cost-compare-missing {a cell of the reference missing now fails} -body {
    cost::compare [case cost_ref.txt] [case cost_now_short.txt]
} -returnCodes error -match glob -result {*cost_now_short.txt against *cost_ref.txt: cost_foot is in the reference but has no figures now}

test cost-compare-grid {delays at another slew or load are not compared} -body {
    set now [cost::read_figures [case cost_now.txt]]
    dict set now cost_ab delay load 0.02
    cost::changes [cost::read_figures [case cost_ref.txt]] $now
} -returnCodes error -result {cost_ab has its delay at load 0.02 now, 0.01 in the reference}

cleanupTests
