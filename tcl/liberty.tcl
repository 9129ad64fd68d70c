# Liberty writing and reading helpers
namespace eval ::liberty {
    # The kit's drive-1 grid, so that our tables meet the kit's at its points.
    # Between its last slews and its first two loads our delays bend too much
    # for a straight line, and bench/grid.tcl found errors up to 19% at the
    # centres, so the points below are added.
    variable kit_slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable kit_loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    variable added_slews {0.952 1.678 2.093}
    variable added_loads {0.006 0.012}
    variable slews [lsort -real [concat $kit_slews $added_slews]]
    variable loads [lsort -real [concat $kit_loads $added_loads]]
    variable delay_template olka_delay_[llength $slews]x[llength $loads]
    variable energy_template olka_energy_[llength $slews]x[llength $loads]

    # the Verilog delay point: the kit grid's second slew and load
    variable model_slew [lindex $kit_slews 1]
    variable model_load [lindex $kit_loads 1]

    # the same grid in seconds and farads, for the decks
    variable slews_si [lmap value $slews {expr {$value * 1e-9}}]
    variable loads_si [lmap value $loads {expr {$value * 1e-12}}]

    # constraints of a reset on the kit's constraint grid: the reset's slew,
    # then the other pin's
    variable constraint_slews {0.0186 0.51636 1.263 2.5074}
    variable constraint_slews_si [lmap value $constraint_slews {expr {$value * 1e-9}}]
    variable constraint_template olka_constraint_4x4
    variable pulse_template olka_pulse_4
}

# Writing

proc ::liberty::number {value} {
    set text [format %.6g $value]
    if {$text eq "-0"} {set text 0}
    return $text
}

