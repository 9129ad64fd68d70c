#!/usr/bin/env tclsh
# Delay per arrival order and energy per transition of the extracted cells, beside a C-element of kit cells

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl cells.tcl]
source [file join $root tcl spice.tcl]
source [file join $root tcl liberty.tcl]
source [file join $root tcl records.tcl]
source [file join $root bench characterise.tcl]
source [file join $root bench verilog.tcl]

namespace eval ::transitions {
    variable usage "usage: tclsh study/transitions.tcl run -netlists DIR -out FILE \[-jobs N\] \[-work DIR\] \[-config FILE\] CELL...
       tclsh study/transitions.tcl check -results FILE -lib FILE.lib"
    variable process tt
    variable temp 25
    variable supplies {1.2 0.9 0.6 0.45}
    variable judged_supply 1.2

    # Time from one input step to the next. After an ignored edge x_ of
    # olka_c2_wk_1 still recovers for over a nanosecond, and an arc 1 ns
    # later comes out 0.7% off, so the earlier input gets this long to settle.
    variable gaps {1.2 5e-9 0.9 10e-9 0.6 40e-9 0.45 200e-9}

    # Largest time step as a share of the supply's gap, 3.3 ps at 1.2 V. A run
    # with the gap doubled keeps it, so that it shows the settling alone.
    variable steps_per_gap 1500

    # the Liberty point of the Verilog models, and a second load for the energy check
    variable slew $::liberty::model_slew
    variable load $::liberty::model_load
    variable second_load 0.0648

    # Circuits of kit cells, each with the function of one of our cells
    variable references {
        kit_c2 {like olka_c2_wk_1 netlist study/kit_c2.spice state keep}
    }

    # second opinions, as relative errors
    variable delay_limit 0.02
    variable energy_limit 0.05

    variable words {run arc ignored leakage}
}

# References

proc ::transitions::is_reference {name} {
    variable references
    return [dict exists $references $name]
}

# Instances of a reference as {instance nodes part}
proc ::transitions::instances {name} {
    variable references
    set path [file join $::root [dict get $references $name netlist]]
    set lines [::spice::logical_lines [::spice::read_text $path]]
    lassign [::spice::subckt_range $lines $name] start end
    set result {}
    foreach line [lrange $lines $start+1 $end-1] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]]} {
            lappend result [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
        }
    }
    if {[llength $result] == 0} {
        error "$path: $name has no instance"
    }
    return $result
}

# Kit cells that a reference instantiates, repeated as used
proc ::transitions::parts {name} {
    return [lmap instance [instances $name] {lindex $instance 2}]
}

# Area of a reference: the LEF SIZE of each kit cell it uses
proc ::transitions::reference_area {lef name} {
    set area 0.0
    foreach part [parts $name] {
        set area [expr {$area + [::characterise::lef_area $lef $part]}]
    }
    return $area
}

# Kit Liberty function or when to a condition of ! & |
proc ::transitions::kit_condition {text} {
    return [string map {* & + |} $text]
}

# Mean leakage in pW of a reference over the stable states of its function,
# each part at the levels the state gives its pins, from the kit's Liberty
proc ::transitions::reference_leakage {library folder name} {
    set function [::cells::logic $name]
    set inputs [dict get $function inputs]
    set output [dict get $function output]
    set instances [instances $name]
    set total 0.0
    set states [::cells::stable_states $name]
    foreach state $states {
        lassign $state vector held
        set levels [dict merge $vector [dict create $output $held]]

        # node levels from the parts' functions until nothing changes
        set changed 1
        while {$changed} {
            set changed 0
            foreach instance $instances {
                lassign $instance label nodes part
                set pins [part_pins $library $folder $part $nodes]
                set known [dict create]
                dict for {pin node} [dict get $pins inputs] {
                    if {[dict exists $levels $node]} {
                        dict set known $pin [dict get $levels $node]
                    }
                }
                if {[dict size $known] != [dict size [dict get $pins inputs]]} continue
                set value [::cells::holds [dict get $pins function] $known]
                set node [dict get $pins output]
                if {![dict exists $levels $node]} {
                    dict set levels $node $value
                    set changed 1
                } elseif {[dict get $levels $node] != $value} {
                    error "$name does not hold [join [dict values $vector] {}]/$output$held: $label drives $node to $value"
                }
            }
        }

        foreach instance $instances {
            lassign $instance label nodes part
            set pins [part_pins $library $folder $part $nodes]
            set assignment [dict create]
            dict for {pin node} [dict merge [dict get $pins inputs] [dict create [dict get $pins output_pin] [dict get $pins output]]] {
                if {![dict exists $levels $node]} {
                    error "$name: no level for node $node of $label in state [join [dict values $vector] {}]/$output$held"
                }
                dict set assignment $pin [dict get $levels $node]
            }
            set matched {}
            foreach group [::liberty::groups [::liberty::cell $library $part] leakage_power] {
                set when [kit_condition [::liberty::attribute $group when ""]]
                if {$when ne "" && [::cells::holds $when $assignment]} {
                    lappend matched [::liberty::attribute $group value]
                }
            }
            if {[llength $matched] != 1} {
                error "Liberty: $part has [llength $matched] leakage_power groups for [join [lmap {pin level} $assignment {string cat $pin=$level}] { }]"
            }
            set total [expr {$total + [lindex $matched 0]}]
        }
    }
    return [expr {$total / [llength $states]}]
}

