#!/usr/bin/env tclsh
# Verilog models of OLKA cells, delays taken from a Liberty file

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl cells.tcl]
source [file join $root tcl liberty.tcl]

namespace eval ::verilog {
    variable usage "usage: tclsh bench/verilog.tcl -lib FILE.lib -out DIR CELL..."
}

proc ::verilog::options {arguments} {
    variable usage
    set options [dict create lib "" out "" cells {}]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {![string match -* $word]} {
            dict lappend options cells $word
            continue
        }
        set key [string range $word 1 end]
        if {$key ni {lib out} || [llength $arguments] == 0} {
            error "bad option $word\n$usage"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    foreach key {lib out} {
        if {[dict get $options $key] eq ""} {
            error "-$key is missing\n$usage"
        }
    }
    if {[llength [dict get $options cells]] == 0} {
        error "no cell named\n$usage"
    }
    return $options
}

# Side states in which a Liberty when holds; no when means every state
proc ::verilog::sides {others when} {
    set result {}
    foreach side [::cells::vectors $others] {
        if {[::cells::holds $when $side]} {
            lappend result $side
        }
    }
    return $result
}

# Entry of a table at the kit grid's second slew and load, found by value,
# so that points added to the grid leave the models' delays where they were
proc ::verilog::entry {group} {
    set table [::liberty::read_table $group]
    set row [lsearch -real [dict get $table index_1] $::liberty::model_slew]
    set column [lsearch -real [dict get $table index_2] $::liberty::model_load]
    if {$row < 0 || $column < 0} {
        error "Liberty: [dict get $group kind] has no entry at slew $::liberty::model_slew and load $::liberty::model_load"
    }
    return [lindex [dict get $table values] $row $column]
}

# Delay of each arc that the function needs, as {pin input edge} -> {sides delay};
# a cell with no logic has none, but must be in the library all the same
proc ::verilog::delays {library cell} {
    set function [::cells::function $cell]
    set group [::liberty::cell $library $cell]
    set output [dict get $function output]
    if {$output eq ""} {
        return {}
    }
    set pins [::liberty::groups $group pin $output]
    if {[llength $pins] != 1} {
        error "Liberty: $cell has no pin $output"
    }
    set timings [::liberty::groups [lindex $pins 0] timing]
    set result {}
    foreach arc [::cells::arcs $cell] {
        set edge [dict get $arc edge]
        set pin [dict get $arc pin]
        set found {}
        foreach timing $timings {
            if {[::liberty::attribute $timing related_pin] ne $pin} continue
            if {[::liberty::attribute $timing when ""] ne [dict get $arc when]} continue
            set tables [::liberty::groups $timing cell_$edge]
            if {[llength $tables]} {
                lappend found [lindex $tables 0]
            }
        }
        set when [expr {[dict get $arc when] eq "" ? "always" : "when [dict get $arc when]"}]
        if {[llength $found] != 1} {
            error "Liberty: $cell has [llength $found] cell_$edge tables from $pin $when, so no delay can be taken"
        }
        dict set result [list $pin [dict get $arc input] $edge] \
            [dict create sides [dict get $arc sides] delay [entry [lindex $found 0]] others [dict get $arc others]]
    }

    # every Liberty arc must be one of the function's
    foreach timing $timings {
        set pin [::liberty::attribute $timing related_pin]
        foreach edge {rise fall} {
            if {![llength [::liberty::groups $timing cell_$edge]]} continue
            set known 0
            dict for {key value} $result {
                if {[lindex $key 0] eq $pin && [lindex $key 2] eq $edge} {set known 1}
            }
            if {!$known} {
                error "Liberty: $cell has a cell_$edge from $pin that its function does not allow"
            }
        }
    }
    return $result
}

# Timing checks of each reset from its Liberty pin, at the first point of
# each table: {recovery removal pin edge when} per race and a pulse width
proc ::verilog::checks {library cell} {
    set group [::liberty::cell $library $cell]
    set result {}
    foreach reset [::cells::resets $cell] {
        set pins [::liberty::groups $group pin $reset]
        if {[llength $pins] != 1} {
            error "Liberty: $cell has no pin $reset"
        }
        set limits {}
        set width ""
        foreach timing [::liberty::groups [lindex $pins 0] timing] {
            set type [::liberty::attribute $timing timing_type ""]
            set related [::liberty::attribute $timing related_pin ""]
            if {$type eq "min_pulse_width"} {
                set tables [::liberty::groups $timing fall_constraint]
                if {[llength $tables] != 1} {
                    error "Liberty: $cell has [llength $tables] fall_constraint tables for the pulse width of $reset"
                }
                set width [first_value [lindex $tables 0]]
                continue
            }
            if {![regexp {^(recovery|removal)_(rising|falling)$} $type -> kind edge]} continue
            set tables [::liberty::groups $timing rise_constraint]
            if {[llength $tables] != 1} {
                error "Liberty: $cell has [llength $tables] rise_constraint tables for $type of $reset against $related"
            }
            set key [list $related $edge [::liberty::attribute $timing when ""]]
            dict set limits $key $kind [first_value [lindex $tables 0]]
        }
        foreach race [::cells::races $cell] {
            if {[dict get $race reset] ne $reset} continue
            set key [list [dict get $race pin] [dict get $race input]ing [dict get $race when]]
            foreach kind {recovery removal} {
                if {![dict exists $limits $key $kind]} {
                    error "Liberty: $cell has no $kind of $reset against [dict get $race pin] [dict get $race input]ing"
                }
            }
            lappend result [list recrem $reset [dict get $race pin] [dict get $race input] [dict get $race when] \
                [dict get $limits $key recovery] [dict get $limits $key removal]]
        }
        if {$width eq ""} {
            error "Liberty: $cell has no min_pulse_width on $reset"
        }
        lappend result [list width $reset $width]
    }
    return $result
}

proc ::verilog::first_value {group} {
    return [lindex [dict get [::liberty::read_table $group] values] 0 0]
}

proc ::verilog::condition {side} {
    set literals {}
    dict for {name value} $side {
        lappend literals [expr {$value ? $name : "!$name"}]
    }
    return [join $literals " && "]
}

# Specify lines: one path per input and side state, (rise, fall) where both edges happen
proc ::verilog::paths {cell delays} {
    set function [::cells::function $cell]
    set inputs [dict get $function inputs]
    set output [dict get $function output]
    set lines {}
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        foreach side [::cells::vectors $others] {
            set edges {}
            dict for {key value} $delays {
                lassign $key arc_pin input edge
                if {$arc_pin ne $pin || $side ni [dict get $value sides]} continue
                dict set edges $edge [dict get $value delay]
            }
            if {[dict size $edges] == 0} continue
            if {[dict size $edges] == 2} {
                set delay "([dict get $edges rise], [dict get $edges fall])"
            } else {
                set delay [lindex [dict values $edges] 0]
            }
            set path "($pin => $output) = $delay;"
            if {[llength $others]} {
                set path "if ([condition $side]) $path"
            }
            lappend lines $path
        }
    }
    return $lines
}

