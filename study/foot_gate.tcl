#!/usr/bin/env tclsh
# Share of the keeper feet's gate tunnelling in the leakage of the keeper cells

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study feet.tcl]

namespace eval ::foot_gate {
    variable usage "usage: tclsh study/foot_gate.tcl \[-netlists DIR\] \[-work DIR\] \[-out FILE\] \[-jobs N\] \[-config FILE\] \[-liberty FILE|none\] CELL..."
    variable corner_name typ

    # Second opinion: an isolated foot at the cell's bias, its power against
    # the cell's figure, and the same device at other lengths against gate area
    variable same_limit 1.02
    variable scales {half 0.5 double 2}
}

proc ::foot_gate::options {arguments} {
    variable usage
    set options [dict create netlists build/extracted work build/study/foot_gate/work \
        out build/study/foot_gate/results.txt jobs 1 config [file join $::root signoff olka.limits.toml] \
        liberty "" cells {}]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {![string match -* $word]} {
            dict lappend options cells $word
            continue
        }
        set key [string range $word 1 end]
        if {$key ni {netlists work out jobs config liberty} || [llength $arguments] == 0} {
            error "bad option $word\n$usage"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    if {[llength [dict get $options cells]] == 0} {
        error "no cell named\n$usage"
    }
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a positive integer"
    }
    foreach cell [dict get $options cells] {
        if {![::cells::has_logic $cell]} {
            error "cell $cell has no stable states to measure"
        }
    }
    return $options
}

# Netlists

# The netlist with the gate of every foot of a subcircuit on a global node
# of its own, as a dict of text, ports and feet. Each foot has device, type,
# drain, source, bulk, supply, node, w, l and parameters (the words after
# the model).
proc ::foot_gate::move_gates {text subckt} {
    set lines [::spice::logical_lines $text]
    lassign [::spice::subckt_range $lines $subckt] start end
    set ports [lsearch -all -inline -not -glob [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end] *=*]

    set found {}
    for {set index [expr {$start + 1}]} {$index < $end} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        if {![regexp -nocase {^x} [lindex $words 0]]} continue
        set positional [lsearch -all -inline -not -glob $words *=*]
        set model [lindex $positional end]
        if {![regexp -nocase {^sg13_lv_(nmos|pmos)$} $model -> type]} continue
        set device [lindex $positional 0]
        set terminals [lrange $positional 1 end-1]
        if {[llength $terminals] != 4} {
            error "$subckt: $device has [llength $terminals] terminals; a $model has four"
        }
        lassign $terminals drain gate source bulk
        if {![::feet::is_foot $model $gate]} continue
        set type [string tolower $type]
        set supply [::feet::supply $model]

        set parameters [lrange $words [expr {[lsearch -exact $words $model] + 1}] end]
        set size {}
        foreach key {w l} {
            set matches [lsearch -all -inline -nocase -glob $parameters $key=*]
            if {[llength $matches] != 1} {
                error "$subckt: foot $device has [llength $matches] values of $key"
            }
            dict set size $key [::spice::value [string range [lindex $matches 0] 2 end]]
        }
        set node foot_${subckt}_$device
        lappend found [dict create device $device type $type drain $drain source $source bulk $bulk \
            supply $supply node $node w [dict get $size w] l [dict get $size l] parameters $parameters]
        lset lines $index [join [list $device $drain $node $source $bulk $model {*}$parameters] " "]
    }

    set header "* $subckt with its feet's gates on nodes of their own (written by study/foot_gate.tcl)\n"
    if {[llength $found]} {
        append header ".global [join [lmap foot $found {dict get $foot node}] { }]\n"
    }
    return [dict create text "$header[join $lines \n]\n" ports $ports feet $found]
}

# Node of a subcircuit as the deck names it: a port by the instance's
# connection, anything else by its path through the instance
proc ::foot_gate::deck_node {instance connections ports node} {
    set index [lsearch -exact -nocase $ports $node]
    if {$index >= 0} {
        return [lindex $connections $index]
    }
    return [string tolower $instance.$node]
}

# Instances of the leakage deck as subcircuit -> {name connections}
proc ::foot_gate::instances {cell} {
    set result {}
    foreach line [split [::spice::instance $cell {} 1] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $words 0]]} continue
        dict set result [lindex $words end] [list [lindex $words 0] [lrange $words 1 end-1]]
    }
    return $result
}