# Pins of a kit cell on an instance's nodes: input pin -> node, the output's
# pin and node, and its function, from the part's netlist and Liberty
proc ::transitions::part_pins {library folder part nodes} {
    set path [file join $folder $part.spice]
    lassign [::characterise::subckt_ports [::spice::read_text $path] $part] defined ports
    if {!$defined || [llength $ports] != [llength $nodes]} {
        error "$path does not define $part with [llength $nodes] ports"
    }
    set group [::liberty::cell $library $part]
    set result [dict create inputs {} output "" output_pin "" function ""]
    foreach pin [::liberty::groups $group pin] {
        set name [lindex [dict get $pin args] 0]
        set position [lsearch -exact $ports $name]
        if {$position < 0} {
            error "$path: $part has no port $name, which its Liberty has"
        }
        set node [lindex $nodes $position]
        switch -- [::liberty::attribute $pin direction ""] {
            input {dict set result inputs $name $node}
            output {
                if {[dict get $result output] ne ""} {
                    error "Liberty: $part has two outputs"
                }
                dict set result output $node
                dict set result output_pin $name
                dict set result function [kit_condition [::liberty::attribute $pin function]]
            }
        }
    }
    if {[dict get $result output] eq ""} {
        error "Liberty: $part has no output"
    }
    return $result
}

# The reference takes the function of the cell it is like, for this process
# only. Its gates hold the state, so it has no keeper.
proc ::transitions::register {name} {
    variable references
    set like [dict get $references $name like]
    set path [file join $::root [dict get $references $name netlist]]
    lassign [::characterise::subckt_ports [::spice::read_text $path] $name] defined ports
    set function [::cells::function $like]
    if {!$defined} {
        error "$path has no .subckt $name"
    }
    if {[string toupper $ports] ne [string toupper [dict get $function ports]]} {
        error "$path gives $name the ports \"[join $ports { }]\"; $like has \"[dict get $function ports]\""
    }
    dict set ::cells::table $name [dict merge [dict remove $function inouts fixture] {keeper 0}]
}

# Netlists of a deck: the cell's and its fixture's, or the reference and its kit cells
proc ::transitions::netlists {folder cell} {
    variable references
    if {![is_reference $cell]} {
        return [::characterise::netlists [dict create netlists $folder] $cell]
    }
    set paths [list [file join $::root [dict get $references $cell netlist]]]
    foreach part [lsort -unique [parts $cell]] {
        set path [file join $folder $part.spice]
        lassign [::characterise::subckt_ports [::spice::read_text $path] $part] defined
        if {!$defined} {
            error "$path has no .subckt $part"
        }
        lappend paths $path
    }
    return $paths
}

# The setup that a cell's Liberty describes: a leaf on a foot rated for more
# than one leaf is characterised with its neighbours holding the old state
proc ::transitions::liberty_setup {cell} {
    if {[::cells::fixture $cell] ne "" && [::cells::rating $cell] > 1} {
        return shared
    }
    return alone
}

# Setups: alone, and for a cell with a fixture also shared, in the
# surroundings of its Liberty (neighbours that follow Z). The leaves study
# also runs driven, with neighbours on a source of their own.
proc ::transitions::setups {cell} {
    if {[::cells::fixture $cell] eq ""} {
        return alone
    }
    return {alone shared}
}

# A setup whose neighbours move on their own source between events
proc ::transitions::driven {setup} {
    return [expr {$setup eq "driven"}]
}

# Events

proc ::transitions::side_text {side} {
    return [join [lmap {name value} $side {string cat $name " " [expr {$value ? "high" : "low"}]}] {, }]
}

# Measured events of a cell. An arc has its input last, the others settled
# before it. Together moves every input at once, where each can be last. An
# ignored edge moves one input from the state with every input at the old
# level, and the output stays.
proc ::transitions::events {cell} {
    set inputs [dict get [::cells::logic $cell] inputs]
    set events {}
    foreach edge {rise fall} {
        set old [expr {$edge eq "rise" ? 0 : 1}]
        set last {}
        foreach arc [::cells::arcs $cell] {
            if {[dict get $arc edge] ne $edge} continue
            set pin [dict get $arc pin]
            set from [expr {[dict get $arc input] eq "rise" ? 0 : 1}]
            dict set last $pin $from
            set sides [dict get $arc sides]
            foreach side $sides {
                set before [::cells::ordered $inputs [dict merge $side [dict create $pin $from]]]
                set order "$pin last"
                if {[llength $sides] > 1} {
                    append order " ([side_text $side])"
                }
                lappend events [dict create kind arc edge $edge old $old order $order pin $pin \
                    side $side before $before after [dict replace $before $pin [expr {1 - $from}]]]
            }
        }

        if {[llength $inputs] < 2 || [dict size $last] != [llength $inputs]} continue
        set before [::cells::ordered $inputs $last]
        set after [dict map {name level} $before {expr {1 - $level}}]
        if {$old ni [::cells::standing $cell $before] || [::cells::next $cell $after $old] != 1 - $old} continue
        lappend events [dict create kind arc edge $edge old $old order together pin [lindex $inputs 0] \
            side {} before $before after $after]
    }

    foreach old {0 1} {
        set start [dict create]
        foreach name $inputs {
            dict set start $name $old
        }
        if {[::cells::standing $cell $start] ne $old} continue
        foreach name $inputs {
            set after [dict replace $start $name [expr {1 - $old}]]
            if {[::cells::next $cell $after $old] != $old} continue
            set input [expr {$old ? "fall" : "rise"}]
            lappend events [dict create kind ignored edge $input old $old order "$name [expr {$old ? "falls" : "rises"}]" \
                pin $name side [dict remove $start $name] before $start after $after]
        }
    }
    return $events
}

