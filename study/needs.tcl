#!/usr/bin/env tclsh
# What a keeper cell would need to meet the invariant at low supply: longer keepers or wider stacks, and their cost

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study feet.tcl]
source [file join $root study transitions.tcl]

namespace eval ::needs {
    variable usage "usage: tclsh study/needs.tcl run ?-netlists DIR? ?-samples N? ?-lengths LIST? ?-factors LIST? ?-jobs N? ?-work DIR? ?-out FILE? CELL
       tclsh study/needs.tcl section ?-results FILE? ?-out FILE?"

    variable supplies {0.6 0.45}
    variable sweeps {length width}

    # Keeper lengths in um: every multiple of 0.13 up to 3.90, then 4.00
    variable lengths {}
    for {set step 1} {$step <= 30} {incr step} {
        lappend lengths [format %.6g [expr {$step * 0.13}]]
    }
    lappend lengths 4
    unset step

    # factors on the width of every main-stack device
    variable factors {1 1.25 1.5 1.75 2 2.5 3 3.5 4 5 6 7 8}

    # cost: leakage at the typical corner, delays of the shared setup
    variable leakage_corner {name tt process tt temp 25 vdd 1.2}
    variable cost_supplies {1.2 0.6}

    variable words {run margin leakage delay}
}

# Devices of the cell

# Keepers as the invariant splits them, and the main stack: every MOS device
# with its gate on an input, the stack devices at x among them
proc ::needs::devices {text cell} {
    set split [::invariant::split_cell $text $cell]
    set keepers [dict get $split keepers]
    set inputs [string tolower [dict get [::cells::logic $cell] inputs]]
    set lines [::spice::logical_lines $text]
    lassign [::spice::subckt_range $lines $cell] start end
    set stacks {}
    foreach line [lrange $lines $start+1 $end-1] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} continue
        set positional [lsearch -all -inline -not -glob $words *=*]
        if {![regexp -nocase {^sg13_lv_(nmos|pmos)$} [lindex $positional end]] || [llength $positional] != 6} continue
        if {[string tolower [lindex $positional 2]] in $inputs && [lindex $positional 0] ni $keepers} {
            lappend stacks [lindex $positional 0]
        }
    }
    foreach name [dict get $split stacks] {
        if {$name ni $stacks} {
            error "$cell: stack device $name is not in the main stack"
        }
    }
    return [dict create keepers $keepers stacks $stacks]
}

# Physical line numbers of each named device in the cell's subcircuit, with its + lines
proc ::needs::device_lines {lines cell names} {
    lassign [::spice::subckt_range $lines $cell] start end
    set found [dict create]
    set current ""
    for {set index [expr {$start + 1}]} {$index < $end} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^\s*\+} $line]} {
            if {$current ne ""} {
                dict lappend found $current $index
            }
            continue
        }
        set current ""
        set name [lindex [regexp -all -inline {\S+} $line] 0]
        foreach wanted $names {
            if {[string equal -nocase $name $wanted]} {
                if {[dict exists $found $wanted]} {
                    error "$cell: $wanted is defined twice"
                }
                set current $wanted
                dict set found $wanted [list $index]
            }
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$cell: no device $name"
        }
    }
    return $found
}

# A parameter of a device set to what the command returns for its old value.
# Unless optional, the device must give the parameter exactly once.
proc ::needs::replace {lines name indices parameter command {optional 0}} {
    set pattern "(?i)(^|\\s)${parameter}=(\\S+)"
    set places {}
    set count 0
    foreach index $indices {
        incr count [regexp -all $pattern [lindex $lines $index]]
        if {[regexp $pattern [lindex $lines $index]]} {
            lappend places $index
        }
    }
    if {[llength $places] == 0 && $optional} {
        return $lines
    }
    if {$count != 1} {
        error "$name has [expr {$count ? $count : "no"}] $parameter=, not one"
    }
    set index [lindex $places 0]
    regexp $pattern [lindex $lines $index] -> lead old
    set new [{*}$command $old]
    regsub $pattern [lindex $lines $index] "\\1$parameter=$new" line
    lset lines $index $line
    return $lines
}

proc ::needs::microns {length old} {
    return [::spice::number $length]u
}

# A SPICE value times the factor, in its own scale suffix
proc ::needs::scaled {factor old} {
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} $old -> number suffix]} {
        error "cannot read \"$old\" as a number"
    }
    return [::spice::number [expr {$number * $factor}]]$suffix
}

