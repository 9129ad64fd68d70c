#!/usr/bin/env tclsh
# Liberty tables against ngspice at the centre of every grid cell, at one corner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench characterise.tcl]

namespace eval ::grid {
    variable usage "usage: tclsh bench/grid.tcl -corner typ|slow|fast -netlists DIR -lib FILE.lib -out FILE \[-jobs N\] \[-config FILE\] \[-work DIR\] CELL..."

    # signoff's bound on a table between grid points
    variable bound_percent 5
    variable bound_ps 2
}

proc ::grid::options {arguments} {
    variable usage
    set options [dict create jobs 1 config [file join $::root signoff olka.limits.toml] \
        work build/grid corner "" netlists "" lib "" out "" cells {}]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {![string match -* $word]} {
            dict lappend options cells $word
            continue
        }
        set key [string range $word 1 end]
        if {$key ni {corner netlists lib out jobs config work} || [llength $arguments] == 0} {
            error "bad option $word\n$usage"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    foreach key {corner netlists lib out} {
        if {[dict get $options $key] eq ""} {
            error "-$key is missing\n$usage"
        }
    }
    if {[llength [dict get $options cells]] == 0} {
        error "no cell named\n$usage"
    }
    if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
        error "-jobs must be a positive integer"
    }
    return $options
}

# Midpoints of neighbouring index values
proc ::grid::centres {index} {
    set result {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        lappend result [expr {($low + $high) / 2.0}]
    }
    return $result
}

# Interval of a sorted index that holds x, as the index of its lower end
proc ::grid::interval {index x} {
    set last [expr {[llength $index] - 2}]
    if {$last < 0} {
        error "an index needs two values, not \"$index\""
    }
    if {$x < [lindex $index 0] || $x > [lindex $index end]} {
        error "$x lies outside the index [lindex $index 0] to [lindex $index end]"
    }
    for {set i 0} {$i < $last} {incr i} {
        if {$x <= [lindex $index $i+1]} {
            return $i
        }
    }
    return $last
}

# Bilinear interpolation in a table {index_1 index_2 values}, as timing tools read it
proc ::grid::bilinear {table x y} {
    set first [dict get $table index_1]
    set second [dict get $table index_2]
    foreach index [list $first $second] {
        if {$index ne [lsort -real $index] || [llength [lsort -unique -real $index]] != [llength $index]} {
            error "index \"$index\" does not rise"
        }
    }
    set i [interval $first $x]
    set j [interval $second $y]
    set x0 [lindex $first $i]
    set x1 [lindex $first $i+1]
    set y0 [lindex $second $j]
    set y1 [lindex $second $j+1]
    set values [dict get $table values]
    set u [expr {double($x - $x0) / ($x1 - $x0)}]
    set v [expr {double($y - $y0) / ($y1 - $y0)}]
    set low [expr {(1 - $v) * [lindex $values $i $j] + $v * [lindex $values $i $j+1]}]
    set high [expr {(1 - $v) * [lindex $values $i+1 $j] + $v * [lindex $values $i+1 $j+1]}]
    return [expr {(1 - $u) * $low + $u * $high}]
}

# Error of a table value against ngspice, both in ns, as {percent ps ratio}:
# ratio is the error over what the bound allows, so above 1 is a miss. A
# slow input into a light load gives delays near zero and below, where the
# bound is the 2 ps.
proc ::grid::error_of {table ngspice} {
    variable bound_percent
    variable bound_ps
    if {![string is double -strict $table] || ![string is double -strict $ngspice]} {
        error "cannot compare a table value of \"$table\" with ngspice's \"$ngspice\""
    }
    set ps [expr {($table - $ngspice) * 1e3}]
    set size [expr {abs($ngspice) * 1e3}]
    set percent [expr {$size > 0 ? 100.0 * $ps / $size : 0.0}]
    set allowed [expr {max($bound_percent / 100.0 * $size, $bound_ps)}]
    return [list $percent $ps [expr {abs($ps) / $allowed}]]
}