# Input steps that reach every event, as {vector output neighbours event}.
# The first step is the starting state; each later step moves one input, the
# neighbours' inputs, or every input of a together event. An event needs its
# inputs before it and the old output, and with neighbours those at the old
# state too, or at the new state where wanted is new. The nearest event is
# taken next, by breadth-first search.
proc ::transitions::sequence {cell events shared {wanted old}} {
    if {$wanted ni {old new}} {
        error "neighbours wanted at \"$wanted\"; expected old or new"
    }
    set inputs [dict get [::cells::logic $cell] inputs]
    set state ""
    foreach vector [::cells::vectors $inputs] {
        set standing [::cells::standing $cell $vector]
        if {[llength $standing] == 1} {
            set state [list $vector $standing [expr {$shared ? $standing : "-"}]]
            break
        }
    }
    if {$state eq ""} {
        error "cell $cell has no input vector that forces its output"
    }
    set steps [list [list {*}$state ""]]
    set remaining [lsearch -all $events *]

    while {[llength $remaining]} {
        set queue [list [list $state]]
        set seen [dict create $state 1]
        set found ""
        while {[llength $queue] && $found eq ""} {
            set path [lindex $queue 0]
            set queue [lrange $queue 1 end]
            lassign [lindex $path end] vector output level
            foreach index $remaining {
                set event [lindex $events $index]
                set ready [expr {$wanted eq "old" ? [dict get $event old] : 1 - [dict get $event old]}]
                if {$vector eq [dict get $event before] && $output == [dict get $event old]
                        && (!$shared || $level == $ready)} {
                    set found $index
                    break
                }
            }
            if {$found ne ""} break
            set moves {}
            foreach name $inputs {
                set next [dict replace $vector $name [expr {1 - [dict get $vector $name]}]]
                lappend moves [list $next [::cells::next $cell $next $output] $level]
            }
            if {$shared} {
                lappend moves [list $vector $output [expr {1 - $level}]]
            }
            foreach move $moves {
                if {[dict exists $seen $move]} continue
                dict set seen $move 1
                lappend queue [concat $path [list $move]]
            }
        }
        if {$found eq ""} {
            error "cell $cell cannot reach [llength $remaining] of its events"
        }
        foreach move [lrange $path 1 end] {
            lappend steps [list {*}$move ""]
        }
        lassign [lindex $path end] vector output level
        set after [dict get [lindex $events $found] after]
        set state [list $after [::cells::next $cell $after $output] $level]
        lappend steps [list {*}$state $found]
        set remaining [lsearch -all -inline -not -exact $remaining $found]
    }
    return $steps
}

# Decks

proc ::transitions::gap {vdd} {
    variable gaps
    foreach {supply seconds} $gaps {
        if {$supply == $vdd} {
            return $seconds
        }
    }
    error "no gap is given for a supply of $vdd V"
}

# Input ramp from rail to rail for a 20% to 80% slew in ns
proc ::transitions::ramp {} {
    variable slew
    return [expr {$slew * 1e-9 / 0.6}]
}

# PWL of one source over the steps; level gives its 0 or 1 at a step
proc ::transitions::pwl {name steps gap vdd level} {
    set ramp [ramp]
    set previous [{*}$level [lindex $steps 0]]
    set points [list 0 [::spice::number [expr {$previous * $vdd}]]]
    for {set k 1} {$k < [llength $steps]} {incr k} {
        set value [{*}$level [lindex $steps $k]]
        if {$value != $previous} {
            set time [expr {$k * $gap}]
            lappend points [::spice::number $time] [::spice::number [expr {$previous * $vdd}]] \
                [::spice::number [expr {$time + $ramp}]] [::spice::number [expr {$value * $vdd}]]
        }
        set previous $value
    }
    return "V$name $name 0 PWL([join $points { }])\n"
}

proc ::transitions::input_level {name step} {
    return [dict get [lindex $step 0] $name]
}

proc ::transitions::neighbour_level {step} {
    return [lindex $step 2]
}

# Leaves beside the one under test in the shared setup
proc ::transitions::neighbours {cell} {
    return [expr {[::cells::rating $cell] - 1}]
}

