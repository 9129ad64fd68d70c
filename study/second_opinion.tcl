#!/usr/bin/env tclsh
# Second opinions on the keeper study's mismatch and invariant figures

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl cells.tcl]
source [file join $root tcl spice.tcl]
source [file join $root study judge.tcl]

namespace eval ::second_opinion {
    variable usage "usage: tclsh study/second_opinion.tcl \[-work DIR\] \[-samples N\] \[-section NAME\] \[-results FILE\] \[-netlist FILE\] \[mismatch\] \[invariant\]"

    # Single devices as the keeper study uses them. Sizes in um, levels in
    # fractions of vdd. The PMOS has its source and bulk on vdd.
    variable devices {
        foot_nmos   {type nmos w 0.15 l 1.30 vdd 1.2  gate 1 drain 0.5}
        foot_pmos   {type pmos w 0.15 l 1.30 vdd 1.2  gate 0 drain 0.5}
        keeper_nmos {type nmos w 0.15 l 0.13 vdd 0.45 gate 1 drain 0.1}
    }

    variable samples 200
    variable first_seed 1
    variable section mos_tt_mismatch
    variable nominal mos_tt
    variable temp 25

    # Largest ratio, either way round, between the two opinions
    variable sigma_limit 1.30
    variable mean_limit 1.15

    # Central differences: gate in volts, width, length and mobility factor relative
    variable gate_step 0.005
    variable relative_step 0.01

    # Invariant figures checked against the schematic
    variable cell olka_c2_wk_1
    variable vdd 1.2
    variable side pullup
    variable state_node x_
}

# Kit mismatch

# Mismatch sigmas of a section of the kit's MOS library, as
# type -> {delvto V factuo 1 dw m dl m}. The section's included files must
# scale them exactly as assumed here: delvto and factuo over sqrt(m W L) in
# um, dw and dl as absolute sigmas on W and L.
proc ::second_opinion::kit_mismatch {section} {
    set library [dict get [::spice::models] library]
    set text [::spice::read_text $library]
    set pattern "(?iw)^\\s*\\.lib\\s+[string tolower $section]\\s*\$(.*?)^\\s*\\.endl\\s+[string tolower $section]\\s*\$"
    if {![regexp $pattern $text -> body]} {
        error "no section $section in $library"
    }

    set texts [list $body]
    foreach {line name} [regexp -all -inline -line {^\s*\.include\s+"?([^"\s]+)"?\s*$} $body] {
        lappend texts [::spice::read_text [file join [file dirname $library] $name]]
    }
    set params {}
    set forms ""
    foreach part $texts {
        foreach {line name value} [regexp -all -inline -line {^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$} $part] {
            dict set params [string tolower $name] $value
        }
        append forms [string map {" " "" \t ""} [string tolower $part]]
    }

    set result {}
    foreach type {nmos pmos} {
        set prefix sg13g2_lv_${type}
        foreach term {delvto factuo dw dl} {
            set name ${prefix}_${term}_mm
            if {![dict exists $params $name]} {
                error "section $section sets no $name, so it has no mismatch for $type"
            }
            set value [dict get $params $name]
            if {![string is double -strict $value] || $value < 0} {
                error "section $section sets $name to \"$value\""
            }
            dict set result $type $term $value
        }
        set gate "(mm_ok!=1?0:1))"
        foreach form [list \
                "w='agauss(w,${prefix}_dw_mm,$gate" \
                "l='agauss(l,${prefix}_dl_mm,$gate" \
                "delvto='agauss(0,${prefix}_delvto_mm/sqrt(m*l*w*1e12),$gate" \
                "factuo='agauss(1,${prefix}_factuo_mm/sqrt(m*l*w*1e12),$gate"] {
            if {[string first $form $forms] < 0} {
                error "section $section does not scale its $type mismatch as $form"
            }
        }
    }
    return $result
}

# Device decks

# Sources and the device of one case, all on nodes of its own
proc ::second_opinion::device_lines {name device} {
    set vdd [dict get $device vdd]
    set type [dict get $device type]
    set text "V${name}_d d_$name 0 [::spice::number [expr {[dict get $device drain] * $vdd}]]\n"
    append text "V${name}_g g_$name 0 [::spice::number [expr {[dict get $device gate] * $vdd}]]\n"
    if {$type eq "nmos"} {
        set rail 0
    } elseif {$type eq "pmos"} {
        set rail s_$name
        append text "V${name}_s s_$name 0 [::spice::number $vdd]\n"
    } else {
        error "device $name is of type \"$type\"; expected nmos or pmos"
    }
    append text "XM_$name d_$name g_$name $rail $rail sg13_lv_$type w=[dict get $device w]u l=[dict get $device l]u ng=1 m=1\n"
    return $text
}

