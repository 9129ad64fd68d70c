# Tests of the grid study: interpolation, the bound, the worst centre, failures
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench grid.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests grid]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc spit {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# Run the study as the Makefile does; returns {exit-code output}
proc run_grid {args} {
    set code [catch {exec tclsh [file join $::root bench grid.tcl] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $code $output]
}

# A folder holding the stand-in C-element under the name the study looks for
proc standin_folder {} {
    set folder [file join $::scratch netlists]
    file mkdir $folder
    file copy -force [file join $::cases char_c2.spice] [file join $folder olka_c2_wk_1.spice]
    return $folder
}

set plane [dict create index_1 {0.1 0.3 0.7} index_2 {0.01 0.05} \
    values {{1.13 1.17} {1.33 1.37} {1.73 1.77}}]
set corner_typ [dict create name typ process tt vdd 1.2 temp 25]
set rise_arc [dict create pin A input rise edge rise when B]

# Centres and interpolation

test centres {the centres lie halfway between neighbouring index values} -body {
    lmap value [grid::centres {0.001 0.006 0.012 0.0234}] {format %.6g $value}
} -result {0.0035 0.009 0.0177}

test bilinear-plane {a table of a plane gives the plane everywhere inside it} -body {
    lmap point {{0.1 0.01} {0.2 0.03} {0.5 0.04} {0.7 0.05}} {
        format %.6f [grid::bilinear $plane {*}$point]
    }
} -result {1.130000 1.250000 1.560000 1.770000}

test bilinear-centre {at a centre the table gives the mean of the four corners} -body {
    set table [dict create index_1 {1 2} index_2 {10 20} values {{1 3} {5 11}}]
    grid::bilinear $table 1.5 15
} -result 5.0

test bilinear-outside {a point outside the index fails} -body {
    grid::bilinear $plane 0.8 0.02
} -returnCodes error -result {0.8 lies outside the index 0.1 to 0.7}

test bilinear-falling-index {an index that does not rise fails} -body {
    grid::bilinear [dict replace $plane index_1 {0.3 0.1 0.7}] 0.2 0.02
} -returnCodes error -match glob -result {index "0.3 0.1 0.7" does not rise}

# The bound: 5% of ngspice, or 2 ps where that is more

test bound-percent-inside {4.9% off a 100 ps delay is met} -body {
    expr {[lindex [grid::error_of 0.1049 0.1] 2] < 1}
} -result 1

test bound-percent-past {5.1% off a 100 ps delay is a miss} -body {
    expr {[lindex [grid::error_of 0.0949 0.1] 2] > 1}
} -result 1

test bound-ps-inside {1.9 ps off a 10 ps delay is met, although it is 19%} -body {
    lassign [grid::error_of 0.0119 0.01] percent ps ratio
    list [format %.1f $percent] [format %.1f $ps] [expr {$ratio < 1}]
} -result {19.0 1.9 1}

test bound-ps-past {2.1 ps off a 10 ps delay is a miss} -body {
    expr {[lindex [grid::error_of 0.0079 0.01] 2] > 1}
} -result 1

test bound-negative-delay {a delay below zero is held to 2 ps} -body {
    list [expr {[lindex [grid::error_of -0.0121 -0.0102] 2] < 1}] [expr {[lindex [grid::error_of -0.0125 -0.0102] 2] > 1}]
} -result {1 1}

test bound-garbled {a value that is not a number fails} -body {
    grid::error_of 0.1 0.1x
} -returnCodes error -match glob -result {cannot compare*0.1x*}

# The worst centre of a table

test worst-both-orders {the larger error wins, whichever comes first} -body {
    set small [dict create ratio 0.4 slew 1]
    set large [dict create ratio 0.9 slew 2]
    list [dict get [grid::worst [list $small $large]] slew] [dict get [grid::worst [list $large $small]] slew]
} -result {2 2}

test worst-equal {of two equal errors the first is kept} -body {
    dict get [grid::worst [list [dict create ratio 0.5 slew 1] [dict create ratio 0.5 slew 2]]] slew
} -result 1

test worst-empty {no centre at all fails} -body {
    grid::worst {}
} -returnCodes error -result {no centre was compared}

test compare-slowest-side {each centre takes the slowest side state, in either order} -body {
    set tables [dict create delay [dict create index_1 {1 3} index_2 {1 3} values {{0.1 0.1} {0.1 0.1}}] \
        transition [dict create index_1 {1 3} index_2 {1 3} values {{0.1 0.1} {0.1 0.1}}]]
    set fast [dict create slews 2 loads 2 tables $tables figures {0 {delay 0.09 transition 0.1}}]
    set slow [dict create slews 2 loads 2 tables $tables figures {0 {delay 0.12 transition 0.1}}]
    list [dict get [lindex [grid::compare [list $fast $slow]] 0] ngspice] \
        [dict get [lindex [grid::compare [list $slow $fast]] 0] ngspice]
} -result {0.12 0.12}

# ngspice output of one run

proc centre_output {count overrides} {
    set text ""
    for {set point 0} {$point < $count} {incr point} {
        set figures [dict create delay 1e-10 transition 5e-11 output_end 1.2]
        if {[dict exists $overrides $point]} {
            set figures [dict merge $figures [dict get $overrides $point]]
        }
        dict for {name value} $figures {
            append text "olka_result $point $name $value\n"
        }
    }
    return $text
}

test figures-units {delay and slew come out in ns} -body {
    dict get [grid::figures [centre_output 2 {}] $corner_typ $rise_arc {0.1 0.2} {0.01} stand-in] 1
} -result {delay 0.1 transition 0.05}

test figures-missing {a measurement that never came fails} -body {
    set text [centre_output 2 {}]
    grid::figures [string map {"olka_result 1 transition 5e-11\n" ""} $text] $corner_typ $rise_arc {0.1 0.2} {0.01} stand-in
} -returnCodes error -result {ngspice gave no transition for point 1}

test figures-garbled {a garbled measurement line fails} -body {
    set text [centre_output 2 {}]
    grid::figures [string map {"olka_result 1 delay 1e-10" "olka_result 1 delay 1e-1O"} $text] $corner_typ $rise_arc {0.1 0.2} {0.01} stand-in
} -returnCodes error -match glob -result {*cannot be read*}

test figures-not-settled {an output that never reaches its rail fails} -body {
    grid::figures [centre_output 1 {0 {output_end 1.1}}] $corner_typ $rise_arc {0.1} {0.01} stand-in
} -returnCodes error -result {stand-in: the output did not settle at point 0 (ends at 1.1 V)}

# Tables of the Liberty

test tables-standin {the stand-in Liberty gives four arcs, each with a delay and a slew table} -body {
    set tables [grid::tables [liberty::read_file [file join $cases grid_c2.lib]] olka_c2_wk_1]
    list [lsort [dict keys $tables]] [dict get $tables {A rise B} delay index_2]
} -result {{{A fall !B} {A rise B} {B fall !A} {B rise A}} {0.0234 0.039}}

test tables-no-slew {an arc without its slew table fails} -body {
    set text [slurp [file join $cases grid_c2.lib]]
    set text [string map {rise_transition rise_power} $text]
    grid::tables [liberty::parse $text] olka_c2_wk_1
} -returnCodes error -match glob -result {*A to Z rise has 1 delay and 0 slew tables}

# Whole runs on the stand-in C-element

testConstraint ngspice [expr {![catch {exec which ngspice}]}]

test run-standin {tables from the stand-in's own corners are met at every centre} -constraints ngspice -body {
    set out [file join $scratch standin.txt]
    lassign [run_grid -corner typ -netlists [standin_folder] -lib [file join $cases grid_c2.lib] \
        -out $out -work [file join $scratch work] olka_c2_wk_1] code output
    list $code [lindex [split [string trim [slurp $out]] \n] end]
} -result {0 {summary typ 8 table values at centres compared, 0 beyond the bound}}

test run-doubled {a delay table twice too large is a miss, and the run fails} -constraints ngspice -body {
    set text [slurp [file join $cases grid_c2.lib]]
    set text [string map {"0.16880, 0.21261" "0.33760, 0.42522" "0.19591, 0.23976" "0.39182, 0.47952"} $text]
    set lib [file join $scratch olka_typ_1p20V_25C.lib]
    spit $lib $text
    lassign [run_grid -corner typ -netlists [standin_folder] -lib $lib \
        -out [file join $scratch doubled.txt] -work [file join $scratch work] olka_c2_wk_1] code output
    list $code [regexp -all -line {^miss typ\s+olka_c2_wk_1\s+A-Z@B/rise\s+delay\s} $output] \
        [regexp -all -line {^miss } $output]
} -result {1 1 1}

test run-other-corner {a Liberty of another corner fails before any run} -body {
    lassign [run_grid -corner slow -netlists [standin_folder] -lib [file join $cases grid_c2.lib] \
        -out [file join $scratch slow.txt] -work [file join $scratch work] olka_c2_wk_1] code output
    list $code $output [file exists [file join $scratch slow.txt]]
} -match glob -result {1 {*holds library olka_typ_1p20V_25C, not olka_slow_1p08V_125C} 0}

test run-missing-lib {a missing Liberty fails} -body {
    run_grid -corner typ -netlists [standin_folder] -lib [file join $scratch none.lib] \
        -out [file join $scratch none.txt] olka_c2_wk_1
} -match glob -result {1 {*cannot read Liberty file*none.lib}}

test run-keeps-earlier {a failed run leaves an earlier results file as it was} -body {
    set out [file join $scratch kept.txt]
    spit $out "earlier results\n"
    run_grid -corner slow -netlists [standin_folder] -lib [file join $cases grid_c2.lib] -out $out olka_c2_wk_1
    slurp $out
} -result "earlier results\n"

cleanupTests