# Timing groups of a cell's output, keyed by pin, input edge and output edge
proc ::grid::tables {library cell} {
    set function [::cells::logic $cell]
    set group [::liberty::cell $library $cell]
    set pins [::liberty::groups $group pin [dict get $function output]]
    if {[llength $pins] != 1} {
        error "Liberty: $cell has no single pin [dict get $function output]"
    }
    set result {}
    foreach timing [::liberty::groups [lindex $pins 0] timing] {
        set pin [::liberty::attribute $timing related_pin]
        set when [::liberty::attribute $timing when ""]
        foreach edge {rise fall} {
            set delays [::liberty::groups $timing cell_$edge]
            set slews [::liberty::groups $timing ${edge}_transition]
            if {[llength $delays] == 0 && [llength $slews] == 0} continue
            if {[llength $delays] != 1 || [llength $slews] != 1} {
                error "Liberty: $cell $pin to [dict get $function output] $edge has [llength $delays] delay and [llength $slews] slew tables"
            }
            set key [list $pin $edge $when]
            if {[dict exists $result $key]} {
                error "Liberty: $cell has two $pin arcs to a $edge output when \"$when\""
            }
            dict set result $key [dict create \
                delay [::liberty::read_table [lindex $delays 0]] \
                transition [::liberty::read_table [lindex $slews 0]]]
        }
    }
    return $result
}

# One deck per arc and side, at the centres of the arc's own delay table
proc ::grid::plan {options corner library cells} {
    set runs {}
    foreach cell $cells {
        if {![::cells::has_logic $cell]} continue
        set netlists [::characterise::netlists $options $cell]
        set tables [tables $library $cell]
        set base [file join [dict get $options work] [dict get $corner name] $cell]
        foreach arc [::cells::arcs $cell] {
            set key [list [dict get $arc pin] [dict get $arc edge] [dict get $arc when]]
            if {![dict exists $tables $key]} {
                error "Liberty: $cell has no arc from [dict get $arc pin] to a [dict get $arc edge] output when \"[dict get $arc when]\""
            }
            set table [dict get $tables $key delay]
            if {[dict get $tables $key transition index_1] ne [dict get $table index_1]
                    || [dict get $tables $key transition index_2] ne [dict get $table index_2]} {
                error "Liberty: $cell [dict get $arc pin] to [dict get $arc edge]: the slew table has another grid than the delay table"
            }
            set slews [centres [dict get $table index_1]]
            set loads [centres [dict get $table index_2]]
            foreach run [::characterise::arc_runs $base $cell $corner $netlists $arc \
                    [lmap value $slews {expr {$value * 1e-9}}] [lmap value $loads {expr {$value * 1e-12}}]] {
                lappend runs [dict merge $run [dict create cell $cell key $key \
                    slews $slews loads $loads tables [dict get $tables $key]]]
            }
        }
    }
    return $runs
}

# Delay and slew in ns at each centre of one run, the output checked to settle
proc ::grid::figures {text corner arc slews loads folder} {
    set vdd [dict get $corner vdd]
    set count [expr {[llength $slews] * [llength $loads]}]
    set results [::spice::parse $text $count {delay transition output_end}]
    set figures {}
    for {set point 0} {$point < $count} {incr point} {
        dict with results $point {}
        ::characterise::check_settled $folder $point $arc $vdd $output_end
        if {$transition <= 0} {
            error "$folder: slew of $transition s at point $point"
        }
        dict set figures $point [dict create delay [expr {$delay * 1e9}] transition [expr {$transition * 1e9}]]
    }
    return $figures
}

# Every centre of one table: the slowest side at each, against the interpolated table
proc ::grid::compare {runs} {
    set first [lindex $runs 0]
    set slews [dict get $first slews]
    set loads [dict get $first loads]
    set rows {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set point [expr {$i * [llength $loads] + $j}]
            foreach kind {delay transition} {
                set ngspice [tcl::mathfunc::max {*}[lmap run $runs {dict get $run figures $point $kind}]]
                set slew [lindex $slews $i]
                set load [lindex $loads $j]
                set value [bilinear [dict get $first tables $kind] $slew $load]
                lassign [error_of $value $ngspice] percent ps ratio
                lappend rows [dict create kind $kind slew $slew load $load table $value ngspice $ngspice \
                    percent $percent ps $ps ratio $ratio]
            }
        }
    }
    return $rows
}

