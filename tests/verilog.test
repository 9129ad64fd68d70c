# Tests of the Verilog writer: which Liberty entry each specify delay is
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench verilog.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests verilog]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc spit {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

set base [slurp [file join $cases char_vlib.lib]]

# Write a Liberty variant, run the writer on it, return {exit-code specify-lines}
proc write_model {text {cell olka_c2_wk_1}} {
    set lib [file join $::scratch olka_typ_1p20V_25C.lib]
    set out [file join $::scratch out]
    file delete -force $out
    spit $lib $text
    if {[catch {exec tclsh [file join $::root bench verilog.tcl] -lib $lib -out $out $cell 2>@1} message]} {
        return [list 1 $message [file exists [file join $out $cell.v]]]
    }
    set lines {}
    set inside 0
    foreach line [split [slurp [file join $out $cell.v]] \n] {
        set line [string trim $line]
        if {$line eq "endspecify"} {set inside 0}
        if {$inside} {lappend lines $line}
        if {$line eq "specify"} {set inside 1}
    }
    return [list 0 $lines]
}

# Swap the first two rows of every table, and the first two slews with them
proc swap_slews {text} {
    set result {}
    set lines [split $text \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[string match "*values (*" $line]} {
            lappend result $line [lindex $lines $i+2] [lindex $lines $i+1]
            incr i 2
            continue
        }
        lappend result [string map {{"0.0186, 0.0966,} {"0.0966, 0.0186,}} $line]
    }
    return [join $result \n]
}

# Swap the first two loads, and the first two columns of every row
proc swap_loads {text} {
    set text [string map {{"0.001, 0.0234,} {"0.0234, 0.001,}} $text]
    regsub -all -line {^(\s+)"([0-9.]+), ([0-9.]+),} $text {\1"\3, \2,} text
    return $text
}

# Move the second timing group of the output pin ahead of the first
proc swap_groups {text} {
    set first [string first "      timing () \{" $text]
    set second [string first "      timing () \{" $text $first+1]
    set third [string first "      timing () \{" $text $second+1]
    return [string cat [string range $text 0 $first-1] [string range $text $second $third-1] \
        [string range $text $first $second-1] [string range $text $third end]]
}

set expected {{if (!B) (A => Z) = 0.311;} {if (B) (A => Z) = 0.211;} {if (!A) (B => Z) = 0.511;} {if (A) (B => Z) = 0.411;}}

test delays-kit-point {each delay is its arc's entry at slew 0.0966 and load 0.0234} -body {
    write_model $base
} -result [list 0 $expected]

# A Liberty on the kit's own 7 x 7 grid, whose second slew and load are 0.0966 and 0.0234
test delays-kit-point-7x7 {on the kit's 7 x 7 grid each delay is its arc's entry at slew 0.0966 and load 0.0234} -body {
    set text [slurp [file join $cases char_vlib7.lib]]
    set cell [liberty::cell [liberty::parse $text] olka_c2_maj_1]
    set wanted {}
    foreach timing [liberty::groups [lindex [liberty::groups $cell pin Z] 0] timing] {
        set table [liberty::read_table [lindex [dict get $timing groups] 0]]
        set row [lsearch -real [dict get $table index_1] 0.0966]
        set column [lsearch -real [dict get $table index_2] 0.0234]
        set when [liberty::attribute $timing when]
        lappend wanted [format {if (%s) (%s => Z) = %s;} $when [liberty::attribute $timing related_pin] \
            [lindex [dict get $table values] $row $column]]
    }
    lassign [write_model $text olka_c2_maj_1] code lines
    list $code [llength $lines] [expr {[lsort $lines] eq [lsort $wanted]}] [expr {$row > 0 && $column > 0}]
} -result {0 4 1 1}

test slews-swapped {with the first two slews swapped, the delay still comes from slew 0.0966} -body {
    write_model [swap_slews $base]
} -result [list 0 $expected]

test loads-swapped {with the first two loads swapped, the delay still comes from load 0.0234} -body {
    write_model [swap_loads $base]
} -result [list 0 $expected]

test groups-swapped {rise and fall timing groups in either order give the same delays} -body {
    write_model [swap_groups $base]
} -result [list 0 $expected]

test rise-fall-swapped {a rise table given as a fall is a fall, and the writer follows it} -body {
    set text [string map {cell_rise cell_FALL cell_fall cell_rise} $base]
    write_model [string map {cell_FALL cell_fall} $text]
} -match glob -result {1 {*no delay can be taken*} 0}

test table-missing {a Liberty with no table for an arc fails and writes no model} -body {
    set start [string first "        cell_fall" $base]
    set end [string first "        fall_transition" $base $start]
    write_model [string replace $base $start $end-1]
} -match glob -result {1 {*0 cell_fall tables from A when !B*} 0}