proc ::second_opinion::header {title section devices} {
    set models [::spice::models]
    set text "* $title\n"
    append text ".lib \"[dict get $models library]\" $section\n"
    append text ".temp $::second_opinion::temp\n"
    dict for {name device} $devices {
        append text [device_lines $name $device]
    }
    return $text
}

proc ::second_opinion::echo_currents {point devices} {
    set text ""
    dict for {name device} $devices {
        append text "echo $::spice::tag $point $name \$&i(v${name}_d)\n"
    }
    return $text
}

# Nominal deck: the operating point, then each parameter a step either side
# of it. Instance parameters of the kit's inner PSP device are altered
# directly, so that w, l and factuo are the very ones the mismatch draws.
proc ::second_opinion::sensitivity_deck {devices} {
    variable nominal
    variable gate_step
    variable relative_step
    set text [header "Sensitivities of single devices, section $nominal" $nominal $devices]
    append text ".control\nset num_threads=1\nop\n"
    append text [echo_currents 0 $devices]
    set point 1
    foreach parameter {gate w l factuo} {
        foreach sign {1 -1} {
            set restore ""
            dict for {name device} $devices {
                set inner @n.xm_$name.nsg13_lv_[dict get $device type]
                switch $parameter {
                    gate {
                        set level [expr {[dict get $device gate] * [dict get $device vdd]}]
                        append text "alter v${name}_g dc = [::spice::number [expr {$level + $sign * $gate_step}]]\n"
                        append restore "alter v${name}_g dc = [::spice::number $level]\n"
                    }
                    factuo {
                        append text "alter ${inner}\[factuo\] = [::spice::number [expr {1 + $sign * $relative_step}]]\n"
                        append restore "alter ${inner}\[factuo\] = 1\n"
                    }
                    default {
                        set size [expr {[dict get $device $parameter] * 1e-6}]
                        append text "alter ${inner}\[$parameter\] = [::spice::number [expr {$size * (1 + $sign * $relative_step)}]]\n"
                        append restore "alter ${inner}\[$parameter\] = [::spice::number $size]\n"
                    }
                }
            }
            append text "op\n[echo_currents $point $devices]$restore"
            incr point
        }
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Monte Carlo deck: one operating point per seed, fresh mismatch at each reset
proc ::second_opinion::monte_carlo_deck {devices section samples first} {
    set text [header "Monte Carlo of single devices, section $section, seeds $first to [expr {$first + $samples - 1}]" $section $devices]
    append text ".control\nset num_threads=1\n"
    append text "let seed = $first\nlet point = 0\n"
    append text "while point < $samples\nsetseed \$&seed\nreset\nop\n"
    append text [echo_currents {$&point} $devices]
    append text "let seed = seed + 1\nlet point = point + 1\nend\n"
    append text "quit\n.endc\n.end\n"
    return $text
}

proc ::second_opinion::run {folder deck points names} {
    file delete -force $folder
    ::spice::prepare $folder $deck
    set output [dict get [::spice::run_all [list $folder] 1] $folder]
    return [::spice::parse $output $points $names]
}

# Sensitivities per device: gm/Id in 1/V, and d ln I / d ln x for w, l and factuo
proc ::second_opinion::sensitivities {devices folder} {
    variable gate_step
    variable relative_step
    set names [dict keys $devices]
    set figures [run $folder [sensitivity_deck $devices] 9 $names]
    set result {}
    foreach name $names {
        set currents [lmap point {0 1 2 3 4 5 6 7 8} {
            expr {abs([dict get $figures $point $name])}
        }]
        lassign $currents current gate_up gate_down w_up w_down l_up l_down u_up u_down
        if {$current <= 0} {
            error "device $name carries no current at its bias"
        }
        set gate_sign [expr {[dict get $devices $name type] eq "nmos" ? 1 : -1}]
        dict set result $name current $current
        dict set result $name gm_id [expr {$gate_sign * log($gate_up / $gate_down) / (2 * $gate_step)}]
        dict set result $name w [expr {log($w_up / $w_down) / (2 * $relative_step)}]
        dict set result $name l [expr {log($l_up / $l_down) / (2 * $relative_step)}]
        dict set result $name factuo [expr {log($u_up / $u_down) / (2 * $relative_step)}]

        # An alter that missed its device leaves the current as it was
        foreach parameter {gm_id w l factuo} {
            if {[dict get $result $name $parameter] == 0} {
                error "device $name: the $parameter step did not move the current"
            }
        }
    }
    return $result
}

# Pelgrom

# Relative sigma of the current from the four mismatch terms in quadrature,
# each kit sigma times the current's sensitivity in the nominal model. The
# width is not taken as acting one to one, because the minimum keeper near
# threshold loses current as it widens (d ln I / d ln W about -2.6 at 0.45 V).
proc ::second_opinion::pelgrom {device sensitivity mismatch} {
    set sigmas [dict get $mismatch [dict get $device type]]
    set w [dict get $device w]
    set l [dict get $device l]
    set root_area [expr {sqrt($w * $l)}]
    set terms [dict create \
        delvto [expr {[dict get $sensitivity gm_id] * [dict get $sigmas delvto] / $root_area}] \
        dw [expr {abs([dict get $sensitivity w]) * [dict get $sigmas dw] / ($w * 1e-6)}] \
        dl [expr {abs([dict get $sensitivity l]) * [dict get $sigmas dl] / ($l * 1e-6)}] \
        factuo [expr {abs([dict get $sensitivity factuo]) * [dict get $sigmas factuo] / $root_area}]]
    set total 0.0
    dict for {term value} $terms {
        set total [expr {$total + $value * $value}]
    }
    set total [expr {sqrt($total)}]
    set shares [dict map {term value} $terms {expr {$value * $value / ($total * $total)}}]
    return [dict create sigma $total terms $terms shares $shares]
}

# Monte Carlo statistics per device: mean, relative sigma and sigma of ln I
proc ::second_opinion::monte_carlo {devices section samples first folder} {
    if {$samples < 2} {
        error "a Monte Carlo needs at least 2 samples, not $samples"
    }
    set names [dict keys $devices]
    set figures [run $folder [monte_carlo_deck $devices $section $samples $first] $samples $names]
    set result {}
    foreach name $names {
        set values {}
        for {set point 0} {$point < $samples} {incr point} {
            set value [expr {abs([dict get $figures $point $name])}]
            if {$value <= 0} {
                error "device $name carries no current in sample [expr {$first + $point}]"
            }
            lappend values $value
        }
        dict set result $name [statistics $values]
    }
    return $result
}

# Deviations are taken from the first sample, so that equal samples give a
# sigma of exactly zero rather than rounding noise
proc ::second_opinion::statistics {values} {
    set count [llength $values]
    set first [lindex $values 0]
    set log_first [expr {log($first)}]
    set shifts [lmap value $values {expr {$value - $first}}]
    set log_shifts [lmap value $values {expr {log($value) - $log_first}}]
    set shift [expr {[tcl::mathop::+ {*}$shifts] / double($count)}]
    set log_shift [expr {[tcl::mathop::+ {*}$log_shifts] / double($count)}]
    set square 0.0
    set log_square 0.0
    foreach value $shifts log $log_shifts {
        set square [expr {$square + ($value - $shift) ** 2}]
        set log_square [expr {$log_square + ($log - $log_shift) ** 2}]
    }
    set mean [expr {$first + $shift}]
    return [dict create samples $count mean $mean \
        sigma [expr {sqrt($square / ($count - 1)) / $mean}] \
        ln_sigma [expr {sqrt($log_square / ($count - 1))}]]
}

# Two opinions agree when neither exceeds the other by more than the limit.
# A zero against a nonzero never agrees.
proc ::second_opinion::agree {first second limit} {
    if {$first <= 0 || $second <= 0} {
        return [expr {$first == $second}]
    }
    return [expr {max($first / $second, $second / $first) <= $limit}]
}

# Both opinions for every device; each entry carries its verdict
proc ::second_opinion::check_mismatch {devices section samples first work} {
    variable sigma_limit
    set mismatch [kit_mismatch mos_tt_mismatch]
    set sensitivity [sensitivities $devices [file join $work nominal]]
    set simulated [monte_carlo $devices $section $samples $first [file join $work monte_carlo]]
    set result {}
    dict for {name device} $devices {
        set hand [pelgrom $device [dict get $sensitivity $name] $mismatch]
        set figures [dict get $simulated $name]
        dict set result $name [dict create device $device \
            sensitivity [dict get $sensitivity $name] pelgrom $hand monte_carlo $figures \
            agree [agree [dict get $hand sigma] [dict get $figures sigma] $sigma_limit]]
    }
    return $result
}

# Invariant results

# The one current of a cell, supply, side and name (pattern -), from the judge's reading
proc ::second_opinion::find_current {results cell vdd side name} {
    set supply [::judge::supply_of [dict get $results run] $vdd]
    if {$supply eq "" || ![dict exists $results table $cell $supply $side $name -]} {
        error "[dict get $results path]: no $name of $cell at $vdd V, side $side"
    }
    return [dict get $results table $cell $supply $side $name -]
}

# Schematic split

# The cell's schematic subcircuit as CELL_split, with M-lines as kit
# X-instances. Keeper devices (gate on the output, a terminal on the state
# node) take their state terminal to port xk and their gate to zk, and stack
# devices (gate on an input) take theirs to xs. The state node stays a port,
# so that the output inverter can be held at the state that goes with zk.
proc ::second_opinion::split_netlist {path cell} {
    variable state_node
    set function [::cells::logic $cell]
    set output [dict get $function output]
    set inputs [dict get $function inputs]
    set text [string map {"\n+" " "} [::spice::read_text $path]]
    set pattern "(?iw)^\\.subckt\\s+$cell\\s+(\[^\\n\]*)\\n(.*?)^\\.ends"
    if {![regexp $pattern $text -> ports body]} {
        error "$path has no subcircuit $cell"
    }
    set ports [string trim $ports]
    if {$ports ne [dict get $function ports]} {
        error "$cell in $path has ports \"$ports\"; tcl/cells.tcl gives \"[dict get $function ports]\""
    }

    set lines {}
    set keepers 0
    set stacks 0
    foreach line [split $body \n] {
        if {![regexp -nocase {^m} $line]} {
            lappend lines $line
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 6} {
            error "$path: cannot read \"$line\""
        }
        lassign $fields name drain gate source bulk
        set on_state [expr {$state_node in [list $drain $source]}]
        if {$on_state && $gate eq $output} {
            set state xk
            set gate zk
            incr keepers
        } elseif {$on_state && $gate in $inputs} {
            set state xs
            incr stacks
        } else {
            set state $state_node
        }
        set drain [expr {$drain eq $state_node ? $state : $drain}]
        set source [expr {$source eq $state_node ? $state : $source}]
        lappend lines [join [concat X$name $drain $gate $source $bulk [lrange $fields 5 end]] " "]
    }
    if {$keepers == 0 || $stacks == 0} {
        error "$cell in $path has $keepers keeper and $stacks stack devices on $state_node"
    }
    return ".subckt ${cell}_split $ports $state_node xk xs zk\n[string trim [join $lines \n]]\n.ends\n"
}

# One operating point at the invariant's bias for a side: the keeper on at its
# held level with xk at vdd/2, the stack's write inputs on with xs at vdd/2
proc ::second_opinion::operating_point {path cell vdd side folder} {
    variable nominal
    set function [::cells::logic $cell]
    switch $side {
        pullup {set held 1}
        pulldown {set held 0}
        default {error "side \"$side\"; expected pullup or pulldown"}
    }
    set write [expr {1 - $held}]
    set vector {}
    foreach name [dict get $function inputs] {
        dict set vector $name $write
    }
    if {[::cells::standing $cell $vector] ne $write} {
        error "$cell does not force [dict get $function output] to $write with every input at $write"
    }

    set models [::spice::models]
    set text "* $cell keeper and stack currents at one operating point, side $side, $vdd V\n"
    append text ".lib \"[dict get $models library]\" $nominal\n.temp $::second_opinion::temp\n"
    append text [split_netlist $path $cell]
    set half [::spice::number [expr {$vdd / 2.0}]]
    append text "VVDD VDD 0 [::spice::number $vdd]\nVVSS VSS 0 0\n"
    foreach name [dict get $function inputs] {
        append text "V$name $name 0 [::spice::number [expr {$write * $vdd}]]\n"
    }
    append text "Vzk zk 0 [::spice::number [expr {$held * $vdd}]]\n"
    append text "Vstate state 0 [::spice::number [expr {(1 - $held) * $vdd}]]\n"
    append text "Vxk xk 0 $half\nVxs xs 0 $half\n"
    set ports [concat [dict get $function ports] state xk xs zk]
    append text "X1 $ports ${cell}_split\n"
    append text ".control\nset num_threads=1\nop\n"
    append text "echo $::spice::tag 0 keeper_ioff \$&i(vxk)\n"
    append text "echo $::spice::tag 0 stack_ion \$&i(vxs)\n"
    append text "quit\n.endc\n.end\n"
    set figures [run $folder $text 1 {keeper_ioff stack_ion}]
    return [dict create keeper_ioff [expr {abs([dict get $figures 0 keeper_ioff])}] \
        stack_ion [expr {abs([dict get $figures 0 stack_ion])}]]
}

# Invariant means of the keeper and stack currents against the operating point
proc ::second_opinion::check_invariant {results_path netlist work} {
    variable cell
    variable vdd
    variable side
    variable mean_limit
    set results [::judge::read_results $results_path]
    set single [operating_point $netlist $cell $vdd $side [file join $work operating_point]]
    set result {}
    foreach name {keeper_ioff stack_ion} {
        set mean [dict get [find_current $results $cell $vdd $side $name] mean]
        set value [dict get $single $name]
        dict set result $name [dict create mean $mean single $value \
            agree [agree $mean $value $mean_limit]]
    }
    return $result
}

# Main

proc ::second_opinion::options {arguments} {
    variable usage
    variable samples
    variable section
    set options [dict create work build/study/second_opinion samples $samples section $section \
        results build/study/invariant/results.txt netlist "" checks {}]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word in {mismatch invariant}} {
            dict lappend options checks $word
            continue
        }
        set key [string range $word 1 end]
        if {![string match -* $word] || $key ni {work samples section results netlist} || [llength $arguments] == 0} {
            error "bad argument $word\n$usage"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    if {![string is integer -strict [dict get $options samples]] || [dict get $options samples] < 2} {
        error "-samples must be a count of at least 2"
    }
    if {[dict get $options checks] eq ""} {
        dict set options checks {mismatch invariant}
    }
    return $options
}

proc ::second_opinion::main {arguments} {
    variable devices
    variable first_seed
    variable sigma_limit
    variable mean_limit
    variable cell
    variable vdd
    variable side
    set options [options $arguments]
    set work [dict get $options work]
    set failed 0

    if {"mismatch" in [dict get $options checks]} {
        set section [dict get $options section]
        set samples [dict get $options samples]
        set checks [check_mismatch $devices $section $samples $first_seed $work]
        puts "second_opinion: Pelgrom against Monte Carlo ($section, seeds $first_seed to [expr {$first_seed + $samples - 1}]), relative sigma of the current"
        dict for {name check} $checks {
            set device [dict get $check device]
            set hand [dict get $check pelgrom]
            set simulated [dict get $check monte_carlo]
            set sensitivity [dict get $check sensitivity]
            set shares [dict get $hand shares]
            puts [format "  %-12s %s %.2fx%.2f um at %s V: Pelgrom %.2f%%, Monte Carlo %.2f%% (ln %.2f%%), ratio %.3f, %s" \
                $name [dict get $device type] [dict get $device w] [dict get $device l] [dict get $device vdd] \
                [expr {100 * [dict get $hand sigma]}] [expr {100 * [dict get $simulated sigma]}] \
                [expr {100 * [dict get $simulated ln_sigma]}] \
                [expr {[dict get $simulated sigma] / [dict get $hand sigma]}] \
                [expr {[dict get $check agree] ? "agree" : "DISAGREE"}]]
            puts [format "  %-12s terms delvto %.2f%% (%.0f%%), dw %.2f%% (%.0f%%), dl %.3f%% (%.1f%%), factuo %.2f%% (%.0f%%)" "" \
                {*}[concat {*}[lmap term {delvto dw dl factuo} {
                    list [expr {100 * [dict get $hand terms $term]}] [expr {100 * [dict get $shares $term]}]
                }]]]
            puts [format "  %-12s nominal %.4g A, gm/Id %.2f /V, d ln I / d ln of w %.3f, l %.3f, factuo %.3f, Monte Carlo mean %.4g A" "" \
                [dict get $sensitivity current] [dict get $sensitivity gm_id] [dict get $sensitivity w] \
                [dict get $sensitivity l] [dict get $sensitivity factuo] [dict get $simulated mean]]
            if {![dict get $check agree]} {
                set failed 1
            }
        }
    }

    if {"invariant" in [dict get $options checks]} {
        set netlist [dict get $options netlist]
        if {$netlist eq ""} {
            set netlist [file join build spice $cell.spice]
        }
        set checks [check_invariant [dict get $options results] $netlist $work]
        puts "second_opinion: invariant means of $cell at $vdd V, side $side, against one operating point of the schematic"
        dict for {name check} $checks {
            puts [format "  %-12s mean %.4g A, operating point %.4g A, ratio %.3f, %s" $name \
                [dict get $check mean] [dict get $check single] \
                [expr {[dict get $check mean] / [dict get $check single]}] \
                [expr {[dict get $check agree] ? "agree" : "DISAGREE"}]]
            if {![dict get $check agree]} {
                set failed 1
            }
        }
    }

    puts "second_opinion: limits $sigma_limit on sigma, $mean_limit on means, [expr {$failed ? "FAILED" : "passed"}]"
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    if {[catch {::second_opinion::main $argv} failed]} {
        puts stderr "second_opinion: $failed"
        exit 1
    }
    exit $failed
}
