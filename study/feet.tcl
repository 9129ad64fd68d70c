#!/usr/bin/env tclsh
# Foot length of the keeper cells: the invariant Monte Carlo over K, and the choice of K

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study invariant.tcl]
source [file join $root study judge.tcl]

namespace eval ::feet {
    variable usage "usage: tclsh study/feet.tcl sweep ?-netlists DIR? ?-steps {FIRST LAST}? ?-samples N? ?-jobs N? ?-work DIR? ?-out FILE? CELL...
       tclsh study/feet.tcl window ?-netlists DIR? ?-steps {FIRST LAST}? ?-samples N? ?-jobs N? ?-work DIR? ?-out FILE? CELL...
       tclsh study/feet.tcl choose ?-sweep FILE? ?-netlists DIR? CELL..."

    # foot length per step of K, in um, at the minimum width
    variable step 0.13

    # the model each foot is drawn with, and the supply its gate is tied to
    variable feet {sg13_lv_nmos VDD sg13_lv_pmos VSS}

    variable margin_keys {cell k vdd side condition form margin}
}

# Feet in a netlist

# The supply a foot of this model has its gate on, or empty for another model
proc ::feet::supply {model} {
    variable feet
    set model [string tolower $model]
    expr {[dict exists $feet $model] ? [dict get $feet $model] : ""}
}

# A foot is a MOS device whose gate is tied on: NMOS to VDD, PMOS to VSS
proc ::feet::is_foot {model gate} {
    set supply [supply $model]
    expr {$supply ne "" && [string equal -nocase $gate $supply]}
}

# Numbers of the instance lines that are feet
proc ::feet::foot_lines {text} {
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6 || ![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        if {[is_foot [lindex $words 5] [lindex $words 2]]} {
            lappend found $number
        }
    }
    return $found
}

# The netlist with every foot at K steps long
proc ::feet::set_length {text k} {
    variable step
    set length [format %.2fu [expr {$k * $step}]]
    set lines [split $text \n]
    foreach number [foot_lines $text] {
        set index [expr {$number - 1}]
        set line [lindex $lines $index]
        if {[regsub {(\s)l=\S+} $line "\\1l=$length" line] != 1} {
            error "line $number: a foot with no single l=: $line"
        }
        lset lines $index $line
    }
    return [join $lines \n]
}

# K of the drawn feet; every foot must have the same whole number of steps
proc ::feet::drawn_k {text} {
    variable step
    set lines [split $text \n]
    set numbers [foot_lines $text]
    if {[llength $numbers] == 0} {
        error "no foot: no NMOS with its gate on VDD and no PMOS with its gate on VSS"
    }
    set steps {}
    foreach number $numbers {
        set line [lindex $lines $number-1]
        if {![regexp -nocase {\sl=(\S+)} $line -> value]} {
            error "line $number: a foot with no length: $line"
        }
        set microns [expr {[::spice::value $value] * 1e6}]
        set k [expr {$microns / $step}]
        if {abs($k - round($k)) > 1e-6} {
            error "line $number: a foot of [format %.4g $microns] um is not a whole number of $step um steps"
        }
        lappend steps [expr {round($k)}]
    }
    set steps [lsort -unique -integer $steps]
    if {[llength $steps] != 1} {
        error "feet of different lengths: K = [join $steps {, }]"
    }
    return [lindex $steps 0]
}

# The netlist of a cell that holds its feet: its own, or its fixture's
proc ::feet::foot_netlist {netlists} {
    foreach path $netlists {
        set text [::spice::read_text $path]
        if {[llength [foot_lines $text]]} {
            return [list $path $text]
        }
    }
    error "no foot in [join $netlists {, }]"
}

# The choice of K