test grid-no-slew {a Liberty without the slew 0.0966 fails and writes no model} -body {
    write_model [string map {0.0966 0.0967} $base]
} -match glob -result {1 {*no entry at slew 0.0966 and load 0.0234*} 0}

test grid-no-load {a Liberty without the load 0.0234 fails and writes no model} -body {
    write_model [string map {0.0234 0.0235} $base]
} -match glob -result {1 {*no entry at slew 0.0966 and load 0.0234*} 0}

# Points added below the kit's second slew and load must not move the delay
test grid-added-points {with a slew and a load added below 0.0966 and 0.0234 the delay stays at that point} -body {
    set text [string map {{"0.0186, 0.0966,} {"0.0186, 0.05, 0.0966,} {"0.001, 0.0234,} {"0.001, 0.012, 0.0234,}} $base]
    regsub -all -line {^(\s+)"([0-9.]+), ([0-9.]+), ([0-9.]+), ([0-9.]+), ([0-9.]+)"(.*)$} $text {\1"\2, 9.9, \3, \4, \5, \6"\7} text
    set lines [split $text \n]
    set result {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        lappend result $line
        if {[string match "*values (*" $line]} {
            lappend result [lindex $lines $i+1]
            lappend result [regsub -all {[0-9.]+} [lindex $lines $i+1] 9.9]
            incr i
        }
    }
    write_model [join $result \n]
} -result [list 0 $expected]


test grid-one-slew {a table with one slew fails} -body {
    set text [regsub -all {index_1 \("[^"]*"\)} $base {index_1 ("0.0186")}]
    write_model [regsub -all {values \( \\\s*"([^"]*)"[^;]*\);} $text {values ("\1");}]
} -match glob -result {1 {*no entry at slew 0.0966*} 0}

test entry-garbled {a garbled table entry fails} -body {
    write_model [string map {0.411 0.4x1} $base]
} -match glob -result {1 {*0.4x1*} 0}

test cell-missing {a cell that the Liberty does not hold fails} -body {
    write_model $base olka_c2_maj_1
} -match glob -result {1 {*olka_c2_maj_1 is not in the library*} 0}

test forbidden-arc {an arc that the function does not allow fails} -body {
    set text [string map {olka_c2_wk_1 olka_ac2_wk_1} $base]
    set text [string map {{"L L : - : L, L H : - : N,} {"L L : - : L, L H : - : L,}} $text]
    set text [string map [list "        when : \"!B\";\n" "" "        sdf_cond : \"!B\";\n" ""] $text]
    write_model $text olka_ac2_wk_1
} -match glob -result {1 {*cell_fall from B that its function does not allow*} 0}

test when-missing {the asymmetric cell's fall from A must have no when} -body {
    write_model [string map {olka_c2_wk_1 olka_ac2_wk_1} $base] olka_ac2_wk_1
} -match glob -result {1 {*0 cell_fall tables from A always*} 0}

test asymmetric-paths {the asymmetric cell gets a fall from A in both states of B and no fall from B} -body {
    set delays [dict create \
        {A rise rise} {sides {{B 1}} delay 0.2} \
        {A fall fall} {sides {{B 0} {B 1}} delay 0.3} \
        {B rise rise} {sides {{A 1}} delay 0.4}]
    verilog::paths olka_ac2_wk_1 $delays
} -result {{if (!B) (A => Z) = 0.3;} {if (B) (A => Z) = (0.2, 0.3);} {if (A) (B => Z) = 0.4;}}

test udp-rows {the UDP holds in 01 and 10, and through x where the known input agrees with the state} -body {
    lmap row [cells::udp_rows olka_c2_wk_1] {string cat [join [lindex $row 0] " "] " : " [lindex $row 1] " : " [lindex $row 2]}
} -result {{0 0 : ? : 0} {0 1 : ? : -} {1 0 : ? : -} {1 1 : ? : 1} {0 x : 0 : -} {1 x : 1 : -} {x 0 : 0 : -} {x 1 : 1 : -}}

test first-line {the model names the command that wrote it} -body {
    write_model $base
    string match "// Generated by tclsh bench/verilog.tcl -lib *" [lindex [split [slurp [file join $scratch out olka_c2_wk_1.v]] \n] 0]
} -result 1

testConstraint iverilog [expr {![catch {exec which iverilog}]}]

test compiles {Icarus reads the model} -constraints iverilog -body {
    write_model $base
    exec iverilog -o [file join $scratch a.out] [file join $scratch out olka_c2_wk_1.v]
} -result {}

# Module head: every line from the module line up to the first blank line
proc module_head {text} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "module *" $line]} {set inside 1}
        if {$inside && $line eq ""} break
        if {$inside} {lappend lines $line}
    }
    return $lines
}