proc ::verilog::text {cell delays command {checks {}}} {
    set function [::cells::function $cell]
    set inputs [dict get $function inputs]
    set output [dict get $function output]
    set inouts [::cells::inouts $cell]
    set ports [join [::cells::signals $cell] {, }]
    set text "// Generated by $command\n`timescale 1ns / 1ps\n\n"

    # no logic: the pins alone
    if {$output eq ""} {
        append text "`celldefine\nmodule $cell ($ports);\n  inout [join $inouts {, }];\nendmodule\n`endcelldefine\n"
        return $text
    }

    append text "primitive ${cell}_udp ($output, [join $inputs {, }]);\n"
    append text "  output $output;\n  input [join $inputs {, }];\n  reg $output;\n\n  table\n"
    append text "  // [join $inputs { }] : $output : $output+\n"
    foreach row [::cells::udp_rows $cell] {
        lassign $row levels state out
        append text "     [join $levels { }] : $state : $out ;\n"
    }
    append text "  endtable\nendprimitive\n\n"
    append text "`celldefine\nmodule $cell ($ports);\n"
    append text "  input [join $inputs {, }];\n"
    if {[llength $inouts]} {
        append text "  inout [join $inouts {, }];\n"
    }
    append text "  output $output;\n\n"
    append text "  ${cell}_udp state ($output, [join $inputs {, }]);\n\n"
    append text "  specify\n"
    foreach line [paths $cell $delays] {
        append text "    $line\n"
    }
    foreach check $checks {
        if {[lindex $check 0] eq "width"} {
            lassign $check - reset width
            append text "    \$width(negedge $reset, $width);\n"
            continue
        }
        lassign $check - reset pin input when recovery removal
        set edge [expr {$input eq "fall" ? "negedge" : "posedge"}]
        set condition [expr {$when eq "" ? "" : " &&& ([string map {& " && " | " || "} $when])"}]
        append text "    \$recrem(posedge $reset, $edge $pin$condition, $recovery, $removal);\n"
    }
    append text "  endspecify\nendmodule\n`endcelldefine\n"
    return $text
}

proc ::verilog::main {arguments} {
    set options [options $arguments]
    set library [::liberty::read_file [dict get $options lib]]
    set cells [dict get $options cells]
    set command "tclsh bench/verilog.tcl -lib [dict get $options lib] -out [dict get $options out] [join $cells { }]"
    set texts {}
    foreach cell $cells {
        dict set texts $cell [text $cell [delays $library $cell] $command [checks $library $cell]]
    }
    file mkdir [dict get $options out]
    dict for {cell text} $texts {
        set path [file join [dict get $options out] $cell.v]
        set file [open $path w]
        fconfigure $file -translation lf
        puts -nonewline $file $text
        close $file
    }
    puts "verilog: wrote [llength $cells] models to [dict get $options out]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::verilog::main $argv} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
