#!/usr/bin/env tclsh
# Is the committed keeper report current: its inputs' hashes against the build, its margins against CI's run

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl inputs.tcl]
source [file join $root study judge.tcl]

namespace eval ::current {
    variable usage "usage: tclsh study/current.tcl ?-report FILE? ?-results FILE? ?-makefile FILE? ?-target NAME?"
    variable invariant_heading "## Keeper invariant"
    variable margin_head {{VDD (V)} side condition linear ln}
}

# Inputs

# A table name as a path: kit files are written under $PDK_ROOT
proc ::current::path_of {folder name} {
    if {[string first {$PDK_ROOT/} $name] == 0} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "$name: PDK_ROOT is not set"
        }
        return $::env(PDK_ROOT)[string range $name 9 end]
    }
    return [file join $folder $name]
}

# Hashes of the target's inputs as they are now, and the problems found on the way
proc ::current::now {folder makefile target} {
    set found [inputs::find $folder $makefile $target]
    set problems {}
    foreach name [dict get $found missing] {
        lappend problems "[inputs::display $name]: make $target depends on it, and it neither exists nor has a rule"
    }
    set hashes [dict create]
    foreach name [dict get $found files] {
        set path [file join $folder $name]
        if {$name in [dict get $found missing]} {
            continue
        } elseif {[file isfile $path]} {
            dict set hashes [inputs::display $name] [inputs::hash_file $path]
        } else {
            lappend problems "[inputs::display $name]: make $target depends on it, and it is not built"
        }
    }
    if {[llength [dict get $found missing]] == 0} {
        dict set hashes [inputs::commands_name $target] [inputs::hash_text [dict get $found commands]]
    }
    return [list $hashes $problems]
}

# Every difference between the report's table and the hashes now, one line each
proc ::current::compare_inputs {folder target listed hashes} {
    set problems {}
    dict for {name hash} $listed {
        if {[dict exists $hashes $name]} {
            if {[dict get $hashes $name] ne $hash} {
                lappend problems "$name: changed since the report was made (SHA-256 [string range $hash 0 11] in the report, [string range [dict get $hashes $name] 0 11] now)"
            }
        } elseif {$name ne [inputs::commands_name $target] && ![file exists [path_of $folder $name]]} {
            lappend problems "$name: listed among the report's inputs, and the file is gone"
        } else {
            lappend problems "$name: listed among the report's inputs, and make $target no longer depends on it"
        }
    }
    dict for {name hash} $hashes {
        if {![dict exists $listed $name]} {
            lappend problems "$name: make $target depends on it, and the report's inputs table lacks it"
        }
    }
    return $problems
}

# Margins

# Cells of a markdown table row
proc ::current::row_cells {line} {
    if {![regexp {^\|\s?(.*?)\s?\|$} $line -> inner]} {
        return {}
    }
    return [lmap cell [split $inner |] {string trim $cell}]
}

