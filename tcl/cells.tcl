# Logic function of each OLKA cell, and what follows from it
namespace eval ::cells {
    # Conditions use Liberty's operators (! & |) on input names. Z rises when
    # rise is true, falls when fall is true, and holds when neither is. A cell
    # with keeper 0 holds its state without a keeper.
    # Inouts are pins with no function. A logic cell gives for each the input
    # vector in which the device on that pin is off; a cell with no logic
    # gives the level (0 or 1) it holds each at. A fixture is a cell that is
    # always simulated around this one, its ports on the nodes named. A foot's
    # rating is the number of leaves it carries: leaves per foot at 1.2 V from
    # the keeper study, capped at four, which make study checks. Resets are
    # active-low inputs that force the output low whatever the others are.
    variable table {
        olka_c2_wk_1 {
            ports {A B Z VDD VSS} inputs {A B} output Z
            rise {A & B} fall {!A & !B}
        }
        olka_c2_maj_1 {
            ports {A B Z VDD VSS} inputs {A B} output Z
            rise {A & B} fall {!A & !B} keeper 0
        }
        olka_ac2_wk_1 {
            ports {A B Z VDD VSS} inputs {A B} output Z
            rise {A & B} fall {!A}
        }
        olka_c2_cfb_1 {
            ports {A B Z VDD VSS} inputs {A B} output Z
            rise {A & B} fall {!A & !B}
        }
        olka_c2r_wk_1 {
            ports {A B RESET_B Z VDD VSS} inputs {A B RESET_B} output Z
            rise {A & B & RESET_B} fall {(!A & !B) | !RESET_B} resets {RESET_B}
        }
        olka_c2sk_1 {
            ports {A B P Q Z VDD VSS} inputs {A B} output Z
            rise {A & B} fall {!A & !B}
            inouts {P {A 1 B 1} Q {A 0 B 0}}
            fixture {cell olka_skfoot_4 nodes {P Q VDD VSS}}
        }
        olka_skfoot_4 {
            ports {P Q VDD VSS} inputs {} output {}
            inouts {P 1 Q 0} rating 4
        }
    }
    variable supplies {VDD VSS}
}

proc ::cells::names {} {
    variable table
    return [lsort [dict keys $table]]
}

proc ::cells::function {cell} {
    variable table
    if {![dict exists $table $cell]} {
        error "cell $cell has no function in tcl/cells.tcl"
    }
    return [dict merge {inouts {} fixture {} keeper 1 resets {}} [dict get $table $cell]]
}

# Active-low resets of a cell, each checked to force the output low
proc ::cells::resets {cell} {
    set function [function $cell]
    set resets [dict get $function resets]
    foreach pin $resets {
        if {$pin ni [dict get $function inputs]} {
            error "cell $cell has the reset $pin, which is not an input"
        }
        foreach vector [vectors [dict get $function inputs]] {
            if {[dict get $vector $pin] == 0 && [standing $cell $vector] ne 0} {
                error "cell $cell does not force [dict get $function output] low with $pin low and [join [lmap {name value} $vector {string cat $name=$value}] { }]"
            }
        }
    }
    return $resets
}

# Whether no reset of the cell is asserted in a vector
proc ::cells::released {cell vector} {
    foreach pin [resets $cell] {
        if {[dict get $vector $pin] == 0} {
            return 0
        }
    }
    return 1
}

proc ::cells::has_keeper {cell} {
    set function [function $cell]
    return [expr {[dict get $function output] ne "" && [dict get $function keeper]}]
}

# Function of a cell that has logic; a cell without an output has none
proc ::cells::logic {cell} {
    set function [function $cell]
    if {[dict get $function output] eq ""} {
        error "cell $cell has no logic function"
    }
    return $function
}

proc ::cells::has_logic {cell} {
    return [expr {[dict get [function $cell] output] ne ""}]
}

proc ::cells::inouts {cell} {
    return [dict keys [dict get [function $cell] inouts]]
}

# Inputs in which the device on an inout of a logic cell is off; they must
# force the output, so that the state is known
proc ::cells::off_vector {cell pin} {
    set function [logic $cell]
    set inputs [dict get $function inputs]
    if {![dict exists $function inouts $pin]} {
        error "cell $cell has no inout $pin"
    }
    set vector [dict get $function inouts $pin]
    if {[lsort [dict keys $vector]] ne [lsort $inputs]} {
        error "cell $cell holds $pin off with \"$vector\", which does not set every input"
    }
    set vector [ordered $inputs $vector]
    if {[llength [standing $cell $vector]] != 1} {
        error "cell $cell holds $pin off with \"$vector\", which does not force [dict get $function output]"
    }
    return $vector
}

