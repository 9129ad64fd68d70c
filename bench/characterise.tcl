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
    return [lef_area $path $cell]
}

# SIZE of the cell's MACRO in a LEF file, in um2: exactly one MACRO and one SIZE
proc ::characterise::lef_area {path cell} {
    set file [open $path]
    set text [read $file]
    close $file
    set macros 0
    set sizes {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^MACRO\s+(\S+)$} $line -> name]} {
            set inside [expr {$name eq $cell}]
            incr macros $inside
        } elseif {$inside && [regexp {^END\s+(\S+)$} $line -> name] && $name eq $cell} {
            set inside 0
        } elseif {$inside && [regexp {^SIZE\M} $line]} {
            if {![regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} $line -> width height]
                    || ![string is double -strict $width] || ![string is double -strict $height]
                    || $width <= 0 || $height <= 0} {
                error "$path line $number: SIZE is not two positive numbers: $line"
            }
            lappend sizes [expr {$width * $height}]
        }
    }
    if {$macros != 1} {
        error "$path has [expr {$macros ? $macros : "no"}] MACRO $cell"
    }
    if {[llength $sizes] != 1} {
        error "$path: MACRO $cell has [expr {[llength $sizes] ? [llength $sizes] : "no"}] SIZE"
    }
    return [lindex $sizes 0]
}

# Ports of a .subckt, with its + continuation lines; empty when there is none
proc ::characterise::subckt_ports {text cell} {
    set lines [split [string map {\r ""} $text] \n]
    set pattern "(?i)^\\s*\\.subckt\\s+[string map {. \\.} $cell](\\s+.*)?$"
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {![regexp $pattern [lindex $lines $i] -> ports]} continue
        for {incr i} {$i < [llength $lines]} {incr i} {
            set line [lindex $lines $i]
            if {[regexp {^\s*\+(.*)$} $line -> more]} {
                append ports " $more"
            } elseif {![regexp {^\s*(\*.*)?$} $line]} {
                break
            }
        }
        return [list 1 [regexp -all -inline {\S+} $ports]]
    }
    return [list 0 {}]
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
    lassign [subckt_ports $text $cell] defined found
    if {!$defined} {
        error "$path has no .subckt $cell"
    }
    if {[string toupper $found] ne [string toupper $ports]} {
        error "$path gives $cell the ports \"[join $found { }]\"; expected \"$ports\""
    }
    if {[catch {::spice::subckt_range [::spice::logical_lines $text] $cell} message]} {
        error "$path: $message"
    }
    return $path
}

# Netlists of a deck: the cell's, then its fixture's from the same folder
proc ::characterise::netlists {options cell} {
    set paths [list [netlist $options $cell]]
    set fixture [::cells::fixture $cell]
    if {$fixture ne ""} {
        lappend paths [netlist $options [dict get $fixture cell]]
    }
    return $paths
}

# One deck for each side state of an arc, over slews and loads in seconds
# and farads, each as {folder deck arc side}. A leaf on a shared foot is
# measured at the foot's rating, with its neighbours holding the old state.
proc ::characterise::arc_runs {base cell corner netlists arc slews loads} {
    set runs {}
    foreach side [dict get $arc sides] {
        set label [join [lmap {name value} $side {string cat $name $value}] _]
        set folder [file join $base [join [list [dict get $arc pin] [dict get $arc input] {*}$label] _]]
        set deck [::spice::arc_deck $cell $corner $netlists $arc $side $slews $loads 1]
        lappend runs [dict create folder $folder deck $deck arc $arc side $side]
    }
    return $runs
}

# The output of an arc run must end within 5% of its new rail
proc ::characterise::check_settled {folder point arc vdd output_end} {
    set settled [expr {[dict get $arc edge] eq "rise" ? $output_end > 0.95 * $vdd : $output_end < 0.05 * $vdd}]
    if {!$settled} {
        error "$folder: the output did not settle at point $point (ends at $output_end V)"
    }
}