# The cell's netlists with the feet's gates moved, written under folder.
# Each foot gets index, cell (the subcircuit it is in) and the deck's names
# of its drain, source and bulk. The cell must have a foot of each type.
proc ::foot_gate::feet {options cell folder} {
    set paths [::characterise::netlists $options $cell]
    set instances [instances $cell]
    set moved {}
    set found {}
    file mkdir $folder
    foreach path $paths {
        set subckt [file rootname [file tail $path]]
        if {[catch {move_gates [::spice::read_text $path] $subckt} netlist]} {
            error "$path: $netlist"
        }
        set copy [file join $folder [file tail $path]]
        ::spice::write $copy [dict get $netlist text]
        lappend moved $copy
        lassign [dict get $instances $subckt] instance connections
        foreach foot [dict get $netlist feet] {
            dict set foot index [llength $found]
            dict set foot cell $subckt
            foreach terminal {drain source bulk} {
                dict set foot ${terminal}_node [deck_node $instance $connections [dict get $netlist ports] [dict get $foot $terminal]]
            }
            lappend found $foot
        }
    }
    foreach {model supply} $::feet::feet {
        regexp {(nmos|pmos)$} $model -> type
        if {[lsearch -exact [lmap foot $found {dict get $foot type}] $type] < 0} {
            error "$cell has no foot [string toupper $type] (gate on $supply) in [join $paths {, }]"
        }
    }
    return [dict create netlists $moved feet $found]
}

# Gate sources at the level of each foot's supply, and the figures to read
proc ::foot_gate::extra {feet vdd} {
    set sources ""
    set probes {}
    foreach foot $feet {
        set index [dict get $foot index]
        set level [expr {[dict get $foot supply] eq "VDD" ? $vdd : 0}]
        append sources "Vfoot_$index [dict get $foot node] 0 [::spice::number $level]\n"
        lappend probes foot_${index}_gate vfoot_$index#branch
        foreach terminal {drain source bulk} {
            lappend probes foot_${index}_$terminal "v([dict get $foot ${terminal}_node])"
        }
    }
    return [dict create sources $sources probes $probes]
}

# Figures

# Per stable state: the total as the Liberty gives it, and what the feet's
# gate currents cost the supplies, in pW. A PMOS foot's gate source at 0 V
# draws no power, but the current it takes in enters the device from VDD,
# so each foot, NMOS or PMOS, is charged VDD times its gate current. The run
# with the gates moved must give the plain run's total once the power of
# the gate sources is added.
proc ::foot_gate::figures {cell corner feet total_text gate_text folder} {
    set vdd [dict get $corner vdd]
    set output [dict get [::cells::logic $cell] output]
    set totals [::characterise::leakage_figures $total_text $corner $cell $folder]
    set moved [::characterise::leakage_figures $gate_text $corner $cell $folder]
    set names {}
    foreach foot $feet {
        foreach figure {gate drain source bulk} {
            lappend names foot_[dict get $foot index]_$figure
        }
    }
    set results [::spice::parse $gate_text [llength $totals] $names]

    set states {}
    set point 0
    foreach total $totals other $moved {
        lassign $total vector held power
        set label "[join [dict values $vector] {}]/$output$held"
        set values [dict get $results $point]
        set sources [lindex $other 2]
        set costs {}
        foreach foot $feet {
            set index [dict get $foot index]
            set delivered [expr {-[dict get $values foot_${index}_gate]}]
            set into [expr {[dict get $foot type] eq "nmos" ? $delivered : -$delivered}]
            if {$into <= 0} {
                error "$folder: state $label: the gate current of foot [dict get $foot device] ([dict get $foot type]) is [::spice::number $delivered] A out of its source; it must flow [expr {[dict get $foot type] eq "nmos" ? "into" : "out of"}] the gate"
            }
            dict set costs $index [expr {$vdd * $into * 1e12}]
            if {[dict get $foot supply] eq "VDD"} {
                set sources [expr {$sources + $vdd * $delivered * 1e12}]
            }
        }
        set cost [tcl::mathop::+ {*}[dict values $costs]]
        if {abs($sources - $power) > 1e-3 * $power} {
            error "$folder: state $label: moving the gates changed the total from [::spice::number $power] to [::spice::number $sources] pW"
        }
        dict set values label $label
        lappend states [dict create vector $vector held $held label $label total $power feet $cost \
            share [expr {$cost / $power}] costs $costs bias $values]
        incr point
    }
    return $states
}

