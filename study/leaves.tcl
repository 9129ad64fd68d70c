#!/usr/bin/env tclsh
# Leaves per foot: the shared leaf on one olka_skfoot_4 with 1 to 8 leaves

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study invariant.tcl]
source [file join $root study judge.tcl]
source [file join $root study transitions.tcl]
source [file join $root tcl records.tcl]

namespace eval ::leaves {
    variable usage "usage: tclsh study/leaves.tcl run -netlists DIR -out FILE \[-samples N\] \[-jobs N\] \[-work DIR\]
       tclsh study/leaves.tcl check -results FILE -netlists DIR \[-jobs N\] \[-work DIR\] \[-out FILE\]"
    variable cell olka_c2sk_1
    variable counts {1 2 3 4 5 6 7 8}
    variable supplies {1.2 0.6 0.45}
    variable judged_supply 1.2

    # the last leaf may be this much slower than a leaf alone on its foot
    variable growth_limit 0.10

    # a foot is never rated for more leaves than this
    variable cap 4

    # second opinion: each delay within this share, and a growth this close
    # to the limit may fall on either side of it
    variable delay_limit 0.02
    variable growth_band 0.01

    # the second opinion's time step is this share of the supply's gap, half the study's
    variable opinion_steps 3000

    # second opinion of the write currents: nominal against the Monte Carlo median
    variable current_limit 0.10
    variable currents {keeper_ioff stack_ion}

    # disturb: the neighbours switch into the grid's largest load while the
    # leaf holds into its smallest, with the grid's fastest input edge
    variable disturb_load [lindex $::liberty::kit_loads end]
    variable holding_load [lindex $::liberty::kit_loads 0]
    variable disturb_slew [lindex $::liberty::kit_slews 0]
    variable disturb_corners {typ slow fast}

    variable modes {first last}
    variable words {run margin current delay disturb}
    variable opinion_words {opinion growth current}
}

# Runs

# A mode of the delay: a leaf alone (one leaf on the foot), the first leaf to
# switch while its neighbours hold the old state, or the last after they have
# switched to the new state
proc ::leaves::setup {count mode} {
    if {$count == 1} {
        return alone
    }
    return driven
}

proc ::leaves::events {} {
    variable cell
    return [lmap event [::transitions::events $cell] {
        if {[dict get $event kind] ne "arc" || [dict get $event order] ne "A last"} continue
        set event
    }]
}

# Every mode of a count: a leaf alone has neither neighbours nor an order among them
proc ::leaves::count_modes {count} {
    variable modes
    return [expr {$count == 1 ? "alone" : $modes}]
}

proc ::leaves::plan {options} {
    variable cell
    variable counts
    variable supplies
    set work [dict get $options work]
    set netlists [::transitions::netlists [dict get $options netlists] $cell]
    set events [events]

    # invariant per count, each in its own folder, the largest first so that
    # it does not finish last
    set invariants {}
    set runs {}
    foreach count [lsort -integer -decreasing $counts] {
        set folder [file join $work invariant [format n%d $count]]
        set invariant [::invariant::options [list -netlists [dict get $options netlists] \
            -samples [dict get $options samples] -supplies $supplies -neighbours [expr {$count - 1}] \
            -jobs [dict get $options jobs] -work [file join $folder work] -out [file join $folder results.txt] $cell]]
        set planned [::invariant::plan $invariant]
        lappend invariants $count $invariant $planned
        lappend runs {*}[lmap run $planned {dict get $run folder}]
    }

    # delays of the leaf that switches first and last
    set transients {}
    foreach count $counts {
        foreach mode [count_modes $count] {
            set setup [setup $count $mode]
            set wanted [expr {$mode eq "last" ? "new" : "old"}]
            set steps [::transitions::sequence $cell $events [::transitions::driven $setup] $wanted]
            foreach vdd $supplies {
                set gap [::transitions::gap $vdd]
                set folder [file join $work transient [format n%d_%s_%s_V $count $mode $vdd]]
                set deck [::transitions::deck $cell $setup $netlists $vdd $::transitions::load $gap \
                    $events $steps [expr {$count - 1}]]
                ::spice::prepare $folder $deck
                lappend transients [dict create folder $folder count $count mode $mode vdd $vdd \
                    cell $cell setup $setup load $::transitions::load gap $gap events $events steps $steps]
                lappend runs $folder
            }
        }
    }
    # disturb at every corner, both held levels
    set config [::spice::read_config [file join $::root signoff olka.limits.toml]]
    set disturbs {}
    foreach name $::leaves::disturb_corners {
        set corner [::spice::corner $config $name]
        foreach held {1 0} {
            set folder [file join $work disturb [format %s_z%d $name $held]]
            ::spice::prepare $folder [disturb_deck $netlists $corner $held]
            lappend disturbs [dict create folder $folder corner $corner held $held]
            lappend runs $folder
        }
    }
    return [dict create invariants $invariants transients $transients disturbs $disturbs runs $runs]
}

# Delay records of one transient. A leaf that is not written within its gap
# has no delay; the neighbours must sit at the level the mode gives them.
proc ::leaves::delay_records {transient results missing} {
    dict with transient {}
    set records {}
    for {set k 1} {$k < [llength $steps]} {incr k} {
        lassign [lindex $steps $k] vector output level index
        foreach figure {supply current output} {
            if {![dict exists $results $k $figure]} {
                error "$folder: ngspice gave no $figure for step $k"
            }
        }
        if {[::transitions::driven $setup]} {
            if {![dict exists $results $k neighbour]} {
                error "$folder: ngspice gave no neighbour output for step $k"
            }
            set neighbour [dict get $results $k neighbour]
            if {abs($neighbour - $level * $vdd) > 0.05 * $vdd} {
                error "$folder: step $k leaves the neighbours' output at $neighbour V, not within 5% of [::spice::number [expr {$level * $vdd}]] V"
            }
        }
        if {$index eq ""} continue

        set event [lindex $events $index]
        set edge [dict get $event edge]
        set written [expr {abs([dict get $results $k output] - $output * $vdd) <= 0.05 * $vdd}]
        set delay none
        if {$written && $k ni $missing && [dict exists $results $k delay]} {
            set seconds [dict get $results $k delay]
            if {$seconds > 0 && $seconds < $gap - [::transitions::ramp]} {
                set delay [format %.6g [expr {$seconds * 1e9}]]
            }
        }
        if {$delay eq "none"} {
            set written 0
        }
        set energy [expr {-$vdd * ([dict get $results $k supply] - [dict get $results $k current] * $gap) * 1e15}]
        lappend records [list delay [dict create count $count mode $mode vdd $vdd edge $edge \
            written $written delay_ns $delay supply_fj [format %.6g $energy]]]
    }
    return $records
}

