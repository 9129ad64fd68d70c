#!/usr/bin/env tclsh
# Lowest write and hold supply of every cell under mismatch

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study invariant.tcl]
source [file join $root study transitions.tcl]

namespace eval ::supply {
    variable usage "usage: tclsh study/supply.tcl run -netlists DIR -out FILE \[-samples N\] \[-section NAME\] \[-jobs N\] \[-work DIR\] \[-config FILE\] CELL...
       tclsh study/supply.tcl check -results FILE -out FILE \[-jobs N\] \[-work DIR\]"
    variable tests {write hold}
    variable temps {write 25 hold 125}

    # scan from the top in steps, then bisect the failing step to the resolution
    variable top 1.32
    variable floor 0.10
    variable step 0.05
    variable resolution 0.0024

    # a state node within this share of VDD from its rail has the state
    variable within 0.10

    # second opinion: a linear sweep over the last bracket
    variable sweep_step 0.001

    # resistance that lets the state node go after it was held
    variable release 1e15

    # decades over which a held node is let go, one a point
    variable decades 15

    # ngspice is restarted after this many samples
    variable chunk 100

    variable figures_file figures.txt
    variable words {run search}
    variable opinion_words {run opinion}
}

# Subjects

# Cells with logic, each alone and, on a foot rated for more than one leaf,
# shared with the neighbours that the rating puts beside it; then the references
proc ::supply::subjects {cells} {
    set subjects {}
    foreach cell [::transitions::study_cells $cells] {
        lappend subjects [list $cell alone]
        if {![::transitions::is_reference $cell] && [::cells::fixture $cell] ne "" && [::cells::rating $cell] > 1} {
            lappend subjects [list $cell shared]
        }
    }
    return $subjects
}

proc ::supply::neighbours {cell setup} {
    return [expr {$setup eq "shared" ? [::cells::rating $cell] - 1 : 0}]
}

# The node that holds the state opposite to the output: x_ of our cells, and
# of a reference the node its table names
proc ::supply::state_node {cell netlists} {
    if {[::transitions::is_reference $cell]} {
        set reference [dict get $::transitions::references $cell]
        if {![dict exists $reference state]} {
            error "reference $cell names no state node"
        }
        return [dict get $reference state]
    }
    set node [::spice::state_node $cell $netlists]
    if {$node eq ""} {
        error "[lindex $netlists 0]: $cell has no state node x_ or x"
    }
    return $node
}

# Operations

# The operations of one test from one old output level, as {label vector
# target neighbours}: target is the state node's rail and neighbours the
# level of every neighbour input, both 0 or 1. A write applies each vector
# that forces the other state. A hold applies each vector that holds.
proc ::supply::operations {cell test old} {
    set inputs [dict get [::cells::logic $cell] inputs]
    set operations {}
    foreach vector [::cells::vectors $inputs] {
        set standing [::cells::standing $cell $vector]
        if {$test eq "write"} {
            if {$standing ne [expr {1 - $old}]} continue
        } elseif {[llength $standing] != 2} {
            continue
        }
        set target [expr {$test eq "write" ? $old : 1 - $old}]
        lappend operations [list [::invariant::label $vector] $vector $target $old]
    }
    if {[llength $operations] == 0} {
        error "no input vector of $cell [expr {$test eq "write" ? "writes Z from $old" : "holds"}]"
    }
    return $operations
}

# Verdict of one state node level: its distance from the rail as a share of
# VDD, and whether that is within the limit
proc ::supply::deviation {level target vdd} {
    return [expr {abs($level - $target * $vdd) / $vdd}]
}

proc ::supply::met {deviation} {
    variable within
    return [expr {$deviation <= $within}]
}

# Supplies of the scan, from the top down in steps, and the floor
proc ::supply::scan_supplies {} {
    variable top
    variable floor
    variable step
    set supplies {}
    set millivolts [expr {round($top * 1000)}]
    while {$millivolts > round($floor * 1000)} {
        lappend supplies [::spice::number [expr {$millivolts / 1000.0}]]
        incr millivolts -[expr {round($step * 1000)}]
    }
    lappend supplies [::spice::number $floor]
    return $supplies
}

# Deck

# The subject's circuit for a deck of one test: models, netlists, supply and
# input sources, the cell as X1 and, on a foot, its neighbours and the foot
proc ::supply::circuit {subject netlists section test vdd} {
    variable temps
    lassign $subject cell setup
    set function [::cells::logic $cell]
    set inputs [dict get $function inputs]
    set ports [dict get $function ports]
    set output [dict get $function output]
    set neighbours [neighbours $cell $setup]

    set text ".lib \"[dict get [::spice::models] library]\" $section\n"
    foreach netlist $netlists {
        append text ".include \"[file normalize $netlist]\"\n"
    }
    append text ".temp [dict get $temps $test]\n"
    append text "VDD VDD 0 [::spice::number $vdd]\nVSS VSS 0 0\n"
    foreach name $inputs {
        append text "V$name $name 0 0\n"
    }
    append text "X1 [join $ports { }] $cell\n"
    if {[::cells::fixture $cell] eq "" || [::transitions::is_reference $cell]} {
        return $text
    }
    set fixture [::cells::fixture $cell]
    if {$neighbours} {
        append text "VN N 0 0\n"
    }
    for {set i 1} {$i <= $neighbours} {incr i} {
        set nodes [lmap port $ports {
            expr {$port in $inputs ? "N" : ($port eq $output ? "Z_$i" : $port)}
        }]
        append text "XN$i [join $nodes { }] $cell\n"
    }
    append text "XF [join [dict get $fixture nodes] { }] [dict get $fixture cell]\n"
    return $text
}