# One transient over every step, each step's window from its edge to the next.
# Neighbours run from their own supply, so that the energy is the leaf's and
# its foot's: in the shared setup those of the Liberty's surroundings, in the
# driven one neighbours whose inputs move on N.
proc ::transitions::deck {cell setup netlists vdd load gap events steps {neighbours ""}} {
    variable process
    variable temp
    variable steps_per_gap
    if {$neighbours eq ""} {
        set neighbours [neighbours $cell]
    }
    set function [::cells::logic $cell]
    set inputs [dict get $function inputs]
    set output [dict get $function output]
    set corner [dict create process $process temp $temp]
    set shared [driven $setup]

    set text [::spice::header "$cell $setup, arrival orders and energy at [::spice::number $vdd] V, load [::spice::number $load] pF, gap [::spice::number [expr {$gap * 1e9}]] ns" $corner $netlists]
    append text "VDD VDD 0 [::spice::number $vdd]\nVSS VSS 0 0\n"
    foreach name $inputs {
        append text [pwl $name $steps $gap $vdd [list ::transitions::input_level $name]]
    }
    append text "CL $output 0 [::spice::number [expr {$load * 1e-12}]]\n"
    append text [::spice::instance $cell {} 0 [expr {$setup eq "shared"}]]
    if {$shared} {
        append text "VDDN VDDN 0 [::spice::number $vdd]\n"
        append text [pwl N $steps $gap $vdd ::transitions::neighbour_level]
        set ports [dict get $function ports]
        for {set i 1} {$i <= $neighbours} {incr i} {
            set nodes [lmap port $ports {
                if {$port in $inputs} {
                    string cat N
                } elseif {$port eq $output} {
                    string cat ${output}_$i
                } elseif {$port eq "VDD"} {
                    string cat VDDN
                } else {
                    set port
                }
            }]
            append text "XN$i [join $nodes { }] $cell\n"
        }
    }

    set state [expr {[is_reference $cell] ? "" : [::spice::state_node $cell $netlists]}]
    set half [::spice::number [expr {$vdd / 2}]]
    set z [string tolower $output]
    set stop [expr {[llength $steps] * $gap}]
    append text ".control\nset num_threads=1\nset numdgt=9\n"
    # one time step past the last step, so that its measures at the stop time fall inside the run
    set step [expr {[gap $vdd] / $steps_per_gap}]
    append text "tran 1p [::spice::number [expr {$stop + $step}]] 0 [::spice::number $step]\n"
    for {set k 1} {$k < [llength $steps]} {incr k} {
        set from [::spice::number [expr {$k * $gap}]]
        set to [::spice::number [expr {($k + 1) * $gap}]]
        set names {supply current output}
        append text "meas tran supply_$k integ i(vdd) from=$from to=$to\n"
        append text "meas tran current_$k find i(vdd) at=$to\n"
        append text "meas tran output_$k find v($z) at=$to\n"
        if {$state ne ""} {
            append text "meas tran state_$k find v(x1.$state) at=$to\n"
            lappend names state
        }
        if {$shared && $neighbours > 0} {
            append text "meas tran neighbour_$k find v(${z}_1) at=$to\n"
            lappend names neighbour
        }
        set index [lindex $steps $k 3]
        if {$index ne "" && [dict get [lindex $events $index] kind] eq "arc"} {
            set event [lindex $events $index]
            set pin [dict get $event pin]
            set in [expr {[dict get $event before $pin] ? "fall" : "rise"}]
            append text "meas tran delay_$k trig v([string tolower $pin]) val=$half td=$from $in=1 targ v($z) val=$half td=$from [dict get $event edge]=1\n"
            lappend names delay
        }
        foreach name $names {
            append text "echo $::spice::tag $k $name \$&${name}_$k\n"
        }
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Runs

# One deck per setup and supply at the study's load and again with the gap
# doubled, and at the judged supply one more at the second load
proc ::transitions::plan {options cells} {
    variable process
    variable temp
    variable supplies
    variable judged_supply
    variable load
    variable second_load
    set runs {}
    foreach cell $cells {
        set netlists [netlists [dict get $options netlists] $cell]
        set events [events $cell]
        foreach setup [setups $cell] {
            set steps [sequence $cell $events [driven $setup]]
            foreach vdd $supplies {
                set variants [list [list $load [gap $vdd]]]
                if {$vdd == $judged_supply} {
                    lappend variants [list $second_load [gap $vdd]]
                }
                lappend variants [list $load [expr {2 * [gap $vdd]}]]
                foreach variant $variants {
                    lassign $variant run_load run_gap
                    set folder [file join [dict get $options work] $cell $setup \
                        [format %s_V_%s_pF_%s_ns $vdd $run_load [::spice::number [expr {$run_gap * 1e9}]]]]
                    set deck [deck $cell $setup $netlists $vdd $run_load $run_gap $events $steps]
                    lappend runs [dict create kind transient folder $folder deck $deck cell $cell setup $setup \
                        vdd $vdd load $run_load gap $run_gap events $events steps $steps]
                }
            }
        }

        # a reference has no Liberty of ours, so its leakage is simulated as ours was;
        # a cell with a fixture is simulated alone on its foot, which its Liberty is not
        if {[is_reference $cell] || [::cells::fixture $cell] ne ""} {
            set corner [dict create process $process temp $temp vdd $judged_supply name $process]
            lappend runs [dict create kind leakage folder [file join [dict get $options work] $cell leakage] \
                deck [::spice::leakage_deck $cell $corner $netlists] cell $cell corner $corner]
        }
    }
    return $runs
}

# Figures of one run as step -> name -> value. A delay measure that found no
# crossing leaves its step without a delay; any other error fails.
proc ::transitions::parse {text folder} {
    set results {}
    set missing {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {Error: measure\s+delay_(\d+)\M} $line -> step]
                || [regexp {Error: &delay_(\d+): no such variable} $line -> step]
                || [regexp {^\s*meas tran delay_(\d+) .* failed!\s*$} $line -> step]} {
            dict set missing $step 1
            continue
        }
        if {[regexp -nocase $::spice::failure $line]} {
            error "$folder: ngspice line $number: [string trim $line]"
        }
        if {![string match "$::spice::tag *" $line]} continue
        if {[regexp "^$::spice::tag (\\d+) delay\\s*\$" $line -> step] && [dict exists $missing $step]} {
            continue
        }
        if {![regexp "^$::spice::tag (\\d+) (\\w+) (\\S+)\\s*\$" $line -> step name value]
                || ![finite $value]} {
            error "$folder: ngspice line $number cannot be read: [string trim $line]"
        }
        if {[dict exists $results $step $name]} {
            error "$folder: ngspice line $number repeats $name of step $step"
        }
        dict set results $step $name $value
    }
    return [list $results [dict keys $missing]]
}