# Drawn length in um of each keeper device
proc ::needs::keeper_lengths {text cell} {
    set names [dict get [devices $text $cell] keepers]
    set lines [split $text \n]
    set lengths [dict create]
    dict for {name indices} [device_lines $lines $cell $names] {
        set found {}
        foreach index $indices {
            lappend found {*}[regexp -all -inline -nocase {(?:^|\s)l=(\S+)} [lindex $lines $index]]
        }
        if {[llength $found] != 2} {
            error "$name has [expr {[llength $found] ? [llength $found] / 2 : "no"}] l=, not one"
        }
        dict set lengths $name [::spice::number [expr {[::spice::value [lindex $found 1]] * 1e6}]]
    }
    return $lengths
}

# The netlist with both keeper devices of the cell at the length in um
proc ::needs::set_keeper_length {text cell length} {
    set names [dict get [devices $text $cell] keepers]
    set lines [split $text \n]
    dict for {name indices} [device_lines $lines $cell $names] {
        set lines [replace $lines $name $indices l [list ::needs::microns $length]]
    }
    return [join $lines \n]
}

# The netlist with every main-stack device's width, and its diffusion areas
# and perimeters where given, times the factor
proc ::needs::scale_stack {text cell factor} {
    set names [dict get [devices $text $cell] stacks]
    set lines [split $text \n]
    dict for {name indices} [device_lines $lines $cell $names] {
        set lines [replace $lines $name $indices w [list ::needs::scaled $factor]]
        foreach parameter {ad as pd ps} {
            set lines [replace $lines $name $indices $parameter [list ::needs::scaled $factor] 1]
        }
    }
    return [join $lines \n]
}

# The choice

# A grid of increasing positive numbers
proc ::needs::check_grid {grid label} {
    if {[catch {llength $grid} count] || $count == 0} {
        error "$label must be a list of numbers"
    }
    set previous ""
    foreach point $grid {
        if {![::feet::number $point] || $point <= 0} {
            error "$label: \"$point\" is not a positive number"
        }
        if {$previous ne "" && $point <= $previous} {
            error "$label must increase: $previous then $point"
        }
        set previous $point
    }
}

# Table of point -> key -> margin as K -> key -> margin, K = 1 at the grid's first point
proc ::needs::indexed {grid table} {
    check_grid $grid grid
    set result [dict create]
    set index 0
    foreach point $grid {
        incr index
        if {![dict exists $table $point]} {
            error "no margins at $point"
        }
        set keys [lsort [dict keys [dict get $table $point]]]
        if {$index == 1} {
            set first $keys
        } elseif {$keys ne $first} {
            error "$point has other keys than [lindex $grid 0]"
        }
        dict for {key margin} [dict get $table $point] {
            if {![::feet::number $margin]} {
                error "$point, $key: margin \"$margin\" is not a number"
            }
        }
        dict set result $index [dict get $table $point]
    }
    if {[dict size $table] != [llength $grid]} {
        error "margins at a point off the grid: [join [dict keys $table] { }]"
    }
    return $result
}

# The feet's rule on a grid. Each key counts from the smallest point from which
# it passes at every larger point, and the answer is the largest of these, or
# empty when a key fails at the last point. The best point meets the most keys
# by itself, the smallest of equals.
proc ::needs::choose {grid table} {
    set choice [::feet::choose [indexed $grid $table]]
    set from [dict map {key start} [dict get $choice from] {
        expr {$start eq "" ? "" : [lindex $grid $start-1]}
    }]
    set misses [dict get $choice misses]
    set answer [expr {[llength $misses] ? "" : [lindex $grid [dict get $choice k]-1]}]

    set best ""
    set met [dict create]
    foreach point $grid {
        set count 0
        dict for {key margin} [dict get $table $point] {
            incr count [expr {$margin > 1}]
        }
        dict set met $point $count
        if {$best eq "" || $count > [dict get $met $best]} {
            set best $point
        }
    }
    return [dict create answer $answer best $best from $from misses $misses met $met]
}

# The point the costs are measured at, as {point kind}
proc ::needs::cost_point {choice} {
    if {[dict get $choice answer] ne ""} {
        return [list [dict get $choice answer] answer]
    }
    return [list [dict get $choice best] best]
}

# Keys in the order of supplies, sides, conditions and forms
proc ::needs::keys {supplies} {
    set keys {}
    foreach vdd $supplies {
        foreach side $::judge::sides {
            foreach condition $::judge::conditions {
                foreach form $::judge::forms {
                    lappend keys $vdd/$side/$condition/$form
                }
            }
        }
    }
    return $keys
}