# Level (0 or 1) at which a cell with no logic holds an inout
proc ::cells::held_level {cell pin} {
    set function [function $cell]
    if {[dict get $function output] ne ""} {
        error "cell $cell has logic, so its inouts have off vectors rather than levels"
    }
    if {![dict exists $function inouts $pin]} {
        error "cell $cell has no inout $pin"
    }
    set level [dict get $function inouts $pin]
    if {$level ni {0 1}} {
        error "cell $cell holds $pin at \"$level\"; expected 0 or 1"
    }
    return $level
}

# Fixture as a dict of cell and nodes, or empty; its nodes must be ports of this cell
proc ::cells::fixture {cell} {
    set function [function $cell]
    set fixture [dict get $function fixture]
    if {$fixture eq ""} {
        return ""
    }
    set ports [dict get [function [dict get $fixture cell]] ports]
    set nodes [dict get $fixture nodes]
    if {[llength $nodes] != [llength $ports]} {
        error "fixture of $cell names [llength $nodes] nodes for the [llength $ports] ports of [dict get $fixture cell]"
    }
    foreach node $nodes {
        if {$node ni [dict get $function ports]} {
            error "fixture of $cell names $node, which is not a port of $cell"
        }
    }
    return $fixture
}

# Leaves that the fixture of a cell carries, the cell included: the rating of
# its foot, or 1 for a cell with no fixture
proc ::cells::rating {cell} {
    set fixture [fixture $cell]
    if {$fixture eq ""} {
        return 1
    }
    set foot [function [dict get $fixture cell]]
    if {![dict exists $foot rating]} {
        error "cell [dict get $fixture cell] has no rating"
    }
    set rating [dict get $foot rating]
    if {![string is integer -strict $rating] || $rating < 1} {
        error "cell [dict get $fixture cell] has the rating \"$rating\"; expected a whole number of leaves, 1 or more"
    }
    return $rating
}

# Ports other than the supplies, in the cell's order
proc ::cells::signals {cell} {
    variable supplies
    return [lmap port [dict get [function $cell] ports] {
        if {$port in $supplies} continue
        set port
    }]
}

# Turn a Liberty condition into a Tcl expression over the array values
proc ::cells::to_expr {condition} {
    set text [string map {& && | ||} $condition]
    if {![regexp {^[A-Za-z_0-9!&|() \t]*$} $text]} {
        error "cannot read condition \"$condition\""
    }
    regsub -all {([A-Za-z_][A-Za-z_0-9]*)} $text {$values(\1)} text
    return $text
}

# Value of a condition for one assignment (a dict of 0 and 1)
proc ::cells::holds {condition assignment} {
    if {[string trim $condition] eq ""} {
        return 1
    }
    array set values $assignment
    set text [to_expr $condition]
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z_0-9]*} $condition] {
        if {![info exists values($name)]} {
            error "condition \"$condition\" names $name, which is not an input"
        }
    }
    return [expr $text ? 1 : 0]
}

# Every assignment of the given inputs, in binary order (first input is the MSB)
proc ::cells::vectors {inputs} {
    set result {}
    set count [llength $inputs]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector {}
        for {set i 0} {$i < $count} {incr i} {
            dict set vector [lindex $inputs $i] [expr {($code >> ($count - 1 - $i)) & 1}]
        }
        lappend result $vector
    }
    return $result
}

# Next output for a vector and a present output
proc ::cells::next {cell vector state} {
    set function [logic $cell]
    set up [holds [dict get $function rise] $vector]
    set down [holds [dict get $function fall] $vector]
    if {$up && $down} {
        error "cell $cell both rises and falls for [dict values $vector]"
    }
    if {$up} {return 1}
    if {$down} {return 0}
    return $state
}

# Output states that can stand with a vector: one if it is forced, both if it holds
proc ::cells::standing {cell vector} {
    return [lsort -unique [list [next $cell $vector 0] [next $cell $vector 1]]]
}

# Stable states as {vector output} pairs
proc ::cells::stable_states {cell} {
    set result {}
    foreach vector [vectors [dict get [logic $cell] inputs]] {
        foreach state [standing $cell $vector] {
            lappend result [list $vector $state]
        }
    }
    return $result
}