set leaf_delays [dict create \
    {A rise rise} {sides {{B 1}} delay 0.2} {A fall fall} {sides {{B 0}} delay 0.3} \
    {B rise rise} {sides {{A 1}} delay 0.4} {B fall fall} {sides {{A 0}} delay 0.5}]

test leaf-inouts {the leaf's P and Q are inouts in the cell's port order, and the UDP leaves them out} -body {
    set text [verilog::text olka_c2sk_1 $leaf_delays test]
    list [module_head $text] [regexp -inline -line {^  olka_c2sk_1_udp .*$} $text]
} -result {{{module olka_c2sk_1 (A, B, P, Q, Z);} {  input A, B;} {  inout P, Q;} {  output Z;}} {{  olka_c2sk_1_udp state (Z, A, B);}}}

test leaf-specify {the leaf keeps one specify path per input and side state} -body {
    verilog::paths olka_c2sk_1 $leaf_delays
} -result {{if (!B) (A => Z) = 0.3;} {if (B) (A => Z) = 0.2;} {if (!A) (B => Z) = 0.5;} {if (A) (B => Z) = 0.4;}}

test foot-module {the foot is a module of two inouts with no logic, no supplies and no specify} -body {
    set text [verilog::text olka_skfoot_4 {} test]
    list [module_head $text] [regexp -all {primitive|specify|VDD|VSS} $text]
} -result {{{module olka_skfoot_4 (P, Q);} {  inout P, Q;} endmodule `endcelldefine} 0}

test foot-missing {a foot that the Liberty does not hold fails} -body {
    write_model $base olka_skfoot_4
} -match glob -result {1 {*olka_skfoot_4 is not in the library*} 0}

test foot-in-library {a foot in the Liberty with only its inouts gives its module} -body {
    set foot "  cell (olka_skfoot_4) \{\n    area : 9;\n    cell_leakage_power : 200;\n"
    append foot "    pin (P) \{\n      direction : inout;\n      capacitance : 0.001;\n    \}\n"
    append foot "    pin (Q) \{\n      direction : inout;\n      capacitance : 0.001;\n    \}\n  \}\n"
    set end [string last "\}" $base]
    write_model [string cat [string range $base 0 $end-1] $foot "\}\n"] olka_skfoot_4
} -result {0 {}}

test compiles-inouts {Icarus reads the leaf and foot models} -body {
    foreach cell {olka_c2sk_1 olka_skfoot_4} delays [list $leaf_delays {}] {
        spit [file join $scratch $cell.v] [verilog::text $cell $delays test]
        exec iverilog -o [file join $scratch a.out] [file join $scratch $cell.v]
    }
} -result {}

file delete -force $scratch
# The output a sequential UDP gives: the first row that matches, x where none does
proc udp_output {rows levels state} {
    foreach row $rows {
        lassign $row inputs present out
        set match [expr {$present eq "?" || $present eq $state}]
        foreach want $inputs have $levels {
            if {$want ne "?" && $want ne $have} {set match 0}
        }
        if {$match} {
            return [expr {$out eq "-" ? $state : $out}]
        }
    }
    return x
}

# What the cell gives: one value if every input and state that x stands for agree, else x
proc cell_output {cell levels state} {
    set inputs [dict get [cells::logic $cell] inputs]
    set outcomes {}
    foreach present [expr {$state eq "x" ? {0 1} : [list $state]}] {
        foreach vector [cells::resolutions $inputs $levels] {
            lappend outcomes [cells::next $cell $vector $present]
        }
    }
    set outcomes [lsort -unique $outcomes]
    return [expr {[llength $outcomes] == 1 ? $outcomes : "x"}]
}

test udp-every-cell {every cell's UDP gives the cell's output for every input of 0, 1 and x from every state} -body {
    set wrong {}
    foreach cell [cells::names] {
        if {![cells::has_logic $cell]} continue
        set rows [cells::udp_rows $cell]
        set inputs [dict get [cells::logic $cell] inputs]
        set count [llength $inputs]
        for {set code 0} {$code < int(pow(3, $count))} {incr code} {
            set levels {}
            set rest $code
            for {set i 0} {$i < $count} {incr i} {
                set levels [linsert $levels 0 [lindex {0 1 x} [expr {$rest % 3}]]]
                set rest [expr {$rest / 3}]
            }
            foreach state {0 1 x} {
                set model [udp_output $rows $levels $state]
                set expected [cell_output $cell $levels $state]
                if {$model ne $expected} {
                    lappend wrong "$cell [join $levels {}] from $state: model $model, cell $expected"
                }
            }
        }
    }
    set wrong
} -result {}

cleanupTests