# Per key: margins at the first and last point, the greatest and least with
# their points (the first of equals), the trend along the grid, and where it
# counts from
proc ::needs::condition_rows {grid table keys} {
    set choice [choose $grid $table]
    set end [expr {[llength $grid] - 1}]
    set rows {}
    foreach key $keys {
        set best ""
        set worst ""
        set index 0
        foreach point $grid {
            set margin [dict get $table $point $key]
            if {$best eq "" || $margin > [lindex $best 0]} {
                set best [list $margin $point]
                set high $index
            }
            if {$worst eq "" || $margin < [lindex $worst 0]} {
                set worst [list $margin $point]
                set low $index
            }
            incr index
        }
        set inside_high [expr {$high != 0 && $high != $end}]
        set inside_low [expr {$low != 0 && $low != $end}]
        if {[lindex $best 0] == [lindex $worst 0]} {
            set trend flat
        } elseif {$high == $end && $low == 0} {
            set trend rises
        } elseif {$high == 0 && $low == $end} {
            set trend falls
        } elseif {$inside_high && !$inside_low} {
            set trend "rises, then falls"
        } elseif {$inside_low && !$inside_high} {
            set trend "falls, then rises"
        } else {
            set trend varies
        }
        lappend rows [dict create key $key first [dict get $table [lindex $grid 0] $key] \
            last [dict get $table [lindex $grid end] $key] best $best worst $worst trend $trend \
            from [dict get $choice from $key]]
    }
    return $rows
}

# Worst margin of each condition and form at each point, with its supply and side
proc ::needs::worst_rows {grid table} {
    return [lmap row [::feet::worst_rows [indexed $grid $table]] {
        lset row 0 [lindex $grid [lindex $row 0]-1]
    }]
}

# Results file

