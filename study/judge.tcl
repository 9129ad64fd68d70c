#!/usr/bin/env tclsh
# Keeper invariant: margins of a Monte Carlo results file, judged against signoff/pending

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl pending.tcl]
source [file join $root tcl records.tcl]

namespace eval ::judge {
    variable usage "usage: tclsh study/judge.tcl ?-results FILE? ?-pending FILE? ?-cells {CELL ...}? ?-prefix study:NAME:?"
    variable sides {pullup pulldown}
    variable conditions {write hold}
    variable forms {linear ln}
    variable prefix study:invariant:
    variable processes {tt ss ff sf fs}

    # the stronger and the weaker current of each condition
    variable pairs {write {stack_ion keeper_ioff} hold {keeper_ion stack_ioff}}

    variable run_keys {section samples cells supplies}
    variable current_keys {cell vdd side name pattern samples mean sigma min min_seed max max_seed ln_mean ln_sigma}
}

# Reading the results file

proc ::judge::read_results {path} {
    set file [::records::read $path {run current} "neither a run nor a current line"]
    set comments [dict get $file comments]
    set run {}
    set lines {}
    foreach record [dict get $file records] {
        lassign $record word body where
        if {$word eq "run"} {
            if {$run ne ""} {
                error "$where: a second run line"
            }
            set run [check_run $body $where]
        } else {
            lappend lines $where [check_current $body $where]
        }
    }
    if {$run eq ""} {
        error "$path: no run line"
    }

    # each current against the run
    set table [dict create]
    foreach {where current} $lines {
        dict with current {}
        if {$cell ni [dict get $run cells]} {
            error "$where: $cell is not among the run's cells"
        }
        set supply [supply_of $run $vdd]
        if {$supply eq ""} {
            error "$where: $vdd V is not among the run's supplies"
        }
        dict set current vdd $supply
        set label "$cell $name[expr {$pattern eq "-" ? "" : " $pattern"}] at $supply V, side $side"
        if {$samples != [dict get $run samples]} {
            error "$where: $label has $samples samples, the run has [dict get $run samples]"
        }
        if {$sigma == 0 || $ln_sigma == 0} {
            error "$where: $label has a sigma of 0: every sample is equal, so section [dict get $run section] was not loaded"
        }
        if {[dict exists $table $cell $supply $side $name $pattern]} {
            error "$where: $label is given twice"
        }
        dict set table $cell $supply $side $name $pattern $current
    }
    return [dict create path $path comments $comments run $run table $table]
}

proc ::judge::check_run {run where} {
    variable run_keys
    foreach key $run_keys {
        if {![dict exists $run $key]} {
            error "$where: the run line has no $key"
        }
    }
    set section [dict get $run section]
    if {![regexp {^mos_([a-z]+)_} $section -> process]} {
        error "$where: no process in section $section"
    }
    if {[dict exists $run process] && [dict get $run process] ne $process} {
        error "$where: process [dict get $run process] does not match section $section"
    }
    dict set run process $process
    set samples [dict get $run samples]
    if {![string is integer -strict $samples] || $samples < 2} {
        error "$where: samples is not a count of two or more: $samples"
    }
    if {[llength [dict get $run cells]] == 0} {
        error "$where: the run names no cell"
    }
    if {[llength [dict get $run supplies]] == 0} {
        error "$where: the run names no supply"
    }
    foreach supply [dict get $run supplies] {
        if {![string is double -strict $supply] || $supply <= 0} {
            error "$where: supply $supply is not a positive number"
        }
    }
    return $run
}

proc ::judge::check_current {current where} {
    variable current_keys
    variable sides
    variable pairs
    foreach key $current_keys {
        if {![dict exists $current $key]} {
            error "$where: the current has no $key"
        }
    }
    foreach key {samples min_seed max_seed} {
        if {![string is integer -strict [dict get $current $key]]} {
            error "$where: $key is not an integer: [dict get $current $key]"
        }
    }
    foreach key {vdd mean sigma min max ln_mean ln_sigma} {
        set value [dict get $current $key]
        if {![string is double -strict $value] || [catch {expr {$value * 0.0 == 0.0}} finite] || !$finite} {
            error "$where: $key is not a number: $value"
        }
    }

    dict with current {}
    if {$side ni $sides} {
        error "$where: side $side is neither pullup nor pulldown"
    }
    if {$name ni [concat {*}[dict values $pairs]]} {
        error "$where: no current is named $name"
    }
    if {($name eq "stack_ioff") != ($pattern ne "-")} {
        error "$where: $name with pattern $pattern (only stack_ioff has an input pattern)"
    }
    if {$mean <= 0} {
        error "$where: $cell $name at $vdd V, side $side has a mean of $mean A, not positive"
    }
    if {$sigma < 0 || $ln_sigma < 0} {
        error "$where: $cell $name at $vdd V, side $side has a negative sigma"
    }
    return $current
}