# Records of one run: an arc or ignored record per event, energies in fJ
proc ::transitions::figures {run text} {
    if {[dict get $run kind] eq "leakage"} {
        set states [::characterise::leakage_figures $text [dict get $run corner] [dict get $run cell] [dict get $run folder]]
        set total 0.0
        foreach state $states {
            set total [expr {$total + [lindex $state 2]}]
        }
        return [list [list leakage [dict create cell [dict get $run cell] vdd [dict get $run corner vdd] \
            states [llength $states] pw [format %.6g [expr {$total / [llength $states]}]]]]]
    }
    lassign [parse $text [dict get $run folder]] results missing
    return [step_records $run $results $missing]
}

proc ::transitions::step_records {run results missing} {
    dict with run {}
    set name [dict get [::cells::logic $cell] output]
    set records {}
    set indices {}
    set window [::spice::number [expr {$gap * 1e9}]]
    set has_state [llength [lsearch -all [dict values [dict map {step figures} $results {dict exists $figures state}]] 1]]
    for {set k 1} {$k < [llength $steps]} {incr k} {
        lassign [lindex $steps $k] vector output level index
        set figures [list supply current output {*}[expr {$has_state ? "state" : ""}]]
        foreach figure $figures {
            if {![dict exists $results $k $figure]} {
                error "$folder: ngspice gave no $figure for step $k"
            }
        }
        set event [expr {$index eq "" ? "" : [lindex $events $index]}]

        # a crossing is checked first, since a Z that never crosses also misses its rail
        if {$event ne "" && [dict get $event kind] eq "arc"} {
            set label "[dict get $event order], $name [dict get $event edge]"
            if {$k in $missing} {
                error "$folder: $label: $name never crosses 50% within the $window ns after the last input"
            }
            if {![dict exists $results $k delay]} {
                error "$folder: $label: ngspice gave no delay for step $k of the $window ns window"
            }
            set delay [dict get $results $k delay]
            if {$delay <= 0 || $delay >= $gap - [ramp]} {
                error "$folder: $label: $name never crosses 50% within the $window ns after the last input (measured [::spice::number $delay] s)"
            }
        }

        set end [dict get $results $k output]
        if {abs($end - $output * $vdd) > 0.05 * $vdd} {
            error "$folder: step $k leaves the output at $end V, not within 5% of [::spice::number [expr {$output * $vdd}]] V, after $window ns"
        }
        if {$has_state} {
            set node [dict get $results $k state]
            if {abs($node - (1 - $output) * $vdd) > 0.05 * $vdd} {
                error "$folder: step $k leaves the state node at $node V, not within 5% of its rail, after $window ns"
            }
        }
        if {$event eq ""} continue

        set energy [expr {-$vdd * ([dict get $results $k supply] - [dict get $results $k current] * $gap) * 1e15}]
        set record [dict create cell $cell setup $setup vdd $vdd load $load gap_ns $window]
        if {[dict get $event kind] eq "ignored"} {
            lappend indices $index
            lappend records [list ignored [dict merge $record [dict create input [dict get $event pin] \
                input_edge [dict get $event edge] held [dict get $event old] order [dict get $event order] \
                supply_fj [format %.6g $energy]]]]
            continue
        }

        set internal $energy
        if {[dict get $event edge] eq "rise"} {
            set internal [expr {$energy - $load * 1e-12 * $vdd * $vdd * 1e15}]
        }
        lappend indices $index
        lappend records [list arc [dict merge $record [dict create edge [dict get $event edge] \
            order [dict get $event order] pin [dict get $event pin] side [dict get $event side] \
            delay_ns [format %.6g [expr {$delay * 1e9}]] supply_fj [format %.6g $energy] \
            internal_fj [format %.6g $internal]]]]
    }

    # in the order of the events
    set sorted {}
    foreach position [lsort -integer -indices $indices] {
        lappend sorted [lindex $records $position]
    }
    return $sorted
}