proc ::needs::read_results {path} {
    variable words
    variable sweeps
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set file [open $path]
    set first [gets $file]
    close $file
    if {![regexp {^#\s*Generated by\s+(.+?)\s*$} $first -> command]} {
        error "$path: the first line does not say which command generated it"
    }
    set records [::records::read $path $words "not a line of needs results"]
    set date ""
    set commit ""
    foreach comment [dict get $records comments] {
        regexp {^#\s*date\s+(\S+), commit\s+(.+?)\s*$} $comment -> date commit
    }

    set run ""
    set table [dict create]
    set leakage [dict create]
    set delay [dict create]
    set required {
        run {cell section samples first_seed supplies neighbours lengths factors keepers keeper_lengths stacks foot cost_supplies
             leakage_corner load slew delay_neighbours}
        margin {sweep point vdd side condition form margin}
        leakage {row point states pw leaf_pw}
        delay {row point vdd ns arcs}
    }
    foreach record [dict get $records records] {
        lassign $record word body where
        foreach key [dict get $required $word] {
            if {![dict exists $body $key]} {
                error "$where: the $word line has no $key"
            }
        }
        if {$word eq "run"} {
            if {$run ne ""} {
                error "$where: a second run line"
            }
            set run $body
            continue
        }
        if {$run eq ""} {
            error "$where: a $word line before the run line"
        }
        switch -- $word {
            margin {
                dict with body {}
                if {$sweep ni $sweeps} {
                    error "$where: no sweep is named $sweep"
                }
                set point [on_grid $run $sweep $point $where]
                set vdd [on_list [dict get $run supplies] $vdd $where supply]
                if {$side ni $::judge::sides || $condition ni $::judge::conditions || $form ni $::judge::forms} {
                    error "$where: no condition $side/$condition/$form"
                }
                if {![::feet::number $margin]} {
                    error "$where: margin \"$margin\" is not a number"
                }
                set key $vdd/$side/$condition/$form
                if {[dict exists $table $sweep $point $key]} {
                    error "$where: $sweep $point $key is given twice"
                }
                dict set table $sweep $point $key $margin
            }
            leakage {
                set row [cost_row $run $body $where]
                foreach key {pw leaf_pw} {
                    if {![::feet::number [dict get $body $key]] || [dict get $body $key] <= 0} {
                        error "$where: $key \"[dict get $body $key]\" is not a positive number"
                    }
                }
                if {![string is integer -strict [dict get $body states]] || [dict get $body states] < 1} {
                    error "$where: states \"[dict get $body states]\" is not a count"
                }
                if {[dict exists $leakage $row]} {
                    error "$where: a second leakage line of $row"
                }
                dict set leakage $row $body
            }
            delay {
                set row [cost_row $run $body $where]
                set vdd [on_list [dict get $run cost_supplies] [dict get $body vdd] $where supply]
                if {![::feet::number [dict get $body ns]] || [dict get $body ns] <= 0} {
                    error "$where: ns \"[dict get $body ns]\" is not a positive number"
                }
                if {[dict exists $delay $row $vdd]} {
                    error "$where: a second delay of $row at $vdd V"
                }
                dict set delay $row $vdd $body
            }
        }
    }
    if {$run eq ""} {
        error "$path: no run line"
    }

    # every point, supply and condition, and every cost
    set keys [keys [dict get $run supplies]]
    foreach sweep $sweeps {
        foreach point [grid $run $sweep] {
            foreach key $keys {
                if {![dict exists $table $sweep $point $key]} {
                    error "$path: no margin of $sweep $point at $key"
                }
            }
        }
    }
    foreach row [list drawn {*}$sweeps] {
        if {![dict exists $leakage $row]} {
            error "$path: no leakage of $row"
        }
        foreach vdd [dict get $run cost_supplies] {
            if {![dict exists $delay $row $vdd]} {
                error "$path: no delay of $row at $vdd V"
            }
        }
    }
    return [dict create path $path command $command date $date commit $commit run $run \
        table $table leakage $leakage delay $delay]
}

proc ::needs::grid {run sweep} {
    return [dict get $run [dict get {length lengths width factors} $sweep]]
}

# The list's own spelling of a number on it
proc ::needs::on_list {list value where label} {
    if {[::feet::number $value]} {
        foreach item $list {
            if {$item == $value} {
                return $item
            }
        }
    }
    error "$where: $label $value is not among [join $list {, }]"
}

proc ::needs::on_grid {run sweep point where} {
    return [on_list [grid $run $sweep] $point $where "$sweep point"]
}

# The row of a cost line: drawn with no point, or a sweep at a point of its grid
proc ::needs::cost_row {run body where} {
    variable sweeps
    set row [dict get $body row]
    if {$row eq "drawn"} {
        if {[dict get $body point] ne "-"} {
            error "$where: the drawn row has a point"
        }
        return $row
    }
    if {$row ni $sweeps} {
        error "$where: no row $row"
    }
    on_grid $run $row [dict get $body point] $where
    return $row
}

proc ::needs::margin_line {sweep point verdict} {
    set body [dict create sweep $sweep point $point]
    foreach key {vdd side condition form} {
        dict set body $key [dict get $verdict $key]
    }
    dict set body margin [format %.4g [dict get $verdict margin]]
    return "margin [list $body]"
}

# Command line

proc ::needs::options {arguments} {
    variable usage
    variable lengths
    variable factors
    set arguments [lassign $arguments mode]
    if {$mode ni {run section}} {
        error "no mode run or section\n$usage"
    }
    set options [dict create mode $mode netlists build/extracted samples 200 lengths $lengths factors $factors \
        jobs 1 work build/study/needs/work out "" results build/study/needs/results.txt cells {}]
    set allowed [dict get {run {netlists samples lengths factors jobs work out} section {results out}} $mode]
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
    if {$mode eq "section"} {
        if {[llength [dict get $options cells]]} {
            error "section takes no cell\n$usage"
        }
        return $options
    }
    if {[llength [dict get $options cells]] != 1} {
        error "name one cell\n$usage"
    }
    if {[dict get $options out] eq ""} {
        dict set options out build/study/needs/results.txt
    }
    foreach key {samples jobs} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "-$key must be a positive integer"
        }
    }
    check_grid [dict get $options lengths] -lengths
    check_grid [dict get $options factors] -factors
    dict set options lengths [lmap point [dict get $options lengths] {::spice::number $point}]
    dict set options factors [lmap point [dict get $options factors] {::spice::number $point}]
    return $options
}

# The cell's netlist at a point of a sweep; the drawn row is left as it is
proc ::needs::edit {text cell sweep point} {
    switch -- $sweep {
        drawn {return $text}
        length {return [set_keeper_length $text $cell $point]}
        width {return [scale_stack $text $cell $point]}
    }
    error "no sweep is named $sweep"
}

# Copies of the cell's netlist and its fixture's, the cell's at the point of the sweep
proc ::needs::copies {sources cell folder sweep point} {
    file delete -force $folder
    file mkdir $folder
    foreach path $sources {
        set text [::spice::read_text $path]
        if {[file rootname [file tail $path]] eq $cell && [catch {edit $text $cell $sweep $point} text]} {
            error "$path: $text"
        }
        ::spice::write [file join $folder [file tail $path]] $text
    }
    return $folder
}

# Leakage and shared-setup transients of one copy, as runs of the pool
proc ::needs::cost_runs {row cell folder work} {
    variable leakage_corner
    variable cost_supplies
    set netlists [::characterise::netlists [dict create netlists $folder] $cell]
    set runs [list [dict create kind leakage row $row folder [file join $work leakage] \
        deck [::spice::leakage_deck $cell $leakage_corner $netlists] cell $cell corner $leakage_corner]]
    if {"shared" ni [::transitions::setups $cell]} {
        error "$cell has no foot to share, so no shared setup"
    }
    set events [::transitions::events $cell]
    set steps [::transitions::sequence $cell $events 1]
    set load $::transitions::load
    foreach vdd $cost_supplies {
        set gap [::transitions::gap $vdd]
        lappend runs [dict create kind transient row $row folder [file join $work shared_$vdd] \
            deck [::transitions::deck $cell shared $netlists $vdd $load $gap $events $steps] \
            cell $cell setup shared vdd $vdd load $load gap $gap events $events steps $steps]
    }
    return $runs
}

# Cost lines of one copy from its finished runs
proc ::needs::cost_lines {row point runs outputs} {
    set lines {}
    foreach run $runs {
        if {[dict get $run row] ne $row} continue
        set folder [dict get $run folder]
        set text [dict get $outputs $folder]
        if {[dict get $run kind] eq "leakage"} {
            set states [::characterise::leakage_figures $text [dict get $run corner] [dict get $run cell] $folder]
            set total 0.0
            set leaf 0.0
            foreach state $states {
                set total [expr {$total + [lindex $state 2]}]
                set leaf [expr {$leaf + [lindex $state 3]}]
            }
            set count [llength $states]
            lappend lines "leakage [list [dict create row $row point $point states $count \
                pw [format %.6g [expr {$total / $count}]] leaf_pw [format %.6g [expr {$leaf / $count}]]]]"
            continue
        }
        set arcs {}
        foreach record [::transitions::figures $run $text] {
            if {[lindex $record 0] eq "arc"} {
                lappend arcs [lindex $record 1]
            }
        }
        lassign [::transitions::worst_delay $arcs] ns labels
        lappend lines "delay [list [dict create row $row point $point vdd [dict get $run vdd] ns $ns arcs $labels]]"
    }
    return $lines
}

proc ::needs::seconds {started} {
    return [expr {([clock milliseconds] - $started) / 1000.0}]
}

# Invariant on a copy per point of both sweeps in one pool, then the costs of
# the drawn cell and of each sweep's answer in a second
proc ::needs::run {options} {
    variable supplies
    variable sweeps
    variable leakage_corner
    variable cost_supplies
    set cell [lindex [dict get $options cells] 0]
    set work [dict get $options work]
    set samples [dict get $options samples]
    set sources [::characterise::netlists [dict create netlists [dict get $options netlists]] $cell]
    if {[llength $sources] != 2} {
        error "$cell has no fixture; the study is for a leaf on a shared foot"
    }
    set text [::spice::read_text [lindex $sources 0]]
    if {[catch {list [devices $text $cell] [keeper_lengths $text $cell]} drawn]} {
        error "[lindex $sources 0]: $drawn"
    }
    lassign $drawn drawn drawn_lengths

    # invariant
    set plans {}
    set runs {}
    foreach sweep $sweeps {
        foreach point [dict get $options [dict get {length lengths width factors} $sweep]] {
            set folder [file join $work $sweep $point]
            set netlists [copies $sources $cell [file join $folder netlists] $sweep $point]
            set invariant [::invariant::options [list -netlists $netlists -samples $samples -supplies $supplies \
                -jobs 1 -work [file join $folder work] -out [file join $folder results.txt] $cell]]
            set planned [::invariant::plan $invariant]
            lappend plans $sweep $point $invariant $planned
            lappend runs {*}$planned
        }
    }
    set started [clock milliseconds]
    set outputs [::spice::run_all [lmap run $runs {dict get $run folder}] [dict get $options jobs]]
    set invariant_seconds [seconds $started]

    set lines {}
    set tables [dict create]
    set neighbours ""
    foreach {sweep point invariant planned} $plans {
        ::invariant::gather $invariant $planned $outputs
        set results [::judge::read_results [dict get $invariant out]]
        set neighbours [lindex [dict get $results run neighbours] 0]
        foreach verdict [::judge::verdicts $results [list $cell]] {
            lappend lines [margin_line $sweep $point $verdict]
            dict set tables $sweep $point [dict get $verdict vdd]/[dict get $verdict side]/[dict get $verdict condition]/[dict get $verdict form] \
                [format %.4g [dict get $verdict margin]]
        }
    }

    # costs
    set costs [list drawn - [copies $sources $cell [file join $work cost drawn netlists] drawn -]]
    set chosen [dict create]
    foreach sweep $sweeps {
        set grid [dict get $options [dict get {length lengths width factors} $sweep]]
        lassign [cost_point [choose $grid [dict get $tables $sweep]]] point kind
        dict set chosen $sweep [list $point $kind]
        lappend costs $sweep $point [copies $sources $cell [file join $work cost $sweep netlists] $sweep $point]
    }
    set runs {}
    foreach {row point folder} $costs {
        lappend runs {*}[cost_runs $row $cell $folder [file join $work cost $row]]
    }
    foreach run $runs {
        ::spice::prepare [dict get $run folder] [dict get $run deck]
    }
    set started [clock milliseconds]
    set outputs [::spice::run_all [lmap run $runs {dict get $run folder}] [dict get $options jobs]]
    set cost_seconds [seconds $started]
    foreach {row point folder} $costs {
        lappend lines {*}[cost_lines $row $point $runs $outputs]
    }

    set command "tclsh study/needs.tcl run -netlists [dict get $options netlists] -samples $samples"
    foreach {key default} [list lengths $::needs::lengths factors $::needs::factors] {
        if {[dict get $options $key] ne $default} {
            append command " -$key [list [dict get $options $key]]"
        }
    }
    append command " -out [dict get $options out] $cell"
    set run [dict create cell $cell section mos_tt_mismatch samples $samples first_seed 1 supplies $supplies \
        neighbours $neighbours lengths [dict get $options lengths] factors [dict get $options factors] \
        keepers [dict get $drawn keepers] keeper_lengths $drawn_lengths stacks [dict get $drawn stacks] foot [file rootname [file tail [lindex $sources 1]]] \
        cost_supplies $cost_supplies leakage_corner $leakage_corner load $::transitions::load slew $::transitions::slew \
        delay_neighbours [::transitions::neighbours $cell] \
        invariant_seconds $invariant_seconds cost_seconds $cost_seconds]
    set text "# Generated by $command\n"
    append text "# date [clock format [clock seconds] -format %Y-%m-%d -gmt 1], commit [::transitions::commit]\n"
    append text "# Invariant margins at each point; leakage in pW, worst delays in ns\n"
    append text "run [list $run]\n"
    append text [join $lines \n]\n
    set out [dict get $options out]
    file mkdir [file dirname $out]
    ::spice::write $out.part $text
    file rename -force $out.part $out

    set answers [lmap sweep $sweeps {
        lassign [dict get $chosen $sweep] point kind
        string cat "$sweep " [expr {$kind eq "answer" ? $point : "none (best $point)"}]
    }]
    puts "needs: [join $answers {, }]; invariant in [format %.1f $invariant_seconds] s, costs in [format %.1f $cost_seconds] s, wrote $out"
}

# Report section

proc ::needs::row {fields} {
    return "| [join $fields { | }] |"
}

proc ::needs::point_text {sweep point} {
    if {$sweep eq "length"} {
        return "[format %.2f $point] um"
    }
    return "x $point"
}

# A grid in words: runs of three or more points at one step as a range, e.g.
# "1 to 2 in steps of 0.25 and 3"
proc ::needs::grid_text {grid unit} {
    set unit [expr {$unit eq "" ? "" : " $unit"}]
    set parts {}
    set index 0
    set count [llength $grid]
    while {$index < $count} {
        set last $index
        if {$index + 2 < $count} {
            set step [expr {[lindex $grid $index+1] - [lindex $grid $index]}]
            while {$last + 1 < $count && abs([lindex $grid $last+1] - [lindex $grid $last] - $step) < 1e-9} {
                incr last
            }
        }
        if {$last - $index >= 2} {
            lappend parts "[lindex $grid $index] to [lindex $grid $last]$unit in steps of [::spice::number $step]$unit"
            set index [expr {$last + 1}]
        } else {
            lappend parts [lindex $grid $index]$unit
            incr index
        }
    }
    if {[llength $parts] == 1} {
        return [lindex $parts 0]
    }
    return "[join [lrange $parts 0 end-1] {, }] and [lindex $parts end]"
}

proc ::needs::change {value reference} {
    return [format %+.1f%% [expr {100.0 * (double($value) / $reference - 1)}]]
}

# The section as Markdown lines, from a results file
proc ::needs::report_lines {path} {
    variable sweeps
    set results [read_results $path]
    set run [dict get $results run]
    dict with run {}
    set table [dict get $results table]
    set keys [keys $supplies]
    set lengths_text "[format %.2f [lindex $lengths 0]] to [format %.2f [lindex $lengths end]] um"
    set factors_text "[lindex $factors 0] to [lindex $factors end]"

    # the costs must be at the points the margins choose
    set chosen [dict create]
    foreach sweep $sweeps {
        set choice [choose [grid $run $sweep] [dict get $table $sweep]]
        lassign [cost_point $choice] point kind
        set measured [dict get $results leakage $sweep point]
        if {$measured != $point} {
            error "$path: the $sweep costs were measured at $measured, but the margins choose $point"
        }
        foreach vdd $cost_supplies {
            if {[dict get $results delay $sweep $vdd point] != $point} {
                error "$path: the $sweep delay at $vdd V was measured at [dict get $results delay $sweep $vdd point], but the margins choose $point"
            }
        }
        dict set chosen $sweep [dict merge $choice [dict create point $point kind $kind]]
    }

    set base [dict get $results leakage drawn]
    set drawn_length [lsort -unique -real [dict values $keeper_lengths]]
    set drawn_text "Its keeper devices are drawn [join $drawn_length { and }] um long, off the grid below."
    if {[llength $drawn_length] == 1 && [set at [lsearch -real -exact $lengths $drawn_length]] >= 0} {
        set drawn_text "As drawn (keepers [point_text length $drawn_length] long), the leaf meets\
            [dict get $chosen length met [lindex $lengths $at]] of the [llength $keys] conditions at these two supplies."
    }
    set lines [list "## What the leaf would need" ""]
    lappend lines {*}[split [string trim [subst {
We swept two changes to $cell that might let it meet the keeper invariant at [join $supplies { and }] V
with $neighbours neighbours holding the old state on its foot: longer keeper devices, and wider main
stacks, each on its own.
$drawn_text
Each point of a sweep is a copy of the extracted netlists of $cell and $foot, on which the invariant
runs as above with $samples samples of $section, seeds from $first_seed, at [join $supplies { and }] V only.
The neighbours are instances of the same copy, so they carry the same change, as every leaf of a
library would. The foot and the wiring capacitances stay as drawn.

In the length sweep both keeper devices ([join $keepers { and }]) get the same length at their drawn
width, at [grid_text $lengths um].
Their diffusion areas and perimeters are left as drawn, because the length does not change them. In
the width sweep the width of every main-stack device ([join $stacks {, }]) is multiplied by one factor,
at [grid_text $factors ""].
Its ad, as, pd and ps are multiplied by the same factor, which overstates the perimeters a little,
since the diffusion ends do not grow. The keepers stay as drawn.

A point is chosen by the rule of the foot length: a condition counts from the smallest point from
which it is met at every larger point of the grid, and the answer is the largest of these. When a
condition is not met at the last point, no point meets every condition, so the answer is "none".
The costs are then given at the best point instead, which is the point that meets the most
conditions by itself (the smallest of equals).

Leakage is the mean over the [dict get $base states] stable states of a leakage deck at
[dict get $leakage_corner vdd] V, [dict get $leakage_corner process] and [dict get $leakage_corner temp] C,
for the leaf with one $foot and for the leaf alone. The delay is the worst over arrival orders and
both edges in the shared setup of study/transitions.tcl, the surroundings of the leaf's Liberty with
$delay_neighbours neighbours whose inputs follow Z, at a load of $load pF and an input slew of $slew ns.
    }]] \n]
    set commit [expr {[dict get $results commit] eq "" ? "" : ", commit [dict get $results commit]"}]
    lappend lines "" "The runs were made by `[dict get $results command]` on [dict get $results date]$commit." ""

    # answers
    lappend lines "### Answers" "" [row {sweep answer {costs at} {conditions met there} {missed at the last point, best margin}}] \
        [row {--- --- --- --- ---}]
    foreach sweep $sweeps {
        set choice [dict get $chosen $sweep]
        set grid [grid $run $sweep]
        set label [dict get {length {keeper length} width {stack width}} $sweep]
        set range [expr {$sweep eq "length" ? $lengths_text : "x $factors_text"}]
        set answer [expr {[dict get $choice kind] eq "answer" ? [point_text $sweep [dict get $choice point]] : "none from $range"}]
        set misses {}
        foreach row [condition_rows $grid [dict get $table $sweep] [dict get $choice misses]] {
            lassign [dict get $row best] margin point
            lappend misses "`[dict get $row key]` [judge::figure $margin] at [point_text $sweep $point]"
        }
        set point [dict get $choice point]
        lappend lines [row [list $label $answer "[point_text $sweep $point] ([dict get $choice kind])" \
            "[dict get $choice met $point] of [llength $keys]" [expr {[llength $misses] ? [join $misses {, }] : "none"}]]]
    }
    lappend lines ""

    # costs
    lappend lines "### Cost against the drawn leaf" "" \
        [row [list row point {leakage with foot (pW)} {leaf alone (pW)} {*}[lmap vdd $cost_supplies {string cat "worst delay at $vdd V (ns)"}]]] \
        [row [lrepeat [expr {4 + [llength $cost_supplies]}] ---]]
    foreach row [list drawn {*}$sweeps] {
        set leakage [dict get $results leakage $row]
        if {$row eq "drawn"} {
            set fields [list "drawn leaf" "as drawn" [judge::figure [dict get $leakage pw]] [judge::figure [dict get $leakage leaf_pw]]]
        } else {
            set choice [dict get $chosen $row]
            set fields [list [dict get {length {keeper length} width {stack width}} $row] \
                "[point_text $row [dict get $choice point]] ([dict get $choice kind])" \
                "[judge::figure [dict get $leakage pw]] ([change [dict get $leakage pw] [dict get $base pw]])" \
                "[judge::figure [dict get $leakage leaf_pw]] ([change [dict get $leakage leaf_pw] [dict get $base leaf_pw]])"]
        }
        foreach vdd $cost_supplies {
            set delay [dict get $results delay $row $vdd]
            set text "[judge::figure [dict get $delay ns]] ([join [dict get $delay arcs] {; }])"
            if {$row ne "drawn"} {
                set text "[judge::figure [dict get $delay ns]] ([change [dict get $delay ns] [dict get $results delay drawn $vdd ns]],\
                    [join [dict get $delay arcs] {; }])"
            }
            lappend fields $text
        }
        lappend lines [row $fields]
    }
    lappend lines ""

    # per condition, then per point
    foreach sweep $sweeps {
        set grid [grid $run $sweep]
        set title [dict get {length {Keeper length} width {Stack width}} $sweep]
        lappend lines "### $title by condition" "" \
            [row [list condition "at [point_text $sweep [lindex $grid 0]]" "at [point_text $sweep [lindex $grid end]]" \
                greatest least {along the grid} {met from}]] [row {--- --- --- --- --- --- ---}]
        foreach item [condition_rows $grid [dict get $table $sweep] $keys] {
            set fields [list `[dict get $item key]` [judge::figure [dict get $item first]] [judge::figure [dict get $item last]]]
            foreach end {best worst} {
                lassign [dict get $item $end] margin point
                lappend fields "[judge::figure $margin] at [point_text $sweep $point]"
            }
            lappend fields [dict get $item trend]
            set from [dict get $item from]
            lappend fields [expr {$from eq "" ? "never" : [point_text $sweep $from]}]
            lappend lines [row $fields]
        }
        lappend lines ""

        lappend lines "### $title by point" "" \
            "The worst margin of each condition and form over both supplies and sides, with the supply and side that give it." "" \
            [row {point {write linear} {write ln} {hold linear} {hold ln} {met}}] [row {--- --- --- --- --- ---}]
        set point [dict get $chosen $sweep point]
        foreach worst [worst_rows $grid [dict get $table $sweep]] {
            set here [lindex $worst 0]
            set label [point_text $sweep $here]
            set fields [list [expr {$here == $point ? "**$label**" : $label}]]
            foreach figure [lrange $worst 1 end] {
                lassign $figure margin vdd side
                lappend fields "[judge::figure $margin] ($vdd V $side)"
            }
            lappend fields "[dict get $chosen $sweep met $here] of [llength $keys]"
            lappend lines [row $fields]
        }
        lappend lines ""
    }
    return $lines
}

proc ::needs::section {options} {
    set text [join [report_lines [dict get $options results]] \n]
    set out [dict get $options out]
    if {$out eq ""} {
        puts $text
        return
    }
    file mkdir [file dirname $out]
    ::spice::write $out.part "<!-- Generated by tclsh study/needs.tcl section -results [dict get $options results] -out $out -->\n$text"
    file rename -force $out.part $out
    puts "needs: wrote $out"
}

proc ::needs::main {arguments} {
    set options [options $arguments]
    if {[dict get $options mode] eq "run"} {
        run $options
    } else {
        section $options
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::needs::main $argv} message]} {
        puts stderr "needs: $message"
        exit 1
    }
}