# A finite decimal figure; Tcl's own test lets NaN and Inf through
proc ::feet::number {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# Margins of one cell as a dict of K to a dict of key (VDD/SIDE/CONDITION/FORM) to margin.
# A key counts from the smallest K from which it passes at every larger K of the sweep. K is the
# largest of these; a key that fails at the last K is a miss and does not count.
proc ::feet::choose {table} {
    set steps [lsort -integer [dict keys $table]]
    if {[llength $steps] == 0} {
        error "no K in the table"
    }
    set first [lindex $steps 0]
    if {[lindex $steps end] - $first + 1 != [llength $steps]} {
        error "the K of the table are not consecutive: [join $steps { }]"
    }
    set keys [lsort [dict keys [dict get $table $first]]]
    foreach k $steps {
        if {[lsort [dict keys [dict get $table $k]]] ne $keys} {
            error "K = $k has other keys than K = $first"
        }
    }

    set chosen $first
    set misses {}
    set from [dict create]
    foreach key $keys {
        set start ""
        foreach k [lreverse $steps] {
            set margin [dict get $table $k $key]
            if {![number $margin]} {
                error "K = $k, $key: margin \"$margin\" is not a number"
            }
            if {$margin <= 1} {
                break
            }
            set start $k
        }
        dict set from $key $start
        if {$start eq ""} {
            lappend misses $key
        } elseif {$start > $chosen} {
            set chosen $start
        }
    }
    return [dict create k $chosen misses $misses from $from]
}

# The window of a cell: from its drawn K - 1 to the last K of the sweep
proc ::feet::window_start {first last drawn} {
    expr {min(max($first, $drawn - 1), $last)}
}

# The drawn K against the choice from a table that starts at the sweep's first K or later.
# A window from w keeps the sweep's last K, so every miss stays a miss and every other key counts
# from max(its start, w), and the window chooses max(full choice, w). With w below the drawn K, or
# at the sweep's first K, that is the drawn K exactly when the full choice is.
proc ::feet::verdict {table first drawn} {
    set choice [choose $table]
    set start [lindex [lsort -integer [dict keys $table]] 0]
    if {$start < $first} {
        error "the table starts at K = $start, before the sweep's first K = $first"
    }
    if {$start > max($first, $drawn - 1)} {
        error "the window starts at K = $start, above the drawn K - 1 = [expr {$drawn - 1}]"
    }

    set k [dict get $choice k]
    set length "[format %.2f [expr {$k * $::feet::step}]] um"
    if {$k == $drawn} {
        set text "K = $k ($length), drawn"
    } elseif {$k == $start && $start > $first} {
        set text "K = $k or less, drawn at K = $drawn"
    } else {
        set text "K = $k ($length), drawn at K = $drawn"
    }
    return [dict create ok [expr {$k == $drawn}] k $k text $text misses [dict get $choice misses]]
}

# Sweep file

proc ::feet::margin_line {cell k verdict} {
    set figure [format %.4g [dict get $verdict margin]]
    return "margin [list [dict create cell $cell k $k vdd [dict get $verdict vdd] side [dict get $verdict side] \
        condition [dict get $verdict condition] form [dict get $verdict form] margin $figure]]"
}

# Run dict and margins as cell -> K -> VDD/SIDE/CONDITION/FORM -> margin
proc ::feet::read_sweep {path} {
    variable margin_keys
    set file [::records::read $path {run margin} "neither a run nor a margin line"]
    set run ""
    set table [dict create]
    foreach record [dict get $file records] {
        lassign $record word body where
        if {$word eq "run"} {
            if {$run ne ""} {
                error "$where: a second run line"
            }
            foreach key {section samples cells supplies steps} {
                if {![dict exists $body $key]} {
                    error "$where: the run line has no $key"
                }
            }
            set run $body
            set ranges [ranges $run $where]
            continue
        }
        foreach key $margin_keys {
            if {![dict exists $body $key]} {
                error "$where: the margin line has no $key"
            }
        }
        dict with body {}
        if {![number $margin] || ![string is integer -strict $k]} {
            error "$where: K \"$k\" or margin \"$margin\" is not a number"
        }
        set key $vdd/$side/$condition/$form
        if {[dict exists $table $cell $k $key]} {
            error "$where: $cell K = $k $key is given twice"
        }
        dict set table $cell $k $key $margin
    }
    if {$run eq ""} {
        error "$path: no run line"
    }

    # margins of other cells or outside a cell's own range
    dict for {cell steps} $table {
        if {![dict exists $ranges $cell]} {
            error "$path: margins of $cell, which the run line does not name"
        }
        lassign [dict get $ranges $cell] first last
        foreach k [dict keys $steps] {
            if {$k < $first || $k > $last} {
                error "$path: a margin of $cell at K = $k, outside its K = $first to $last"
            }
        }
    }

    # every cell, K, supply, side, condition and form
    dict for {cell range} $ranges {
        lassign $range first last
        for {set k $first} {$k <= $last} {incr k} {
            foreach vdd [dict get $run supplies] {
                foreach side $::judge::sides {
                    foreach condition $::judge::conditions {
                        foreach form $::judge::forms {
                            if {![dict exists $table $cell $k $vdd/$side/$condition/$form]} {
                                error "$path: no margin of $cell at K = $k, $vdd/$side/$condition/$form"
                            }
                        }
                    }
                }
            }
        }
    }
    return [dict create run $run ranges $ranges table $table comments [dict get $file comments]]
}

# First and last K of each cell: the sweep's steps, or the cell's window
proc ::feet::ranges {run where} {
    set steps [dict get $run steps]
    if {![pair $steps]} {
        error "$where: steps \"$steps\" are not a first and a last K"
    }
    lassign $steps first last
    set cells [dict get $run cells]
    if {![dict exists $run window]} {
        return [dict create {*}[concat {*}[lmap cell $cells {list $cell $steps}]]]
    }

    set window [dict get $run window]
    if {[catch {dict size $window}]} {
        error "$where: the window is not a dict of cell to first and last K"
    }
    set ranges [dict create]
    foreach cell $cells {
        if {![dict exists $window $cell]} {
            error "$where: no window of $cell"
        }
        set range [dict get $window $cell]
        if {![pair $range] || [lindex $range 0] < $first || [lindex $range 1] != $last} {
            error "$where: the window of $cell, \"$range\", is not from a K of the sweep to its last K = $last"
        }
        dict set ranges $cell $range
    }
    foreach cell [dict keys $window] {
        if {$cell ni $cells} {
            error "$where: a window of $cell, which is not among the cells"
        }
    }
    return $ranges
}

# Two whole numbers, the first at least 1 and not above the second
proc ::feet::pair {steps} {
    expr {![catch {llength $steps} count] && $count == 2
        && [string is integer -strict [lindex $steps 0]] && [string is integer -strict [lindex $steps 1]]
        && [lindex $steps 0] >= 1 && [lindex $steps 0] <= [lindex $steps 1]}
}

# Worst margin of each condition and form at each K, with the supply and side that give it
proc ::feet::worst_rows {cell_table} {
    set rows {}
    foreach k [lsort -integer [dict keys $cell_table]] {
        set row [list $k]
        foreach condition $::judge::conditions {
            foreach form $::judge::forms {
                set worst ""
                dict for {key margin} [dict get $cell_table $k] {
                    lassign [split $key /] vdd side key_condition key_form
                    if {$key_condition eq $condition && $key_form eq $form
                            && ($worst eq "" || $margin < [lindex $worst 0])} {
                        set worst [list $margin $vdd $side]
                    }
                }
                lappend row $worst
            }
        }
        lappend rows $row
    }
    return $rows
}

# Command line

proc ::feet::options {arguments} {
    variable usage
    set arguments [lassign $arguments mode]
    if {$mode ni {sweep window choose}} {
        error "no mode sweep, window or choose\n$usage"
    }
    set folder [expr {$mode eq "window" ? "build/study/feet_window" : "build/study/feet"}]
    set options [dict create mode $mode netlists build/extracted steps {1 20} samples 200 jobs 1 \
        work $folder out $folder/sweep.txt sweep build/study/feet/sweep.txt cells {}]
    set allowed [dict get {sweep {netlists steps samples jobs work out} window {netlists steps samples jobs work out}
        choose {sweep netlists}} $mode]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {![string match -* $word]} {
            dict lappend options cells $word
            continue
        }
        set key [string range $word 1 end]
        if {$key ni $allowed || [llength $arguments] == 0} {
            error "bad option $word\n$usage"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    if {[llength [dict get $options cells]] == 0} {
        error "no cell named\n$usage"
    }
    if {![pair [dict get $options steps]]} {
        error "-steps must be a first and a last K, 1 or more"
    }
    foreach key {samples jobs} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "-$key must be a positive integer"
        }
    }
    return $options
}