# Arcs: an input edge that moves the output when it arrives last. Each arc
# carries the side states (values of the other inputs) in which it happens.
# A cell with no logic has none.
proc ::cells::arcs {cell} {
    set function [function $cell]
    set inputs [dict get $function inputs]
    set arcs {}
    if {![has_logic $cell]} {
        return $arcs
    }
    foreach pin $inputs {
        set others [lsearch -all -inline -exact -not $inputs $pin]
        foreach from {0 1} {
            foreach edge {rise fall} {
                set old [expr {$edge eq "rise" ? 0 : 1}]
                set sides {}
                foreach side [vectors $others] {
                    set before [dict merge $side [dict create $pin $from]]
                    set after [dict merge $side [dict create $pin [expr {1 - $from}]]]
                    if {$old ni [standing $cell $before]} continue
                    if {[next $cell $after $old] != 1 - $old} continue
                    lappend sides $side
                }
                if {[llength $sides] == 0} continue
                lappend arcs [dict create pin $pin \
                    input [expr {$from ? "fall" : "rise"}] edge $edge \
                    sides $sides others $others \
                    when [when $others $sides]]
            }
        }
    }
    return $arcs
}

# Sum of products for a set of side states; empty when every state is in it
proc ::cells::when {others sides} {
    set cubes {}
    foreach side $sides {
        set cube {}
        foreach name $others {
            lappend cube [dict get $side $name]
        }
        lappend cubes $cube
    }
    set cubes [merge_cubes $cubes]
    if {[llength $cubes] == 1 && [lsearch -not [lindex $cubes 0] -] < 0} {
        return ""
    }
    set terms {}
    foreach cube $cubes {
        set literals {}
        foreach name $others value $cube {
            switch -- $value {
                1 {lappend literals $name}
                0 {lappend literals "!$name"}
            }
        }
        lappend terms [join $literals &]
    }
    if {[llength $terms] == 1} {
        return [lindex $terms 0]
    }
    return [join [lsort [lmap term $terms {expr {[string first & $term] >= 0 ? "($term)" : $term}}]] |]
}

# Join cubes that differ in one position until none do
proc ::cells::merge_cubes {cubes} {
    set cubes [lsort -unique $cubes]
    while 1 {
        set joined 0
        set result {}
        set used {}
        foreach first $cubes {
            foreach second $cubes {
                if {$first eq $second} continue
                set differ {}
                foreach a $first b $second position [lsearch -all $first *] {
                    if {$a ne $b} {lappend differ $position}
                }
                if {[llength $differ] != 1} continue
                set position [lindex $differ 0]
                if {"-" in [list [lindex $first $position] [lindex $second $position]]} continue
                lappend result [lreplace $first $position $position -]
                lappend used $first $second
                set joined 1
            }
        }
        foreach cube $cubes {
            if {$cube ni $used} {lappend result $cube}
        }
        set cubes [lsort -unique $result]
        if {!$joined} {
            return $cubes
        }
    }
}