# The run's spelling of a supply, or empty
proc ::judge::supply_of {run vdd} {
    foreach supply [dict get $run supplies] {
        if {$supply == $vdd} {
            return $supply
        }
    }
    return ""
}

# Every current of every judged cell, supply and side must be there
proc ::judge::check_complete {results cells} {
    variable sides
    set run [dict get $results run]
    set table [dict get $results table]
    foreach cell $cells {
        if {$cell ni [dict get $run cells]} {
            error "[dict get $results path]: $cell is not among the run's cells"
        }
        foreach supply [dict get $run supplies] {
            foreach side $sides {
                foreach name {keeper_ioff keeper_ion stack_ion stack_ioff} {
                    set pattern [expr {$name eq "stack_ioff" ? "" : "-"}]
                    if {$pattern eq "" && [dict exists $table $cell $supply $side $name]} {
                        continue
                    }
                    if {![dict exists $table $cell $supply $side $name $pattern]} {
                        error "[dict get $results path]: no $name for $cell at $supply V, side $side"
                    }
                }
            }
        }
    }
}

# Margins

# Lower and upper bound of a current, in A for the linear form and in ln A for ln
proc ::judge::bounds {form current} {
    if {$form eq "linear"} {
        set mean [dict get $current mean]
        set sigma [dict get $current sigma]
    } else {
        set mean [dict get $current ln_mean]
        set sigma [dict get $current ln_sigma]
    }
    return [list [expr {$mean - 3.0 * $sigma}] [expr {$mean + 3.0 * $sigma}]]
}

# Lower bound of the stronger current over the upper bound of the weaker
proc ::judge::margin {form strong weak} {
    set low [lindex [bounds $form $strong] 0]
    set high [lindex [bounds $form $weak] 1]
    if {$form eq "linear"} {
        return [expr {$low / $high}]
    }
    return [expr {exp($low - $high)}]
}

# One verdict per cell, supply, side, condition and form, in that order
proc ::judge::verdicts {results cells} {
    variable sides
    variable conditions
    variable forms
    variable pairs
    check_complete $results $cells
    set run [dict get $results run]
    set table [dict get $results table]
    set process [dict get $run process]
    set verdicts {}
    foreach cell $cells {
        foreach supply [dict get $run supplies] {
            foreach side $sides {
                set currents [dict get $table $cell $supply $side]
                foreach condition $conditions {
                    lassign [dict get $pairs $condition] strong_name weak_name
                    foreach form $forms {
                        # The worst pattern is the one with the highest upper bound. It also
                        # gives the smallest margin, and stays the worst when the linear lower
                        # bound of the stronger current is below zero.
                        set strong [dict get $currents $strong_name -]
                        set weak ""
                        dict for {pattern current} [dict get $currents $weak_name] {
                            if {$weak eq "" || [lindex [bounds $form $current] 1] > [lindex [bounds $form $weak] 1]} {
                                set weak $current
                            }
                        }
                        set worst [dict create margin [margin $form $strong $weak] strong $strong weak $weak]
                        set key $cell/$process/$supply/$side/$condition/$form
                        lappend verdicts [dict merge $worst [dict create key $key cell $cell \
                            process $process vdd $supply side $side condition $condition form $form \
                            met [expr {[dict get $worst margin] > 1}]]]
                    }
                }
            }
        }
    }
    return $verdicts
}