# Second opinion

# One isolated device per state, foot and length, each terminal on a source
# of its own at the level it has in the cell. Returns deck and devices.
proc ::foot_gate::single_deck {cell corner feet states} {
    variable scales
    set vdd [dict get $corner vdd]
    set text [::spice::header "$cell feet as isolated devices at the cell's bias, corner [dict get $corner name]" $corner {}]
    set devices {}
    set point 0
    foreach state $states {
        set bias [dict get $state bias]
        foreach foot $feet {
            set index [dict get $foot index]
            set levels [dict create g [expr {[dict get $foot supply] eq "VDD" ? $vdd : 0}]]
            foreach {terminal key} {d drain s source b bulk} {
                dict set levels $terminal [dict get $bias foot_${index}_$key]
            }
            foreach {scale factor} [list same 1 {*}$scales] {
                set name s${point}f${index}$scale
                set length [format %.6gu [expr {[dict get $foot l] * $factor * 1e6}]]
                set parameters [lmap word [dict get $foot parameters] {
                    expr {[string match -nocase l=* $word] ? "l=$length" : $word}
                }]
                foreach terminal {d g s b} {
                    append text "V${name}_$terminal ${terminal}_$name 0 [format %.9g [dict get $levels $terminal]]\n"
                }
                append text "X$name d_$name g_$name s_$name b_$name sg13_lv_[dict get $foot type] [join $parameters { }]\n"
                lappend devices [dict create name $name state $point foot $index scale $scale factor $factor levels $levels]
            }
        }
        incr point
    }
    append text ".control\nset num_threads=1\nset numdgt=9\nop\n"
    foreach device $devices {
        set name [dict get $device name]
        foreach terminal {d g s b} {
            append text "echo $::spice::tag 0 ${name}_$terminal \$&i(v${name}_$terminal)\n"
        }
    }
    append text "quit\n.endc\n.end\n"
    return [dict create text $text devices $devices]
}

# Power in pW that the sources of each isolated device deliver
proc ::foot_gate::single_powers {text devices} {
    set names {}
    foreach device $devices {
        foreach terminal {d g s b} {
            lappend names [dict get $device name]_$terminal
        }
    }
    set results [dict get [::spice::parse $text 1 $names] 0]
    set powers {}
    foreach device $devices {
        set power 0.0
        foreach terminal {d g s b} {
            set current [dict get $results [dict get $device name]_$terminal]
            set power [expr {$power - [dict get $device levels $terminal] * $current}]
        }
        dict set powers [dict get $device name] [expr {$power * 1e12}]
    }
    return $powers
}

# How far a ratio is from 1, either way round. A ratio that is not positive is infinitely far.
proc ::foot_gate::deviation {ratio} {
    if {$ratio <= 0} {
        return Inf
    }
    return [expr {max($ratio, 1.0 / $ratio)}]
}

proc ::foot_gate::agree {ratio limit} {
    return [expr {[deviation $ratio] <= $limit}]
}

# The {ratio label} pair furthest from 1, the first of equals
proc ::foot_gate::worst {pairs} {
    set result [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[deviation [lindex $pair 0]] > [deviation [lindex $result 0]]} {
            set result $pair
        }
    }
    return $result
}

# Per foot, the worst state of each comparison: the isolated device's power
# against the cell's figure for that foot (same), and the power at each
# other length against the power scaled by gate area
proc ::foot_gate::opinions {feet states powers} {
    variable same_limit
    variable scales
    set result {}
    foreach foot $feet {
        set index [dict get $foot index]
        set pairs {}
        set point 0
        foreach state $states {
            set figure [dict get $state costs $index]
            set own [dict get $powers s${point}f${index}same]
            dict lappend pairs same [list [expr {$own / $figure}] [dict get $state label]]
            foreach {scale factor} $scales {
                set scaled [dict get $powers s${point}f${index}$scale]
                dict lappend pairs $scale [list [expr {$scaled / ($factor * $own)}] [dict get $state label]]
            }
            incr point
        }
        set opinion [dict create device [dict get $foot device] type [dict get $foot type] \
            w [dict get $foot w] l [dict get $foot l]]
        set met 1
        # Gate current follows gate area only for long feet: at K = 5 the half length gave 0.76,
        # so the area ratios are printed for reading and only the isolated device judges.
        dict for {name list} $pairs {
            lassign [worst $list] ratio label
            dict set opinion $name [list $ratio $label]
            if {$name eq "same" && ![agree $ratio $same_limit]} {
                set met 0
            }
        }
        dict set opinion agree $met
        lappend result $opinion
    }
    return $result
}

