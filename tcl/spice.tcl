# ngspice decks, the worker pool and result parsing for the OLKA bench scripts
namespace eval ::spice {
    variable kit ihp-sg13g2
    variable tag olka_result

    # ngspice output lines that mean a run or a measure failed
    variable failure {\mfailed\M|^\s*error|\merror:|fatal|unable to find|singular|timestep too small|no such vector|aborted}
    variable setup_ramp 20e-12

    # constraint decks: a bisection inside ngspice for each pair of slews, on
    # the output level at the end of the run, over this many rounds and this
    # bracket either side. The bracket ends are checked first, and a bracket
    # that does not hold gives bracketed 0.
    variable bisections 12
    variable bracket 1.5e-9

    # inout charge runs: settle time before the first edge, and each edge's window
    variable pin_start 1e-9
    variable pin_window 2e-9

    # small-signal runs of a cell with no logic, at this frequency and a decade above
    variable ac_frequency 1e6
}

# Corners and kit

# Read kit and corners from a limits file; only the keys we use are taken
proc ::spice::read_config {path} {
    if {![file readable $path]} {
        error "cannot read configuration $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set config [dict create path $path kit "" corners {}]
    set corners {}
    set section top
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[regexp {^\[+([^\]]*)\]+$} $line -> name]} {
            set section $name
            if {$name eq "corner"} {
                lappend corners {}
            }
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: cannot read \"$line\""
        }
        regexp {^"(.*)"$} $value -> value
        if {$section eq "corner"} {
            lset corners end [dict replace [lindex $corners end] $key $value]
        } elseif {$section eq "top" && $key eq "kit"} {
            dict set config kit $value
        }
    }
    foreach corner $corners {
        if {![dict exists $corner name]} {
            error "$path: a corner has no name"
        }
        dict set config corners [dict get $corner name] $corner
    }
    return $config
}

# Corner dict (process vdd temp library); fails on a kit we have no models for
proc ::spice::corner {config name} {
    variable kit
    set path [dict get $config path]
    if {[dict get $config kit] ne $kit} {
        error "$path: kit \"[dict get $config kit]\" is not supported; the characteriser knows only $kit"
    }
    if {![dict exists $config corners $name]} {
        error "$path: no corner $name"
    }
    set corner [dict get $config corners $name]
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} {
            error "corner $name has no $key"
        }
    }
    dict set corner name $name
    dict set corner library [library_name $name [dict get $corner vdd] [dict get $corner temp]]
    return $corner
}

# Library name in the kit's pattern, e.g. olka_fast_1p32V_m40C
proc ::spice::library_name {name vdd temp} {
    set volts [string map {. p} [format %.2f $vdd]]
    set degrees [string map {- m} [format %d [expr {int($temp)}]]]
    return "olka_${name}_${volts}V_${degrees}C"
}

proc ::spice::models {} {
    variable kit
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set root [file join $env(PDK_ROOT) $kit libs.tech ngspice]
    set library [file join $root models cornerMOSlv.lib]
    if {![file readable $library]} {
        error "cannot read $library"
    }
    set osdi {}
    foreach name {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        set path [file join $root osdi $name]
        if {![file readable $path]} {
            error "cannot read $path"
        }
        lappend osdi $path
    }
    return [dict create library $library osdi $osdi]
}

# Run folders

proc ::spice::prepare {folder deck} {
    file mkdir $folder
    set models [models]
    set init "set num_threads=1\n"
    foreach path [dict get $models osdi] {
        append init "osdi '$path'\n"
    }
    write [file join $folder .spiceinit] $init
    write [file join $folder deck.cir] $deck
}

proc ::spice::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc ::spice::write {path text} {
    set file [open $path w]
    fconfigure $file -translation lf
    puts -nonewline $file $text
    close $file
}

# Numbers in SPICE form, without trailing noise
proc ::spice::number {value} {
    return [format %.6g $value]
}