# One deck runs one test from one old level over a list of seeds and
# supplies, with one reset per sample, which draws its mismatch again from
# its seed. A nominal deck draws nothing. Each operating point starts from
# the old state as a nodeset would: a DC sweep of Rforce holds the state
# node at its old level through 1 ohm, then lets it go at 1e15 ohm from that
# solution. A .nodeset would need a reset for every supply and old level.
# Gmin and source stepping start again from 0 V and forget the old state, so
# they are off (see prepare); a point that does not converge gives fewer
# than two points and is let go again a decade at a time (see settle).
proc ::supply::deck {subject netlists state section test old seeds supplies nominal} {
    variable release
    variable figures_file
    lassign $subject cell setup
    set inputs [dict get [::cells::logic $cell] inputs]
    set neighbours [neighbours $cell $setup]

    set text "* $cell $setup, $test from Z = $old, $section\n"
    append text [circuit $subject $netlists $section $test [lindex $supplies 0]]
    append text "Vforce force 0 0\nRforce force x1.$state 1\n"

    append text ".control\nset num_threads=1\n"
    append text "foreach seed [join $seeds { }]\n"
    if {!$nominal} {
        append text "  setseed \$seed\n"
    }
    append text "  reset\n"
    append text "  echo $::spice::tag \$seed seed \$seed >> $figures_file\n"
    append text "  destroy all\n"
    set index 0
    foreach vdd $supplies {
        foreach operation [operations $cell $test $old] {
            lassign $operation label vector target level
            append text "  alter vdd dc = [::spice::number $vdd]\n"
            foreach name $inputs {
                append text "  alter v[string tolower $name] dc = [::spice::number [expr {[dict get $vector $name] * $vdd}]]\n"
            }
            if {$neighbours} {
                append text "  alter vn dc = [::spice::number [expr {$level * $vdd}]]\n"
            }
            append text "  alter vforce dc = [::spice::number [expr {(1 - $old) * $vdd}]]\n"
            append text "  dc rforce 1 $release [expr {$release - 1}]\n"
            append text "  let points = length(v(x1.$state))\n"
            append text "  echo $::spice::tag \$seed points_$index \$&points >> $figures_file\n"
            append text "  let level = v(x1.$state)\[1\]\n"
            append text "  echo $::spice::tag \$seed level_$index \$&level >> $figures_file\n  destroy all\n"
            incr index
        }
    }
    append text "end\nquit\n.endc\n.end\n"
    return $text
}

# The figures of one deck as {figures again}: figures is seed -> supply ->
# {deviation label}, the worst operation of each supply, and again the
# {seed supply} pairs at which an operation did not converge. Every seed must
# be there and every line must read.
proc ::supply::figures {text cell test old seeds supplies folder} {
    set operations [operations $cell $test $old]
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp "^$::spice::tag (\\d+) (seed|points_\\d+|level_\\d+)\\s*\$" $line -> seed name]} {
            set value ""
        } elseif {![regexp "^$::spice::tag (\\d+) (seed|points_\\d+|level_\\d+) (\\S+)\\s*\$" $line -> seed name value]
                || ![string is double -strict $value] || $value != $value} {
            error "$folder: line $number cannot be read: [string trim $line]"
        }
        if {[dict exists $lines $seed $name]} {
            error "$folder: line $number repeats $name of seed $seed"
        }
        dict set lines $seed $name $value
    }

    set figures {}
    set again {}
    foreach seed $seeds {
        if {![dict exists $lines $seed seed] || [dict get $lines $seed seed] ne $seed} {
            error "$folder: seed $seed is missing from the output"
        }
        set index 0
        foreach vdd $supplies {
            set worst ""
            set converged 1
            foreach operation $operations {
                lassign $operation label vector target
                set points [expr {[dict exists $lines $seed points_$index] ? [dict get $lines $seed points_$index] : ""}]
                set level [expr {[dict exists $lines $seed level_$index] ? [dict get $lines $seed level_$index] : ""}]
                incr index
                if {$points ne "2" || $level eq ""} {
                    set converged 0
                    continue
                }
                set deviation [deviation $level $target $vdd]
                if {$worst eq "" || $deviation > [lindex $worst 0]} {
                    set worst [list $deviation "$test $label from Z = $old"]
                }
            }
            if {$converged} {
                dict set figures $seed $vdd $worst
            } else {
                lappend again [list $seed $vdd]
            }
        }
    }
    return [list $figures $again]
}

# ngspice's own output: a failure it reports is one of the points that
# did not converge, which run again, or fails the deck
proc ::supply::check_output {text folder again} {
    if {[llength $again] == 0 && [catch {::spice::parse $text 0 {}} message]} {
        error "$folder: $message"
    }
}

# Run folder with gmin and source stepping off and no transient operating point
proc ::supply::prepare {folder deck} {
    ::spice::prepare $folder $deck
    set file [open [file join $folder .spiceinit] a]
    puts $file "optran 1 0 0 0 1n 0"
    close $file
}

# Letting go a decade at a time