# One run folder per deck
proc ::characterise::plan {options corner cells} {
    set runs {}
    foreach cell $cells {
        set netlists [netlists $options $cell]
        set base [file join [dict get $options work] [dict get $corner name] $cell]
        foreach arc [::cells::arcs $cell] {
            foreach run [arc_runs $base $cell $corner $netlists $arc $::liberty::slews_si $::liberty::loads_si] {
                lappend runs [dict merge $run [dict create kind arc cell $cell]]
            }
        }

        # inouts: charge with the pin's device off, or small signal where nothing turns off
        foreach pin [::cells::inouts $cell] {
            set folder [file join $base ${pin}_capacitance]
            if {[::cells::has_logic $cell]} {
                set vector [::cells::off_vector $cell $pin]
                set deck [::spice::pin_deck $cell $corner $netlists $pin $vector [lindex $::liberty::slews_si 0] 1]
                lappend runs [dict create folder $folder deck $deck kind pin cell $cell pin $pin vector $vector]
            } else {
                set deck [::spice::admittance_deck $cell $corner $netlists $pin]
                lappend runs [dict create folder $folder deck $deck kind admittance cell $cell pin $pin]
            }
        }

        set folder [file join $base leakage]
        lappend runs [dict create folder $folder deck [::spice::leakage_deck $cell $corner $netlists {} 1] kind leakage cell $cell]

        # resets: the race of each release against an edge, and the least pulse
        if {![::cells::has_logic $cell]} continue
        foreach race [::cells::races $cell] {
            foreach side [dict get $race sides] {
                set label [join [lmap {name value} $side {string cat $name $value}] _]
                set folder [file join $base [join [list [dict get $race reset] [dict get $race pin] [dict get $race input] {*}$label] _]]
                set deck [::spice::race_deck $cell $corner $netlists $race $side $::liberty::constraint_slews_si]
                lappend runs [dict create folder $folder deck $deck kind race cell $cell race $race side $side]
            }
        }
        foreach pulse [::cells::pulses $cell] {
            foreach side [dict get $pulse sides] {
                set label [join [lmap {name value} $side {string cat $name $value}] _]
                set folder [file join $base [join [list [dict get $pulse reset] pulse {*}$label] _]]
                set deck [::spice::pulse_deck $cell $corner $netlists [dict get $pulse reset] $side $::liberty::constraint_slews_si]
                lappend runs [dict create folder $folder deck $deck kind pulse cell $cell reset [dict get $pulse reset] side $side]
            }
        }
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
        check_settled $folder $point $arc $vdd $output_end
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

# Least offsets of a constraint run in ns, one per point; a bracket that does
# not hold fails, since the constraint lies outside it
proc ::characterise::constraint_figures {text folder count} {
    set results [::spice::parse $text $count {bracketed offset}]
    set figures {}
    for {set point 0} {$point < $count} {incr point} {
        if {[dict get $results $point bracketed] != 1} {
            error "$folder: the output does not change sides within the bracket at point $point"
        }
        lappend figures [expr {[dict get $results $point offset] * 1e9}]
    }
    return $figures
}

# Largest of each point over the side states
proc ::characterise::worst_constraint {tables} {
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        set result [lmap a $result b $table {expr {max($a, $b)}}]
    }
    return $result
}

# Leakage of each stable state in pW, every source counted, as
# {vector held power leaf}. With a fixture, leaf is the power that goes into
# the cell itself through every port; without one it is empty. A cell with
# no logic has one state, with an empty vector and no held output.
proc ::characterise::leakage_figures {text corner cell folder} {
    set vdd [dict get $corner vdd]
    set function [::cells::function $cell]
    set inputs [dict get $function inputs]
    set output [dict get $function output]
    set fixture [::cells::fixture $cell]
    set probed [expr {$fixture eq "" ? {} : [dict get $fixture nodes]}]
    set names [list supply_current {*}[lmap name $inputs {string cat current_ $name}]]
    if {$output ne ""} {
        set states [::cells::stable_states $cell]
        lappend names output_level
    } else {
        set states [list {{} {}}]
        lappend names {*}[lmap pin [::cells::inouts $cell] {string cat level_ $pin}]
    }
    foreach node $probed {
        lappend names leaf_current_$node node_level_$node
    }
    set results [::spice::parse $text [llength $states] $names]
    set figures {}
    set point 0
    foreach state $states {
        lassign $state vector held
        set figure [dict get $results $point]
        set label [expr {$output eq "" ? "of $cell" : "[join [dict values $vector] {}]/$output$held"}]
        if {$output ne ""} {
            set level [dict get $figure output_level]
            if {abs($level - $held * $vdd) > 0.1 * $vdd} {
                error "$folder: the operating point lost state $label ($output at $level V)"
            }
        } else {
            foreach pin [::cells::inouts $cell] {
                set level [dict get $figure level_$pin]
                set expected [expr {[::cells::held_level $cell $pin] * $vdd}]
                if {abs($level - $expected) > 0.1 * $vdd} {
                    error "$folder: $cell leaves $pin at $level V, not at [::spice::number $expected] V"
                }
            }
        }
        set power [expr {-$vdd * [dict get $figure supply_current]}]
        foreach name $inputs {
            set power [expr {$power - [dict get $vector $name] * $vdd * [dict get $figure current_$name]}]
        }
        if {$power <= 0} {
            error "$folder: leakage of $power W in state $label"
        }
        set leaf ""
        if {[llength $probed]} {
            set leaf 0.0
            foreach name $inputs {
                set leaf [expr {$leaf - [dict get $vector $name] * $vdd * [dict get $figure current_$name]}]
            }
            foreach node $probed {
                set leaf [expr {$leaf + [dict get $figure node_level_$node] * [dict get $figure leaf_current_$node]}]
            }
            set leaf [expr {$leaf * 1e12}]
        }
        lappend figures [list $vector $held [expr {$power * 1e12}] $leaf]
        incr point
    }
    return $figures
}

# Inout capacitance in pF for each edge of a charge run: the charge less the
# steady current at the window's end, over the swing
proc ::characterise::pin_figures {text corner cell folder} {
    set vdd [dict get $corner vdd]
    set output [dict get [::cells::logic $cell] output]
    set names {rise_charge rise_end fall_charge fall_end output_end window held}
    set results [::spice::parse $text 1 $names]
    dict with results 0 {}
    if {abs($output_end - $held) > 0.1 * $vdd} {
        error "$folder: the pin's swing moved $output from $held V to $output_end V"
    }
    set figures {}
    foreach edge {rise fall} {
        set charge [expr {abs([set ${edge}_charge] - [set ${edge}_end] * $window)}]
        dict set figures $edge [expr {$charge / $vdd * 1e12}]
    }
    return $figures
}

# Inout capacitance in pF from a small-signal run. The run's two frequencies
# must agree within 5%, or the lower is not below the pin's RC corner.
proc ::characterise::admittance_figures {text folder} {
    set results [::spice::parse $text 1 {low_capacitance high_capacitance}]
    dict with results 0 {}
    if {$low_capacitance <= 0} {
        error "$folder: capacitance of $low_capacitance F"
    }
    set spread [expr {abs($high_capacitance - $low_capacitance) / $low_capacitance}]
    if {$spread > 0.05} {
        error "$folder: the capacitance a decade up differs by [format %.1f [expr {$spread * 100}]]%, more than 5%"
    }
    return [expr {$low_capacitance * 1e12}]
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

# Inout pins carry only a capacitance in pF
proc ::characterise::inout_text {cell capacitances} {
    set text ""
    foreach pin [::cells::inouts $cell] {
        if {![dict exists $capacitances $pin]} {
            error "no run of $cell gives the capacitance of $pin"
        }
        append text "    pin ($pin) \{\n      direction : inout;\n"
        append text "      capacitance : [::liberty::number [dict get $capacitances $pin]];\n    \}\n"
    }
    return $text
}

# Constraints of a reset pin as Liberty timing groups. A race gives the
# least time by which the release leads the pin's edge (recovery) and, as the
# output's end level decides both, its negative as the time by which the
# release may follow the edge (removal).
proc ::characterise::constraint_text {cell pin constraints} {
    set text ""
    foreach entry $constraints {
        if {[dict get $entry reset] ne $pin} continue
        if {[dict get $entry kind] eq "pulse"} {
            append text "      timing () \{\n        related_pin : \"$pin\";\n        timing_type : min_pulse_width;\n"
            append text [::liberty::constraint_table fall_constraint $::liberty::pulse_template [list [dict get $entry values]] 8]
            append text "      \}\n"
            continue
        }
        set rows [dict get $entry values]
        foreach type {recovery removal} {
            set values [expr {$type eq "recovery" ? $rows : [lmap row $rows {lmap value $row {expr {-$value}}}]}]
            append text "      timing () \{\n        related_pin : \"[dict get $entry pin]\";\n"
            append text "        timing_type : ${type}_[dict get $entry input]ing;\n"
            if {[dict get $entry when] ne ""} {
                append text "        when : \"[dict get $entry when]\";\n"
                append text "        sdf_cond : \"[verilog_condition [dict get $entry when]]\";\n"
            }
            append text [::liberty::constraint_table rise_constraint $::liberty::constraint_template $values 8]
            append text "      \}\n"
        }
    }
    return $text
}

proc ::characterise::cell_text {cell area arcs leakage {capacitances {}} {constraints {}}} {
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

    # no logic: one leakage state and the inouts
    if {$output eq ""} {
        append text [inout_text $cell $capacitances]
        append text "  \}\n"
        return $text
    }

    foreach state $leakage {
        lassign $state vector held power
        append text "    leakage_power () \{\n      value : [$n $power];\n"
        append text "      when : \"[leakage_when $cell $vector $held]\";\n    \}\n"
    }
    append text "    statetable (\"[join $inputs { }]\", \"IQ\") \{\n"
    append text "      table : \"[join [::cells::statetable $cell] {, }]\";\n    \}\n"

    # Yosys reads cells as white boxes in the flow and must find IQ as a wire
    append text "    pin (IQ) \{\n      direction : internal;\n    \}\n"
    append text "    pin ($output) \{\n      direction : output;\n      function : \"IQ\";\n"
    append text "      min_capacitance : [$n [lindex $::liberty::loads 0]];\n"
    append text "      max_capacitance : [$n [lindex $::liberty::loads end]];\n"
    foreach entry $arcs {
        set arc [dict get $entry arc]
        set figures [dict get $entry figures]
        set edge [dict get $arc edge]
        set sense [expr {[dict get $arc input] eq $edge ? "positive_unate" : "negative_unate"}]
        set type [expr {[dict get $arc pin] in [::cells::resets $cell] && $edge eq "fall" ? "clear" : "combinational"}]
        append text "      timing () \{\n        related_pin : \"[dict get $arc pin]\";\n"
        append text "        timing_sense : $sense;\n        timing_type : $type;\n"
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
        append text "      max_transition : [$n [lindex $::liberty::slews end]];\n"
        append text [constraint_text $cell $pin $constraints]
        append text "    \}\n"
    }
    append text [inout_text $cell $capacitances]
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
    set capacitances {}
    set races {}
    set pulses {}
    foreach run $runs {
        set folder [dict get $run folder]
        set text [dict get $outputs $folder]
        set cell [dict get $run cell]
        switch -- [dict get $run kind] {
            leakage {
                dict set leakage $cell [leakage_figures $text $corner $cell $folder]
            }
            pin {
                set pin [dict get $run pin]
                set edges [pin_figures $text $corner $cell $folder]
                set value [expr {([dict get $edges rise] + [dict get $edges fall]) / 2}]
                dict set capacitances $cell $pin $value
                puts [format "characterise: %s %s capacitance %.4f fF (rise %.4f, fall %.4f) with inputs %s" \
                    $cell $pin [expr {$value * 1e3}] [expr {[dict get $edges rise] * 1e3}] [expr {[dict get $edges fall] * 1e3}] \
                    [join [lmap {name level} [dict get $run vector] {string cat $name=$level}] { }]]
            }
            admittance {
                set pin [dict get $run pin]
                set value [admittance_figures $text $folder]
                dict set capacitances $cell $pin $value
                puts [format "characterise: %s %s capacitance %.4f fF, small signal at %s V" \
                    $cell $pin [expr {$value * 1e3}] [::spice::number [expr {[::cells::held_level $cell $pin] * [dict get $corner vdd]}]]]
            }
            race {
                set race [dict get $run race]
                set values [constraint_figures $text $folder [expr {[llength $::liberty::constraint_slews] ** 2}]]
                dict lappend races [list $cell [dict get $race reset] [dict get $race pin] [dict get $race input]] $values
            }
            pulse {
                set values [constraint_figures $text $folder [llength $::liberty::constraint_slews]]
                dict lappend pulses [list $cell [dict get $run reset]] $values
            }
            arc {
                set arc [dict get $run arc]
                set key [list $cell [dict get $arc pin] [dict get $arc input] [dict get $arc edge]]
                dict lappend arcs $key [arc_figures $text $corner $arc $folder]
            }
        }
    }

    # leakage with the fixture's share, and the cell's own, for comparison
    dict for {cell states} $leakage {
        foreach state $states {
            lassign $state vector held power leaf
            if {$leaf eq ""} continue
            set output [dict get [::cells::function $cell] output]
            puts [format "characterise: %s leakage in %s/%s%s: %.2f pW with its fixture, %.2f pW in the cell alone" \
                $cell [join [dict values $vector] {}] $output $held $power $leaf]
        }
    }

    set header "/* Generated by tclsh bench/characterise.tcl -corner [dict get $corner name] -netlists [dict get $options netlists] -lef [dict get $options lef] -out $out"
    if {[dict get $options area] ne ""} {
        append header " -area [dict get $options area]"
    }
    append header " [join $cells { }] */\n"
    set text $header
    set constrained [llength [concat {*}[lmap cell $cells {::cells::resets $cell}]]]
    append text [::liberty::header $library $corner $constrained]
    foreach cell $cells {
        set entries {}
        foreach arc [::cells::arcs $cell] {
            set tables [dict get $arcs [list $cell [dict get $arc pin] [dict get $arc input] [dict get $arc edge]]]
            set capacitance [tcl::mathfunc::max {*}[lmap table $tables {dict get $table 0 capacitance}]]
            lappend entries [dict create arc $arc figures [worst $tables] capacitance $capacitance]
        }
        set pins [expr {[dict exists $capacitances $cell] ? [dict get $capacitances $cell] : {}}]
        set constraints {}
        if {[::cells::has_logic $cell]} {
            set count [llength $::liberty::constraint_slews]
            foreach race [::cells::races $cell] {
                set tables [dict get $races [list $cell [dict get $race reset] [dict get $race pin] [dict get $race input]]]
                set values [worst_constraint $tables]
                set rows {}
                for {set first 0} {$first < [llength $values]} {incr first $count} {
                    lappend rows [lrange $values $first [expr {$first + $count - 1}]]
                }
                lappend constraints [dict merge $race [dict create kind race values $rows]]
            }
            foreach pulse [::cells::pulses $cell] {
                set values [worst_constraint [dict get $pulses [list $cell [dict get $pulse reset]]]]
                lappend constraints [dict merge $pulse [dict create kind pulse values $values]]
            }
        }
        append text [cell_text $cell [dict get $areas $cell] $entries [dict get $leakage $cell] $pins $constraints]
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