# Disturb: at its rating, the leaf holds while its neighbours switch into a
# large load. Before they switch every leaf stands at the held level; then
# the leaf's other input moves so that it holds, and after a settle the
# neighbours' inputs move together to the opposite level.
proc ::leaves::disturb_deck {netlists corner held} {
    variable cell
    variable disturb_load
    variable holding_load
    variable disturb_slew
    set vdd [dict get $corner vdd]
    set count [::cells::rating $cell]
    set foot [dict get [::cells::fixture $cell] cell]
    set ports [dict get [::cells::function $cell] ports]
    set ramp [expr {$disturb_slew * 1e-9 / 0.6}]
    set start [expr {$held * $vdd}]
    set other [expr {(1 - $held) * $vdd}]
    set hold_at 1e-9
    set switch_at 2e-9
    set stop 12e-9

    set text [::spice::header "$cell disturb, $count leaves on one $foot, the leaf holding Z at $held, corner [dict get $corner name]" $corner $netlists]
    append text "VDD VDD 0 [::spice::number $vdd]\nVSS VSS 0 0\n"

    # the leaf holds with one input back at the other level
    set moved [expr {$held ? "B" : "A"}]
    foreach pin {A B} {
        if {$pin eq $moved} {
            append text "V$pin $pin 0 PWL(0 [::spice::number $start] [::spice::number $hold_at] [::spice::number $start] [::spice::number [expr {$hold_at + $ramp}]] [::spice::number $other])\n"
        } else {
            append text "V$pin $pin 0 [::spice::number $start]\n"
        }
    }
    append text "VN N 0 PWL(0 [::spice::number $start] [::spice::number $switch_at] [::spice::number $start] [::spice::number [expr {$switch_at + $ramp}]] [::spice::number $other])\n"
    append text "XLEAF [join $ports { }] $cell\nCZ Z 0 [::spice::number [expr {$holding_load * 1e-12}]]\n"
    for {set i 1} {$i < $count} {incr i} {
        set nodes [lmap port $ports {expr {$port in {A B} ? "N" : ($port eq "Z" ? "ZN$i" : $port)}}]
        append text "XNEIGHBOUR$i [join $nodes { }] $cell\nCN$i ZN$i 0 [::spice::number [expr {$disturb_load * 1e-12}]]\n"
    }
    append text "XFOOT P Q VDD VSS $foot\n"
    set state [::spice::state_node $cell $netlists]
    set node [expr {$held ? "q" : "p"}]
    set from [::spice::number [expr {$switch_at - 0.1e-9}]]
    set to [::spice::number $stop]
    append text ".control\nset num_threads=1\nset numdgt=9\n"
    append text "tran 1p $to 0 2p\n"
    set names {}
    foreach {name expression} [list z_high v(z) z_low v(z) state_high v(xleaf.$state) state_low v(xleaf.$state) \
            foot_high v($node) foot_low v($node) neighbour_end v(zn1)] {
        if {$name eq "neighbour_end"} {
            append text "meas tran $name find $expression at=$to\n"
        } else {
            set kind [expr {[string match *_high $name] ? "max" : "min"}]
            append text "meas tran $name $kind $expression from=$from to=$to\n"
        }
        append text "echo $::spice::tag 0 $name \$&$name\n"
        lappend names $name
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# The disturb record of a run: the holding leaf's largest moves of Z and
# x_ from their rails as a share of VDD, and the foot node's extreme
proc ::leaves::disturb_record {text folder corner held} {
    set names {z_high z_low state_high state_low foot_high foot_low neighbour_end}
    if {[catch {::spice::parse $text 1 $names} figures]} {
        error "$folder: $figures"
    }
    set figures [dict get $figures 0]
    set vdd [dict get $corner vdd]
    set switched [expr {(1 - $held) * $vdd}]
    if {abs([dict get $figures neighbour_end] - $switched) > 0.05 * $vdd} {
        error "$folder: the neighbours' Z ends at [dict get $figures neighbour_end] V; they did not switch to [::spice::number $switched] V"
    }
    if {$held} {
        set z [expr {($vdd - [dict get $figures z_low]) / $vdd}]
        set state [expr {[dict get $figures state_high] / $vdd}]
        set foot [dict get $figures foot_high]
    } else {
        set z [expr {[dict get $figures z_high] / $vdd}]
        set state [expr {($vdd - [dict get $figures state_low]) / $vdd}]
        set foot [dict get $figures foot_low]
    }
    return [list disturb [dict create corner [dict get $corner name] vdd $vdd held $held \
        load $::leaves::disturb_load z_move [format %.4g $z] state_move [format %.4g $state] \
        foot_v [format %.4g $foot]]]
}

proc ::leaves::run_main {options} {
    variable cell
    variable counts
    variable supplies
    variable growth_limit
    set plan [plan $options]
    set started [clock milliseconds]
    set outputs [::spice::run_all [dict get $plan runs] [dict get $options jobs]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set records {}
    foreach {count invariant planned} [dict get $plan invariants] {
        ::invariant::gather $invariant $planned $outputs
        set results [::judge::read_results [dict get $invariant out]]
        foreach verdict [::judge::verdicts $results [list $cell]] {
            lappend records [list margin [dict create count $count vdd [dict get $verdict vdd] \
                side [dict get $verdict side] condition [dict get $verdict condition] \
                form [dict get $verdict form] margin [format %.4g [dict get $verdict margin]]]]
        }
        foreach vdd $supplies {
            foreach side $::judge::sides {
                foreach name $::leaves::currents {
                    set current [dict get $results table $cell $vdd $side $name -]
                    lappend records [list current [dict create count $count vdd $vdd side $side name $name \
                        median [format %.6g [expr {exp([dict get $current ln_mean])}]]]]
                }
            }
        }
    }
    foreach transient [dict get $plan transients] {
        set folder [dict get $transient folder]
        lassign [::transitions::parse [dict get $outputs $folder] $folder] results missing
        lappend records {*}[delay_records $transient $results $missing]
    }
    foreach disturb [dict get $plan disturbs] {
        dict with disturb {}
        lappend records [disturb_record [dict get $outputs $folder] $folder $corner $held]
    }

    set out [dict get $options out]
    set run [dict create cell $cell counts $counts supplies $supplies samples [dict get $options samples] \
        section mos_tt_mismatch first_seed 1 slew $::transitions::slew load $::transitions::load \
        growth_limit $growth_limit]
    set command "tclsh study/leaves.tcl run -netlists [dict get $options netlists] -samples [dict get $options samples] -out $out"
    set text "# Generated by $command\n"
    append text "# date [clock format [clock seconds] -format %Y-%m-%d -gmt 1], commit [::transitions::commit]\n"
    append text "# Delays in ns from A's 50% to Z's 50% with B settled; energies in fJ from the leaf's VDD less its leakage\n"
    append text "run [list $run]\n"
    foreach record $records {
        append text "[lindex $record 0] [list [lindex $record 1]]\n"
    }
    file mkdir [file dirname $out]
    ::spice::write $out.part $text
    file rename -force $out.part $out
    puts "leaves: [llength [dict get $plan runs]] ngspice runs in [format %.1f $seconds] s, wrote $out"
}

# Results

proc ::leaves::keys {word} {
    return [dict get {
        run {cell counts supplies samples section first_seed slew load growth_limit}
        margin {count vdd side condition form margin}
        current {count vdd side name median}
        delay {count mode vdd edge written delay_ns supply_fj}
        disturb {corner vdd held load z_move state_move foot_v}
    } $word]
}

# Results as a dict: path, command, date, commit, run, margins (count -> vdd ->
# key -> margin), currents (count -> vdd -> side -> name -> median) and delays
# (count -> mode -> vdd -> edge -> record)
proc ::leaves::read_results {path} {
    variable words
    variable currents
    set file [::records::read $path $words "not a line of leaves-per-foot results"]
    set result [dict create path $path command "" date "" commit "" run "" margins {} currents {} delays {} disturbs {}]
    set result [dict merge $result [::records::stamp $path [dict get $file comments]]]
    foreach record [dict get $file records] {
        lassign $record word body where
        set wanted [keys $word]
        if {[lsort [dict keys $body]] ne [lsort $wanted] || [dict size $body] != [llength $wanted]} {
            error "$where: the $word line has keys [dict keys $body], not [join $wanted { }]"
        }
        switch -- $word {
            run {
                if {[dict get $result run] ne ""} {
                    error "$where: a second run line"
                }
                if {![::transitions::finite [dict get $body growth_limit]]} {
                    error "$where: growth_limit is not a number: [dict get $body growth_limit]"
                }
                dict set result run $body
            }
            margin {
                dict with body {}
                if {![::transitions::finite $margin]} {
                    error "$where: margin is not a number: $margin"
                }
                set key $side/$condition/$form
                if {[dict exists $result margins $count $vdd $key]} {
                    error "$where: the margin of $count leaves at $vdd V, $key is given twice"
                }
                dict set result margins $count $vdd $key $margin
            }
            current {
                dict with body {}
                if {![::transitions::finite $median] || $median <= 0} {
                    error "$where: median is not a positive current: $median"
                }
                if {[dict exists $result currents $count $vdd $side $name]} {
                    error "$where: the $name of $count leaves at $vdd V, $side is given twice"
                }
                dict set result currents $count $vdd $side $name $median
            }
            disturb {
                dict with body {}
                foreach key {vdd load z_move state_move foot_v} {
                    if {![::transitions::finite [set $key]]} {
                        error "$where: $key is not a number: [set $key]"
                    }
                }
                if {$held ni {0 1} || [dict exists $result disturbs $corner $held]} {
                    error "$where: the disturb of $corner holding $held is given twice or holds no level"
                }
                dict set result disturbs $corner $held $body
            }
            delay {
                dict with body {}
                if {$written ni {0 1} || ($written && ![::transitions::finite $delay_ns])
                        || (!$written && $delay_ns ne "none") || ![::transitions::finite $supply_fj]} {
                    error "$where: written \"$written\", delay \"$delay_ns\" or energy \"$supply_fj\" cannot be read"
                }
                if {[dict exists $result delays $count $mode $vdd $edge]} {
                    error "$where: the $mode delay of $count leaves at $vdd V, Z $edge is given twice"
                }
                dict set result delays $count $mode $vdd $edge $body
            }
        }
    }
    if {[dict get $result run] eq ""} {
        error "$path: no run line"
    }

    # every count, supply, condition and delay
    set run [dict get $result run]
    foreach count [dict get $run counts] {
        foreach vdd [dict get $run supplies] {
            foreach side $::judge::sides {
                foreach condition $::judge::conditions {
                    foreach form $::judge::forms {
                        if {![dict exists $result margins $count $vdd $side/$condition/$form]} {
                            error "$path: no margin of $count leaves at $vdd V, $side/$condition/$form"
                        }
                    }
                }
                foreach name $currents {
                    if {![dict exists $result currents $count $vdd $side $name]} {
                        error "$path: no $name of $count leaves at $vdd V, $side"
                    }
                }
            }
            foreach mode [count_modes $count] {
                foreach edge {rise fall} {
                    if {![dict exists $result delays $count $mode $vdd $edge]} {
                        error "$path: no $mode delay of $count leaves at $vdd V, Z $edge"
                    }
                }
            }
        }
    }
    foreach corner $::leaves::disturb_corners {
        foreach held {1 0} {
            if {![dict exists $result disturbs $corner $held]} {
                error "$path: no disturb at $corner with the leaf holding $held"
            }
        }
    }
    if {[lindex [dict get $run counts] 0] != 1} {
        error "$path: the counts start at [lindex [dict get $run counts] 0], not at one leaf"
    }
    return $result
}

# Figures

# Worst margin of each condition and form over the sides, as a dict
# condition/form -> {margin side}
proc ::leaves::worst_margins {margins} {
    set worst {}
    dict for {key margin} $margins {
        lassign [split $key /] side condition form
        if {![dict exists $worst $condition/$form] || $margin < [lindex [dict get $worst $condition/$form] 0]} {
            dict set worst $condition/$form [list $margin $side]
        }
    }
    return $worst
}

proc ::leaves::invariant_met {margins} {
    dict for {key margin} $margins {
        if {$margin <= 1} {
            return 0
        }
    }
    return 1
}

# Growth of the last leaf's delay over one leaf alone, the worse edge, as
# {growth edge}; a leaf that is not written grows without bound
proc ::leaves::growth {results count vdd} {
    set worst ""
    foreach edge {rise fall} {
        set alone [dict get $results delays 1 alone $vdd $edge]
        set mode [expr {$count == 1 ? "alone" : "last"}]
        set record [dict get $results delays $count $mode $vdd $edge]
        if {![dict get $alone written] || ![dict get $record written]} {
            set value Inf
        } else {
            set value [expr {[dict get $record delay_ns] / [dict get $alone delay_ns] - 1}]
        }
        if {$worst eq "" || $value > [lindex $worst 0]} {
            set worst [list $value $edge]
        }
    }
    return $worst
}

# Largest count from one up to which every count passes test; 0 where one leaf fails
proc ::leaves::largest_passing {counts test} {
    set found 0
    foreach count [lsort -integer $counts] {
        if {![{*}$test $count]} break
        set found $count
    }
    return $found
}

# Leaves per foot at one supply, as a dict of figure, invariant (the limit by
# the invariant alone) and delay (by the last leaf's delay alone). A count
# that passes above one that fails is not taken, because a foot may carry
# fewer leaves than its figure.
proc ::leaves::figure {results vdd} {
    set counts [dict get $results run counts]
    set limit [dict get $results run growth_limit]
    set invariant [largest_passing $counts [list ::leaves::count_meets_invariant $results $vdd]]
    set delay [largest_passing $counts [list ::leaves::count_meets_delay $results $vdd $limit]]
    return [dict create figure [expr {min($invariant, $delay)}] invariant $invariant delay $delay \
        largest [lindex [lsort -integer $counts] end]]
}

proc ::leaves::count_meets_invariant {results vdd count} {
    return [invariant_met [dict get $results margins $count $vdd]]
}

proc ::leaves::count_meets_delay {results vdd limit count} {
    return [expr {[lindex [growth $results $count $vdd] 0] <= $limit}]
}

# Counts that pass both limits above the figure, which the figure leaves out
proc ::leaves::passing_above {results vdd} {
    set limit [dict get $results run growth_limit]
    set figure [dict get [figure $results $vdd] figure]
    return [lmap count [dict get $results run counts] {
        if {$count <= $figure || ![count_meets_invariant $results $vdd $count]
                || ![count_meets_delay $results $vdd $limit $count]} continue
        set count
    }]
}

# A count as the report prints it
proc ::leaves::shown {count {largest ""}} {
    if {$count == 0} {
        return none
    }
    if {$largest ne "" && $count == $largest} {
        return "$count (the largest count run)"
    }
    return $count
}

# The foot's rating from the figure at the judged supply
proc ::leaves::rating {results} {
    variable judged_supply
    variable cap
    set count [dict get [figure $results $judged_supply] figure]
    if {$count == 0} {
        error "[dict get $results path]: one leaf on the foot already fails at $judged_supply V, so the foot carries no leaf"
    }
    return [expr {min($count, $cap)}]
}

# Second opinion

# Piecewise-linear levels of one source: a list of {time level} at edges
proc ::leaves::source {name node edges vdd} {
    set ramp [::transitions::ramp]
    set points [list 0 0]
    set level 0
    foreach edge $edges {
        lassign $edge time next
        lappend points [::spice::number $time] [::spice::number [expr {$level * $vdd}]] \
            [::spice::number [expr {$time + $ramp}]] [::spice::number [expr {$next * $vdd}]]
        set level $next
    }
    return "$name $node 0 PWL([join $points { }])\n"
}

# Edge times of the second opinion in gaps: the leaf's B, then A, and the
# neighbours before A for the last leaf and after it for the first, then the
# same down for the fall
proc ::leaves::schedule {mode} {
    if {$mode eq "last"} {
        return {b {{1 1} {4 0}} neighbours {{2 1} {5 0}} a {{3 1} {6 0}} rise 3 fall 6}
    }
    return {b {{1 1} {4 0}} a {{2 1} {5 0}} neighbours {{3 1} {6 0}} rise 2 fall 5}
}

# A tree of count leaves on one foot, each neighbour on sources of its own, and
# the leaf's A and Z written out; built apart from the study's deck
proc ::leaves::opinion_deck {netlists count mode vdd} {
    variable cell
    variable opinion_steps
    set gap [::transitions::gap $vdd]
    set times [schedule [expr {$count == 1 ? "last" : $mode}]]
    set ports [dict get [::cells::function $cell] ports]
    set foot [dict get [::cells::fixture $cell] cell]
    set models [::spice::models]

    set text "* $cell, $count leaves on one $foot, $mode leaf, [::spice::number $vdd] V\n"
    append text ".lib \"[dict get $models library]\" mos_$::transitions::process\n"
    foreach netlist $netlists {
        append text ".include \"[file normalize $netlist]\"\n"
    }
    append text ".temp $::transitions::temp\n"
    append text "VDD VDD 0 [::spice::number $vdd]\nVNEIGHBOURS VNEIGHBOURS 0 [::spice::number $vdd]\nVSS VSS 0 0\n"
    foreach pin {a b} {
        append text [source V[string toupper $pin] [string toupper $pin] \
            [lmap edge [dict get $times $pin] {list [expr {[lindex $edge 0] * $gap}] [lindex $edge 1]}] $vdd]
    }
    set edges [lmap edge [dict get $times neighbours] {list [expr {[lindex $edge 0] * $gap}] [lindex $edge 1]}]
    for {set i 1} {$i < $count} {incr i} {
        append text [source VNA$i NA$i $edges $vdd] [source VNB$i NB$i $edges $vdd]
    }
    append text "XLEAF [join $ports { }] $cell\nCZ Z 0 [::spice::number [expr {$::transitions::load * 1e-12}]]\n"
    for {set i 1} {$i < $count} {incr i} {
        set renamed [dict create A NA$i B NB$i Z ZN$i VDD VNEIGHBOURS]
        set nodes [lmap port $ports {expr {[dict exists $renamed $port] ? [dict get $renamed $port] : $port}}]
        append text "XNEIGHBOUR$i [join $nodes { }] $cell\n"
    }
    append text "XFOOT P Q VDD VSS $foot\n"
    set stop [expr {7 * $gap}]
    append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
    append text "tran [::spice::number [expr {$gap / $opinion_steps}]] [::spice::number $stop] 0 [::spice::number [expr {$gap / $opinion_steps}]]\n"
    append text "wrdata waves.txt v(a) v(z)\nquit\n.endc\n.end\n"
    return $text
}

# Time at which a column first crosses level after from, rising or falling, by
# linear interpolation between points
proc ::leaves::crossing {times values level from direction} {
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times $i-1]
        set t1 [lindex $times $i]
        if {$t1 <= $from} continue
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        set crossed [expr {$direction eq "rise" ? $v0 < $level && $v1 >= $level : $v0 > $level && $v1 <= $level}]
        if {$crossed} {
            return [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    return ""
}

# Delays in ns of the second opinion's Z rise and fall from its waveform file
proc ::leaves::opinion_delays {path mode count vdd} {
    set text [::spice::read_text $path]
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "$path: no waveform"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != 3} {
        error "$path: the first line names [llength $header] columns, not time, v(a) and v(z)"
    }
    set times {}
    set a {}
    set z {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3 || ![::transitions::finite [lindex $words 0]]
                || ![::transitions::finite [lindex $words 1]] || ![::transitions::finite [lindex $words 2]]} {
            error "$path line $number cannot be read: $line"
        }
        lassign $words time va vz
        lappend times $time
        lappend a $va
        lappend z $vz
    }
    set gap [::transitions::gap $vdd]
    set times_of [schedule [expr {$count == 1 ? "last" : $mode}]]
    set half [expr {$vdd / 2.0}]
    set result {}
    foreach edge {rise fall} {
        set from [expr {[dict get $times_of $edge] * $gap}]
        set input [crossing $times $a $half $from $edge]
        set output ""
        if {$input ne ""} {
            set output [crossing $times $z $half $input $edge]
        }
        if {$input eq "" || $output eq "" || $output - $from >= $gap} {
            dict set result $edge none
        } else {
            dict set result $edge [expr {($output - $input) * 1e9}]
        }
    }
    return $result
}

# Write currents of the split leaf among count - 1 neighbours in one nominal op
# per side. The biases follow the plan's table: the writing stack's inputs on,
# both halves of x_ at VDD/2, the keeper gates at the old level of Z, and
# every neighbour's inputs at the level that holds that old Z.
proc ::leaves::current_deck {split_path netlists count vdd} {
    variable cell
    set models [::spice::models]
    set foot [dict get [::cells::fixture $cell] cell]
    set text "* $cell split, write currents among [expr {$count - 1}] neighbours, [::spice::number $vdd] V nominal\n"
    append text ".lib \"[dict get $models library]\" mos_$::transitions::process\n"
    append text ".include \"[file normalize $split_path]\"\n"
    foreach netlist $netlists {
        append text ".include \"[file normalize $netlist]\"\n"
    }
    append text ".temp $::transitions::temp\n"
    append text "VDD VDD 0 [::spice::number $vdd]\nVNEIGHBOURS VNEIGHBOURS 0 [::spice::number $vdd]\nVSS VSS 0 0\n"
    append text "VA A 0 0\nVB B 0 0\nVX x 0 0\nVXK xk 0 0\nVXU xu 0 0\nVXS xs 0 0\nVZK zk 0 0\n"
    append text "XLEAF A B P Q Z VDD VSS x xk xu xs zk ${cell}_split\n"
    for {set i 1} {$i < $count} {incr i} {
        append text "VNA$i NA$i 0 0\nVNB$i NB$i 0 0\nXNEIGHBOUR$i NA$i NB$i P Q ZN$i VNEIGHBOURS VSS $cell\n"
    }
    append text "XFOOT P Q VDD VSS $foot\n"
    append text ".control\nset num_threads=1\nset numdgt=9\n"
    set half [::spice::number [expr {$vdd / 2.0}]]
    set high [::spice::number $vdd]
    foreach {side inputs gate rest} [list pullup 0 $high 0 pulldown $high 0 $high] {
        set old $gate
        append text "alter va dc = $inputs\nalter vb dc = $inputs\nalter vx dc = $rest\nalter vzk dc = $gate\n"
        append text "alter vxk dc = $half\nalter vxu dc = $half\nalter vxs dc = $half\n"
        for {set i 1} {$i < $count} {incr i} {
            append text "alter vna$i dc = $old\nalter vnb$i dc = $old\n"
        }
        lassign [::invariant::keeper_sources $side] holding other
        append text "op\nlet keeper = $holding#branch\nlet stack = vxs#branch + $other#branch\n"
        append text "echo $::spice::tag $side keeper_ioff \$&keeper\necho $::spice::tag $side stack_ion \$&stack\ndestroy all\n"
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Nominal write currents from the op output, as side -> name -> magnitude
proc ::leaves::nominal_currents {text folder} {
    variable currents
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase $::spice::failure $line]} {
            error "$folder: ngspice line $number: [string trim $line]"
        }
        if {![string match "$::spice::tag *" $line]} continue
        if {![regexp "^$::spice::tag (pullup|pulldown) (\\w+) (\\S+)\\s*\$" $line -> side name value]
                || $name ni $currents || ![::transitions::finite $value]} {
            error "$folder: ngspice line $number cannot be read: [string trim $line]"
        }
        dict set result $side $name [expr {abs($value)}]
    }
    foreach side $::judge::sides {
        foreach name $currents {
            if {![dict exists $result $side $name]} {
                error "$folder: ngspice gave no $name on the $side side"
            }
        }
    }
    return $result
}

# Nominal currents against the Monte Carlo median, as {vdd count side name median nominal error met}
proc ::leaves::compare_currents {results vdd count nominal} {
    variable current_limit
    set rows {}
    dict for {side names} $nominal {
        dict for {name value} $names {
            if {![dict exists $results currents $count $vdd $side $name]} {
                lappend rows [list $vdd $count $side $name "" $value "" 1]
                continue
            }
            set median [dict get $results currents $count $vdd $side $name]
            set error [expr {$value / $median - 1}]
            lappend rows [list $vdd $count $side $name $median $value $error [expr {abs($error) <= $current_limit}]]
        }
    }
    return $rows
}

# Counts the second opinion runs at a supply: one leaf, the figure and one more
proc ::leaves::opinion_counts {figure} {
    return [lsort -unique -integer [list 1 [expr {max(1, $figure)}] [expr {$figure + 1}]]]
}

# Comparisons of the second opinion with the study, as
# {vdd count mode edge study opinion error met}
proc ::leaves::compare_delays {results vdd opinions} {
    variable delay_limit
    set rows {}
    dict for {count modes} $opinions {
        dict for {mode edges} $modes {
            dict for {edge opinion} $edges {
                if {![dict exists $results delays $count $mode $vdd $edge]} {
                    lappend rows [list $vdd $count $mode $edge "" $opinion "" 1]
                    continue
                }
                set record [dict get $results delays $count $mode $vdd $edge]
                set study [dict get $record delay_ns]
                if {$study eq "none" || $opinion eq "none"} {
                    lappend rows [list $vdd $count $mode $edge $study $opinion "" [expr {$study eq $opinion}]]
                    continue
                }
                set error [expr {$opinion / $study - 1}]
                lappend rows [list $vdd $count $mode $edge $study $opinion $error [expr {abs($error) <= $delay_limit}]]
            }
        }
    }
    return $rows
}

# The verdict of the delay limit at a count from the second opinion's delays
# against the study's, as {study opinion agree}; a study growth within the
# band of the limit agrees either way
proc ::leaves::compare_growth {results vdd opinions count} {
    variable growth_band
    set limit [dict get $results run growth_limit]
    set mode [expr {$count == 1 ? "alone" : "last"}]
    set worst ""
    foreach edge {rise fall} {
        set alone [dict get $opinions 1 alone $edge]
        set delay [dict get $opinions $count $mode $edge]
        set value [expr {$alone eq "none" || $delay eq "none" ? "Inf" : $delay / $alone - 1}]
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    set study ""
    if {[dict exists $results delays $count]} {
        set study [lindex [growth $results $count $vdd] 0]
    }
    if {$study eq ""} {
        return [list "" $worst 1]
    }
    set agree [expr {($study <= $limit) == ($worst <= $limit) || abs($study - $limit) <= $growth_band}]
    return [list $study $worst $agree]
}

proc ::leaves::check_main {options} {
    variable supplies
    variable cell
    variable modes
    variable delay_limit
    set results [read_results [dict get $options results]]

    # figures and the rating
    set lines {}
    foreach vdd [dict get $results run supplies] {
        set figure [figure $results $vdd]
        set largest [dict get $figure largest]
        lappend lines [format "leaves: %s V: %s leaves per foot (invariant alone %s, last leaf's delay alone %s)" $vdd \
            [shown [dict get $figure figure] $largest] [shown [dict get $figure invariant] $largest] \
            [shown [dict get $figure delay] $largest]]
    }
    puts [join $lines \n]
    set rating [rating $results]
    set drawn [::cells::rating $cell]
    if {$rating != $drawn} {
        error "the foot is rated for $drawn leaves in tcl/cells.tcl; leaves per foot gives $rating"
    }
    puts "leaves: the foot's rating of $drawn leaves is the figure at $::leaves::judged_supply V, capped at $::leaves::cap"

    # second opinion at one leaf, the figure and one more
    set work [dict get $options work]
    set netlists [::transitions::netlists [dict get $options netlists] $cell]
    set split [::invariant::split_cell [::invariant::canonical [::spice::read_text [lindex $netlists 0]]] $cell]
    set split_path [file join $work ${cell}_split.spice]
    file mkdir $work
    ::spice::write $split_path [dict get $split text]
    set runs {}
    foreach vdd [dict get $results run supplies] {
        set figure [dict get [figure $results $vdd] figure]
        foreach count [opinion_counts $figure] {
            foreach mode [count_modes $count] {
                set folder [file join $work [format n%d_%s_%s_V $count $mode $vdd]]
                ::spice::prepare $folder [opinion_deck $netlists $count $mode $vdd]
                file delete [file join $folder waves.txt]
                lappend runs [list $folder $vdd $count $mode]
            }
            set folder [file join $work [format n%d_currents_%s_V $count $vdd]]
            ::spice::prepare $folder [current_deck $split_path $netlists $count $vdd]
            lappend runs [list $folder $vdd $count currents]
        }
    }
    set outputs [::spice::run_all [lmap run $runs {lindex $run 0}] [dict get $options jobs]]
    set opinions {}
    set nominals {}
    foreach run $runs {
        lassign $run folder vdd count mode
        if {$mode eq "currents"} {
            dict set nominals $vdd $count [nominal_currents [dict get $outputs $folder] $folder]
            continue
        }
        if {[regexp -nocase -line $::spice::failure [dict get $outputs $folder] line]} {
            error "$folder: ngspice: [string trim $line]"
        }
        dict set opinions $vdd $count $mode [opinion_delays [file join $folder waves.txt] $mode $count $vdd]
    }

    set failed 0
    set compared 0
    set records {}
    foreach vdd [dict get $results run supplies] {
        foreach row [compare_delays $results $vdd [dict get $opinions $vdd]] {
            lassign $row vdd count mode edge study opinion error met
            lappend records [list opinion [dict create vdd $vdd count $count mode $mode edge $edge study $study \
                opinion [expr {$opinion eq "none" ? "none" : [format %.6g $opinion]}] met $met]]
            if {$study eq ""} {
                puts [format "leaves: %s V, %d leaves, %-5s Z %-4s second opinion %s ns (no study figure)" $vdd $count $mode $edge \
                    [expr {$opinion eq "none" ? "none" : [format %.4f $opinion]}]]
                continue
            }
            incr compared
            set shown [expr {$error eq "" ? "" : [format ", %+.2f%%" [expr {100 * $error}]]}]
            puts [format "leaves: %s V, %d leaves, %-5s Z %-4s study %s ns, second opinion %s ns%s %s" $vdd $count $mode $edge \
                $study [expr {$opinion eq "none" ? "none" : [format %.4f $opinion]}] $shown [expr {$met ? "within" : "DISAGREE"}]]
            if {!$met} {
                incr failed
            }
        }
        dict for {count nominal} [dict get $nominals $vdd] {
            foreach row [compare_currents $results $vdd $count $nominal] {
                lassign $row vdd count side name median value error met
                lappend records [list current [dict create vdd $vdd count $count side $side name $name \
                    median $median nominal [format %.6g $value] met $met]]
                if {$median eq ""} {
                    puts [format "leaves: %s V, %d leaves, %-8s %-11s nominal %.4g A (no study figure)" $vdd $count $side $name $value]
                    continue
                }
                puts [format "leaves: %s V, %d leaves, %-8s %-11s Monte Carlo median %.4g A, nominal %.4g A, %+.2f%% %s" \
                    $vdd $count $side $name $median $value [expr {100 * $error}] [expr {$met ? "within" : "DISAGREE"}]]
                incr compared
                if {!$met} {
                    incr failed
                }
            }
        }
        set figure [dict get [figure $results $vdd] figure]
        foreach count [opinion_counts $figure] {
            if {$count == 1} continue
            lassign [compare_growth $results $vdd [dict get $opinions $vdd] $count] study opinion agree
            lappend records [list growth [dict create vdd $vdd count $count \
                study [expr {$study eq "" ? "" : [format %.4g $study]}] opinion [format %.4g $opinion] agree $agree]]
            set shown [expr {$study eq "" ? "no study figure" : [format "study %+.1f%%" [expr {100 * $study}]]}]
            puts [format "leaves: %s V, %d leaves, last leaf's growth: %s, second opinion %+.1f%% %s" $vdd $count $shown \
                [expr {100 * $opinion}] [expr {$agree ? "agree" : "DISAGREE"}]]
            incr compared
            if {!$agree} {
                incr failed
            }
        }
    }
    puts "leaves: $compared second opinions, $failed disagree ([format %g [expr {100 * $delay_limit}]]% delay, [format %g [expr {100 * $::leaves::current_limit}]]% current)"
    if {$failed} {
        error "$failed second opinions disagree"
    }
    set out [dict get $options out]
    if {$out ne ""} {
        set text "# Generated by tclsh study/leaves.tcl check -results [dict get $options results] -netlists [dict get $options netlists] -out $out\n"
        append text "# date [clock format [clock seconds] -format %Y-%m-%d -gmt 1], commit [::transitions::commit]\n"
        foreach record $records {
            append text "[lindex $record 0] [list [lindex $record 1]]\n"
        }
        file mkdir [file dirname $out]
        ::spice::write $out.part $text
        file rename -force $out.part $out
    }
}

# Report

# Comparisons of the second opinion as a list of {word body}
proc ::leaves::read_opinions {path} {
    variable opinion_words
    set file [::records::read $path $opinion_words "not a line of the leaves-per-foot second opinion"]
    set keys {opinion {vdd count mode edge study opinion met} growth {vdd count study opinion agree}
        current {vdd count side name median nominal met}}
    set records {}
    foreach record [dict get $file records] {
        lassign $record word body where
        set wanted [dict get $keys $word]
        if {[lsort [dict keys $body]] ne [lsort $wanted]} {
            error "$where: the $word line has keys [dict keys $body], not [join $wanted { }]"
        }
        lappend records [list $word $body]
    }
    if {[llength $records] == 0} {
        error "$path: no comparison"
    }
    return $records
}

proc ::leaves::row {fields} {
    return "| [join $fields { | }] |"
}

proc ::leaves::delay_text {record} {
    if {![dict get $record written]} {
        return "not written"
    }
    return [format %.4g [dict get $record delay_ns]]
}

# Lines of the keeper report's section
proc ::leaves::section {results_path opinions_path} {
    variable growth_limit
    variable cap
    variable judged_supply
    variable cell
    set results [read_results $results_path]
    set opinions [read_opinions $opinions_path]
    set run [dict get $results run]
    set counts [dict get $run counts]
    set largest [lindex $counts end]
    set limit [format %g [expr {100 * [dict get $run growth_limit]}]]
    set foot [dict get [::cells::fixture $cell] cell]
    set rating [::cells::rating $cell]

    dict with run {}
    set smallest [lindex $counts 0]
    set lines [list "## Leaves per foot" ""]
    lappend lines {*}[split [string trim [subst -nocommands {
Several $cell leaves share one $foot. For N from $smallest to $largest we put N extracted leaves on one
extracted foot and ask two things of the leaf under test. It must meet every invariant condition while its
N - 1 neighbours hold the old state ($samples samples of $section from seed $first_seed, both forms), which
is the worst case for correctness. And the leaf that switches
last, after its neighbours have switched to the new state, may be at most $limit% slower than one leaf alone
on the foot (A last, Z rise and fall, $slew ns and $load pF, tt 25 C). That leaf sets a
completion tree's latency. Leaves per foot at a supply is the largest N up to which every count passes
both, and "none" where one leaf already fails. A count that passes above a failing one is not taken,
because a foot may carry fewer leaves than its figure.

The neighbours hold the state that the write must overturn, which is the worst case for a write and the
best for a hold. Neighbours in the other state leave the leaf's keeper on its foot alone, so the hold
of every count is bounded by the hold at one leaf in the tables below (review row R21).

The leaf that switches first, while its neighbours still hold, is much slower on a Z fall. Its delay is
given beside the last leaf's and judges nothing. It is the case that the leaf's Liberty describes, since a
timing tool must assume it. The neighbours run from a supply of their own, so the energy is that of the
leaf and its foot, the load's C V^2 included on a Z rise.
    }]] \n]
    lappend lines "" [row {supply {leaves per foot} {by the invariant alone} {by the last leaf's delay alone}}] [row {--- --- --- ---}]
    set below {}
    foreach vdd [dict get $run supplies] {
        set figure [figure $results $vdd]
        lappend lines [row [list "$vdd V" [shown [dict get $figure figure] $largest] \
            [shown [dict get $figure invariant] $largest] [shown [dict get $figure delay] $largest]]]
        if {[dict get $figure figure] < $rating} {
            lappend below "[shown [dict get $figure figure]] at $vdd V"
        }
    }
    foreach vdd [dict get $run supplies] {
        set above [passing_above $results $vdd]
        if {[llength $above]} {
            lappend lines "" "At $vdd V the counts [join $above {, }] pass both limits above a count that fails, and the figure leaves them out."
        }
    }
    set judged [dict get [figure $results $judged_supply] figure]
    lappend lines "" "The foot's rating is the figure at $judged_supply V capped at $cap, so $foot is rated for $rating leaves\
        (tcl/cells.tcl, which `make study` holds to this figure). Area per C-element divides the foot by $rating."
    if {$judged > $cap} {
        if {$judged == $largest} {
            lappend lines "At $judged_supply V the foot carries all $largest leaves of the largest count run, so the cap sets the rating."
        } else {
            lappend lines "At $judged_supply V the foot carries $judged leaves, so the cap sets the rating."
        }
    }
    if {[llength $below]} {
        lappend lines "The rating of $rating is above the figure at the lower supplies ([join $below {, }]): $rating leaves\
            on one foot at these supplies miss the invariant conditions that signoff/pending lists for $cell."
    }

    foreach vdd [dict get $run supplies] {
        lappend lines "" "### $vdd V" ""
        lappend lines [row {leaves {write, linear} {write, ln} {hold, linear} {hold, ln} {last leaf, Z rise (ns)} {Z fall (ns)} \
            growth {first leaf, Z rise (ns)} {Z fall (ns)} {last leaf, energy per Z rise / fall (fJ)} {first leaf (fJ)}}]
        lappend lines [row [lrepeat 12 ---]]
        foreach count $counts {
            set worst [worst_margins [dict get $results margins $count $vdd]]
            set fields [list $count]
            foreach key {write/linear write/ln hold/linear hold/ln} {
                lassign [dict get $worst $key] margin side
                set shown [format [expr {abs($margin) < 10 ? "%.3f" : "%.3g"}] $margin]
                if {$margin <= 1} {
                    set shown "**$shown** ($side)"
                }
                lappend fields $shown
            }
            set last [expr {$count == 1 ? "alone" : "last"}]
            set first [expr {$count == 1 ? "alone" : "first"}]
            set delays [dict get $results delays $count]
            lassign [growth $results $count $vdd] value edge
            set grown "not written"
            if {$value ne "Inf"} {
                set grown [format %+.1f%% [expr {100 * $value}]]
            }
            lappend fields [delay_text [dict get $delays $last $vdd rise]] [delay_text [dict get $delays $last $vdd fall]] \
                $grown [delay_text [dict get $delays $first $vdd rise]] [delay_text [dict get $delays $first $vdd fall]]
            foreach mode [list $last $first] {
                lappend fields "[format %.3g [dict get $delays $mode $vdd rise supply_fj]] / [format %.3g [dict get $delays $mode $vdd fall supply_fj]]"
            }
            lappend lines [row $fields]
        }
    }
    lappend lines "" "Margins are the worse side of each condition and form; a margin in bold misses, with its side.\
        Growth is the last leaf's worse edge against one leaf alone."

    # disturb
    set rating_count [::cells::rating $cell]
    set neighbour_count [expr {$rating_count - 1}]
    lappend lines "" "### A leaf holding while its neighbours switch" ""
    lappend lines {*}[split [string trim [subst -nocommands {
With $rating_count leaves on one foot, every leaf starts at the same level of Z. The leaf under test then holds
(A = 1, B = 0) into $::leaves::holding_load pF, and 1 ns later its $neighbour_count neighbours switch together into $::leaves::disturb_load pF each,
with an input edge of $::leaves::disturb_slew ns. Their keepers stay on until their loaded Z has moved, and pull the shared
foot node (Q when Z is held high, P when it is held low) towards the holding leaf's threshold. The
table gives the largest move of the holding leaf's Z and `x_` from their rails over 10 ns, as a share
of VDD, and the foot node's extreme. The figures judge nothing here: the tree's own transient row
judges this case on Z (step 7 of the plan).
    }]] \n]
    lappend lines "" [row {corner {Z held} {Z move} {`x_` move} {foot node (V)}}] [row [lrepeat 5 ---]]
    dict for {corner helds} [dict get $results disturbs] {
        foreach held {1 0} {
            set record [dict get $helds $held]
            lappend lines [row [list "$corner, [dict get $record vdd] V" [expr {$held ? "high" : "low"}] \
                [format %.1f%% [expr {100 * [dict get $record z_move]}]] [format %.1f%% [expr {100 * [dict get $record state_move]}]] \
                "[format %.3f [dict get $record foot_v]] ([expr {$held ? "Q peak" : "P trough"}])"]]
        }
    }

    # second opinion
    set delay_share [format %g [expr {100 * $::leaves::delay_limit}]]
    set band [format %g [expr {100 * $::leaves::growth_band}]]
    set current_share [format %g [expr {100 * $::leaves::current_limit}]]
    lappend lines "" "### Second opinion" ""
    lappend lines {*}[split [string trim [subst -nocommands {
At each supply the tree is simulated again at one leaf, at the figure and at one more, in decks built apart
from the study's. In a transient every neighbour has sources of its own, ngspice writes the waveforms out,
and the crossings are found by linear interpolation at half the study's time step. Every delay must lie
within $delay_share% of the study's, and the last leaf's growth on the same side of the $limit% limit unless the
study's growth is within $band point of it. The write currents that the invariant judges (keeper Ioff and
stack Ion on both sides, with the neighbours at the old state) come from one nominal operating point of
the split leaf and must lie within $current_share% of the Monte Carlo median, exp(mean of ln I). `make study` fails
on any disagreement. A count past the largest run has no study figure, and its figures are printed only.
    }]] \n]
    lappend lines "" [row {supply leaves {leaf or side} {figure} {study} {second opinion} verdict}] [row [lrepeat 7 ---]]
    foreach record $opinions {
        lassign $record word body
        dict with body {}
        if {$word eq "current"} {
            set verdict [expr {$median eq "" ? "no study figure" : ($met ? "within" : "DISAGREE")}]
            set label [dict get {keeper_ioff {keeper Ioff (A)} stack_ion {stack Ion (A)}} $name]
            lappend lines [row [list "$vdd V" $count $side $label [expr {$median eq "" ? "-" : $median}] $nominal $verdict]]
        } elseif {$word eq "opinion"} {
            set verdict [expr {$study eq "" ? "no study figure" : ($met ? "within" : "DISAGREE")}]
            lappend lines [row [list "$vdd V" $count $mode "Z $edge (ns)" [expr {$study eq "" ? "-" : $study}] $opinion $verdict]]
        } else {
            set shown [expr {$study eq "" ? "-" : [format %+.1f%% [expr {100 * $study}]]}]
            lappend lines [row [list "$vdd V" $count last "growth, worse edge" $shown [format %+.1f%% [expr {100 * $opinion}]] \
                [expr {$agree ? "agree" : "DISAGREE"}]]]
        }
    }

    # run
    set commit [expr {[dict get $results commit] eq "" ? "not recorded" : [dict get $results commit]}]
    lappend lines "" [row {{} run}] [row {--- ---}]
    lappend lines [row [list command "`[dict get $results command]`"]]
    lappend lines [row [list date [dict get $results date]]]
    lappend lines [row [list commit $commit]]
    return $lines
}

# Command line

proc ::leaves::options {arguments} {
    variable usage
    set arguments [lassign $arguments action]
    if {$action ni {run check}} {
        error "no action run or check\n$usage"
    }
    set options [dict create action $action netlists "" out "" results "" samples 200 jobs 1 work build/study/leaves/work]
    set allowed [dict get {run {netlists out samples jobs work} check {results netlists jobs work out}} $action]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        set key [string range $word 1 end]
        if {![string match -* $word] || $key ni $allowed || [llength $arguments] == 0} {
            error "bad option $word\n$usage"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    foreach key [dict get {run {netlists out} check {results netlists}} $action] {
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
    return $options
}

proc ::leaves::main {arguments} {
    set options [options $arguments]
    if {[dict get $options action] eq "run"} {
        run_main $options
    } else {
        check_main $options
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::leaves::main $argv} message]} {
        puts stderr "leaves: $message"
        exit 1
    }
}