proc ::liberty::quoted_list {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# Library head in the kit's units and thresholds
proc ::liberty::header {library corner {constraints 0}} {
    variable slews
    variable loads
    variable delay_template
    variable energy_template
    set vdd [number [dict get $corner vdd]]
    set temp [number [dict get $corner temp]]
    set text "library ($library) \{\n"
    foreach {key value} [list \
            delay_model table_lookup \
            capacitive_load_unit (1,pf) \
            current_unit {"1uA"} \
            leakage_power_unit {"1pW"} \
            pulling_resistance_unit {"1kohm"} \
            time_unit {"1ns"} \
            voltage_unit {"1V"} \
            default_cell_leakage_power 0 \
            default_fanout_load 1 \
            default_inout_pin_cap 0.006 \
            default_input_pin_cap 0.006 \
            default_leakage_power_density 0 \
            default_max_capacitance [lindex $loads end] \
            default_max_fanout 8 \
            default_max_transition [lindex $slews end] \
            default_output_pin_cap 0 \
            input_threshold_pct_fall 50 \
            input_threshold_pct_rise 50 \
            nom_process 1 \
            nom_temperature $temp \
            nom_voltage $vdd \
            output_threshold_pct_fall 50 \
            output_threshold_pct_rise 50 \
            slew_derate_from_library 1 \
            slew_lower_threshold_pct_fall 20 \
            slew_lower_threshold_pct_rise 20 \
            slew_upper_threshold_pct_fall 80 \
            slew_upper_threshold_pct_rise 80] {
        if {$key eq "capacitive_load_unit"} {
            append text "  $key $value;\n"
        } else {
            append text "  $key : $value;\n"
        }
    }
    append text "  operating_conditions ($library) \{\n"
    append text "    process : 1;\n    temperature : $temp;\n    voltage : $vdd;\n  \}\n"
    append text "  default_operating_conditions : $library;\n"
    append text "  lu_table_template ($delay_template) \{\n"
    append text "    variable_1 : input_net_transition;\n"
    append text "    variable_2 : total_output_net_capacitance;\n"
    append text "    index_1 ([quoted_list $slews]);\n"
    append text "    index_2 ([quoted_list $loads]);\n  \}\n"
    append text "  power_lut_template ($energy_template) \{\n"
    append text "    variable_1 : input_transition_time;\n"
    append text "    variable_2 : total_output_net_capacitance;\n"
    append text "    index_1 ([quoted_list $slews]);\n"
    append text "    index_2 ([quoted_list $loads]);\n  \}\n"
    if {$constraints} {
        variable constraint_slews
        variable constraint_template
        variable pulse_template
        append text "  lu_table_template ($constraint_template) \{\n"
        append text "    variable_1 : constrained_pin_transition;\n"
        append text "    variable_2 : related_pin_transition;\n"
        append text "    index_1 ([quoted_list $constraint_slews]);\n"
        append text "    index_2 ([quoted_list $constraint_slews]);\n  \}\n"
        append text "  lu_table_template ($pulse_template) \{\n"
        append text "    variable_1 : constrained_pin_transition;\n"
        append text "    index_1 ([quoted_list $constraint_slews]);\n  \}\n"
    }
    return $text
}

# A constraint table on the constraint grid: rows follow the constrained
# pin's slew, and a pulse table has one row
proc ::liberty::constraint_table {kind template rows indent} {
    variable constraint_slews
    set indices [list $constraint_slews [expr {[llength $rows] > 1 ? $constraint_slews : ""}]]
    return [table $kind $template $rows $indent $indices]
}

# A table group, on the delay grid unless other indices are given; rows
# follow index_1, and a table with one index has one row
proc ::liberty::table {kind template rows indent {indices {}}} {
    variable slews
    variable loads
    if {$indices eq ""} {
        set indices [list $slews $loads]
    }
    set pad [string repeat " " $indent]
    set text "$pad$kind ($template) \{\n"
    foreach index $indices number {1 2} {
        if {$index ne ""} {
            append text "$pad  index_$number ([quoted_list $index]);\n"
        }
    }
    append text "$pad  values ( \\\n"
    set lines [lmap row $rows {string cat "$pad    " [quoted_list $row]}]
    append text "[join $lines ", \\\n"] \\\n"
    append text "$pad  );\n$pad\}\n"
    return $text
}

# Reading

# Parse Liberty text into a tree of groups. A group is a dict with kind,
# args, attributes (a list of name value pairs) and groups.
proc ::liberty::parse {text} {
    set tokens [tokens $text]
    set position 0
    set top [parse_body $tokens position]
    if {$position != [llength $tokens]} {
        error "Liberty: unexpected \"[lindex $tokens $position 1]\" at line [lindex $tokens $position 2]"
    }
    if {[llength [dict get $top groups]] != 1 || [llength [dict get $top attributes]]} {
        error "Liberty: expected exactly one library group"
    }
    return [lindex [dict get $top groups] 0]
}

proc ::liberty::read_file {path} {
    if {![file readable $path]} {
        error "cannot read Liberty file $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    if {[catch {parse $text} library]} {
        error "$path: $library"
    }
    return $library
}

# Tokens as {type text line}: type is word, string or one of ( ) { } : ; ,
proc ::liberty::tokens {text} {
    set tokens {}
    set length [string length $text]
    set position 0
    set line 1
    while {$position < $length} {
        set char [string index $text $position]
        if {$char eq "\n"} {
            incr line
            incr position
        } elseif {[string is space $char] || ($char eq "\\" && [string index $text $position+1] eq "\n")} {
            incr position
        } elseif {[string range $text $position $position+1] eq "/*"} {
            set end [string first "*/" $text $position+2]
            if {$end < 0} {error "Liberty: comment at line $line never ends"}
            incr line [regexp -all \n [string range $text $position $end]]
            set position [expr {$end + 2}]
        } elseif {[string range $text $position $position+1] eq "//"} {
            set end [string first \n $text $position]
            set position [expr {$end < 0 ? $length : $end}]
        } elseif {$char eq "\""} {
            set end $position
            while 1 {
                set end [string first "\"" $text $end+1]
                if {$end < 0} {error "Liberty: string at line $line never ends"}
                if {[string index $text $end-1] ne "\\"} break
            }
            set body [string range $text $position+1 $end-1]
            lappend tokens [list string [regsub -all {\\\n} $body ""] $line]
            incr line [regexp -all \n $body]
            set position [expr {$end + 1}]
        } elseif {[string first $char "(){}:;,"] >= 0} {
            lappend tokens [list $char $char $line]
            incr position
        } elseif {[regexp -start $position {\A[^\s(){}:;,"]+} $text word]} {
            lappend tokens [list word $word $line]
            incr position [string length $word]
        } else {
            error "Liberty: cannot read \"$char\" at line $line"
        }
    }
    return $tokens
}

proc ::liberty::parse_body {tokens positionName} {
    upvar 1 $positionName position
    set node [dict create kind "" args {} attributes {} groups {}]
    while {$position < [llength $tokens]} {
        lassign [lindex $tokens $position] type name line
        if {$type eq "\}"} break
        if {$type ne "word"} {
            error "Liberty: unexpected \"$name\" at line $line"
        }
        incr position
        lassign [lindex $tokens $position] type
        if {$type eq ":"} {
            incr position
            set words {}
            while {[lindex $tokens $position 0] ni {; \} ""}} {
                lappend words [lindex $tokens $position 1]
                incr position
            }
            if {[lindex $tokens $position 0] ne ";" || [llength $words] == 0} {
                error "Liberty: attribute $name at line $line is not closed by ;"
            }
            incr position
            dict lappend node attributes $name [join $words " "]
        } elseif {$type eq "("} {
            incr position
            set args {}
            while {[lindex $tokens $position 0] ni {) ""}} {
                if {[lindex $tokens $position 0] ne ","} {
                    lappend args [lindex $tokens $position 1]
                }
                incr position
            }
            if {[lindex $tokens $position 0] ne ")"} {
                error "Liberty: $name at line $line has no closing parenthesis"
            }
            incr position
            if {[lindex $tokens $position 0] eq "\{"} {
                incr position
                set child [parse_body $tokens position]
                if {[lindex $tokens $position 0] ne "\}"} {
                    error "Liberty: group $name at line $line is not closed"
                }
                incr position
                dict set child kind $name
                dict set child args $args
                dict lappend node groups $child
            } else {
                if {[lindex $tokens $position 0] eq ";"} {incr position}
                dict lappend node attributes $name $args
            }
        } else {
            error "Liberty: $name at line $line is neither an attribute nor a group"
        }
    }
    return $node
}

# Child groups of a kind, optionally with a given first argument
proc ::liberty::groups {node kind {name *}} {
    set result {}
    foreach child [dict get $node groups] {
        if {[dict get $child kind] eq $kind && [string match $name [lindex [dict get $child args] 0]]} {
            lappend result $child
        }
    }
    return $result
}

proc ::liberty::attribute {node name {default \u0000}} {
    foreach {key value} [dict get $node attributes] {
        if {$key eq $name} {return $value}
    }
    if {$default ne "\u0000"} {return $default}
    error "Liberty: [dict get $node kind] [dict get $node args] has no $name"
}

proc ::liberty::cell {library name} {
    set found [groups $library cell $name]
    if {[llength $found] != 1} {
        error "Liberty: cell $name is not in the library"
    }
    return [lindex $found 0]
}

# A table as {index_1 index_2 values}, values a list of rows
proc ::liberty::read_table {group} {
    set result {}
    foreach key {index_1 index_2 values} {
        # a table with one index has no index_2 and one row
        set found [attribute $group $key [expr {$key eq "index_2" ? "" : "\u0000"}]]
        set numbers {}
        foreach row $found {
            set numbers_row {}
            foreach item [split $row ,] {
                set item [string trim $item]
                if {![string is double -strict $item]} {
                    error "Liberty: [dict get $group kind] has \"$item\" in $key"
                }
                lappend numbers_row $item
            }
            lappend numbers $numbers_row
        }
        if {$key ne "values"} {
            set numbers [lindex $numbers 0]
        }
        dict set result $key $numbers
    }
    set rows [dict get $result values]
    if {[dict get $result index_2] eq ""} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength [dict get $result index_1]]} {
            error "Liberty: [dict get $group kind] has one index of [llength [dict get $result index_1]] and values that are not one row of as many"
        }
        return $result
    }
    if {[llength $rows] != [llength [dict get $result index_1]]} {
        error "Liberty: [dict get $group kind] has [llength $rows] rows for [llength [dict get $result index_1]] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength [dict get $result index_2]]} {
            error "Liberty: [dict get $group kind] has a row of [llength $row] for [llength [dict get $result index_2]] loads"
        }
    }
    return $result
}
