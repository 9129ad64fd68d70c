# Row numbers of every built cell GDS, and broken copies that must fail
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set cases [file join $root tests cases]
set scratch [file join $root build tests row]
file delete -force $scratch
file mkdir $scratch

# An unset PYTHON_EXE is left empty so that every case fails instead of skipping
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : ""}]
set row tcl/row.tcl

# Run the checker; returns its exit code and output
proc checker {row_file args} {
    set code [catch {exec $::python klayout/row_check.py --row $row_file {*}$args 2>@1} output]
    return [list $code $output]
}

# Exit code and the checks that failed, in order
proc row_check {row_file args} {
    lassign [checker $row_file {*}$args] code output
    set failed {}
    foreach {line check} [regexp -all -inline -line {^FAIL (?:\S+ )?(\w+):} $output] {
        lappend failed $check
    }
    return [list $code $failed]
}

# Built cells

set built [lsort [glob -nocomplain build/gds/*.gds]]

test row-built {the build wrote at least one cell GDS} -body {
    expr {[llength $built] > 0}
} -result 1

foreach gds $built {
    set cell [file rootname [file tail $gds]]
    test row-built-$cell "$cell meets every row number" -body {
        lassign [checker $row $gds] code output
        list $code [regexp -all -line "^FAIL .*" $output] [regexp -all -line "^PASS $cell \\w+\$" $output]
    } -result {0 0 13}
}

# Broken copies of one built cell

set source [lindex $built 0]
if {"build/gds/olka_c2_wk_1.gds" in $built} {
    set source build/gds/olka_c2_wk_1.gds
}
set breakages {
    wide=0.24 psd_cut=0.10 psd_cut=0.005 nwell_short=0.01
    label_off=0.006 label_off=0.005 pin_high=0.005 pin_high=0
    contact_off=0.005 contact_gone=3 no_boundary second_top label_gone
}
if {$source ne ""} {
    if {[catch {exec $python tests/cases/row_break.py --row $row $source $scratch {*}$breakages 2>@1} broken]} {
        puts "row_break.py: $broken"
    }
}

proc broken {mode} {
    return [file join $::scratch $mode [file tail $::source]]
}

test row-wide {a cell 0.24 um too wide fails the boundary} -body {
    row_check $row [broken wide=0.24]
} -result {1 boundary}

test row-psd-cut {a pSD band 0.10 um short of the right side fails} -body {
    row_check $row [broken psd_cut=0.10]
} -result {1 psd_pmos}

test row-psd-cut-edge {a pSD band 0.005 um short still fails} -body {
    row_check $row [broken psd_cut=0.005]
} -result {1 psd_pmos}

test row-nwell-short {an NWell 0.01 um short of the left overhang fails} -body {
    row_check $row [broken nwell_short=0.01]
} -result {1 nwell}

test row-label-over {a pin label 0.006 um off the grid fails} -body {
    row_check $row [broken label_off=0.006]
} -result {1 pins}

test row-label-limit {a pin label 0.005 um off the grid passes} -body {
    row_check $row [broken label_off=0.005]
} -result {0 {}}

# The shape's place is compared as well as the message, because a check of
# the neighbouring shape's labels fails this copy too, at another place
test row-label-gone {a signal pin shape without its label fails at that shape} -body {
    lassign [checker $row [broken label_gone]] code output
    set file [open [file join $scratch label_gone unlabelled.txt]]
    set where [string trim [read $file]]
    close $file
    set failed [regexp -all -inline -line {^FAIL .*$} $output]
    set problems [split [lindex [regexp -inline -line {^FAIL \S+ pins: (.*)$} $output] 1] \;]
    list $code [llength $failed] [lmap problem $problems {string map [list $where WHERE] [string trim $problem]}]
} -result {1 1 {{pin shape at WHERE has no label}}}

test row-pin-over {a pin 0.005 um into the rail clearance fails} -body {
    row_check $row [broken pin_high=0.005]
} -result {1 pins}

test row-pin-limit {a pin reaching exactly the rail clearance passes} -body {
    row_check $row [broken pin_high=0]
} -result {0 {}}

test row-contact-off {a tie contact 0.005 um off its grid fails} -body {
    row_check $row [broken contact_off=0.005]
} -result {1 contacts_vss}

test row-contact-gone {a site without its well tie contact fails} -body {
    row_check $row [broken contact_gone=3]
} -result {1 contacts_vdd}

test row-no-boundary {a missing boundary layer fails every check that needs it} -body {
    row_check $row [broken no_boundary]
} -result {1 {boundary rail_vss rail_vdd nwell psd_pmos psd_tie tie_vss tie_vdd contacts_vss contacts_vdd pins}}

test row-second-top {a GDS with two top cells fails} -body {
    row_check $row [broken second_top]
} -result {1 top}

# LEF SIZE and ORIGIN against the drawn boundary, the second opinion of the study's area

foreach gds $built {
    set cell [file rootname [file tail $gds]]
    test row-lef-$cell "the committed LEF of $cell has the size and origin of its boundary" -body {
        lassign [checker $row --lef lef $gds] code output
        list $code [regexp -line "^PASS $cell lef_size\$" $output]
    } -result {0 1}
}

# A copy of the source cell's committed LEF with one string replaced, in its own folder
proc lef_copy {name from to} {
    set cell [file rootname [file tail $::source]]
    set file [open [file join lef $cell.lef]]
    set text [read $file]
    close $file
    if {$from ne "" && [string first $from $text] < 0} {
        error "lef/$cell.lef has no \"$from\""
    }
    set folder [file join $::scratch lef_$name]
    file mkdir $folder
    set file [open [file join $folder $cell.lef] w]
    puts -nonewline $file [string map [list $from $to] $text]
    close $file
    return $folder
}

proc lef_size_line {} {
    set cell [file rootname [file tail $::source]]
    set file [open [file join lef $cell.lef]]
    set text [read $file]
    close $file
    regexp -line {^\s*SIZE .*$} $text line
    return [string trim $line]
}

proc lef_failure {folder} {
    lassign [checker $::row --lef $folder $::source] code output
    list $code [regexp -all -inline -line {^FAIL \S+ lef_size: .*$} $output]
}

test row-lef-site {a LEF one site wider than the boundary fails} -body {
    regexp {SIZE (\S+) BY (\S+) ;} [lef_size_line] -> width height
    lassign [lef_failure [lef_copy site [lef_size_line] "SIZE [format %.3f [expr {$width + 0.48}]] BY $height ;"]] code failed
    list $code [llength $failed] [string match "*LEF SIZE [format %g [expr {$width + 0.48}]] BY 3.78, boundary $width by 3.780" [lindex $failed 0]]
} -result {1 1 1}

test row-lef-unit {a LEF 1 nm taller than the boundary fails} -body {
    lassign [lef_failure [lef_copy unit "BY 3.780 ;" "BY 3.781 ;"]] code failed
    list $code [llength $failed]
} -result {1 1}

test row-lef-origin {a LEF whose origin is moved fails} -body {
    lassign [lef_failure [lef_copy origin "ORIGIN 0.000 0.000 ;" "ORIGIN 0.240 0.000 ;"]] code failed
    list $code [string match "*LEF ORIGIN 0.24 0, boundary from (0.000, 0.000)" [lindex $failed 0]]
} -result {1 1}

test row-lef-garbled {a SIZE that cannot be read fails} -body {
    lassign [lef_failure [lef_copy garbled "BY 3.780 ;" "BY 3.78um ;"]] code failed
    list $code [string match "*cannot parse 'SIZE * BY 3.78um ;'" [lindex $failed 0]]
} -result {1 1}

test row-lef-no-size {a LEF without SIZE fails} -body {
    lassign [lef_failure [lef_copy no_size [lef_size_line] ""]] code failed
    list $code [string match "*has no SIZE" [lindex $failed 0]]
} -result {1 1}

test row-lef-missing {a folder without the cell's LEF fails} -body {
    set folder [file join $scratch lef_none]
    file mkdir $folder
    lassign [lef_failure $folder] code failed
    list $code [string match "*cannot read *: No such file or directory" [lindex $failed 0]]
} -result {1 1}

# Missing and garbled inputs

test row-no-file {a missing GDS fails} -body {
    row_check $row [file join $scratch olka_none.gds]
} -result {1 read}

test row-unreadable {a GDS that is not a stream file fails} -body {
    set bad [file join $scratch olka_bad.gds]
    set file [open $bad w]
    puts $file "not a stream file"
    close $file
    row_check $row $bad
} -result {1 read}

test row-no-gds {a run without any GDS fails} -body {
    lindex [row_check $row] 0
} -result 1

test row-garbled-row {a row file with an unparsed line fails} -body {
    row_check [file join $cases row_garbled.tcl] $source
} -result {1 row}

test row-missing-row {a row file without pin_clear fails} -body {
    row_check [file join $cases row_missing.tcl] $source
} -result {1 row}

# Tcl takes the last pin_clear it is given, so the lines after a proc body must be read too
test row-after-proc {a garbled row number after a proc fails at its line} -body {
    lassign [checker [file join $cases row_after_proc.tcl] $source] code output
    list $code [string map [list $cases/ ""] [regexp -all -inline -line {^FAIL .*$} $output]]
} -result {1 {{FAIL row: row_after_proc.tcl line 26: cannot parse 'variable pin_clear   0.18um'}}}

test row-no-row {a missing row file fails} -body {
    row_check [file join $scratch none.tcl] $source
} -result {1 row}

cleanupTests