# Items of a continuation deck are {seed supply old index}: operation index
# of old level old. Each item holds the state node at its old level through
# 1 S and lowers the conductance a decade a point over 15 decades, each point
# solved from the one before. Gmin and source stepping stay on here: on the
# first point the node is still held, and a later point that needs them has
# lost the old state, whose branch ended, so the point is solved again on the
# branch that is left. With reset_each the sample is drawn again before every
# item, else once per seed.
proc ::supply::settle_deck {subject netlists state section test items nominal reset_each} {
    variable decades
    variable figures_file
    lassign $subject cell setup
    set inputs [dict get [::cells::logic $cell] inputs]
    set neighbours [neighbours $cell $setup]

    set text "* $cell $setup, $test let go a decade at a time, $section\n"
    append text [circuit $subject $netlists $section $test 1]
    append text "Vforce force 0 0\nVrelease release 0 0\n"
    append text "Bforce x1.$state force I=(V(x1.$state)-V(force))*exp(-V(release))\n"

    set step [::spice::number [expr {log(10)}]]
    set stop [::spice::number [expr {($decades + 0.5) * log(10)}]]
    append text ".control\nset num_threads=1\n"
    set index 0
    set drawn ""
    foreach item $items {
        lassign $item seed vdd old number
        if {$reset_each || $seed ne $drawn} {
            if {!$nominal} {
                append text "setseed $seed\n"
            }
            append text "reset\n"
            set drawn $seed
        }
        lassign [lindex [operations $cell $test $old] $number] label vector target level
        append text "alter vdd dc = [::spice::number $vdd]\n"
        foreach name $inputs {
            append text "alter v[string tolower $name] dc = [::spice::number [expr {[dict get $vector $name] * $vdd}]]\n"
        }
        if {$neighbours} {
            append text "alter vn dc = [::spice::number [expr {$level * $vdd}]]\n"
        }
        append text "alter vforce dc = [::spice::number [expr {(1 - $old) * $vdd}]]\n"
        append text "dc vrelease 0 $stop $step\n"
        append text "let points = length(v(x1.$state))\n"
        append text "echo $::spice::tag $index points \$&points >> $figures_file\n"
        append text "let level = v(x1.$state)\[$decades\]\n"
        append text "echo $::spice::tag $index level \$&level >> $figures_file\n"
        append text "destroy all\n"
        incr index
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Levels of a continuation deck, one per item; an item that did not reach
# the last decade fails
proc ::supply::settle_levels {text items folder} {
    variable decades
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp "^$::spice::tag (\\d+) (points|level)\\s*\$" $line -> index name]} {
            continue
        }
        if {![regexp "^$::spice::tag (\\d+) (points|level) (\\S+)\\s*\$" $line -> index name value]
                || ![string is double -strict $value] || $value != $value} {
            error "$folder: line $number cannot be read: [string trim $line]"
        }
        if {[dict exists $lines $index $name]} {
            error "$folder: line $number repeats $name of item $index"
        }
        dict set lines $index $name $value
    }
    set levels {}
    set index 0
    foreach item $items {
        lassign $item seed vdd
        if {![dict exists $lines $index points] || ![dict exists $lines $index level]
                || [dict get $lines $index points] != $decades + 1} {
            error "$folder: item $index (seed $seed at $vdd V) did not converge at every decade"
        }
        lappend levels [dict get $lines $index level]
        incr index
    }
    return $levels
}

# Levels of every entry's items, each entry a dict of folder subject netlists
# state section test items nominal reset_each. Returns folder -> levels.
proc ::supply::settle {entries jobs} {
    variable figures_file
    set folders {}
    foreach entry $entries {
        dict with entry {}
        set path [file join $folder settle]
        ::spice::prepare $path [settle_deck $subject $netlists $state $section $test $items $nominal $reset_each]
        file delete [file join $path $figures_file]
        lappend folders $path
    }
    set outputs [::spice::run_all $folders $jobs]
    set result {}
    foreach entry $entries {
        dict with entry {}
        set path [file join $folder settle]
        set figures [file join $path $figures_file]
        if {![file readable $figures]} {
            error "$path: ngspice wrote no $figures_file"
        }
        set levels [settle_levels [::spice::read_text $figures] $items $path]
        if {[catch {::spice::parse [regsub -all -line {^.*(gmin stepping failed|singular matrix).*$} [dict get $outputs $path] ""] 0 {}} message]} {
            error "$path: $message"
        }
        dict set result $folder $levels
    }
    return $result
}

# Search

# A search runs as rounds. Each round names the supplies to run and the seeds
# to run them on, and takes back seed -> supply -> {deviation label}.
proc ::supply::start {seeds} {
    return [dict create phase scan seeds $seeds supplies [scan_supplies] lo "" hi "" at_lo {} \
        outcome "" figure "" failing "" worst_seed "" worst_deviation "" worst_at "" worst_label "" rounds 0 \
        scan_counts "" band_seeds ""]
}

proc ::supply::failing {figures vdd} {
    set seeds {}
    dict for {seed supplies} $figures {
        if {![met [lindex [dict get $supplies $vdd] 0]]} {
            lappend seeds $seed
        }
    }
    return [lsort -integer $seeds]
}

# Figures of every seed at one supply, as seed -> {deviation label}
proc ::supply::at {figures vdd seeds} {
    set result {}
    foreach seed $seeds {
        if {![dict exists $figures $seed $vdd]} {
            error "no figure of seed $seed at $vdd V"
        }
        dict set result $seed [dict get $figures $seed $vdd]
    }
    return $result
}