# Misses against the pending rows: listed, unlisted, and stale rows of the judged cells
proc ::judge::judge {results rows cells} {
    variable prefix
    variable processes
    set verdicts [verdicts $results $cells]
    set process [dict get $results run process]

    set missed [dict create]
    set listed {}
    set unlisted {}
    foreach verdict $verdicts {
        if {[dict get $verdict met]} {
            continue
        }
        set key [dict get $verdict key]
        dict set missed $key 1
        if {[dict exists $rows $prefix$key]} {
            lappend listed [dict replace $verdict reason [dict get $rows $prefix$key]]
        } else {
            lappend unlisted $verdict
        }
    }

    # rows of other cells or another process belong to another run
    set stale {}
    foreach row [dict keys $rows $prefix*] {
        set item [string range $row [string length $prefix] end]
        set fields [split $item /]
        if {[lindex $fields 0] ni $cells} {
            continue
        }
        if {[lindex $fields 1] in $processes && [lindex $fields 1] ne $process} {
            continue
        }
        if {[dict exists $missed $item]} {
            continue
        }
        if {[llength $fields] == 6} {
            lappend stale [list $row "nothing under it misses"]
        } else {
            lappend stale [list $row "not narrowed to CELL/PROCESS/VDD/SIDE/CONDITION/FORM"]
        }
    }
    return [dict create verdicts $verdicts listed $listed unlisted $unlisted stale $stale]
}

# Three significant digits, with an exponent from 1000 up
proc ::judge::figure {margin} {
    set size [expr {abs($margin)}]
    if {$size >= 1000 || $size < 0.001} {
        return [format %.2e $margin]
    }
    set digits [expr {2 - int(floor(log10($size)))}]
    return [format %.*f $digits $margin]
}

proc ::judge::verdict_line {verdict} {
    set line [format "%-4s %-48s %s" [expr {[dict get $verdict met] ? "met" : "miss"}] \
        [dict get $verdict key] [figure [dict get $verdict margin]]]
    if {[dict get $verdict condition] eq "hold"} {
        append line "  pattern [dict get $verdict weak pattern]"
    }
    return $line
}

proc ::judge::summary {judged} {
    set verdicts [dict get $judged verdicts]
    set met 0
    foreach verdict $verdicts {
        incr met [dict get $verdict met]
    }
    return [format "invariant: %d conditions, %d met, %d listed misses, %d unlisted misses, %d stale rows" \
        [llength $verdicts] $met [llength [dict get $judged listed]] \
        [llength [dict get $judged unlisted]] [llength [dict get $judged stale]]]
}

proc ::judge::report_lines {judged} {
    variable prefix
    set lines [lmap verdict [dict get $judged verdicts] {verdict_line $verdict}]
    foreach verdict [dict get $judged listed] {
        lappend lines "listed miss $prefix[dict get $verdict key] margin [figure [dict get $verdict margin]]: [dict get $verdict reason]"
    }
    foreach verdict [dict get $judged unlisted] {
        lappend lines "unlisted miss $prefix[dict get $verdict key] margin [figure [dict get $verdict margin]]"
    }
    foreach row [dict get $judged stale] {
        lappend lines "stale row [lindex $row 0]: [lindex $row 1]"
    }
    lappend lines [summary $judged]
    return $lines
}

proc ::judge::passed {judged} {
    expr {[llength [dict get $judged unlisted]] == 0 && [llength [dict get $judged stale]] == 0}
}

# Command line

proc ::judge::options {arguments} {
    variable usage
    variable prefix
    set options [dict create results [file join $::root build study invariant results.txt] \
        pending [file join $::root signoff pending] cells {} prefix $prefix]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        set key [string range $word 1 end]
        if {![string match -* $word] || $key ni {results pending cells prefix} || [llength $arguments] == 0} {
            error "bad argument $word\n$usage"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    if {![regexp {^study:[a-z0-9_]+:$} [dict get $options prefix]]} {
        error "-prefix must be a row of the study with its colon, such as study:mc1000:, not \"[dict get $options prefix]\""
    }
    return $options
}

# Results, pending rows and judged cells from the options
proc ::judge::load {options} {
    set results [read_results [dict get $options results]]
    set rows [pending::read_rows [dict get $options pending]]
    set cells [dict get $options cells]
    if {[llength $cells] == 0} {
        set cells [dict get $results run cells]
    }
    return [list $results $rows $cells]
}

proc ::judge::main {arguments} {
    variable prefix
    set options [options $arguments]
    set prefix [dict get $options prefix]
    lassign [load $options] results rows cells
    set judged [judge $results $rows $cells]
    puts [join [report_lines $judged] \n]
    return [passed $judged]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::judge::main $argv} passed]} {
        puts stderr "judge: $passed"
        exit 1
    }
    exit [expr {!$passed}]
}
