#!/usr/bin/env tclsh
# Monte Carlo keeper-invariant currents of the OLKA keeper cells

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl cells.tcl]
source [file join $root tcl spice.tcl]
source [file join $root bench characterise.tcl]

namespace eval ::invariant {
    variable usage "usage: tclsh study/invariant.tcl \[-netlists DIR\] \[-samples N\] \[-section NAME\] \[-supplies LIST\] \[-neighbours N\] \[-jobs N\] \[-work DIR\] \[-out FILE\] \[-config FILE\] CELL..."
    variable temp 25
    variable sides {pullup pulldown}

    # ngspice is restarted after this many samples
    variable chunk 200

    # keeper bias of the hold ops, as a fraction of VDD from the held rail
    variable hold_offset 0.1

    # figures file in each run folder
    variable figures_file figures.txt
}

proc ::invariant::options {arguments} {
    variable usage
    set options [dict create netlists build/extracted samples 200 section mos_tt_mismatch \
        supplies {1.2 0.9 0.6 0.45} neighbours "" jobs 1 work build/study/invariant/work \
        out build/study/invariant/results.txt config [file join $::root signoff olka.limits.toml] cells {}]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {![string match -* $word]} {
            dict lappend options cells $word
            continue
        }
        set key [string range $word 1 end]
        if {$key ni {netlists samples section supplies neighbours jobs work out config} || [llength $arguments] == 0} {
            error "bad option $word\n$usage"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    if {[llength [dict get $options cells]] == 0} {
        error "no cell named\n$usage"
    }
    foreach key {samples jobs} {
        set value [dict get $options $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "-$key must be a positive integer"
        }
    }
    set neighbours [dict get $options neighbours]
    if {$neighbours ne "" && (![string is integer -strict $neighbours] || $neighbours < 0)} {
        error "-neighbours must be a whole number of leaves, 0 or more"
    }
    set supplies [dict get $options supplies]
    if {[catch {llength $supplies}] || [llength $supplies] == 0} {
        error "-supplies must be a list of supply voltages"
    }
    foreach vdd $supplies {
        if {![string is double -strict $vdd] || $vdd <= 0} {
            error "-supplies: \"$vdd\" is not a positive voltage"
        }
    }
    if {[llength [lsort -unique -real $supplies]] != [llength $supplies]} {
        error "-supplies names a voltage twice"
    }
    process [dict get $options section]
    return $options
}

# Process corner of a statistical section, e.g. tt from mos_tt_mismatch
proc ::invariant::process {section} {
    if {![regexp {^mos_([a-z]{2})_(mismatch|stat)$} $section -> process]} {
        error "section $section draws no mismatch; expected a section such as mos_tt_mismatch, mos_ss_mismatch or mos_tt_stat"
    }
    return $process
}

# The kit's model library, which must hold the section
proc ::invariant::library {section} {
    set library [dict get [::spice::models] library]
    if {![regexp -nocase -line "^\\s*\\.lib\\s+[string map {. \\.} $section]\\s*$" [::spice::read_text $library]]} {
        error "$library has no section $section"
    }
    return $library
}

proc ::invariant::check_kit {config} {
    set kit [dict get $config kit]
    if {$kit ne $::spice::kit} {
        error "[dict get $config path]: kit \"$kit\" is not supported; the study knows only $::spice::kit"
    }
}

# Split netlist

# The netlist with the device lines of every subcircuit sorted by their nodes and
# model, placed before its .ends. ngspice draws the mismatch of the devices in
# netlist order, so without this a device's draw would follow Magic's extraction
# order, which moves with the layout: reversing the device lines of
# olka_ac2_wk_1 moved its 0.45 V pull-up hold margin from 372 to 59.
proc ::invariant::canonical {text} {
    set lines {}
    set devices {}
    foreach line [::spice::logical_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".ends"} {
            foreach device [lsort -index 0 $devices] {
                lappend lines [lindex $device 1]
            }
            set devices {}
        } elseif {[string match x* $first]} {
            set positional [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            set parameters [lsearch -all -inline -glob $words *=*]
            lappend devices [list [string tolower [concat $positional $parameters]] $line]
            continue
        }
        lappend lines $line
    }
    if {[llength $devices]} {
        error "device lines outside a .subckt"
    }
    return [join $lines \n]
}

# A copy of the cell's subcircuit as CELL_split with the ports x xk xu xs zk
# added. Devices with a channel terminal on x are moved off it by branch: a
# branch is every device reached through channels from x without crossing
# x or a port. A branch with a device gated by the output is a keeper: its
# devices on x go to xk (pulling down, an NMOS on x) or xu (pulling up), so
# that each keeper can be measured alone, and its gates on the output go to
# zk. Any other branch with a device gated by an input is a stack, and its
# devices on x go to xs. Devices with only their gate on x, such as the
# output inverter, stay. Returns a dict of text, keepers and stacks
# (instance names on x).
proc ::invariant::split_cell {text cell} {
    set function [::cells::logic $cell]
    set inputs [string tolower [dict get $function inputs]]
    set output [string tolower [dict get $function output]]
    set lines [::spice::logical_lines $text]
    lassign [::spice::subckt_range $lines $cell] start end

    set ports [lsearch -all -inline -not -glob [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end] *=*]
    set nodes [string tolower $ports]
    if {"x" in $nodes} {
        error "$cell has x as a port"
    }

    # devices, and the MOS channels on each node
    set body {}
    set devices {}
    set channels {}
    foreach line [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] {
        if {![regexp -nocase {^\s*x} $line]} {
            lappend body [list line $line]
            if {![regexp {^\s*\*} $line]} {
                lappend nodes {*}[string tolower [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $line] *=*]]
            }
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set positional [lsearch -all -inline -not -glob $words *=*]
        set name [lindex $positional 0]
        set model [lindex $positional end]
        set terminals [lrange $positional 1 end-1]
        lappend nodes {*}[string tolower $terminals]
        set lower [string tolower $terminals]
        if {![regexp -nocase {^sg13_lv_(nmos|pmos)$} $model]} {
            if {"x" in $lower} {
                error "$cell: $name on x is a $model, not a sg13_lv device"
            }
            lappend body [list line $line]
            continue
        }
        if {[llength $terminals] != 4} {
            error "$cell: $name has [llength $terminals] terminals; a $model has four"
        }
        lassign $lower drain gate source bulk
        if {"x" in [list $drain $source] && $bulk eq "x"} {
            error "$cell: $name has its bulk on x"
        }
        dict set devices $name [dict create words $words model $model terminals $terminals drain $drain gate $gate source $source]
        dict lappend channels $drain $name
        dict lappend channels $source $name
        lappend body [list device $name]
    }
    if {"x" ni $nodes} {
        error "$cell has no node x"
    }
    foreach node {xk xu xs zk} {
        if {$node in $nodes} {
            error "$cell already has a node $node"
        }
    }

    # branches from x
    set boundary [concat x [string tolower $ports]]
    set role {}
    set keepers {}
    set stacks {}
    set on_x [expr {[dict exists $channels x] ? [dict get $channels x] : {}}]
    foreach first $on_x {
        if {[dict exists $role $first]} continue
        set branch [list $first]
        set queue [list $first]
        while {[llength $queue]} {
            set queue [lassign $queue name]
            foreach node [list [dict get $devices $name drain] [dict get $devices $name source]] {
                if {$node in $boundary} continue
                foreach next [dict get $channels $node] {
                    if {$next ni $branch} {
                        lappend branch $next
                        lappend queue $next
                    }
                }
            }
        }
        set gates [lmap name $branch {dict get $devices $name gate}]
        if {$output in $gates} {
            set kind keeper
        } elseif {[llength [lmap gate $gates {expr {$gate in $inputs ? $gate : [continue]}}]]} {
            set kind stack
        } else {
            error "$cell: $first has x on its channel and its branch ([join [lsort $branch] { }]) has no gate on [dict get $function output] or an input, so it is neither keeper nor stack"
        }
        foreach name $branch {
            dict set role $name $kind
        }
    }
    foreach name $on_x {
        lappend [expr {[dict get $role $name] eq "keeper" ? "keepers" : "stacks"}] $name
    }
    if {[llength $keepers] == 0} {
        error "$cell has no keeper device: no branch from x has a gate on [dict get $function output]"
    }
    if {[llength $stacks] == 0} {
        error "$cell has no stack device: no branch from x has a gate on an input"
    }

    set text "* $cell with its keeper and stack moved off x (written by study/invariant.tcl)\n"
    append text ".subckt ${cell}_split [join $ports { }] x xk xu xs zk\n"
    foreach entry $body {
        if {[dict exists $entry line]} {
            append text [dict get $entry line]\n
            continue
        }
        set name [dict get $entry device]
        set device [dict get $devices $name]
        set terminals [dict get $device terminals]
        if {![dict exists $role $name]} {
            append text [join [dict get $device words] " "]\n
            continue
        }
        set node [expr {[dict get $role $name] eq "keeper" ? "xk" : "xs"}]
        if {$node eq "xk" && [regexp -nocase {pmos$} [dict get $device model]]} {
            set node xu
        }
        set moved [lmap terminal $terminals {expr {[string tolower $terminal] eq "x" ? $node : $terminal}}]
        if {$node ne "xs" && [dict get $device gate] eq $output} {
            lset moved 1 zk
        }
        set words [dict get $device words]
        set index [lsearch -exact $words [dict get $device model]]
        append text [join [list $name {*}$moved {*}[lrange $words $index end]] " "]\n
    }
    append text ".ends ${cell}_split\n"
    return [dict create text $text keepers $keepers stacks $stacks]
}

# Operating points

# Held output level of a side: the pull-up stack writes against a keeper
# that holds x low, so Z high
proc ::invariant::held {side} {
    return [expr {$side eq "pullup" ? 1 : 0}]
}

# Sources of the split cell's keepers on a side: the one that holds the old
# state, then the other, which is counted with the stacks
proc ::invariant::keeper_sources {side} {
    return [expr {$side eq "pullup" ? {vxk vxu} : {vxu vxk}}]
}

# Inputs that write the side. Where several do, the one with the opposite
# stack turned on furthest is taken, since its leakage works against the write.
# A reset is held off: the invariant is about the stacks that the inputs drive.
proc ::invariant::write_vector {cell side} {
    set new [expr {1 - [held $side]}]
    set best ""
    foreach vector [::cells::vectors [dict get [::cells::logic $cell] inputs]] {
        if {[::cells::standing $cell $vector] ne $new || ![::cells::released $cell $vector]} continue
        set ones [llength [lsearch -all [dict values $vector] 1]]
        set opposing [expr {$side eq "pullup" ? $ones : [dict size $vector] - $ones}]
        if {$best eq "" || $opposing > $most} {
            set best $vector
            set most $opposing
        }
    }
    if {$best eq ""} {
        error "no input vector of $cell writes side $side"
    }
    return $best
}

proc ::invariant::hold_vectors {cell} {
    set vectors {}
    foreach vector [::cells::vectors [dict get [::cells::logic $cell] inputs]] {
        if {[llength [::cells::standing $cell $vector]] == 2} {
            lappend vectors $vector
        }
    }
    if {[llength $vectors] == 0} {
        error "cell $cell has no input vector in which it holds"
    }
    return $vectors
}

proc ::invariant::label {vector} {
    return [join [lmap {name value} $vector {string cat $name $value}] ""]
}

# Neighbours on a shared foot sit at the old state of the write, every input alike
proc ::invariant::neighbour_level {cell side} {
    set level [held $side]
    set vector {}
    foreach name [dict get [::cells::logic $cell] inputs] {
        dict set vector $name $level
    }
    if {[::cells::standing $cell $vector] ne $level} {
        error "cell $cell does not force its output to $level with every input at $level"
    }
    return $level
}

# Ops of one sample, in deck order: per supply and side, the write and then
# one hold per pattern. Each op gives every source in volts.
proc ::invariant::operations {cell supplies} {
    variable sides
    variable hold_offset
    set inputs [dict get [::cells::logic $cell] inputs]
    set fixture [::cells::fixture $cell]
    set ops {}
    foreach vdd $supplies {
        foreach side $sides {
            set held [held $side]
            set common [dict create vdd $vdd vss 0 vx [expr {(1 - $held) * $vdd}] vzk [expr {$held * $vdd}]]
            if {$fixture ne ""} {
                dict set common vn [expr {[neighbour_level $cell $side] * $vdd}]
            }
            lassign [keeper_sources $side] holding other
            set write [write_vector $cell $side]
            set sources $common
            foreach name $inputs {
                dict set sources v[string tolower $name] [expr {[dict get $write $name] * $vdd}]
            }
            dict set sources $holding [expr {$vdd / 2.0}]
            dict set sources vxs [expr {$vdd / 2.0}]
            dict set sources $other [expr {$vdd / 2.0}]
            lappend ops [dict create vdd $vdd side $side kind write pattern [label $write] sources $sources]

            set keeper [expr {$held ? $hold_offset : 1 - $hold_offset}]
            foreach vector [hold_vectors $cell] {
                set sources $common
                foreach name $inputs {
                    dict set sources v[string tolower $name] [expr {[dict get $vector $name] * $vdd}]
                }
                dict set sources $holding [expr {$keeper * $vdd}]
                dict set sources vxs [expr {(1 - $held) * $vdd}]
                dict set sources $other [expr {(1 - $held) * $vdd}]
                lappend ops [dict create vdd $vdd side $side kind hold pattern [label $vector] sources $sources]
            }
        }
    }
    return $ops
}

# Deck

# Leaves beside the one under test on a cell's foot: as given, else the
# foot's rating less one; none for a cell with no fixture
proc ::invariant::neighbours {options cell} {
    if {[::cells::fixture $cell] eq ""} {
        return 0
    }
    set given [dict get $options neighbours]
    return [expr {$given eq "" ? [::cells::rating $cell] - 1 : $given}]
}

# The split cell as X1, every node and bias on its own source. A cell with a
# fixture gets its neighbours, unsplit, with their inputs on vn.
proc ::invariant::deck {cell section library netlists split_path supplies first count {neighbours ""}} {
    variable temp
    if {$neighbours eq ""} {
        set neighbours [neighbours {neighbours ""} $cell]
    }
    variable figures_file
    set function [::cells::logic $cell]
    set inputs [dict get $function inputs]
    set fixture [::cells::fixture $cell]
    set ops [operations $cell $supplies]
    set last [expr {$first + $count - 1}]

    set text "* $cell keeper invariant, $section, seeds $first to $last\n"
    append text ".lib \"$library\" $section\n"
    append text ".include \"[file normalize $split_path]\"\n"
    if {$fixture ne ""} {
        foreach netlist $netlists {
            append text ".include \"[file normalize $netlist]\"\n"
        }
    }
    append text ".temp $temp\n"
    append text "VDD VDD 0 [::spice::number [lindex $supplies 0]]\nVSS VSS 0 0\n"
    foreach name $inputs {
        append text "V$name $name 0 0\n"
    }
    append text "VX x 0 0\nVXK xk 0 0\nVXU xu 0 0\nVXS xs 0 0\nVZK zk 0 0\n"
    set ports [dict get $function ports]
    append text "X1 [join $ports { }] x xk xu xs zk ${cell}_split\n"
    if {$fixture ne ""} {
        append text "VN N 0 0\n"
        for {set i 1} {$i <= $neighbours} {incr i} {
            set nodes [lmap port $ports {
                if {$port in $inputs} {
                    string cat N
                } elseif {$port eq [dict get $function output]} {
                    string cat Z_$i
                } else {
                    set port
                }
            }]
            append text "XN$i [join $nodes { }] $cell\n"
        }
        append text "XF [join [dict get $fixture nodes] { }] [dict get $fixture cell]\n"
    }

    # Every source is set again before each op, because reset restores the
    # deck's values. Reset also draws the mismatch, so it runs once per sample.
    # Figures go to their own file: on a pipe, ngspice's notes on stderr can
    # land in the middle of a line of stdout.
    append text ".control\nset num_threads=1\n"
    set points {}
    for {set point 0} {$point < $count} {incr point} {
        lappend points $point
    }
    append text "foreach point [join $points { }]\n"
    append text "  let seed = \$point + $first\n  setseed \$&seed\n  reset\n"
    append text "  echo $::spice::tag \$point seed \$&seed >> $figures_file\n"
    append text "  destroy all\n"
    set index 0
    foreach op $ops {
        dict for {source value} [dict get $op sources] {
            append text "  alter $source dc = [::spice::number $value]\n"
        }
        append text "  op\n"
        lassign [keeper_sources [dict get $op side]] holding other
        append text "  let keeper = $holding#branch\n  let stack = vxs#branch + $other#branch\n"
        append text "  echo $::spice::tag \$point keeper_$index \$&keeper >> $figures_file\n"
        append text "  echo $::spice::tag \$point stack_$index \$&stack >> $figures_file\n"
        append text "  destroy all\n"
        incr index
    }
    append text "end\nquit\n.endc\n.end\n"
    return $text
}

# Figures

# Currents of one run as a list of {seed op keeper stack}, oriented so that
# each is positive when it flows the way its role drives x: the pull-up stack
# into x and its keeper out of x, the mirror for pulldown.
proc ::invariant::figures {text cell supplies first count folder} {
    set ops [operations $cell $supplies]
    set names seed
    for {set index 0} {$index < [llength $ops]} {incr index} {
        lappend names keeper_$index stack_$index
    }
    set results [::spice::parse $text $count $names]
    set figures {}
    for {set point 0} {$point < $count} {incr point} {
        set seed [expr {$first + $point}]
        if {[dict get $results $point seed] != $seed} {
            error "$folder: sample $point ran with seed [dict get $results $point seed], not $seed"
        }
        set index 0
        foreach op $ops {
            set sign [expr {[dict get $op side] eq "pullup" ? 1 : -1}]
            set keeper [expr {-$sign * [dict get $results $point keeper_$index]}]
            set stack [expr {$sign * [dict get $results $point stack_$index]}]
            foreach role {keeper stack} {
                if {[set $role] <= 0} {
                    error "$folder: seed $seed gives a $role current of [set $role] A at [dict get $op vdd] V, side [dict get $op side], [dict get $op kind] [dict get $op pattern]; it must flow the way its role drives x"
                }
            }
            lappend figures [list $seed $op $keeper $stack]
            incr index
        }
    }
    return $figures
}

# Samples of each current, keyed by {cell vdd side name pattern}, as {seed value} lists
proc ::invariant::collect {samples cell figures} {
    set hold_keeper {}
    foreach figure $figures {
        lassign $figure seed op keeper stack
        set key [list $cell [dict get $op vdd] [dict get $op side]]
        if {[dict get $op kind] eq "write"} {
            dict lappend samples [list {*}$key keeper_ioff -] [list $seed $keeper]
            dict lappend samples [list {*}$key stack_ion -] [list $seed $stack]
        } else {
            dict lappend samples [list {*}$key stack_ioff [dict get $op pattern]] [list $seed $stack]

            # the keeper sees no input, so every pattern gives it the same bias; the least is kept
            set slot [list {*}$key $seed]
            if {![dict exists $hold_keeper $slot] || $keeper < [dict get $hold_keeper $slot]} {
                dict set hold_keeper $slot $keeper
            }
        }
    }
    dict for {slot keeper} $hold_keeper {
        dict lappend samples [list {*}[lrange $slot 0 2] keeper_ion -] [list [lindex $slot 3] $keeper]
    }
    return $samples
}

# Mean, sample sigma, extremes with their seeds, and the same on ln I
proc ::invariant::statistics {values} {
    set count [llength $values]
    set sum 0.0
    set log_sum 0.0
    lassign [lindex $values 0] min_seed min
    lassign [lindex $values 0] max_seed max
    foreach pair $values {
        lassign $pair seed value
        set sum [expr {$sum + $value}]
        set log_sum [expr {$log_sum + log($value)}]
        if {$value < $min} {
            set min $value
            set min_seed $seed
        }
        if {$value > $max} {
            set max $value
            set max_seed $seed
        }
    }
    set mean [expr {$sum / $count}]
    set log_mean [expr {$log_sum / $count}]
    set square 0.0
    set log_square 0.0
    foreach pair $values {
        set value [lindex $pair 1]
        set square [expr {$square + ($value - $mean) ** 2}]
        set log_square [expr {$log_square + (log($value) - $log_mean) ** 2}]
    }
    set divisor [expr {max(1, $count - 1)}]
    return [dict create samples $count mean $mean sigma [expr {sqrt($square / $divisor)}] \
        min $min min_seed $min_seed max $max max_seed $max_seed \
        ln_mean $log_mean ln_sigma [expr {sqrt($log_square / $divisor)}]]
}

# With mismatch every sample is different silicon. Printed to six digits,
# two samples can still agree by chance, so at least half must differ.
proc ::invariant::check_spread {key values section} {
    set count [llength $values]
    if {$count < 2} return
    set distinct [llength [lsort -unique -real [lmap pair $values {lindex $pair 1}]]]
    if {$distinct <= $count / 2} {
        lassign $key cell vdd side name pattern
        error "$cell $name ($side, $vdd V[expr {$pattern eq "-" ? "" : ", $pattern"}]) has $distinct different values in $count samples; section $section does not seem to draw new devices per seed"
    }
}

# Results file

proc ::invariant::format_current {current} {
    set text {}
    foreach key {cell vdd side name pattern samples} {
        lappend text $key [dict get $current $key]
    }
    foreach key {mean sigma min} {
        lappend text $key [format %.6g [dict get $current $key]]
    }
    lappend text min_seed [dict get $current min_seed]
    lappend text max [format %.6g [dict get $current max]]
    lappend text max_seed [dict get $current max_seed]
    foreach key {ln_mean ln_sigma} {
        lappend text $key [format %.6g [dict get $current $key]]
    }
    return $text
}

proc ::invariant::results_text {command run currents} {
    set text "# Generated by $command\n"
    append text "# date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]\n"
    append text "# Keeper and stack currents in A, as magnitudes; sigma is the sample standard deviation\n"
    append text "run [list $run]\n"
    foreach current $currents {
        append text "current [list [format_current $current]]\n"
    }
    return $text
}

# Seed ranges of one cell: at least one per job, none longer than a chunk
proc ::invariant::seed_ranges {samples jobs} {
    variable chunk
    set parts [expr {max(min($jobs, $samples), ($samples + $chunk - 1) / $chunk)}]
    set ranges {}
    set first 1
    for {set part 0} {$part < $parts} {incr part} {
        set count [expr {$samples / $parts + ($part < $samples % $parts)}]
        lappend ranges [list $first $count]
        incr first $count
    }
    return $ranges
}

# Split netlists and decks of every cell, one run folder per seed range
proc ::invariant::plan {options} {
    check_kit [::spice::read_config [dict get $options config]]
    set section [dict get $options section]
    set library [library $section]
    set supplies [dict get $options supplies]
    set work [file join [dict get $options work] $section]

    set runs {}
    foreach cell [dict get $options cells] {
        set base [file join $work $cell]
        file mkdir [file join $base canonical]
        set netlists {}
        foreach path [::characterise::netlists $options $cell] {
            if {[catch {canonical [::spice::read_text $path]} sorted]} {
                error "$path: $sorted"
            }
            set copy [file join $base canonical [file tail $path]]
            ::spice::write $copy $sorted
            lappend netlists $copy
            if {[llength $netlists] == 1} {
                set text $sorted
                set first_path $path
            }
        }
        if {[catch {split_cell $text $cell} split]} {
            error "$first_path: $split"
        }
        set split_path [file join $base ${cell}_split.spice]
        ::spice::write $split_path [dict get $split text]
        puts "invariant: $cell keepers [join [dict get $split keepers] { }], stacks [join [dict get $split stacks] { }]"
        foreach range [seed_ranges [dict get $options samples] [dict get $options jobs]] {
            lassign $range first count
            set folder [file join $base [format seeds_%04d_%04d $first [expr {$first + $count - 1}]]]
            set deck [deck $cell $section $library $netlists $split_path $supplies $first $count [neighbours $options $cell]]
            ::spice::prepare $folder $deck
            file delete [file join $folder $::invariant::figures_file]
            lappend runs [dict create folder $folder cell $cell first $first count $count]
        }
    }
    return $runs
}

# Statistics of every current from the finished runs, written to the results file
proc ::invariant::gather {options runs outputs} {
    variable temp
    set out [dict get $options out]
    set section [dict get $options section]
    set supplies [dict get $options supplies]
    set samples [dict get $options samples]
    set cells [dict get $options cells]

    set collected {}
    foreach run $runs {
        dict with run {}
        if {[catch {::spice::parse [dict get $outputs $folder] 0 {}} message]} {
            error "$folder: $message"
        }
        set path [file join $folder $::invariant::figures_file]
        if {![file readable $path]} {
            error "$folder: ngspice wrote no $::invariant::figures_file"
        }
        set figures [figures [::spice::read_text $path] $cell $supplies $first $count $folder]
        set collected [collect $collected $cell $figures]
    }

    # currents in the order of cells, supplies, sides and names
    set currents {}
    foreach cell $cells {
        foreach vdd $supplies {
            foreach side $::invariant::sides {
                foreach name {keeper_ioff stack_ion keeper_ion stack_ioff} {
                    foreach key [dict keys $collected [list $cell $vdd $side $name *]] {
                        set values [lsort -integer -index 0 [dict get $collected $key]]
                        if {[llength $values] != $samples} {
                            error "$cell $name at $vdd V, side $side: [llength $values] samples of $samples"
                        }
                        check_spread $key $values $section
                        set current [dict create cell $cell vdd $vdd side $side name $name pattern [lindex $key 4]]
                        lappend currents [dict merge $current [statistics $values]]
                    }
                }
            }
        }
    }

    set run [dict create section $section process [process $section] temp $temp samples $samples first_seed 1 \
        cells $cells supplies $supplies neighbours [lmap cell $cells {neighbours $options $cell}]]
    set command "tclsh study/invariant.tcl -netlists [dict get $options netlists] -samples $samples -section $section -supplies [list $supplies]"
    if {[dict get $options neighbours] ne ""} {
        append command " -neighbours [dict get $options neighbours]"
    }
    append command " -out $out [join $cells { }]"
    file mkdir [file dirname $out]
    ::spice::write $out.part [results_text $command $run $currents]
    file rename -force $out.part $out
}

proc ::invariant::main {arguments} {
    set options [options $arguments]
    set out [dict get $options out]
    set runs [plan $options]

    set started [clock milliseconds]
    set outputs [::spice::run_all [lmap run $runs {dict get $run folder}] [dict get $options jobs]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    gather $options $runs $outputs
    puts "invariant: [llength $runs] ngspice runs, [dict get $options samples] samples of [llength [dict get $options cells]] cells in [format %.1f $seconds] s, wrote $out; study/judge.tcl judges it"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::invariant::main $argv} message]} {
        puts stderr "invariant: $message"
        exit 1
    }
}