# Every K: netlists with the feet at that length, then one pool of ngspice runs for all.
# A window runs each cell from its drawn K - 1 only.
proc ::feet::sweep {options} {
    lassign [dict get $options steps] first last
    set cells [dict get $options cells]
    set work [dict get $options work]
    set sources [dict get $options netlists]
    set window [expr {[dict get $options mode] eq "window"}]

    # first K of each cell
    set starts [dict create]
    foreach cell $cells {
        lassign [foot_netlist [::characterise::netlists [dict create netlists $sources] $cell]] path text
        dict set starts $cell [expr {$window ? [window_start $first $last [drawn_k $text]] : $first}]
    }

    set plans {}
    set runs {}
    for {set k [tcl::mathfunc::min {*}[dict values $starts]]} {$k <= $last} {incr k} {
        set folder [file join $work [format k%02d $k]]
        set netlists [file join $folder netlists]
        file delete -force $netlists
        file mkdir $netlists
        set present [lmap cell $cells {expr {[dict get $starts $cell] <= $k ? $cell : [continue]}}]
        foreach cell $present {
            foreach path [::characterise::netlists [dict create netlists $sources] $cell] {
                ::spice::write [file join $netlists [file tail $path]] [set_length [::spice::read_text $path] $k]
            }
        }
        set invariant [::invariant::options [list -netlists $netlists -samples [dict get $options samples] \
            -jobs 1 -work [file join $folder work] -out [file join $folder results.txt] {*}$present]]
        set planned [::invariant::plan $invariant]
        lappend plans $k $invariant $planned
        lappend runs {*}$planned
    }

    set started [clock milliseconds]
    set outputs [::spice::run_all [lmap run $runs {dict get $run folder}] [dict get $options jobs]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set lines {}
    foreach {k invariant planned} $plans {
        ::invariant::gather $invariant $planned $outputs
        set results [::judge::read_results [dict get $invariant out]]
        foreach verdict [::judge::verdicts $results [dict get $invariant cells]] {
            lappend lines [margin_line [dict get $verdict cell] $k $verdict]
        }
    }

    set out [dict get $options out]
    set run [dict create section [dict get $results run section] samples [dict get $options samples] first_seed 1 \
        cells $cells supplies [dict get $results run supplies] steps [list $first $last] step $::feet::step]
    if {$window} {
        dict set run window [dict map {cell start} $starts {list $start $last}]
    }
    set text "# Generated by tclsh study/feet.tcl [dict get $options mode] -steps {$first $last} -samples [dict get $options samples] [join $cells { }]\n"
    append text "# [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]\n"
    append text "run [list $run]\n"
    append text [join $lines \n]\n
    file mkdir [file dirname $out]
    ::spice::write $out.part $text
    file rename -force $out.part $out
    set spans [lmap cell $cells {string cat "$cell K = " [dict get $starts $cell] " to $last"}]
    puts "feet: [join $spans {, }], [llength $runs] ngspice runs in [format %.1f $seconds] s, wrote $out"
}

# The chosen K of each cell against its drawn K
proc ::feet::choose_all {options} {
    set sweep [read_sweep [dict get $options sweep]]
    set lines {}
    set wrong 0
    foreach cell [dict get $options cells] {
        if {![dict exists $sweep table $cell]} {
            error "[dict get $options sweep]: no margins of $cell"
        }
        lassign [foot_netlist [::characterise::netlists $options $cell]] path text
        set drawn [drawn_k $text]
        lassign [dict get $sweep ranges $cell] start last
        if {[catch {verdict [dict get $sweep table $cell] [lindex [dict get $sweep run steps] 0] $drawn} verdict]} {
            error "$cell: $verdict"
        }
        if {![dict get $verdict ok]} {
            incr wrong
        }
        set window [expr {[dict exists $sweep run window] ? ", window K = $start to $last" : ""}]
        lappend lines "$cell: [dict get $verdict text]$window"
        set k [dict get $verdict k]
        foreach key [dict get $verdict misses] {
            lappend lines "$cell: $key misses at every K, [dict get $sweep table $cell $k $key] at K = $k"
        }
    }
    puts [join $lines \n]
    if {$wrong} {
        error "$wrong cell(s) drawn at another K than the sweep chooses"
    }
}

proc ::feet::main {arguments} {
    set options [options $arguments]
    if {[dict get $options mode] eq "choose"} {
        choose_all $options
    } else {
        sweep $options
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::feet::main $argv} message]} {
        puts stderr "feet: $message"
        exit 1
    }
}