# Liberty

# The Liberty's leakage of each state, or - for each without a Liberty
proc ::foot_gate::liberty_values {library cell states} {
    if {$library eq ""} {
        return [lmap state $states {string cat -}]
    }
    set group [::liberty::cell $library $cell]
    set values {}
    foreach state $states {
        set when [::characterise::leakage_when $cell [dict get $state vector] [dict get $state held]]
        set found {}
        foreach leakage [::liberty::groups $group leakage_power] {
            if {[::liberty::attribute $leakage when ""] eq $when} {
                lappend found [::liberty::attribute $leakage value]
            }
        }
        if {[llength $found] != 1} {
            error "the Liberty gives $cell [llength $found] leakage values when $when"
        }
        lappend values [lindex $found 0]
    }
    return $values
}

# Results file

proc ::foot_gate::results_text {command corner rows opinions} {
    variable same_limit
    set text "# Generated by $command\n"
    append text "# Leakage per stable state at [dict get $corner name] ([dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C) in pW.\n"
    append text "# total is the Liberty's figure with every source counted. feet is what the feet's gate currents\n"
    append text "# cost the supplies, each charged at VDD. liberty is the value in the Liberty file read.\n"
    append text "# cell state total feet share liberty\n"
    foreach row $rows {
        lassign $row cell state total feet share liberty
        append text [format "state %s %s %.6g %.6g %.4f %s\n" $cell $state $total $feet $share $liberty]
    }
    append text "# Second opinion per foot, worst state of each: the power of the foot as an isolated device at the\n"
    append text "# cell's bias over the cell's figure (same, within $same_limit either way), and that device at half\n"
    append text "# and double the length over its power scaled by gate area (printed, not judged).\n"
    append text "# cell foot type w_um l_um same half double verdict\n"
    foreach opinion $opinions {
        append text [format "foot %s %s %s %.6g %.6g %.4f %.4f %.4f %s\n" [dict get $opinion cell] \
            [dict get $opinion device] [dict get $opinion type] [expr {[dict get $opinion w] * 1e6}] \
            [expr {[dict get $opinion l] * 1e6}] [lindex [dict get $opinion same] 0] \
            [lindex [dict get $opinion half] 0] [lindex [dict get $opinion double] 0] \
            [expr {[dict get $opinion agree] ? "agree" : "DISAGREE"}]]
    }
    return $text
}