# The report's run of the invariant and its printed margins, from section "Keeper invariant":
# {section SECTION samples N margins {CELL/VDD/SIDE/CONDITION/FORM TEXT ...}}
proc ::current::report_margins {path} {
    variable invariant_heading
    variable margin_head
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set start [lsearch -exact $lines $invariant_heading]
    if {$start < 0} {
        error "$path: no section \"[string range $invariant_heading 3 end]\""
    }

    set run [dict create]
    set margins [dict create]
    set cell ""
    set columns ""
    set number $start
    foreach line [lrange $lines [expr {$start + 1}] end] {
        incr number
        if {[regexp {^## } $line]} {
            break
        }
        if {[regexp {^### (\S+)$} $line -> heading]} {
            set cell $heading
            set columns ""
            continue
        }
        set cells [row_cells $line]
        if {[llength $cells] == 0} {
            set columns ""
            continue
        }
        set label [lindex $cells 0]
        if {$label in {{model section} samples} && ![dict exists $run $label]} {
            dict set run $label [lindex $cells 1]
            continue
        }
        if {[lrange $cells 0 4] eq $margin_head} {
            set columns [dict create linear 3 ln 4]
            continue
        }
        if {$columns eq "" || [string match ---* $label]} {
            continue
        }
        if {[llength $cells] < 5} {
            error "$path line [expr {$number + 1}]: a margin row of $cell with [llength $cells] columns"
        }
        lassign $cells vdd side condition
        foreach form {linear ln} {
            set key $cell/$vdd/$side/$condition/$form
            if {[dict exists $margins $key]} {
                error "$path line [expr {$number + 1}]: $key is given twice"
            }
            dict set margins $key [lindex $cells [dict get $columns $form]]
        }
    }
    foreach label {{model section} samples} {
        if {![dict exists $run $label]} {
            error "$path: section \"[string range $invariant_heading 3 end]\" gives no $label of its run"
        }
    }
    if {[dict size $margins] == 0} {
        error "$path: section \"[string range $invariant_heading 3 end]\" has no margin table"
    }
    return [dict create section [dict get $run {model section}] samples [dict get $run samples] margins $margins]
}

# CI's run against the report: the same section and samples, and every margin equal to the digits
# that the report prints
proc ::current::compare_margins {printed results} {
    set run [dict get $results run]
    set problems {}
    foreach {label key} {{model section} section samples samples} {
        if {[dict get $printed $key] ne [dict get $run $key]} {
            lappend problems "invariant: the report's run has $label [dict get $printed $key], CI's run [dict get $run $key]"
        }
    }
    set seen [dict create]
    foreach verdict [judge::verdicts $results [dict get $run cells]] {
        dict with verdict {}
        set name $cell/$vdd/$side/$condition/$form
        dict set seen $name 1
        set text [judge::figure $margin]
        if {![dict exists $printed margins $name]} {
            lappend problems "invariant: $cell at $vdd V, $side $condition, $form: CI's run gives $text, and the report has no such margin"
        } elseif {[dict get $printed margins $name] ne $text} {
            lappend problems "invariant: $cell at $vdd V, $side $condition, $form: CI's run gives $text, the report [dict get $printed margins $name]"
        }
    }
    foreach name [dict keys [dict get $printed margins]] {
        if {![dict exists $seen $name]} {
            lappend problems "invariant: the report gives the margin $name, and CI's run has none"
        }
    }
    return $problems
}

# Main

proc ::current::options {arguments} {
    variable usage
    set options [dict create report doc/keeper_report.md results build/study/invariant/results.txt \
        makefile Makefile target report]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        set key [string range $word 1 end]
        if {![string match -* $word] || $key ni {report results makefile target} || [llength $arguments] == 0} {
            error "bad argument $word\n$usage"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    return $options
}

# Every problem of the report in folder, one line each; none when it is current
proc ::current::check {folder options} {
    set report [file join $folder [dict get $options report]]
    set target [dict get $options target]
    set listed [inputs::read_table $report]
    lassign [now $folder [dict get $options makefile] $target] hashes problems
    lappend problems {*}[compare_inputs $folder $target $listed $hashes]

    set printed [report_margins $report]
    set results [judge::read_results [file join $folder [dict get $options results]]]
    lappend problems {*}[compare_margins $printed $results]
    return [list $problems [dict size $listed] [dict size [dict get $printed margins]]]
}

proc ::current::main {arguments} {
    set options [options $arguments]
    lassign [check [pwd] $options] problems inputs margins
    set report [dict get $options report]
    if {[llength $problems]} {
        foreach problem $problems {
            puts "current: $problem"
        }
        puts "current: $report is not current ([llength $problems] differences); renew it with `make [dict get $options target]`"
        return 0
    }
    puts "current: $report is current: $inputs inputs and $margins invariant margins agree"
    return 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    if {[catch {::current::main $argv} passed]} {
        puts stderr "current: $passed"
        exit 1
    }
    exit [expr {!$passed}]
}