# A SPICE number with an optional scale suffix, e.g. 1.3u
proc ::spice::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        error "cannot read \"$text\" as a number"
    }
    set scale [expr {$suffix eq "" ? 1 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$number * $scale}]
}

# Deck parts

# Netlists: the cell's own, then its fixture's if it has one
proc ::spice::header {title corner netlists} {
    set models [models]
    set text "* $title\n"
    append text ".lib \"[dict get $models library]\" mos_[dict get $corner process]\n"
    foreach netlist $netlists {
        append text ".include \"[file normalize $netlist]\"\n"
    }
    append text ".temp [dict get $corner temp]\n"
    return $text
}

# The cell as X1 and its fixture as XF. Fixture ports on a node in open are
# left on a node of their own. With probe, zero-volt sources Vleaf_NODE sit
# between the cell and each node it shares with the fixture, so that the
# cell's own currents can be read apart from the fixture's. With neighbours,
# the fixture is the cell's full surroundings at its rating instead of XF.
proc ::spice::instance {cell {open {}} {probe 0} {neighbours 0}} {
    set ports [dict get [::cells::function $cell] ports]
    set fixture [::cells::fixture $cell]
    if {$fixture eq ""} {
        return "X1 $ports $cell\n"
    }
    set nodes [dict get $fixture nodes]
    set text ""
    if {$probe} {
        set ports [lmap port $ports {expr {$port in $nodes ? "leaf_$port" : $port}}]
        foreach node $nodes {
            append text "Vleaf_$node $node leaf_$node 0\n"
        }
    }
    set text "X1 $ports $cell\n$text"
    if {$neighbours} {
        return "$text[surroundings $cell $open]"
    }
    append text "XF [free_nodes $nodes $open] [dict get $fixture cell]\n"
    return $text
}

proc ::spice::free_nodes {nodes open} {
    return [lmap node $nodes {expr {$node in $open ? "free_$node" : $node}}]
}

# Surroundings of a cell with a fixture, as signoff's fixture gives them too:
# the foot, and rating - 1 neighbours on the same nodes. The neighbours'
# inputs follow the cell's output through a VCVS, so they hold its old state
# before each edge and load the output with nothing. Their VDD is a VCVS copy
# of VDD, which draws no current from it, so the neighbours' supply current
# never reaches the cell's VDD. Both sources return to VSS, so that current
# closes there and never passes the deck's VSS source either. Nodes in open
# become free_NODE for foot and neighbours alike. A cell with no fixture has
# none.
proc ::spice::surroundings {cell {open {}}} {
    set fixture [::cells::fixture $cell]
    if {$fixture eq ""} {
        return ""
    }
    set rating [::cells::rating $cell]
    set function [::cells::logic $cell]
    set inputs [dict get $function inputs]
    set output [dict get $function output]
    set ports [dict get $function ports]
    foreach supply {VDD VSS} {
        if {$supply ni $ports} {
            error "cell $cell has no $supply, so its neighbours have no supply"
        }
    }

    # neighbours with every input at the output's level must stay there
    foreach old {0 1} {
        set vector [dict create]
        foreach name $inputs {
            dict set vector $name $old
        }
        if {[::cells::standing $cell $vector] ne $old} {
            error "cell $cell does not hold $output at $old with every input at $old, so its neighbours cannot follow $output"
        }
    }

    foreach node $open {
        if {$node ni [::cells::inouts $cell]} {
            error "cell $cell has no inout $node to leave its surroundings off"
        }
    }

    set text "xfoot [free_nodes [dict get $fixture nodes] $open] [dict get $fixture cell]\n"
    if {$rating == 1} {
        return $text
    }
    append text "Eneighbour_vdd neighbour_vdd VSS VDD VSS 1\n"
    append text "Eneighbour_in neighbour_in VSS $output VSS 1\n"
    for {set i 1} {$i < $rating} {incr i} {
        set nodes [lmap port $ports {
            if {$port in $inputs} {
                string cat neighbour_in
            } elseif {$port eq $output} {
                string cat neighbour_z$i
            } elseif {$port eq "VDD"} {
                string cat neighbour_vdd
            } else {
                set port
            }
        }]
        append text "xneighbour$i [free_nodes $nodes $open] $cell\n"
    }
    return $text
}

