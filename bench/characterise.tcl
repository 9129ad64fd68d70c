#!/usr/bin/env tclsh
# Liberty characterisation of OLKA cells at one corner

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl cells.tcl]
source [file join $root tcl spice.tcl]
source [file join $root tcl liberty.tcl]

namespace eval ::characterise {
    variable usage "usage: tclsh bench/characterise.tcl -corner typ|slow|fast -netlists DIR -lef DIR -out FILE.lib \[-jobs N\] \[-area UM2\] \[-config FILE\] \[-work DIR\] CELL..."
}

proc ::characterise::options {arguments} {
    variable usage
    set options [dict create jobs 1 area "" config [file join $::root signoff olka.limits.toml] \
        work build/char corner "" netlists "" lef "" out "" cells {}]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {![string match -* $word]} {
            dict lappend options cells $word
            continue
        }
        set key [string range $word 1 end]
        if {$key ni {corner netlists lef out jobs area config work} || [llength $arguments] == 0} {
            error "bad option $word\n$usage"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    foreach key {corner netlists lef out} {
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
    set area [dict get $options area]
    if {$area ne "" && (![string is double -strict $area] || $area <= 0)} {
        error "-area must be a positive number of um2"
    }
    return $options
}

# Area from the LEF SIZE statement; -area stands in only where there is no LEF
proc ::characterise::area {options cell} {
    set path [file join [dict get $options lef] $cell.lef]
    if {![file exists $path]} {
        if {[dict get $options area] ne ""} {
            return [dict get $options area]
        }
        error "cannot read $path for the area of $cell"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set macro [string first "MACRO $cell" $text]
    if {$macro < 0 || ![regexp -start $macro {SIZE\s+([-0-9.eE+]+)\s+BY\s+([-0-9.eE+]+)\s*;} $text -> width height]} {
        error "$path has no SIZE for MACRO $cell"
    }
    return [expr {$width * $height}]
}

# The netlist must define the cell with the ports in the cell's order
proc ::characterise::netlist {options cell} {
    set path [file join [dict get $options netlists] $cell.spice]
    if {![file readable $path]} {
        error "cannot read netlist $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set ports [dict get [::cells::function $cell] ports]
    set pattern "(?ni)^\\s*\\.subckt\\s+[string map {. \\.} $cell]\\s+(\[^\\n\]*)$"
    if {![regexp $pattern $text -> found]} {
        error "$path has no .subckt $cell"
    }
    if {[string toupper [join $found " "]] ne [string toupper $ports]} {
        error "$path gives $cell the ports \"[string trim $found]\"; expected \"$ports\""
    }
    return $path
}

# One run folder per deck
proc ::characterise::plan {options corner cells} {
    set runs {}
    foreach cell $cells {
        set netlist [netlist $options $cell]
        set base [file join [dict get $options work] [dict get $corner name] $cell]
        foreach arc [::cells::arcs $cell] {
            foreach side [dict get $arc sides] {
                set label [join [lmap {name value} $side {string cat $name $value}] _]
                set folder [file join $base [join [list [dict get $arc pin] [dict get $arc input] {*}$label] _]]
                set deck [::spice::arc_deck $cell $corner $netlist $arc $side $::liberty::slews_si $::liberty::loads_si]
                lappend runs [dict create folder $folder deck $deck kind arc cell $cell arc $arc side $side]
            }
        }
        set folder [file join $base leakage]
        lappend runs [dict create folder $folder deck [::spice::leakage_deck $cell $corner $netlist] kind leakage cell $cell]
    }
    return $runs
}

# Figures of one arc run, in Liberty units, per grid point
proc ::characterise::arc_figures {text corner arc folder} {
    set vdd [dict get $corner vdd]
    set names {delay transition supply_charge supply_end input_charge input_end output_end window}
    set count [expr {[llength $::liberty::slews] * [llength $::liberty::loads]}]
    set results [::spice::parse $text $count $names]
    set figures {}
    for {set point 0} {$point < $count} {incr point} {
        set load [lindex $::liberty::loads_si [expr {$point % [llength $::liberty::loads]}]]
        dict with results $point {}
        set settled [expr {[dict get $arc edge] eq "rise" ? $output_end > 0.95 * $vdd : $output_end < 0.05 * $vdd}]
        if {!$settled} {
            error "$folder: the output did not settle at point $point (ends at $output_end V)"
        }
        if {$transition <= 0} {
            error "$folder: transition of $transition s at point $point"
        }
        set energy [expr {-$vdd * ($supply_charge - $supply_end * $window)}]
        if {[dict get $arc edge] eq "rise"} {
            set energy [expr {$energy - $load * $vdd * $vdd}]
        }
        set charge [expr {abs($input_charge - $input_end * $window)}]
        dict set figures $point [dict create \
            delay [expr {$delay * 1e9}] transition [expr {$transition * 1e9}] \
            energy [expr {$energy * 1e12}] capacitance [expr {$charge / $vdd * 1e12}]]
    }
    return $figures
}

# Leakage of each stable state in pW, every source counted
proc ::characterise::leakage_figures {text corner cell folder} {
    set vdd [dict get $corner vdd]
    set function [::cells::function $cell]
    set inputs [dict get $function inputs]
    set states [::cells::stable_states $cell]
    set names [list supply_current {*}[lmap name $inputs {string cat current_ $name}] output_level]
    set results [::spice::parse $text [llength $states] $names]
    set figures {}
    set point 0
    foreach state $states {
        lassign $state vector held
        set figure [dict get $results $point]
        set level [dict get $figure output_level]
        if {abs($level - $held * $vdd) > 0.1 * $vdd} {
            error "$folder: the operating point lost state [join [dict values $vector] {}]/Z$held (Z at $level V)"
        }
        set power [expr {-$vdd * [dict get $figure supply_current]}]
        foreach name $inputs {
            set power [expr {$power - [dict get $vector $name] * $vdd * [dict get $figure current_$name]}]
        }
        if {$power <= 0} {
            error "$folder: leakage of $power W in state [join [dict values $vector] {}]/Z$held"
        }
        lappend figures [list $vector $held [expr {$power * 1e12}]]
        incr point
    }
    return $figures
}

# Worst of several side states, point by point
proc ::characterise::worst {tables} {
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        dict for {point figure} $table {
            dict for {name value} $figure {
                if {$value > [dict get $result $point $name]} {
                    dict set result $point $name $value
                }
            }
        }
    }
    return $result
}

proc ::characterise::rows {figures name} {
    set rows {}
    set columns [llength $::liberty::loads]
    for {set i 0} {$i < [llength $::liberty::slews]} {incr i} {
        set row {}
        for {set j 0} {$j < $columns} {incr j} {
            lappend row [dict get $figures [expr {$i * $columns + $j}] $name]
        }
        lappend rows $row
    }
    return $rows
}

proc ::characterise::leakage_when {cell vector held} {
    set function [::cells::function $cell]
    set literals {}
    dict for {name value} $vector {
        lappend literals [expr {$value ? $name : "!$name"}]
    }
    set output [dict get $function output]
    lappend literals [expr {$held ? $output : "!$output"}]
    return [join $literals &]
}

proc ::characterise::cell_text {cell area arcs leakage} {
    set function [::cells::function $cell]
    set inputs [dict get $function inputs]
    set output [dict get $function output]
    set n ::liberty::number
    set text "  cell ($cell) \{\n"
    append text "    area : [$n $area];\n"
    set total 0.0
    foreach state $leakage {
        set total [expr {$total + [lindex $state 2]}]
    }
    append text "    cell_leakage_power : [$n [expr {$total / [llength $leakage]}]];\n"
    foreach state $leakage {
        lassign $state vector held power
        append text "    leakage_power () \{\n      value : [$n $power];\n"
        append text "      when : \"[leakage_when $cell $vector $held]\";\n    \}\n"
    }
    append text "    statetable (\"[join $inputs { }]\", \"IQ\") \{\n"
    append text "      table : \"[join [::cells::statetable $cell] {, }]\";\n    \}\n"

    append text "    pin ($output) \{\n      direction : output;\n      function : \"IQ\";\n"
    append text "      min_capacitance : [$n [lindex $::liberty::loads 0]];\n"
    append text "      max_capacitance : [$n [lindex $::liberty::loads end]];\n"
    foreach entry $arcs {
        set arc [dict get $entry arc]
        set figures [dict get $entry figures]
        set edge [dict get $arc edge]
        set sense [expr {[dict get $arc input] eq $edge ? "positive_unate" : "negative_unate"}]
        append text "      timing () \{\n        related_pin : \"[dict get $arc pin]\";\n"
        append text "        timing_sense : $sense;\n        timing_type : combinational;\n"
        if {[dict get $arc when] ne ""} {
            append text "        when : \"[dict get $arc when]\";\n"
            append text "        sdf_cond : \"[verilog_condition [dict get $arc when]]\";\n"
        }
        append text [::liberty::table cell_$edge $::liberty::delay_template [rows $figures delay] 8]
        append text [::liberty::table ${edge}_transition $::liberty::delay_template [rows $figures transition] 8]
        append text "      \}\n"
    }
    foreach pin $inputs {
        set power {}
        foreach entry $arcs {
            set arc [dict get $entry arc]
            if {[dict get $arc pin] ne $pin} continue
            dict lappend power [dict get $arc edge] [dict get $entry figures]
        }
        if {[dict size $power] == 0} continue
        append text "      internal_power () \{\n        related_pin : \"$pin\";\n"
        foreach edge {rise fall} {
            if {![dict exists $power $edge]} continue
            set figures [worst [dict get $power $edge]]
            append text [::liberty::table ${edge}_power $::liberty::energy_template [rows $figures energy] 8]
        }
        append text "      \}\n"
    }
    append text "    \}\n"

    foreach pin $inputs {
        set capacitance {}
        foreach entry $arcs {
            set arc [dict get $entry arc]
            if {[dict get $arc pin] ne $pin} continue
            dict lappend capacitance [dict get $arc input] [dict get $entry capacitance]
        }
        append text "    pin ($pin) \{\n      direction : input;\n"
        set values {}
        foreach edge {rise fall} {
            if {[dict exists $capacitance $edge]} {
                lappend values [tcl::mathfunc::max {*}[dict get $capacitance $edge]]
            }
        }
        if {[llength $values] == 0} {
            error "no arc of $cell gives the capacitance of $pin"
        }
        append text "      capacitance : [$n [expr {[::tcl::mathop::+ {*}$values] / [llength $values]}]];\n"
        if {[llength $values] == 2} {
            append text "      rise_capacitance : [$n [lindex $values 0]];\n"
            append text "      fall_capacitance : [$n [lindex $values 1]];\n"
        }
        append text "      max_transition : [$n [lindex $::liberty::slews end]];\n    \}\n"
    }
    append text "  \}\n"
    return $text
}

# Liberty when to a Verilog condition, for sdf_cond and specify
proc ::characterise::verilog_condition {when} {
    return [string map {& " && " | " || "} $when]
}

proc ::characterise::main {arguments} {
    set options [options $arguments]
    set out [dict get $options out]
    file delete $out
    set corner [::spice::corner [::spice::read_config [dict get $options config]] [dict get $options corner]]
    set library [dict get $corner library]
    if {[file rootname [file tail $out]] ne $library} {
        error "corner [dict get $corner name] makes library $library, so -out must end in $library.lib"
    }
    set cells [dict get $options cells]
    set areas {}
    foreach cell $cells {
        ::cells::function $cell
        dict set areas $cell [area $options $cell]
    }

    set runs [plan $options $corner $cells]
    foreach run $runs {
        ::spice::prepare [dict get $run folder] [dict get $run deck]
    }
    set started [clock milliseconds]
    set outputs [::spice::run_all [lmap run $runs {dict get $run folder}] [dict get $options jobs]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set arcs {}
    set leakage {}
    foreach run $runs {
        set folder [dict get $run folder]
        set text [dict get $outputs $folder]
        set cell [dict get $run cell]
        if {[dict get $run kind] eq "leakage"} {
            dict set leakage $cell [leakage_figures $text $corner $cell $folder]
            continue
        }
        set arc [dict get $run arc]
        set key [list $cell [dict get $arc pin] [dict get $arc input] [dict get $arc edge]]
        set figures [arc_figures $text $corner $arc $folder]
        dict lappend arcs $key $figures
    }

    set header "/* Generated by tclsh bench/characterise.tcl -corner [dict get $corner name] -netlists [dict get $options netlists] -lef [dict get $options lef] -out $out"
    if {[dict get $options area] ne ""} {
        append header " -area [dict get $options area]"
    }
    append header " [join $cells { }] */\n"
    set text $header
    append text [::liberty::header $library $corner]
    foreach cell $cells {
        set entries {}
        foreach arc [::cells::arcs $cell] {
            set tables [dict get $arcs [list $cell [dict get $arc pin] [dict get $arc input] [dict get $arc edge]]]
            set capacitance [tcl::mathfunc::max {*}[lmap table $tables {dict get $table 0 capacitance}]]
            lappend entries [dict create arc $arc figures [worst $tables] capacitance $capacitance]
        }
        append text [cell_text $cell [dict get $areas $cell] $entries [dict get $leakage $cell]]
    }
    append text "\}\n"

    file mkdir [file dirname $out]
    ::spice::write $out.part $text
    file rename -force $out.part $out
    puts "characterise: [llength $runs] ngspice runs for [llength $cells] cells at [dict get $corner name] in [format %.1f $seconds] s, wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::characterise::main $argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
