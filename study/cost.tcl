#!/usr/bin/env tclsh
# Area, leakage and worst delay of cells from their LEF and Liberty, and their change against a reference

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench verilog.tcl]
source [file join $root bench characterise.tcl]
source [file join $root tcl records.tcl]

namespace eval ::cost {
    variable usage "usage: tclsh study/cost.tcl -lef DIR -lib FILE.lib -out FILE CELL..."
    variable units {leakage_power_unit 1pW time_unit 1ns}
    variable keys {
        area {cell um2}
        leakage {cell when pW}
        delay {cell ns related_pin pin edge slew load}
    }
    variable no_delay {ns - related_pin - pin - edge - slew - load -}
}

proc ::cost::options {arguments} {
    variable usage
    set options [dict create lef "" lib "" out "" cells {}]
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {![string match -* $word]} {
            dict lappend options cells $word
            continue
        }
        set key [string range $word 1 end]
        if {$key ni {lef lib out} || [llength $arguments] == 0} {
            error "bad option $word\n$usage"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    foreach key {lef lib out} {
        if {[dict get $options $key] eq ""} {
            error "-$key is missing\n$usage"
        }
    }
    if {[llength [dict get $options cells]] == 0} {
        error "no cell named\n$usage"
    }
    return $options
}

# Reading the views

# SIZE of the cell's MACRO in folder/CELL.lef, in um2
proc ::cost::area {folder cell} {
    set path [file join $folder $cell.lef]
    if {![file isfile $path]} {
        error "$path: no such file, so $cell has no area"
    }
    return [format %.10g [::characterise::lef_area $path $cell]]
}

# A parsed Liberty file in the units the figures are given in
proc ::cost::library {path} {
    variable units
    set library [::liberty::read_file $path]
    dict for {name unit} $units {
        set found [::liberty::attribute $library $name ""]
        if {$found ne $unit} {
            error "$path: $name is \"$found\", not $unit"
        }
    }
    return $library
}

proc ::cost::number {group name what} {
    set value [::liberty::attribute $group $name]
    if {![string is double -strict $value]} {
        error "Liberty: $what is not a number: $value"
    }
    return $value
}

# Leakage in pW as a dict: when -> value, with cell_leakage_power first under -
proc ::cost::leakage {library cell} {
    set group [::liberty::cell $library $cell]
    set result [dict create - [number $group cell_leakage_power "cell_leakage_power of $cell"]]
    foreach state [::liberty::groups $group leakage_power] {
        set when [::liberty::attribute $state when ""]
        if {$when eq ""} {
            error "Liberty: $cell has a leakage_power with no when"
        }
        if {[dict exists $result $when]} {
            error "Liberty: $cell has two leakage_power groups when $when"
        }
        dict set result $when [number $state value "leakage_power of $cell when $when"]
    }
    return $result
}

# Worst cell_rise or cell_fall of any arc at the Verilog models' point, as
# {ns related_pin pin edge slew load}; all - for a cell with no output.
# Of equal delays the first in the file is kept.
proc ::cost::worst_delay {library cell} {
    variable no_delay
    set group [::liberty::cell $library $cell]
    set worst {}
    set outputs {}
    foreach pin [::liberty::groups $group pin] {
        set name [lindex [dict get $pin args] 0]
        if {[::liberty::attribute $pin direction ""] eq "output"} {
            lappend outputs $name
        }
        foreach timing [::liberty::groups $pin timing] {
            set related [::liberty::attribute $timing related_pin]
            foreach edge {rise fall} {
                foreach table [::liberty::groups $timing cell_$edge] {
                    set delay [::verilog::entry $table]
                    if {$worst ne "" && $delay <= [dict get $worst ns]} continue
                    set worst [dict create ns $delay related_pin $related pin $name edge $edge \
                        slew $::liberty::model_slew load $::liberty::model_load]
                }
            }
        }
    }
    if {$worst ne ""} {
        return $worst
    }
    if {[llength $outputs]} {
        error "Liberty: $cell has output [join $outputs {, }] but no cell_rise or cell_fall"
    }
    return $no_delay
}

# Figures of each cell as a dict: cell -> {area UM2 leakage {WHEN PW ...} delay {...}}
proc ::cost::figures {lef lib cells} {
    set library [library $lib]
    set result [dict create]
    foreach cell $cells {
        dict set result $cell [dict create \
            area [area $lef $cell] \
            leakage [leakage $library $cell] \
            delay [worst_delay $library $cell]]
    }
    return $result
}

# Whether the files are as committed: "as committed at HASH", or why not
proc ::cost::provenance {paths} {
    set commits {}
    foreach path $paths {
        set folder [file dirname [file normalize $path]]
        set name [file tail $path]
        if {![file isdirectory $folder]
                || [catch {exec git -C $folder ls-files -- $name} tracked] || $tracked eq ""} {
            return "not committed"
        }
        if {[catch {exec git -C $folder status --porcelain -- $name} changed] || $changed ne ""} {
            return "with uncommitted changes"
        }
        if {[catch {exec git -C $folder rev-parse --short HEAD} commit]} {
            return "not committed"
        }
        lappend commits $commit
    }
    if {[llength [lsort -unique $commits]] != 1} {
        return "from more than one repository"
    }
    return "as committed at [lindex $commits 0]"
}

# The figures file

proc ::cost::text {figures head} {
    variable keys
    set text "# $head\n"
    dict for {cell figure} $figures {
        append text "area [list [dict create cell $cell um2 [dict get $figure area]]]\n"
        dict for {when value} [dict get $figure leakage] {
            append text "leakage [list [dict create cell $cell when $when pW $value]]\n"
        }
        set delay [dict create cell $cell]
        foreach key [lrange [dict get $keys delay] 1 end] {
            dict set delay $key [dict get $figure delay $key]
        }
        append text "delay [list $delay]\n"
    }
    return $text
}

proc ::cost::check_line {word body where} {
    variable keys
    set wanted [dict get $keys $word]
    if {[lsort [dict keys $body]] ne [lsort $wanted] || [dict size $body] != [llength $wanted]} {
        error "$where: the $word line has keys [dict keys $body], not [join $wanted { }]"
    }
    set numbers [dict get {area {um2} leakage {pW} delay {ns slew load}} $word]
    if {$word eq "delay" && [dict get $body ns] eq "-"} {
        foreach key [lrange $wanted 1 end] {
            if {[dict get $body $key] ne "-"} {
                error "$where: a delay of - with $key [dict get $body $key]"
            }
        }
        return
    }
    foreach key $numbers {
        if {![string is double -strict [dict get $body $key]]} {
            error "$where: $key is not a number: [dict get $body $key]"
        }
    }
    if {$word eq "area" && [dict get $body um2] <= 0} {
        error "$where: an area of [dict get $body um2] um2, not positive"
    }
    if {$word eq "delay" && [dict get $body edge] ni {rise fall}} {
        error "$where: edge [dict get $body edge] is neither rise nor fall"
    }
}

# A figures file back as the dict that figures gives
proc ::cost::read_figures {path} {
    variable keys
    set result [dict create]
    set file [::records::read $path [dict keys $keys] "not an area, leakage or delay line"]
    foreach record [dict get $file records] {
        lassign $record word body where
        check_line $word $body $where
        set cell [dict get $body cell]
        switch $word {
            area {
                if {[dict exists $result $cell area]} {
                    error "$where: a second area of $cell"
                }
                dict set result $cell area [dict get $body um2]
            }
            leakage {
                set when [dict get $body when]
                if {[dict exists $result $cell leakage $when]} {
                    error "$where: a second leakage of $cell when $when"
                }
                dict set result $cell leakage $when [dict get $body pW]
            }
            delay {
                if {[dict exists $result $cell delay]} {
                    error "$where: a second delay of $cell"
                }
                dict set result $cell delay [dict remove $body cell]
            }
        }
    }

    if {[dict size $result] == 0} {
        error "$path: no figures"
    }
    dict for {cell figure} $result {
        foreach key {area delay} {
            if {![dict exists $figure $key]} {
                error "$path: no $key of $cell"
            }
        }
        if {![dict exists $figure leakage -]} {
            error "$path: no cell leakage (when -) of $cell"
        }
    }
    return $result
}

# Comparing

proc ::cost::row {cell figure state arc reference_arc unit reference now} {
    set change [expr {$now - $reference}]
    set percent [expr {$reference == 0 ? "-" : 100.0 * $change / $reference}]
    return [dict create cell $cell figure $figure state $state arc $arc reference_arc $reference_arc \
        unit $unit reference $reference now $now change $change percent $percent]
}

proc ::cost::arc {delay} {
    return [list [dict get $delay related_pin] [dict get $delay pin] [dict get $delay edge]]
}

# Rows of change from one figures dict to another; a growth is positive.
# A row is {cell figure state arc reference_arc unit reference now change percent},
# figure is area, leakage or delay, state a leakage's when (- otherwise) and an
# arc {related_pin pin edge} (empty but for delay). A cell with no delay in both has no delay row.
proc ::cost::changes {reference now} {
    foreach cell [dict keys $now] {
        if {![dict exists $reference $cell]} {
            error "$cell has figures now but none in the reference"
        }
    }
    set rows {}
    dict for {cell before} $reference {
        if {![dict exists $now $cell]} {
            error "$cell is in the reference but has no figures now"
        }
        set after [dict get $now $cell]
        lappend rows [row $cell area - {} {} um2 [dict get $before area] [dict get $after area]]

        set states [dict keys [dict get $before leakage]]
        if {[lsort $states] ne [lsort [dict keys [dict get $after leakage]]]} {
            error "$cell has leakage states [join [dict keys [dict get $after leakage]] { }] now,\
                [join $states { }] in the reference"
        }
        foreach state $states {
            lappend rows [row $cell leakage $state {} {} pW \
                [dict get $before leakage $state] [dict get $after leakage $state]]
        }

        set old [dict get $before delay]
        set new [dict get $after delay]
        if {[dict get $old ns] eq "-" && [dict get $new ns] eq "-"} continue
        if {[dict get $old ns] eq "-" || [dict get $new ns] eq "-"} {
            error "$cell has a delay in only one of the reference and now"
        }
        foreach key {slew load} {
            if {[dict get $old $key] != [dict get $new $key]} {
                error "$cell has its delay at $key [dict get $new $key] now, [dict get $old $key] in the reference"
            }
        }
        lappend rows [row $cell delay - [arc $new] [arc $old] ns [dict get $old ns] [dict get $new ns]]
    }
    return $rows
}

# Rows of change from the reference figures file to the one now
proc ::cost::compare {reference now} {
    set before [read_figures $reference]
    set after [read_figures $now]
    if {[catch {changes $before $after} rows]} {
        error "$now against $reference: $rows"
    }
    return $rows
}

proc ::cost::main {arguments} {
    set options [options $arguments]
    dict with options {}
    set figures [figures $lef $lib $cells]
    set paths [list $lib {*}[lmap cell $cells {file join $lef $cell.lef}]]
    set command "tclsh study/cost.tcl -lef $lef -lib $lib -out $out [join $cells { }]"
    set head "Generated by $command, from [file join $lef CELL.lef] and $lib [provenance $paths]"
    ::spice::write $out.part [text $figures $head]
    file rename -force $out.part $out
    puts "cost: wrote the figures of [llength $cells] cells to $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::cost::main $argv} message]} {
        puts stderr "cost: $message"
        exit 1
    }
}