# Piecewise-linear source for one input: setup steps, then maybe the arc edge
proc ::spice::pwl {name levels vdd {edge {}}} {
    variable setup_ramp
    set points [list 0 [number [expr {[lindex $levels 0] * $vdd}]]]
    set previous [lindex $levels 0]
    for {set i 1} {$i < [llength $levels]} {incr i} {
        set level [lindex $levels $i]
        if {$level != $previous} {
            lappend points [number [expr {$i * 1e-9}]] [number [expr {$previous * $vdd}]]
            lappend points [number [expr {$i * 1e-9 + $setup_ramp}]] [number [expr {$level * $vdd}]]
        }
        set previous $level
    }
    if {$edge ne ""} {
        set start [number [expr {[llength $levels] * 1e-9}]]
        set from [number [expr {$previous * $vdd}]]
        set to [number [expr {(1 - $previous) * $vdd}]]
        lappend points $start $from "{$start+slew/0.6}" $to
    }
    return "V$name $name 0 PWL([join $points { }])\n"
}

# Time after the edge that the output is given to settle
proc ::spice::settle {slew load} {
    return [expr {2e-9 + $slew / 0.6 + 25e-9 * $load / 1e-12}]
}

# Largest time step, finer where light loads make fast edges. Against a 1 ps
# run this kept delays and slews within 0.2% at a third less CPU than 5 ps.
proc ::spice::step {load} {
    return [expr {min(20e-12, 2e-12 + 60 * $load)}]
}