# Row with the greatest ratio; the first of equals
proc ::grid::worst {rows} {
    if {[llength $rows] == 0} {
        error "no centre was compared"
    }
    set result [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row ratio] > [dict get $result ratio]} {
            set result $row
        }
    }
    return $result
}

proc ::grid::line {corner cell key row} {
    lassign $key pin edge when
    set arc "$pin-Z[expr {$when eq "" ? "" : "@$when"}]/$edge"
    format "%-5s %-14s %-12s %-10s slew %7.4f ns load %7.4f pF table %8.4f ns ngspice %8.4f ns %+6.2f%% %+7.2f ps %s" \
        [dict get $corner name] $cell $arc [dict get $row kind] [dict get $row slew] [dict get $row load] \
        [dict get $row table] [dict get $row ngspice] [dict get $row percent] [dict get $row ps] \
        [expr {[dict get $row ratio] > 1 ? "miss" : "met"}]
}

proc ::grid::main {arguments} {
    variable bound_percent
    variable bound_ps
    set options [options $arguments]
    set out [dict get $options out]
    set corner [::spice::corner [::spice::read_config [dict get $options config]] [dict get $options corner]]
    set library [::liberty::read_file [dict get $options lib]]
    if {[dict get $library args] ne [dict get $corner library]} {
        error "[dict get $options lib] holds library [dict get $library args], not [dict get $corner library]"
    }
    set cells [dict get $options cells]
    set runs [plan $options $corner $library $cells]
    foreach run $runs {
        ::spice::prepare [dict get $run folder] [dict get $run deck]
    }
    set started [clock milliseconds]
    set outputs [::spice::run_all [lmap run $runs {dict get $run folder}] [dict get $options jobs]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # sides of one arc share a table
    set groups {}
    foreach run $runs {
        set folder [dict get $run folder]
        dict set run figures [figures [dict get $outputs $folder] $corner [dict get $run arc] \
            [dict get $run slews] [dict get $run loads] $folder]
        dict lappend groups [list [dict get $run cell] [dict get $run key]] $run
    }

    # every centre goes to the file; the log gets the misses and each table's worst
    set centres {}
    set lines {}
    set misses 0
    dict for {group members} $groups {
        lassign $group cell key
        set rows [compare $members]
        foreach row $rows {
            lappend centres "centre [line $corner $cell $key $row]"
            if {[dict get $row ratio] > 1} {
                incr misses
                lappend lines "miss [line $corner $cell $key $row]"
            }
        }
        foreach kind {delay transition} {
            set worst [worst [lmap row $rows {expr {[dict get $row kind] eq $kind ? $row : [continue]}}]]
            lappend lines "worst [line $corner $cell $key $worst]"
        }
    }
    set summary "summary [dict get $corner name] [llength $centres] table values at centres compared, $misses beyond the bound"

    set text "# Generated by tclsh bench/grid.tcl -corner [dict get $corner name] -netlists [dict get $options netlists] -lib [dict get $options lib] -out $out [join $cells { }]\n"
    append text "# Liberty tables against ngspice at the centre of every grid cell, bound ${bound_percent}% or ${bound_ps} ps\n"
    append text "[join $centres \n]\n[join $lines \n]\n$summary\n"
    file mkdir [file dirname $out]
    ::spice::write $out.part $text
    file rename -force $out.part $out
    puts [join [list {*}$lines $summary] \n]
    puts "grid: [llength $runs] ngspice runs at [dict get $corner name] in [format %.1f $seconds] s, wrote $out"
    return [expr {$misses == 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::grid::main $argv} passed]} {
        puts stderr "grid: $passed"
        exit 1
    }
    exit [expr {!$passed}]
}