# Results file

# A number that is neither NaN nor infinite
proc ::transitions::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

proc ::transitions::commit {} {
    if {[catch {exec git -C $::root rev-parse --short HEAD} commit]} {
        return "no commit"
    }
    if {[catch {exec git -C $::root status --porcelain --untracked-files=no} changed] || $changed ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc ::transitions::results_text {command run records} {
    set text "# Generated by $command\n"
    append text "# date [clock format [clock seconds] -format %Y-%m-%d -gmt 1], commit [commit]\n"
    append text "# Delays in ns from the last input's 50% to the output's 50%; energies in fJ from VDD less its leakage over the window\n"
    append text "run [list $run]\n"
    foreach record $records {
        lassign $record word body
        append text "$word [list $body]\n"
    }
    return $text
}

# Keys of each record, with those that must be numbers
proc ::transitions::keys {word} {
    return [dict get {
        run {process temp slew load second_load supplies gaps neighbours cells}
        arc {cell setup vdd load gap_ns edge order pin side delay_ns supply_fj internal_fj}
        ignored {cell setup vdd load gap_ns input input_edge held order supply_fj}
        leakage {cell vdd states pw}
    } $word]
}

proc ::transitions::numbers {word} {
    return [dict get {
        run {temp slew load second_load neighbours}
        arc {vdd load gap_ns delay_ns supply_fj internal_fj}
        ignored {vdd load gap_ns supply_fj}
        leakage {vdd states pw}
    } $word]
}

# The results as a dict: path, command, date, commit, run, arcs, ignored
proc ::transitions::read_results {path} {
    variable words
    set file [::records::read $path $words "not a line of transition results"]
    set result [dict create path $path command "" date "" commit "" run "" arcs {} ignored {} leakage {}]
    set result [dict merge $result [::records::stamp $path [dict get $file comments]]]
    foreach record [dict get $file records] {
        lassign $record word body where
        set wanted [keys $word]
        if {[lsort [dict keys $body]] ne [lsort $wanted] || [dict size $body] != [llength $wanted]} {
            error "$where: the $word line has keys [dict keys $body], not [join $wanted { }]"
        }
        foreach key [numbers $word] {
            if {![finite [dict get $body $key]]} {
                error "$where: $key is not a number: [dict get $body $key]"
            }
        }
        switch -- $word {
            run {
                if {[dict get $result run] ne ""} {
                    error "$where: a second run line"
                }
                dict set result run $body
            }
            arc {dict lappend result arcs $body}
            ignored {dict lappend result ignored $body}
            leakage {dict lappend result leakage $body}
        }
    }
    if {[dict get $result run] eq ""} {
        error "$path: no run line"
    }
    if {[llength [dict get $result arcs]] == 0} {
        error "$path: no arc line"
    }
    return $result
}

# Figures

# Records of one cell and setup at a supply, load and gap; the run's own load
# and gap where they are not given
proc ::transitions::select {records cell setup vdd load gap} {
    return [lmap record $records {
        if {[dict get $record cell] ne $cell || [dict get $record setup] ne $setup
                || [dict get $record vdd] != $vdd || [dict get $record load] != $load
                || [dict get $record gap_ns] != $gap} continue
        set record
    }]
}

proc ::transitions::run_gap {results vdd} {
    foreach {supply seconds} [dict get $results run gaps] {
        if {$supply == $vdd} {
            return [::spice::number [expr {$seconds * 1e9}]]
        }
    }
    error "[dict get $results path]: the run gives no gap for $vdd V"
}

# Arcs of a cell and setup at the run's load and gap
proc ::transitions::arcs_at {results cell setup vdd} {
    set load [dict get $results run load]
    return [select [dict get $results arcs] $cell $setup $vdd $load [run_gap $results $vdd]]
}

# The largest of a key over records, as {value labels}, every record that
# reaches it named; labels come from the label command
proc ::transitions::largest {records key label} {
    if {[llength $records] == 0} {
        error "no figures to take the largest $key of"
    }
    set best ""
    set labels {}
    foreach record $records {
        set value [dict get $record $key]
        if {$best eq "" || $value > $best} {
            set best $value
            set labels [list [{*}$label $record]]
        } elseif {$value == $best} {
            lappend labels [{*}$label $record]
        }
    }
    return [list $best $labels]
}

proc ::transitions::arc_label {record} {
    return "[dict get $record order], Z [dict get $record edge]"
}

proc ::transitions::order_label {record} {
    return [dict get $record order]
}

# Worst delay over arrival orders and edges, as {ns {order ...}}
proc ::transitions::worst_delay {arcs} {
    return [largest $arcs delay_ns ::transitions::arc_label]
}

proc ::transitions::edge_arcs {arcs edge} {
    return [lmap record $arcs {
        if {[dict get $record edge] ne $edge} continue
        set record
    }]
}

# Largest energy of an edge over its orders, supply_fj or internal_fj, as {fJ {order ...}}
proc ::transitions::edge_energy {arcs edge key} {
    return [largest [edge_arcs $arcs $edge] $key ::transitions::order_label]
}

# Largest energy of an ignored edge, as {fJ {order ...}}
proc ::transitions::worst_ignored {records} {
    return [largest $records supply_fj ::transitions::order_label]
}

# Ignored edges of a cell and setup at the run's load and gap
proc ::transitions::ignored_at {results cell setup vdd} {
    set load [dict get $results run load]
    return [select [dict get $results ignored] $cell $setup $vdd $load [run_gap $results $vdd]]
}

# Delay of one order and edge, or "no arc" where the function has none
proc ::transitions::order_delay {arcs order edge} {
    foreach record $arcs {
        if {[dict get $record order] eq $order && [dict get $record edge] eq $edge} {
            return [dict get $record delay_ns]
        }
    }
    return "no arc"
}

# Largest change of any delay when the gap doubles, as a fraction
proc ::transitions::settle_change {results cell setup vdd} {
    set load [dict get $results run load]
    set gap [run_gap $results $vdd]
    set long [::spice::number [expr {2 * $gap}]]
    set nominal [select [dict get $results arcs] $cell $setup $vdd $load $gap]
    set longer [select [dict get $results arcs] $cell $setup $vdd $load $long]
    if {[llength $longer] != [llength $nominal]} {
        error "[dict get $results path]: $cell $setup has [llength $longer] arcs with the gap doubled, [llength $nominal] without"
    }
    set worst 0.0
    foreach record $nominal other $longer {
        if {[arc_label $record] ne [arc_label $other]} {
            error "[dict get $results path]: $cell $setup has arcs in another order with the gap doubled"
        }
        set change [expr {abs([dict get $other delay_ns] / [dict get $record delay_ns] - 1)}]
        set worst [expr {max($worst, $change)}]
    }
    return $worst
}

# Second opinions

# Relative error of a figure against its reference, and whether it is within the limit
proc ::transitions::within {figure reference limit} {
    if {$reference == 0} {
        error "a reference of zero"
    }
    set error [expr {$figure / double($reference) - 1}]
    return [list $error [expr {abs($error) <= $limit}]]
}

# Internal energy of an arc in the Liberty, in fJ, at the models' point
proc ::transitions::liberty_energy {library cell pin edge} {
    set output [dict get [::cells::logic $cell] output]
    set group [::liberty::cell $library $cell]
    set found {}
    foreach pins [::liberty::groups $group pin $output] {
        foreach power [::liberty::groups $pins internal_power] {
            if {[::liberty::attribute $power related_pin ""] ne $pin} continue
            lappend found {*}[::liberty::groups $power ${edge}_power]
        }
    }
    if {[llength $found] != 1} {
        error "Liberty: $cell has [llength $found] ${edge}_power tables from $pin"
    }
    return [expr {[::verilog::entry [lindex $found 0]] * 1e3}]
}

# Comparisons as {kind cell setup what figure reference error met}
proc ::transitions::comparisons {results library} {
    variable delay_limit
    variable energy_limit
    variable judged_supply
    set run [dict get $results run]
    set vdd $judged_supply
    set first [dict get $run load]
    set second [dict get $run second_load]
    set gap [run_gap $results $vdd]
    set expected [expr {($second - $first) * 1e-12 * $vdd * $vdd * 1e15}]
    set result {}
    foreach cell [dict get $run cells] {
        foreach setup [lsort -unique [lmap record [dict get $results arcs] {
                if {[dict get $record cell] ne $cell} continue
                dict get $record setup}]] {
            set nominal [select [dict get $results arcs] $cell $setup $vdd $first $gap]
            set loaded [select [dict get $results arcs] $cell $setup $vdd $second $gap]
            foreach record [edge_arcs $nominal rise] {
                set matches [lmap item $loaded {
                    if {[arc_label $item] ne [arc_label $record]} continue
                    set item}]
                if {[llength $matches] != 1} {
                    error "[dict get $results path]: $cell $setup has [llength $matches] records of [arc_label $record] at [::spice::number $second] pF"
                }
                set difference [expr {[dict get [lindex $matches 0] supply_fj] - [dict get $record supply_fj]}]
                lassign [within $difference $expected $energy_limit] error met
                lappend result [list load $cell $setup [arc_label $record] $difference $expected $error $met]
            }
        }

        if {[is_reference $cell]} continue
        set described [liberty_setup $cell]
        set arcs [arcs_at $results $cell $described $vdd]
        dict for {key arc} [::verilog::delays $library $cell] {
            lassign $key pin input edge
            set own [lmap record $arcs {
                if {[dict get $record pin] ne $pin || [dict get $record edge] ne $edge || [dict get $record order] eq "together"} continue
                set record
            }]
            if {[llength $own] == 0} {
                error "[dict get $results path]: no figure of $cell for its arc from $pin, Z $edge"
            }
            lassign [largest $own delay_ns ::transitions::order_label] delay
            lassign [within $delay [dict get $arc delay] $delay_limit] error met
            lappend result [list delay $cell $described "$pin last, Z $edge" $delay [dict get $arc delay] $error $met]

            lassign [largest $own internal_fj ::transitions::order_label] energy
            set reference [liberty_energy $library $cell $pin $edge]
            lassign [within $energy $reference $energy_limit] error met
            lappend result [list internal $cell $described "$pin last, Z $edge" $energy $reference $error $met]
        }
    }
    return $result
}

# Command line

proc ::transitions::options {arguments} {
    variable usage
    set arguments [lassign $arguments action]
    if {$action ni {run check}} {
        error "no action run or check\n$usage"
    }
    set options [dict create action $action netlists "" out "" jobs 1 work build/study/transitions/work \
        config [file join $::root signoff olka.limits.toml] results "" lib "" cells {}]
    set allowed [dict get {run {netlists out jobs work config} check {results lib}} $action]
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
    set needed [dict get {run {netlists out} check {results lib}} $action]
    foreach key $needed {
        if {[dict get $options $key] eq ""} {
            error "-$key is missing\n$usage"
        }
    }
    if {$action eq "run"} {
        if {[llength [dict get $options cells]] == 0} {
            error "no cell named\n$usage"
        }
        if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
            error "-jobs must be a positive integer"
        }
    }
    return $options
}

# Cells with logic from the list, then the references
proc ::transitions::study_cells {cells} {
    variable references
    set result {}
    foreach cell $cells {
        if {[::cells::has_logic $cell]} {
            lappend result $cell
        }
    }
    foreach name [dict keys $references] {
        register $name
        lappend result $name
    }
    return $result
}

proc ::transitions::run_main {options} {
    variable process
    variable temp
    variable slew
    variable load
    variable second_load
    variable supplies
    variable gaps
    set config [::spice::read_config [dict get $options config]]
    if {[dict get $config kit] ne $::spice::kit} {
        error "[dict get $config path]: kit \"[dict get $config kit]\" is not supported; the study knows only $::spice::kit"
    }
    set cells [study_cells [dict get $options cells]]
    set runs [plan $options $cells]
    set counts [lsort -unique [lmap cell $cells {
        if {[is_reference $cell] || [::cells::fixture $cell] eq ""} continue
        neighbours $cell
    }]]
    if {[llength $counts] > 1} {
        error "the shared setup would put [join $counts { and }] neighbours on different feet; the run line holds one count"
    }
    set neighbours [expr {[llength $counts] ? [lindex $counts 0] : 0}]
    foreach run $runs {
        ::spice::prepare [dict get $run folder] [dict get $run deck]
    }
    set started [clock milliseconds]
    set outputs [::spice::run_all [lmap run $runs {dict get $run folder}] [dict get $options jobs]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set records {}
    foreach run $runs {
        lappend records {*}[figures $run [dict get $outputs [dict get $run folder]]]
    }

    set out [dict get $options out]
    set run [dict create process $process temp $temp slew $slew load $load second_load $second_load \
        supplies $supplies gaps $gaps neighbours $neighbours cells $cells]
    set command "tclsh study/transitions.tcl run -netlists [dict get $options netlists] -out $out [join [dict get $options cells] { }]"
    file mkdir [file dirname $out]
    ::spice::write $out.part [results_text $command $run $records]
    file rename -force $out.part $out
    puts "transitions: [llength $runs] ngspice runs for [llength $cells] cells and references in [format %.1f $seconds] s, wrote $out"
}

proc ::transitions::check_main {options} {
    variable delay_limit
    variable energy_limit
    set results [read_results [dict get $options results]]
    foreach name [dict get $results run cells] {
        if {[is_reference $name]} {
            register $name
        }
    }
    set library [::liberty::read_file [dict get $options lib]]
    set failed 0
    set count 0
    foreach comparison [comparisons $results $library] {
        lassign $comparison kind cell setup what figure reference error met
        set unit [expr {$kind eq "delay" ? "ns" : "fJ"}]
        set against [dict get {delay Liberty internal Liberty load (C2-C1)V^2} $kind]
        puts [format "transitions: %-8s %-14s %-6s %-18s %10.5g %s against %-10s %10.5g, %+.2f%% %s" \
            $kind $cell $setup $what $figure $unit $against $reference [expr {100 * $error}] \
            [expr {$met ? "within" : "PAST"}]]
        incr count
        if {!$met} {
            incr failed
        }
    }
    puts "transitions: $count second opinions, $failed past their limit ([format %g [expr {100 * $delay_limit}]]% delay, [format %g [expr {100 * $energy_limit}]]% energy)"
    if {$failed} {
        error "$failed second opinions disagree"
    }
}

proc ::transitions::main {arguments} {
    set options [options $arguments]
    if {[dict get $options action] eq "run"} {
        run_main $options
    } else {
        check_main $options
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::transitions::main $argv} message]} {
        puts stderr "transitions: $message"
        exit 1
    }
}