# Arc deck: one input edge with the output at the other rail, swept over the
# grid inside one process. Times in the deck are in seconds. With neighbours,
# the cell sits in its full surroundings (see instance).
proc ::spice::arc_deck {cell corner netlists arc side slews loads {neighbours 0}} {
    variable tag
    set vdd [dict get $corner vdd]
    set pin [dict get $arc pin]
    set function [::cells::function $cell]
    set old [expr {[dict get $arc edge] eq "rise" ? 0 : 1}]
    set from [expr {[dict get $arc input] eq "rise" ? 0 : 1}]
    set before [dict merge $side [dict create $pin $from]]
    set path [::cells::walk $cell $old $before]
    set start [expr {[llength $path] * 1e-9}]
    set output [string tolower [dict get $function output]]

    set text [header "$cell [dict get $arc pin] [dict get $arc input] to [dict get $arc edge], side [join $side { }], corner [dict get $corner name]" $corner $netlists]
    append text ".param slew=[number [lindex $slews 0]] load=[number [lindex $loads 0]]\n"
    append text "VDD VDD 0 [number $vdd]\nVSS VSS 0 0\n"
    foreach name [dict get $function inputs] {
        set levels [lmap vector $path {dict get $vector $name}]
        append text [pwl $name $levels $vdd [expr {$name eq $pin ? "edge" : ""}]]
    }
    append text "CL [dict get $function output] 0 {load}\n"
    append text [instance $cell {} 0 $neighbours]

    set half [number [expr {$vdd / 2}]]
    set low [number [expr {$vdd * 0.2}]]
    set high [number [expr {$vdd * 0.8}]]
    set in [string tolower [dict get $arc input]]
    set out [dict get $arc edge]
    set source v[string tolower $pin]
    set td [number $start]
    append text ".control\nset num_threads=1\nset numdgt=9\n"
    set point 0
    foreach slew $slews {
        foreach load $loads {
            set stop [expr {$start + [settle $slew $load]}]
            set stop [number $stop]
            set window [number [expr {$stop - $td}]]
            append text "alterparam slew=[number $slew]\nalterparam load=[number $load]\nreset\n"
            append text "tran 1p [number [expr {$stop + 10e-12}]] 0 [number [step $load]]\n"
            append text "meas tran delay trig v($pin) val=$half td=$td $in=1 targ v($output) val=$half td=$td $out=1\n"
            if {$out eq "rise"} {
                append text "meas tran transition trig v($output) val=$low td=$td rise=1 targ v($output) val=$high td=$td rise=1\n"
            } else {
                append text "meas tran transition trig v($output) val=$high td=$td fall=1 targ v($output) val=$low td=$td fall=1\n"
            }
            append text "meas tran supply_charge integ i(vdd) from=$td to=$stop\n"
            append text "meas tran supply_end find i(vdd) at=$stop\n"
            append text "meas tran input_charge integ i($source) from=$td to=$stop\n"
            append text "meas tran input_end find i($source) at=$stop\n"
            append text "meas tran output_end find v($output) at=$stop\n"
            foreach name {delay transition supply_charge supply_end input_charge input_end output_end} {
                append text "echo $tag $point $name \$&$name\n"
            }
            append text "let window = $window\necho $tag $point window \$&window\n"
            incr point
        }
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Bisection over the parameter offset; passes is an ngspice condition on
# zend, the output at the stop time, true on the high side of the bracket.
# Each tran makes a new plot and leaves the vectors of the last behind, so
# the bracket is kept in variables.
proc ::spice::bisection {point output low high passes stop step} {
    variable tag
    variable bisections
    set run "reset\ntran 1p [number [expr {$stop + 10e-12}]] 0 [number $step]\nmeas tran zend find v([string tolower $output]) at=[number $stop]\n"
    set text "set bracketed = 1\n"
    foreach {value expected} [list $low 0 $high 1] {
        append text "alterparam offset=[number $value]\n$run"
        append text "if $passes\n  set ok = 1\nelse\n  set ok = 0\nend\n"
        append text "if \$ok <> $expected\n  set bracketed = 0\nend\n"
    }
    append text "set low = [number $low]\nset high = [number $high]\n"
    append text "repeat $bisections\n"
    append text "  let middle = (\$low + \$high) / 2\n  set middle = \"\$&middle\"\n"
    append text "  alterparam offset=\$middle\n"
    append text [join [lmap line [split [string trimright $run] \n] {string cat "  " $line}] \n]\n
    append text "  if $passes\n    set high = \"\$middle\"\n  else\n    set low = \"\$middle\"\n  end\n"
    append text "end\n"
    append text "echo $tag $point bracketed \$bracketed\necho $tag $point offset \$high\n"
    return $text
}

# Race of a reset's release against another input's edge, for one side
# state: the pin's edge has its 50% point fixed, and the release comes
# offset earlier. The result is the least offset at which the output ends
# as the release first gives it, for each pair of reset and pin slews.
proc ::spice::race_deck {cell corner netlists race side slews} {
    variable bracket
    set vdd [dict get $corner vdd]
    set function [::cells::logic $cell]
    set reset [dict get $race reset]
    set pin [dict get $race pin]
    set from [expr {[dict get $race input] eq "fall" ? 1 : 0}]
    set level [dict get $race level]

    set text [header "$cell $reset release against $pin [dict get $race input], side [join $side { }], corner [dict get $corner name]" $corner $netlists]
    append text ".param offset=0 edge=10e-9 reset_slew=[number [lindex $slews 0]] pin_slew=[number [lindex $slews 0]]\n"
    append text "VDD VDD 0 [number $vdd]\nVSS VSS 0 0\n"
    foreach name [dict get $function inputs] {
        if {$name eq $reset} {
            append text "V$name $name 0 PWL(0 0 {edge-offset-reset_slew/1.2} 0 {edge-offset+reset_slew/1.2} [number $vdd])\n"
        } elseif {$name eq $pin} {
            set start [expr {$from * $vdd}]
            set end [expr {(1 - $from) * $vdd}]
            append text "V$name $name 0 PWL(0 [number $start] {edge-pin_slew/1.2} [number $start] {edge+pin_slew/1.2} [number $end])\n"
        } else {
            append text "V$name $name 0 [number [expr {[dict get $side $name] * $vdd}]]\n"
        }
    }
    append text "CL [dict get $function output] 0 [number [lindex $::liberty::loads_si 0]]\n"
    append text [instance $cell {} 0 1]
    append text ".control\nset num_threads=1\nset numdgt=9\n"
    set passes [expr {$level ? "zend > [number [expr {$vdd / 2}]]" : "zend < [number [expr {$vdd / 2}]]"}]
    set point 0
    foreach reset_slew $slews {
        foreach pin_slew $slews {
            # each point runs only as long as its own ramps need
            set ramp [expr {max($reset_slew, $pin_slew) / 0.6}]
            set edge [expr {1e-9 + $bracket + $ramp / 2}]
            set stop [expr {$edge + $bracket + $ramp / 2 + 3e-9}]
            append text "alterparam reset_slew=[number $reset_slew]\nalterparam pin_slew=[number $pin_slew]\n"
            append text "alterparam edge=[number $edge]\n"
            append text [bisection $point [dict get $function output] [expr {-$bracket}] $bracket $passes $stop 10e-12]
            incr point
        }
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Low pulse on a reset from a held 1: the least width, 50% to 50%, after
# which the output ends low, for each reset slew
proc ::spice::pulse_deck {cell corner netlists reset side slews} {
    variable bracket
    set vdd [dict get $corner vdd]
    set function [::cells::logic $cell]
    set target [dict merge $side [dict create $reset 1]]
    set path [::cells::walk $cell 1 $target]

    set text [header "$cell $reset low pulse, side [join $side { }], corner [dict get $corner name]" $corner $netlists]
    append text ".param offset=0 edge=10e-9 reset_slew=[number [lindex $slews 0]]\n"
    append text "VDD VDD 0 [number $vdd]\nVSS VSS 0 0\n"
    foreach name [dict get $function inputs] {
        set levels [lmap vector $path {dict get $vector $name}]
        set source [pwl $name $levels $vdd]
        if {$name eq $reset} {
            if {[lsort -unique $levels] ne 1} {
                error "cell $cell: the walk to a held 1 moves $reset"
            }
            # a pulse narrower than the ramp turns back before the rail
            set ramp_text "(reset_slew/0.6)"
            set bottom "{[number $vdd]*(1-min(offset,$ramp_text)/$ramp_text)/2}"
            set source "V$name $name 0 PWL(0 [number $vdd] {edge-$ramp_text/2} [number $vdd]"
            append source " {edge+min(offset,$ramp_text)/2} $bottom"
            append source " {edge+offset-min(offset,$ramp_text)/2+1e-13} $bottom"
            append source " {edge+offset+$ramp_text/2+2e-13} [number $vdd])\n"
        }
        append text $source
    }
    append text "CL [dict get $function output] 0 [number [lindex $::liberty::loads_si 0]]\n"
    append text [instance $cell {} 0 1]
    append text ".control\nset num_threads=1\nset numdgt=9\n"
    set point 0
    foreach reset_slew $slews {
        set ramp [expr {$reset_slew / 0.6}]
        set edge [expr {[llength $path] * 1e-9 + 0.5e-9 + $ramp / 2}]
        set stop [expr {$edge + $bracket + 1.5 * $ramp + 3e-9}]
        append text "alterparam reset_slew=[number $reset_slew]\nalterparam edge=[number $edge]\n"
        append text [bisection $point [dict get $function output] 1e-12 [expr {$ramp + $bracket}] "zend < [number [expr {$vdd / 2}]]" $stop 10e-12]
        incr point
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Lines with their + continuations joined
proc ::spice::logical_lines {text} {
    set lines {}
    foreach line [split [string map {\r ""} $text] \n] {
        if {[regexp {^\s*\+(.*)$} $line -> more] && [llength $lines]} {
            lset lines end "[lindex $lines end] $more"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Indices of the .subckt and .ends lines of a subcircuit among logical lines
proc ::spice::subckt_range {lines cell} {
    set pattern "(?i)^\\s*\\.subckt\\s+[string map {. \\.} $cell](\\s|$)"
    set start [lsearch -regexp $lines $pattern]
    if {$start < 0} {
        error "netlist has no .subckt $cell"
    }
    set end [lsearch -regexp -start $start $lines {(?i)^\s*\.ends\M}]
    if {$end < 0} {
        error "the .subckt $cell has no .ends"
    }
    return [list $start $end]
}

# The cell's state node in its netlist: x_ as drawn, x as Magic extracts it,
# or empty for a cell without one
proc ::spice::state_node {cell netlists} {
    set lines [logical_lines [read_text [lindex $netlists 0]]]
    if {[catch {subckt_range $lines $cell} range]} {
        error "[lindex $netlists 0]: $range"
    }
    lassign $range start end
    foreach line [lrange $lines $start+1 $end-1] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase {[xm]*} [lindex $words 0]]} {
            foreach name {x_ x} {
                if {$name in [lrange $words 1 4]} {
                    return $name
                }
            }
        }
    }
    return ""
}

# Leakage deck: each stable state as a DC operating point, held by a nodeset
# on the output and on the state node. With the output alone, Newton found
# the other state of olka_ac2_wk_1 (K = 14) at fast in state A = 1, B = 0.
# A cell with no logic has one state, its inouts left to the levels it holds
# them at. With a fixture, the cell's own currents are read through probes
# as well. Extra may give more source lines (sources) and
# more figures to echo at every state (probes, as name expression pairs).
# With neighbours, the cell sits in its full surroundings.
proc ::spice::leakage_deck {cell corner netlists {extra {}} {neighbours 0}} {
    variable tag
    set vdd [dict get $corner vdd]
    set function [::cells::function $cell]
    set inputs [dict get $function inputs]
    set output [dict get $function output]
    set states [expr {$output eq "" ? [list {{} {}}] : [::cells::stable_states $cell]}]
    set fixture [::cells::fixture $cell]
    set probed [expr {$fixture eq "" ? {} : [dict get $fixture nodes]}]

    set text [header "$cell leakage, corner [dict get $corner name]" $corner $netlists]
    set params [lmap name $inputs {string cat level_$name=0}]
    append text ".param [join $params { }] held=0\n"
    append text "VDD VDD 0 [number $vdd]\nVSS VSS 0 0\n"
    if {[dict exists $extra sources]} {
        append text [dict get $extra sources]
    }
    foreach name $inputs {
        append text "V$name $name 0 {level_$name}\n"
    }
    if {$output ne ""} {
        set node [state_node $cell $netlists]
        if {$node eq ""} {
            append text ".nodeset v($output)={held}\n"
        } else {
            append text ".nodeset v($output)={held} v(x1.$node)={[number $vdd]-held}\n"
        }
    }
    append text [instance $cell {} 1 $neighbours]
    append text ".control\nset num_threads=1\nset numdgt=9\n"
    set point 0
    foreach state $states {
        lassign $state vector held
        foreach name $inputs {
            append text "alterparam level_$name=[number [expr {[dict get $vector $name] * $vdd}]]\n"
        }
        append text "alterparam held=[number [expr {($held eq "" ? 0 : $held) * $vdd}]]\nreset\nop\n"
        append text "let supply_current = vdd#branch\necho $tag $point supply_current \$&supply_current\n"
        foreach name $inputs {
            set lower [string tolower $name]
            append text "let current_$lower = v$lower#branch\necho $tag $point current_$name \$&current_$lower\n"
        }
        if {$output ne ""} {
            append text "let output_level = v([string tolower $output])\necho $tag $point output_level \$&output_level\n"
        } else {
            foreach pin [::cells::inouts $cell] {
                set lower [string tolower $pin]
                append text "let level_$lower = v($lower)\necho $tag $point level_$pin \$&level_$lower\n"
            }
        }
        foreach node $probed {
            set lower [string tolower $node]
            append text "let leaf_$lower = vleaf_$lower#branch\necho $tag $point leaf_current_$node \$&leaf_$lower\n"
            append text "let node_$lower = v($lower)\necho $tag $point node_level_$node \$&node_$lower\n"
        }
        if {[dict exists $extra probes]} {
            foreach {name expression} [dict get $extra probes] {
                append text "let $name = $expression\necho $tag $point $name \$&$name\n"
            }
        }
        incr point
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Inout charge deck: the inputs hold vector, and a source alone drives the pin
# from 0 to VDD and back at the given slew. The fixture's device on that pin
# is left off it; the fixture stays on every other pin. Neighbours leave the
# pin as well, on the foot's free node. Their inputs follow Z, so their own
# device on the pin is off too, but the source would still charge their
# junctions, and in a tree each leaf's own figure already counts those.
proc ::spice::pin_deck {cell corner netlists pin vector slew {neighbours 0}} {
    variable tag
    variable pin_start
    variable pin_window
    set vdd [dict get $corner vdd]
    set function [::cells::logic $cell]
    set inputs [dict get $function inputs]
    set output [dict get $function output]
    set standing [::cells::standing $cell $vector]
    if {[llength $standing] != 1} {
        error "cell $cell does not force [dict get $function output] with [join [dict values $vector] {}]"
    }
    set held [lindex $standing 0]
    set rise $pin_start
    set fall [expr {$pin_start + $pin_window}]
    set stop [expr {$pin_start + 2 * $pin_window}]
    set label [join [lmap {name value} $vector {string cat $name $value}] _]

    set text [header "$cell $pin capacitance, inputs $label, corner [dict get $corner name]" $corner $netlists]
    append text ".param slew=[number $slew]\n"
    append text "VDD VDD 0 [number $vdd]\nVSS VSS 0 0\n"
    foreach name $inputs {
        append text "V$name $name 0 [number [expr {[dict get $vector $name] * $vdd}]]\n"
    }
    set points [list 0 0 [number $rise] 0 "{[number $rise]+slew/0.6}" [number $vdd] \
        [number $fall] [number $vdd] "{[number $fall]+slew/0.6}" 0]
    append text "V$pin $pin 0 PWL([join $points { }])\n"
    append text ".nodeset v($output)=[number [expr {$held * $vdd}]]\n"
    append text [instance $cell [list $pin] 0 $neighbours]

    set source v[string tolower $pin]
    append text ".control\nset num_threads=1\nset numdgt=9\n"
    append text "tran 1p [number [expr {$stop + 10e-12}]] 0 2p\n"
    append text "meas tran rise_charge integ i($source) from=[number $rise] to=[number $fall]\n"
    append text "meas tran rise_end find i($source) at=[number $fall]\n"
    append text "meas tran fall_charge integ i($source) from=[number $fall] to=[number $stop]\n"
    append text "meas tran fall_end find i($source) at=[number $stop]\n"
    append text "meas tran output_end find v([string tolower $output]) at=[number $stop]\n"
    foreach name {rise_charge rise_end fall_charge fall_end output_end} {
        append text "echo $tag 0 $name \$&$name\n"
    }
    append text "let window = [number $pin_window]\necho $tag 0 window \$&window\n"
    append text "let held = [number [expr {$held * $vdd}]]\necho $tag 0 held \$&held\n"
    append text "quit\n.endc\n.end\n"
    return $text
}

# Small-signal deck of a cell with no logic: the pin at the level the cell
# holds it at, every other inout left to the cell, two frequencies a decade apart
proc ::spice::admittance_deck {cell corner netlists pin} {
    variable tag
    variable ac_frequency
    set vdd [dict get $corner vdd]
    set level [expr {[::cells::held_level $cell $pin] * $vdd}]

    set text [header "$cell $pin admittance, corner [dict get $corner name]" $corner $netlists]
    append text "VDD VDD 0 [number $vdd]\nVSS VSS 0 0\n"
    append text "V$pin $pin 0 DC [number $level] AC 1\n"
    append text [instance $cell]
    set source v[string tolower $pin]
    append text ".control\nset num_threads=1\nset numdgt=9\n"
    append text "ac dec 1 [number $ac_frequency] [number [expr {10 * $ac_frequency}]]\n"
    append text "let capacitance = -imag($source#branch)/(2*pi*real(frequency))\n"
    append text "let low_capacitance = capacitance\[0\]\nlet high_capacitance = capacitance\[1\]\n"
    foreach name {low_capacitance high_capacitance} {
        append text "echo $tag 0 $name \$&$name\n"
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Output parsing

# Results as a dict point -> name -> value; every expected figure must be there
proc ::spice::parse {text points names} {
    variable tag
    variable failure
    set results {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase $failure $line]} {
            error "ngspice line $number: [string trim $line]"
        }
        if {![string match "$tag*" $line]} continue
        if {![regexp "^$tag (\\d+) (\\w+) (\\S+)\\s*\$" $line -> point name value]
                || ![string is double -strict $value] || $value != $value} {
            error "ngspice line $number cannot be read: [string trim $line]"
        }
        if {[dict exists $results $point $name]} {
            error "ngspice line $number repeats $name of point $point"
        }
        dict set results $point $name $value
    }
    for {set point 0} {$point < $points} {incr point} {
        foreach name $names {
            if {![dict exists $results $point $name]} {
                error "ngspice gave no $name for point $point"
            }
        }
    }
    return $results
}

# Worker pool

# Run each folder's deck.cir with at most jobs ngspice processes at once.
# Returns folder -> output; a failed run raises an error naming its folder.
proc ::spice::run_all {folders jobs} {
    variable pool
    array unset pool
    set pool(waiting) $folders
    set pool(running) 0
    set pool(failures) {}
    set pool(outputs) {}
    set pool(jobs) [expr {max(1, $jobs)}]
    start_next
    while {$pool(running) > 0} {
        vwait ::spice::pool(running)
    }
    if {[llength $pool(failures)]} {
        error [join $pool(failures) \n]
    }
    return $pool(outputs)
}

proc ::spice::start_next {} {
    variable pool
    while {$pool(running) < $pool(jobs) && [llength $pool(waiting)]} {
        set folder [lindex $pool(waiting) 0]
        set pool(waiting) [lrange $pool(waiting) 1 end]
        set here [pwd]
        cd $folder
        set failed [catch {open "|ngspice -b deck.cir 2>@1" r} channel]
        cd $here
        if {$failed} {
            lappend pool(failures) "$folder: cannot start ngspice: $channel"
            continue
        }
        fconfigure $channel -blocking 0
        set pool(text,$channel) ""
        fileevent $channel readable [list ::spice::collect $channel $folder]
        incr pool(running)
    }
}

proc ::spice::collect {channel folder} {
    variable pool
    append pool(text,$channel) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set text $pool(text,$channel)
    unset pool(text,$channel)
    write [file join $folder ngspice.log] $text
    if {[catch {close $channel} message]} {
        lappend pool(failures) "$folder: ngspice failed: [lindex [split [string trim $message] \n] end]"
    } else {
        dict set pool(outputs) $folder $text
    }
    incr pool(running) -1
    start_next
}