proc ::supply::advance {search figures} {
    variable resolution
    dict incr search rounds
    set seeds [dict get $search seeds]
    set supplies [dict get $search supplies]
    foreach seed $seeds {
        foreach vdd $supplies {
            if {![dict exists $figures $seed $vdd]} {
                error "seed $seed has no figure at $vdd V"
            }
        }
    }
    set probed [dict filter $figures key {*}$seeds]

    if {[dict get $search phase] eq "scan"} {
        # every supply of the scan, and the samples that fail in a band above the floor
        set counts {}
        set band {}
        foreach vdd $supplies {
            set failing [failing $probed $vdd]
            lappend counts $vdd [llength $failing]
            lappend band {*}$failing
        }
        set floor_failing [failing $probed [lindex $supplies end]]
        set band [lmap seed [lsort -integer -unique $band] {
            if {$seed in $floor_failing} continue
            set seed
        }]
        set search [dict replace $search scan_counts $counts band_seeds [expr {[llength $band] ? $band : "-"}]]

        set above ""
        foreach vdd $supplies {
            set failing [failing $probed $vdd]
            if {[llength $failing]} break
            set above $vdd
        }
        if {[llength $failing] == 0} {
            return [finish [dict replace $search outcome below at_lo [at $probed $vdd $seeds] worst_at $vdd]]
        }
        if {$above eq ""} {
            return [finish [dict replace $search outcome above at_lo [at $probed $vdd $seeds] worst_at $vdd]]
        }
        set search [dict replace $search lo $vdd hi $above at_lo [at $probed $vdd $seeds] seeds $failing]
    } else {
        set vdd [lindex $supplies 0]
        set failing [failing $probed $vdd]
        if {[llength $failing]} {
            set search [dict replace $search lo $vdd at_lo [at $probed $vdd $seeds] seeds $failing]
        } else {
            dict set search hi $vdd
        }
    }
    if {[dict get $search hi] - [dict get $search lo] <= $resolution + 1e-9} {
        return [finish [dict replace $search outcome figure figure [dict get $search hi] \
            failing [dict get $search lo] worst_at [dict get $search lo]]]
    }
    set middle [::spice::number [expr {([dict get $search lo] + [dict get $search hi]) / 2.0}]]
    return [dict replace $search phase bisect supplies [list $middle]]
}

# The worst sample is the one furthest from its rail at the last failing
# supply, or at the floor where none fails
proc ::supply::finish {search} {
    set worst ""
    dict for {seed figure} [dict get $search at_lo] {
        lassign $figure deviation label
        if {$worst eq "" || $deviation > [lindex $worst 1] || ($deviation == [lindex $worst 1] && $seed < [lindex $worst 0])} {
            set worst [list $seed $deviation $label]
        }
    }
    lassign $worst seed deviation label
    return [dict replace $search phase done supplies {} seeds {} worst_seed $seed worst_deviation $deviation worst_label $label]
}

# Runs

# Canonical netlists of a cell, as the invariant sorts them, so that every
# seed draws the invariant's silicon
proc ::supply::netlists {options cell work} {
    set folder [file join $work canonical $cell]
    file mkdir $folder
    set copies {}
    foreach path [::transitions::netlists [dict get $options netlists] $cell] {
        if {[catch {::invariant::canonical [::spice::read_text $path]} sorted]} {
            error "$path: $sorted"
        }
        set copy [file join $folder [file tail $path]]
        ::spice::write $copy $sorted
        lappend copies $copy
    }
    return $copies
}

# Seeds in parts of at most a chunk, at least parts in all
proc ::supply::parts {seeds parts} {
    variable chunk
    set count [llength $seeds]
    set parts [expr {max(1, min($count, max($parts, ($count + $chunk - 1) / $chunk)))}]
    set result {}
    set first 0
    for {set part 0} {$part < $parts} {incr part} {
        set size [expr {$count / $parts + ($part < $count % $parts)}]
        lappend result [lrange $seeds $first [expr {$first + $size - 1}]]
        incr first $size
    }
    return $result
}

# One round of every active search: decks per search, old level and part of
# its seeds, run together. Returns the searches advanced.
proc ::supply::round {options searches work number} {
    variable figures_file
    set jobs [dict get $options jobs]
    set active [dict keys [dict filter $searches script {key search} {expr {[dict get $search phase] ne "done"}}]]
    set kinds [expr {2 * [llength $active]}]
    set runs {}
    foreach key $active {
        set search [dict get $searches $key]
        lassign $key cell setup test model
        set section [dict get $search section]
        foreach old {0 1} {
            foreach seeds [parts [dict get $search seeds] [expr {($jobs + $kinds - 1) / $kinds}]] {
                set folder [file join $work round_$number $cell $setup $test $model from_$old \
                    [format seeds_%04d_%04d [lindex $seeds 0] [lindex $seeds end]]]
                set deck [deck [list $cell $setup] [dict get $search netlists] [dict get $search state] \
                    $section $test $old $seeds [dict get $search supplies] [expr {$model eq "nominal"}]]
                prepare $folder $deck
                file delete [file join $folder $figures_file]
                lappend runs [dict create folder $folder key $key old $old seeds $seeds]
            }
        }
    }
    set outputs [::spice::run_all [lmap run $runs {dict get $run folder}] $jobs]

    # points that did not converge are let go again a decade at a time
    set parsed {}
    set entries {}
    foreach run $runs {
        dict with run {}
        lassign $key cell setup test model
        set search [dict get $searches $key]
        set path [file join $folder $figures_file]
        if {![file readable $path]} {
            error "$folder: ngspice wrote no $figures_file"
        }
        lassign [figures [::spice::read_text $path] $cell $test $old $seeds [dict get $search supplies] $folder] figures pairs
        check_output [dict get $outputs $folder] $folder $pairs
        dict set parsed $folder $figures
        if {[llength $pairs] == 0} continue
        set items {}
        foreach pair $pairs {
            lassign $pair seed vdd
            for {set number 0} {$number < [llength [operations $cell $test $old]]} {incr number} {
                lappend items [list $seed $vdd $old $number]
            }
        }
        lappend entries [dict create folder $folder subject [list $cell $setup] netlists [dict get $search netlists] \
            state [dict get $search state] section [dict get $search section] test $test items $items \
            nominal [expr {$model eq "nominal"}] reset_each 0]
    }
    set levels [settle $entries $jobs]
    set points 0
    foreach entry $entries {
        set folder [dict get $entry folder]
        set test [dict get $entry test]
        foreach item [dict get $entry items] level [dict get $levels $folder] {
            lassign $item seed vdd old number
            lassign [lindex [operations [lindex [dict get $entry subject] 0] $test $old] $number] label vector target
            set figure [list [deviation $level $target $vdd] "$test $label from Z = $old"]
            if {![dict exists $parsed $folder $seed $vdd] || [lindex $figure 0] > [lindex [dict get $parsed $folder $seed $vdd] 0]} {
                dict set parsed $folder $seed $vdd $figure
            }
            incr points
        }
    }

    set gathered {}
    foreach run $runs {
        dict with run {}
        set figures [dict get $parsed $folder]
        # a sample's verdict at a supply is its worse old level
        dict for {seed supplies} $figures {
            dict for {vdd figure} $supplies {
                if {![dict exists $gathered $key $seed $vdd]
                        || [lindex $figure 0] > [lindex [dict get $gathered $key $seed $vdd] 0]} {
                    dict set gathered $key $seed $vdd $figure
                }
            }
        }
    }
    foreach key $active {
        dict set searches $key [advance [dict get $searches $key] [dict get $gathered $key]]
    }
    return [list $searches [llength $runs] $points]
}