# The results file as a dict of command, states (cell state total feet share
# liberty) and feet (cell foot type w l same half double verdict)
proc ::foot_gate::read_results {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set lines [split [string trim [::spice::read_text $path]] \n]
    if {![regexp {^# Generated by (.+)$} [lindex $lines 0] -> command]} {
        error "$path: the first line does not say what generated it"
    }
    set state_rows {}
    set foot_rows {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            state {
                if {[llength $words] != 7} {
                    error "$path line $number: a state line has 6 fields: $line"
                }
                lassign $words - cell state total feet share liberty
                foreach key {total feet share} {
                    if {![string is double -strict [set $key]] || [set $key] < 0} {
                        error "$path line $number: $key is not a number of at least 0: [set $key]"
                    }
                }
                if {$total <= 0 || $feet > $total || abs($share - $feet / $total) > 1e-4} {
                    error "$path line $number: total $total, feet $feet and share $share do not fit"
                }
                if {$liberty ne "-" && ![string is double -strict $liberty]} {
                    error "$path line $number: liberty is neither a number nor -: $liberty"
                }
                lappend state_rows [list $cell $state $total $feet $share $liberty]
            }
            foot {
                if {[llength $words] != 10} {
                    error "$path line $number: a foot line has 9 fields: $line"
                }
                lassign $words - cell foot type w l same half double verdict
                foreach key {w l same half double} {
                    if {![string is double -strict [set $key]]} {
                        error "$path line $number: $key is not a number: [set $key]"
                    }
                }
                if {$verdict ni {agree DISAGREE}} {
                    error "$path line $number: verdict is $verdict"
                }
                lappend foot_rows [list $cell $foot $type $w $l $same $half $double $verdict]
            }
            default {
                error "$path line $number: neither a state nor a foot line: $line"
            }
        }
    }
    if {[llength $state_rows] == 0} {
        error "$path: no state line"
    }
    return [dict create command $command states $state_rows feet $foot_rows]
}

# Main

proc ::foot_gate::main {arguments} {
    variable corner_name
    set options [options $arguments]
    set out [dict get $options out]
    set corner [::spice::corner [::spice::read_config [dict get $options config]] $corner_name]
    set vdd [dict get $corner vdd]
    set liberty [dict get $options liberty]
    if {$liberty eq ""} {
        set liberty [file join $::root lib [dict get $corner library].lib]
    }
    set library [expr {$liberty eq "none" ? "" : [::liberty::read_file $liberty]}]
    set cells [dict get $options cells]

    # the cell in its Liberty's surroundings, and with the feet's gates moved
    set runs {}
    set found {}
    foreach cell $cells {
        set base [file join [dict get $options work] $cell]
        set netlists [::characterise::netlists $options $cell]
        set moved [feet $options $cell [file join $base netlists]]
        dict set found $cell [dict get $moved feet]
        puts "foot_gate: $cell feet [join [lmap foot [dict get $moved feet] {
            string cat [dict get $foot cell]/[dict get $foot device] " ([dict get $foot type], gate on [dict get $foot supply])"
        }] {, }]"
        ::spice::prepare [file join $base total] [::spice::leakage_deck $cell $corner $netlists {} 1]
        ::spice::prepare [file join $base gate] [::spice::leakage_deck $cell $corner [dict get $moved netlists] \
            [extra [dict get $moved feet] $vdd] 1]
        lappend runs [file join $base total] [file join $base gate]
    }
    set started [clock milliseconds]
    set outputs [::spice::run_all $runs [dict get $options jobs]]

    set states {}
    set singles {}
    foreach cell $cells {
        set base [file join [dict get $options work] $cell]
        set figures [figures $cell $corner [dict get $found $cell] [dict get $outputs [file join $base total]] \
            [dict get $outputs [file join $base gate]] [file join $base gate]]
        dict set states $cell $figures
        set single [single_deck $cell $corner [dict get $found $cell] $figures]
        ::spice::prepare [file join $base single] [dict get $single text]
        dict set singles $cell [dict get $single devices]
    }
    set outputs [::spice::run_all [lmap cell $cells {file join [dict get $options work] $cell single}] [dict get $options jobs]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set rows {}
    set opinions {}
    foreach cell $cells {
        set figures [dict get $states $cell]
        set folder [file join [dict get $options work] $cell single]
        set powers [single_powers [dict get $outputs $folder] [dict get $singles $cell]]
        foreach opinion [opinions [dict get $found $cell] $figures $powers] foot [dict get $found $cell] {
            if {[dict get $foot cell] ne $cell} {
                dict set opinion device [dict get $foot cell]/[dict get $foot device]
            }
            lappend opinions [dict set opinion cell $cell]
        }
        foreach state $figures value [liberty_values $library $cell $figures] {
            lappend rows [list $cell [dict get $state label] [dict get $state total] [dict get $state feet] \
                [dict get $state share] $value]
        }
    }

    set command "tclsh study/foot_gate.tcl -netlists [dict get $options netlists] -out $out"
    if {[dict get $options liberty] ne ""} {
        append command " -liberty [dict get $options liberty]"
    }
    append command " [join $cells { }]"
    set text [results_text $command $corner $rows $opinions]
    file mkdir [file dirname $out]
    ::spice::write $out.part $text
    file rename -force $out.part $out

    puts [string trimright [join [lmap line [split $text \n] {
        if {[string match "# Generated*" $line]} continue
        set line
    }] \n]]
    set failed [lmap opinion $opinions {
        if {[dict get $opinion agree]} continue
        string cat [dict get $opinion cell]/[dict get $opinion device]
    }]
    puts "foot_gate: [expr {3 * [llength $cells]}] ngspice runs for [llength $cells] cells in [format %.1f $seconds] s, wrote $out"
    if {[llength $failed]} {
        error "the second opinion disagrees for [join $failed {, }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::foot_gate::main $argv} message]} {
        puts stderr "foot_gate: $message"
        exit 1
    }
}