# Input walk from a vector that forces the output to old, to the target
# vector, flipping one input at a time and never letting the output move
proc ::cells::walk {cell old target} {
    set inputs [dict get [logic $cell] inputs]
    set target [ordered $inputs $target]
    set queue {}
    set seen {}
    foreach vector [vectors $inputs] {
        if {[standing $cell $vector] eq $old} {
            lappend queue [list $vector]
            dict set seen $vector 1
        }
    }
    while {[llength $queue]} {
        set path [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set vector [lindex $path end]
        if {$vector eq $target} {
            return $path
        }
        foreach name $inputs {
            set step [dict replace $vector $name [expr {1 - [dict get $vector $name]}]]
            if {[dict exists $seen $step] || [next $cell $step $old] != $old} continue
            dict set seen $step 1
            lappend queue [concat $path [list $step]]
        }
    }
    error "cell $cell cannot reach [dict values $target] with the output held at $old"
}

# A vector with its inputs in the cell's order
proc ::cells::ordered {inputs vector} {
    set result {}
    foreach name $inputs {
        dict set result $name [dict get $vector $name]
    }
    return $result
}

# Statetable rows in Liberty's L/H/N form, in binary order of the inputs
proc ::cells::statetable {cell} {
    set rows {}
    foreach vector [vectors [dict get [logic $cell] inputs]] {
        set levels [lmap value [dict values $vector] {expr {$value ? "H" : "L"}}]
        set standing [standing $cell $vector]
        set out [expr {[llength $standing] == 2 ? "N" : ([lindex $standing 0] ? "H" : "L")}]
        lappend rows "[join $levels { }] : - : $out"
    }
    return $rows
}

# Rows of a sequential UDP: 0/1 vectors first, then rows with x that still
# give one value, each for the present state it needs
proc ::cells::udp_rows {cell} {
    set inputs [dict get [logic $cell] inputs]
    set rows {}
    foreach vector [vectors $inputs] {
        set standing [standing $cell $vector]
        set out [expr {[llength $standing] == 2 ? "-" : [lindex $standing 0]}]
        lappend rows [list [dict values $vector] ? $out]
    }
    set count [llength $inputs]
    for {set code 0} {$code < int(pow(3, $count))} {incr code} {
        set levels {}
        set rest $code
        for {set i 0} {$i < $count} {incr i} {
            set levels [linsert $levels 0 [lindex {0 1 x} [expr {$rest % 3}]]]
            set rest [expr {$rest / 3}]
        }
        if {"x" ni $levels} continue
        set single {}
        foreach state {0 1} {
            set outcomes {}
            foreach vector [resolutions $inputs $levels] {
                lappend outcomes [next $cell $vector $state]
            }
            set outcomes [lsort -unique $outcomes]
            if {[llength $outcomes] == 1} {
                dict set single $state $outcomes
            }
        }
        if {[dict size $single] == 2 && [dict get $single 0] == [dict get $single 1]} {
            lappend rows [list $levels ? [dict get $single 0]]
            continue
        }
        dict for {state out} $single {
            lappend rows [list $levels $state [expr {$out == $state ? "-" : $out}]]
        }
    }
    return $rows
}

# All 0/1 vectors that an input list with x can be
proc ::cells::resolutions {inputs levels} {
    set result [list {}]
    foreach name $inputs level $levels {
        set choices [expr {$level eq "x" ? {0 1} : [list $level]}]
        set grown {}
        foreach vector $result {
            foreach choice $choices {
                lappend grown [dict merge $vector [dict create $name $choice]]
            }
        }
        set result $grown
    }
    return $result
}

# Races between a reset's release and another input's edge: the cases in
# which the order of the two decides the state. Each carries the reset, the
# pin and its edge, the side states and their when, and the output level
# that the reset released first gives (the other order gives the other).
proc ::cells::races {cell} {
    set inputs [dict get [logic $cell] inputs]
    set races {}
    foreach reset [resets $cell] {
        foreach pin $inputs {
            if {$pin eq $reset} continue
            set others [lsearch -all -inline -exact -not $inputs $pin]
            set others [lsearch -all -inline -exact -not $others $reset]
            foreach from {1 0} {
                set sides {}
                set first_levels {}
                foreach side [vectors $others] {
                    set held [dict merge $side [dict create $pin $from $reset 0]]
                    set before [dict merge $held [dict create $reset 1]]
                    set after [dict merge $before [dict create $pin [expr {1 - $from}]]]
                    set released_first [next $cell $after [next $cell $before 0]]
                    set edge_first [next $cell $after [next $cell [dict merge $after [dict create $reset 0]] 0]]
                    if {$released_first == $edge_first} continue
                    lappend sides $side
                    lappend first_levels $released_first
                }
                if {[llength $sides] == 0} continue
                if {[llength [lsort -unique $first_levels]] != 1} {
                    error "cell $cell: the race of $reset and $pin ends at both levels over its side states"
                }
                lappend races [dict create reset $reset pin $pin input [expr {$from ? "fall" : "rise"}] \
                    sides $sides others $others when [when $others $sides] level [lindex $first_levels 0]]
            }
        }
    }
    return $races
}

# Held states that a pulse on a reset must clear, as {reset sides}: the
# vectors with the reset released in which the output holds a 1 that it keeps
# once the reset is released again
proc ::cells::pulses {cell} {
    set inputs [dict get [logic $cell] inputs]
    set result {}
    foreach reset [resets $cell] {
        set others [lsearch -all -inline -exact -not $inputs $reset]
        set sides {}
        foreach side [vectors $others] {
            set vector [dict merge $side [dict create $reset 1]]
            if {[standing $cell $vector] eq {0 1}} {
                lappend sides $side
            }
        }
        if {[llength $sides] == 0} {
            error "cell $cell: no held 1 for a pulse on $reset to clear"
        }
        lappend result [dict create reset $reset sides $sides others $others]
    }
    return $result
}