proc ::supply::run_main {options} {
    variable tests
    set config [::spice::read_config [dict get $options config]]
    ::invariant::check_kit $config
    set section [dict get $options section]
    set process [::invariant::process $section]
    set nominal mos_$process
    ::invariant::library $section
    ::invariant::library $nominal
    set samples [dict get $options samples]
    set work [file join [dict get $options work] $section]
    file delete -force $work
    set seeds {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend seeds $seed
    }

    set subjects [subjects [dict get $options cells]]
    set searches {}
    foreach subject $subjects {
        lassign $subject cell setup
        set netlists [netlists $options $cell $work]
        set state [state_node $cell $netlists]
        foreach test $tests {
            foreach {model model_section model_seeds} [list mismatch $section $seeds nominal $nominal 0] {
                dict set searches [list $cell $setup $test $model] [dict merge [start $model_seeds] \
                    [dict create section $model_section netlists $netlists state $state]]
            }
        }
    }

    set started [clock milliseconds]
    set total 0
    set redone 0
    for {set number 1} {[llength [dict filter $searches script {key search} {expr {[dict get $search phase] ne "done"}}]]} {incr number} {
        lassign [round $options $searches $work $number] searches count again
        incr total $count
        incr redone $again
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set records {}
    dict for {key search} $searches {
        lassign $key cell setup test model
        set record [dict create cell $cell setup $setup test $test model $model section [dict get $search section] \
            neighbours [neighbours $cell $setup] outcome [dict get $search outcome]]
        foreach name {figure failing worst_seed worst_deviation worst_at worst_label rounds scan_counts band_seeds} {
            set value [dict get $search $name]
            if {$name eq "worst_deviation"} {
                set value [format %.4g $value]
            }
            dict set record $name [expr {$value eq "" ? "-" : $value}]
        }
        if {$model eq "nominal"} {
            dict set record worst_seed -
        }
        lappend records [list search $record]
    }

    variable top
    variable floor
    variable step
    variable resolution
    variable within
    variable temps
    set out [dict get $options out]
    set run [dict create section $section process $process samples $samples first_seed 1 temps $temps \
        top $top floor $floor step $step resolution $resolution within $within redone $redone \
        subjects [lmap subject $subjects {join $subject /}]]
    set command "tclsh study/supply.tcl run -netlists [dict get $options netlists] -samples $samples -section $section -out $out [join [dict get $options cells] { }]"
    file mkdir [file dirname $out]
    ::spice::write $out.part [results_text $command $run $records {Lowest supplies in V; a deviation is the state node's distance from its rail as a share of VDD}]
    file rename -force $out.part $out
    puts "supply: $total ngspice runs in [expr {$number - 1}] rounds, $redone points let go a decade at a time, [llength $subjects] subjects, $samples samples in [format %.1f $seconds] s, wrote $out"
}

# Results file

proc ::supply::results_text {command run records note} {
    set text "# Generated by $command\n"
    append text "# date [clock format [clock seconds] -format %Y-%m-%d -gmt 1], commit [::transitions::commit]\n"
    append text "# $note\n"
    append text "run [list $run]\n"
    foreach record $records {
        lassign $record word body
        append text "$word [list $body]\n"
    }
    return $text
}

proc ::supply::keys {word} {
    return [dict get {
        run {section process samples first_seed temps top floor step resolution within redone subjects}
        search {cell setup test model section neighbours outcome figure failing worst_seed worst_deviation worst_at worst_label rounds scan_counts band_seeds}
        opinion {cell setup test model seed failing figure supplies verdicts change agree}
    } $word]
}

proc ::supply::check_record {word body where} {
    variable tests
    set wanted [keys $word]
    if {[lsort [dict keys $body]] ne [lsort $wanted] || [dict size $body] != [llength $wanted]} {
        error "$where: the $word line has keys [dict keys $body], not [join $wanted { }]"
    }
    if {$word eq "run"} {
        foreach key {samples top floor step resolution within redone} {
            if {![::transitions::finite [dict get $body $key]]} {
                error "$where: $key is not a number: [dict get $body $key]"
            }
        }
        return
    }
    if {$word eq "opinion"} {
        return
    }
    dict with body {}
    if {$test ni $tests} {
        error "$where: test $test is neither write nor hold"
    }
    if {$model ni {mismatch nominal}} {
        error "$where: model $model is neither mismatch nor nominal"
    }
    switch -- $outcome {
        figure {
            foreach key {figure failing} {
                if {![::transitions::finite [dict get $body $key]]} {
                    error "$where: $key is not a number: [dict get $body $key]"
                }
            }
            if {$failing >= $figure} {
                error "$where: the last failing supply $failing V is not below the figure $figure V"
            }
        }
        above - below {
            if {$figure ne "-" || $failing ne "-"} {
                error "$where: an outcome $outcome has no figure, but the line gives $figure V"
            }
        }
        default {
            error "$where: outcome $outcome is none of figure, above and below"
        }
    }
    foreach key {worst_deviation worst_at} {
        if {![::transitions::finite [dict get $body $key]]} {
            error "$where: $key is not a number: [dict get $body $key]"
        }
    }
}

# The results as a dict: path, stamp, run and searches keyed by {cell setup test model}
proc ::supply::read_results {path} {
    variable words
    set file [::records::read $path $words "not a line of supply results"]
    set result [dict merge [dict create path $path run "" searches {}] [::records::stamp $path [dict get $file comments]]]
    foreach record [dict get $file records] {
        lassign $record word body where
        check_record $word $body $where
        if {$word eq "run"} {
            if {[dict get $result run] ne ""} {
                error "$where: a second run line"
            }
            dict set result run $body
            continue
        }
        set key [list [dict get $body cell] [dict get $body setup] [dict get $body test] [dict get $body model]]
        if {[dict exists $result searches $key]} {
            error "$where: [join $key { }] is given twice"
        }
        dict set result searches $key $body
    }
    if {[dict get $result run] eq ""} {
        error "$path: no run line"
    }
    foreach subject [dict get $result run subjects] {
        lassign [split $subject /] cell setup
        foreach test {write hold} {
            foreach model {mismatch nominal} {
                if {![dict exists $result searches [list $cell $setup $test $model]]} {
                    error "$path: no $model $test search of $cell $setup"
                }
            }
        }
    }
    return $result
}

# The figure as the report prints it
proc ::supply::figure_text {search} {
    switch -- [dict get $search outcome] {
        above {return "above [::spice::number $::supply::top] V"}
        below {return "below [format %.2f $::supply::floor] V"}
        default {return "[format %.3f [dict get $search figure]] V"}
    }
}

# Second opinion

# Supplies of the sweep: the last failing supply, then up in steps to the figure
proc ::supply::sweep_supplies {failing figure} {
    variable sweep_step
    set supplies [list [::spice::number $failing]]
    set millivolts [expr {int(floor($failing * 1000 + 1e-6)) + 1}]
    while {$millivolts / 1000.0 < $figure - 1e-9} {
        lappend supplies [::spice::number [expr {$millivolts / 1000.0}]]
        incr millivolts [expr {round($sweep_step * 1000)}]
    }
    lappend supplies [::spice::number $figure]
    return $supplies
}

# The sweep agrees when it fails at the bracket's foot and passes at its top;
# the change is the lowest supply from which every point up to the top passes
proc ::supply::agreement {supplies verdicts} {
    if {[llength $supplies] != [llength $verdicts] || [llength $supplies] < 2} {
        error "a sweep needs a verdict at each of two or more supplies"
    }
    set change ""
    for {set index [expr {[llength $verdicts] - 1}]} {$index >= 0} {incr index -1} {
        if {![lindex $verdicts $index]} break
        set change [lindex $supplies $index]
    }
    set agree [expr {![lindex $verdicts 0] && [lindex $verdicts end]}]
    return [list $agree [expr {$change eq "" ? "-" : $change}]]
}

proc ::supply::check_main {options} {
    set results [read_results [dict get $options results]]
    set work [dict get $options work]
    file delete -force $work
    foreach subject [dict get $results run subjects] {
        set cell [lindex [split $subject /] 0]
        if {[::transitions::is_reference $cell]} {
            ::transitions::register $cell
        }
    }
    set entries {}
    set sweeps {}
    dict for {key search} [dict get $results searches] {
        if {[dict get $search outcome] ne "figure"} continue
        lassign $key cell setup test model
        set nominal [expr {$model eq "nominal"}]
        set seed [expr {$nominal ? 0 : [dict get $search worst_seed]}]
        set supplies [sweep_supplies [dict get $search failing] [dict get $search figure]]
        set folder [file join $work $cell $setup $test $model]
        set netlists [netlists [dict create netlists [dict get $options netlists]] $cell $folder]
        set items {}
        foreach vdd $supplies {
            foreach old {0 1} {
                for {set number 0} {$number < [llength [operations $cell $test $old]]} {incr number} {
                    lappend items [list $seed $vdd $old $number]
                }
            }
        }
        lappend entries [dict create folder $folder subject [list $cell $setup] netlists $netlists \
            state [state_node $cell $netlists] section [dict get $search section] test $test items $items \
            nominal $nominal reset_each 1]
        lappend sweeps [dict create folder $folder key $key seed $seed supplies $supplies search $search items $items]
    }
    set levels [settle $entries [dict get $options jobs]]

    set records {}
    set disagreements 0
    foreach sweep $sweeps {
        dict with sweep {}
        lassign $key cell setup test model
        set passed {}
        foreach item $items level [dict get $levels $folder] {
            lassign $item seed_used vdd old number
            set target [lindex [operations $cell $test $old] $number 2]
            if {![met [deviation $level $target $vdd]]} {
                dict set passed $vdd 0
            } elseif {![dict exists $passed $vdd]} {
                dict set passed $vdd 1
            }
        }
        set verdicts [lmap vdd $supplies {dict get $passed $vdd}]
        lassign [agreement $supplies $verdicts] agree change
        puts [format "supply: %-14s %-7s %-5s %-9s seed %-4s %s to %s V in 1 mV: %s, change at %s V, %s" \
            $cell $setup $test $model $seed [dict get $search failing] [dict get $search figure] \
            [join [lmap verdict $verdicts {expr {$verdict ? "pass" : "fail"}}] { }] $change \
            [expr {$agree ? "agrees" : "DISAGREES"}]]
        lappend records [list opinion [dict create cell $cell setup $setup test $test model $model seed $seed \
            failing [dict get $search failing] figure [dict get $search figure] supplies $supplies \
            verdicts $verdicts change $change agree $agree]]
        if {!$agree} {
            incr disagreements
        }
    }
    set out [dict get $options out]
    file mkdir [file dirname $out]
    set run [dict create results [dict get $options results] step $::supply::sweep_step]
    ::spice::write $out.part [results_text "tclsh study/supply.tcl check -results [dict get $options results] -out $out" \
        $run $records {Sweeps in 1 mV steps over the last bracket of each search, on its worst sample}]
    file rename -force $out.part $out
    puts "supply: [llength $sweeps] sweeps, $disagreements disagree, wrote $out"
    if {$disagreements} {
        error "$disagreements sweeps disagree with the search"
    }
}

# Report

proc ::supply::read_opinions {path} {
    variable opinion_words
    set file [::records::read $path $opinion_words "not a line of the supply sweeps"]
    set opinions {}
    foreach record [dict get $file records] {
        lassign $record word body where
        if {$word ne "opinion"} continue
        check_record $word $body $where
        dict set opinions [list [dict get $body cell] [dict get $body setup] [dict get $body test] [dict get $body model]] $body
    }
    return $opinions
}

proc ::supply::row {fields} {
    return "| [join $fields { | }] |"
}

# Worst delay over orders and edges at each supply of the delay study, or "-"
proc ::supply::delays {transitions cell setup} {
    if {$transitions eq ""} {
        return [lrepeat [llength $::transitions::supplies] -]
    }
    return [lmap vdd [dict get $transitions run supplies] {
        set arcs [::transitions::arcs_at $transitions $cell $setup $vdd]
        expr {[llength $arcs] ? [format %.3g [lindex [::transitions::worst_delay $arcs] 0]] : "-"}
    }]
}

proc ::supply::subject_label {cell setup neighbours} {
    if {[::transitions::is_reference $cell]} {
        return "$cell (kit cells)"
    }
    if {$setup eq "shared"} {
        return "$cell, $neighbours neighbours holding"
    }
    if {[::cells::fixture $cell] ne ""} {
        return "$cell, alone on one foot"
    }
    return $cell
}

# Lines of the keeper report's section
proc ::supply::section {results_path opinions_path {transitions_path ""}} {
    variable top
    variable floor
    set results [read_results $results_path]
    set opinions [read_opinions $opinions_path]
    set transitions ""
    if {$transitions_path ne ""} {
        set transitions [::transitions::read_results $transitions_path]
    }
    foreach subject [dict get $results run subjects] {
        set cell [lindex [split $subject /] 0]
        if {[::transitions::is_reference $cell]} {
            ::transitions::register $cell
        }
    }
    set run [dict get $results run]
    dict with run {}
    set resolution_mv [format %g [expr {1000 * $resolution}]]
    set step_mv [format %g [expr {1000 * $step}]]
    set within_percent [format %g [expr {100 * $within}]]
    set floor_text [format %.2f $floor]
    set write_temp [dict get $temps write]
    set hold_temp [dict get $temps hold]

    set lines [list "## Lowest supply" ""]
    lappend lines {*}[split [string trim [subst -nocommands {
A cell's lowest write supply is the lowest VDD from which every one of $samples samples of $section is written
both ways at every supply up to $top V, at $process $write_temp C. Its lowest hold supply is the same for
keeping each state in every input pattern that holds, at $process $hold_temp C. Both are judged in DC. Each
operating point starts from the old state, with the state node (`x_`, or `keep` of the kit-built C-element)
held at its old level through 1 ohm, which a DC sweep then lets go to 1e15 ohm in one step. Gmin and
source stepping, which would start again from 0 V, are off. A point that does not converge that way
($redone points in this run) is let go again a decade at a time, each decade solved from the one before,
from 1 S to 1e-15 S. A .nodeset would need a reset of ngspice for every supply. A write applies every input
vector that forces the new state, and is met when the state node ends within $within_percent% of VDD from its
new rail. A hold is met when it ends within $within_percent% of its own rail. The seeds are the invariant's, so
each sample is the same silicon in both studies. The shared leaf runs at its rating with its neighbours'
inputs at the old state, as in the invariant, and alone on one foot.

The verdict is not monotone in VDD (review row R19), so the search scans down from $top V in $step_mv mV
steps to the first supply at which any sample fails, and bisects between that supply and the one above it
to $resolution_mv mV. The bisection runs the samples that failed at the lower end. A failing band narrower
than the $step_mv mV step can be missed. A cell that fails at $top V is "above $top V", and one that passes
down to $floor_text V is "below $floor_text V". The nominal figure is the same search on $process with no
mismatch. The worst sample is the one furthest from its rail at the last failing supply. The worst delay of
the delay study, over arrival orders and both edges, stands beside the figures and judges nothing. Its shared
column has the neighbours of the Liberty, which follow Z.
    }]] \n]

    lappend lines "" "| | |" "|---|---|"
    lappend lines [row [list command "`[dict get $results command]`"]]
    lappend lines [row [list date [dict get $results date]]]
    lappend lines [row [list commit [dict get $results commit]]]
    lappend lines [row [list "model section" "$section, nominal mos_$process"]]
    lappend lines [row [list samples "$samples, seeds $first_seed to [expr {$first_seed + $samples - 1}]"]] ""

    set supplies [expr {$transitions eq "" ? $::transitions::supplies : [dict get $transitions run supplies]}]
    set head [list cell "write, samples" "worst seed" "write, nominal" "hold, samples" "worst seed" "hold, nominal" \
        "worst delay (ns) at [join $supplies {, }] V"]
    lappend lines [row $head] [row [lrepeat [llength $head] ---]]
    set bands {}
    foreach subject $subjects {
        lassign [split $subject /] cell setup
        set fields {}
        foreach test {write hold} {
            set search [dict get $results searches [list $cell $setup $test mismatch]]
            set nominal [dict get $results searches [list $cell $setup $test nominal]]
            lappend fields [figure_text $search] [dict get $search worst_seed] [figure_text $nominal]
            if {[dict get $search band_seeds] ne "-"} {
                lappend bands [list [subject_label $cell $setup [dict get $search neighbours]] $test [dict get $search band_seeds]]
            }
        }
        set label [subject_label $cell $setup [dict get [dict get $results searches [list $cell $setup write mismatch]] neighbours]]
        lappend lines [row [list $label {*}$fields [join [delays $transitions $cell $setup] {, }]]]
    }
    lappend lines ""
    if {[llength $bands]} {
        lappend lines "These samples fail at some supply of the scan and pass again at the floor of [format %.2f $floor] V,\
            so a search that tried only the two ends would have missed them:" ""
        foreach band $bands {
            lassign $band label test seeds
            lappend lines "- $label, $test: [llength $seeds] samples (seeds [join $seeds {, }])"
        }
        lappend lines ""
    }

    lappend lines "### Second opinion" ""
    lappend lines "A linear sweep in 1 mV steps over the last bracket of each search, on its worst sample, must fail\
        at the bracket's foot and pass at its top. Every point is drawn again from its seed and let go a decade at\
        a time, so none shares a solution with the search. It runs in `make study` and fails it when it disagrees." ""
    set head {cell test model seed {bracket (V)} {verdicts, 1 mV steps} {change (V)} agrees}
    lappend lines [row $head] [row [lrepeat [llength $head] ---]]
    dict for {key opinion} $opinions {
        lassign $key cell setup test model
        set search [dict get $results searches $key]
        lappend lines [row [list [subject_label $cell $setup [dict get $search neighbours]] $test $model \
            [expr {$model eq "nominal" ? "-" : [dict get $opinion seed]}] "[dict get $opinion failing] to [dict get $opinion figure]" \
            [join [lmap verdict [dict get $opinion verdicts] {expr {$verdict ? "pass" : "fail"}}] {, }] \
            [dict get $opinion change] [expr {[dict get $opinion agree] ? "yes" : "NO"}]]]
    }
    dict for {key search} [dict get $results searches] {
        if {[dict get $search outcome] eq "figure" && ![dict exists $opinions $key]} {
            error "$opinions_path: no sweep of [join $key { }]"
        }
    }
    return $lines
}

# Command line

proc ::supply::options {arguments} {
    variable usage
    set arguments [lassign $arguments action]
    if {$action ni {run check}} {
        error "no action run or check\n$usage"
    }
    set options [dict create action $action netlists "" out "" samples 200 section mos_tt_mismatch jobs 1 \
        work "" config [file join $::root signoff olka.limits.toml] results "" cells {}]
    set allowed [dict get {run {netlists out samples section jobs work config} check {results netlists out jobs work}} $action]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {![string match -* $word]} {
            if {$action ne "run"} {
                error "$action takes no cell: $word\n$usage"
            }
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
    set needed [dict get {run {netlists out} check {results netlists out}} $action]
    foreach key $needed {
        if {[dict get $options $key] eq ""} {
            error "-$key is missing\n$usage"
        }
    }
    foreach key {samples jobs} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "-$key must be a positive integer"
        }
    }
    if {$action eq "run" && [llength [dict get $options cells]] == 0} {
        error "no cell named\n$usage"
    }
    if {[dict get $options work] eq ""} {
        dict set options work [file join build study supply [expr {$action eq "run" ? "work" : "opinion"}]]
    }
    ::invariant::process [dict get $options section]
    return $options
}

proc ::supply::main {arguments} {
    set options [options $arguments]
    if {[dict get $options action] eq "run"} {
        run_main $options
    } else {
        check_main $options
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::supply::main $argv} message]} {
        puts stderr "supply: $message"
        exit 1
    }
}
