# Scripts given a cut Liberty or a cut netlist: each fails, names the bad file and keeps its earlier output
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set scratch [file join $root build tests bad_inputs]
file delete -force $scratch
file mkdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

# A netlist folder holding the cut netlist as olka_c2_wk_1
proc cut_netlists {name} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy -force [case bad_cut_netlist.spice] [file join $folder olka_c2_wk_1.spice]
    return $folder
}

# An earlier output with known bytes
proc earlier {name} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file "earlier output of $name\n"
    close $file
    return $path
}

proc bytes {path} {
    set file [open $path rb]
    set text [read $file]
    close $file
    return $text
}

# Runs a script as the Makefile does; returns {exit-code output}
proc run {script args} {
    set code [catch {exec tclsh [file join $::root {*}$script] {*}$args 2>@1} output]
    return [list $code $output]
}

test cost-cut-liberty {study/cost.tcl names the cut Liberty and keeps its earlier figures} -body {
    set out [earlier cost.txt]
    lassign [run {study cost.tcl} -lef [file join $root lef] -lib [case bad_cut_string.lib] -out $out olka_c2_wk_1] code output
    list $code [string match "*[case bad_cut_string.lib]: Liberty: string at line 8 never ends*" $output] \
        [bytes $out]
} -result [list 1 1 "earlier output of cost.txt\n"]

test grid-cut-liberty {bench/grid.tcl names the cut Liberty and keeps its earlier centres} -body {
    set out [earlier grid.txt]
    lassign [run {bench grid.tcl} -corner typ -netlists [file join $root tests cases] -lib [case bad_cut_string.lib] \
        -out $out -work [file join $scratch grid_work] olka_c2_wk_1] code output
    list $code [string match "*[case bad_cut_string.lib]: Liberty: string at line 8 never ends*" $output] \
        [bytes $out]
} -result [list 1 1 "earlier output of grid.txt\n"]

test verilog-cut-liberty {bench/verilog.tcl names the cut Liberty and keeps its earlier model} -body {
    set out [earlier verilog/olka_c2_wk_1.v]
    lassign [run {bench verilog.tcl} -lib [case bad_cut_string.lib] -out [file dirname $out] olka_c2_wk_1] code output
    list $code [string match "*[case bad_cut_string.lib]: Liberty: string at line 8 never ends*" $output] \
        [bytes $out]
} -result [list 1 1 "earlier output of verilog/olka_c2_wk_1.v\n"]

test characterise-cut-netlist {bench/characterise.tcl names the cut netlist and, as on every failure, leaves no Liberty} -body {
    set netlists [cut_netlists characterise]
    set out [earlier olka_typ_1p20V_25C.lib]
    lassign [run {bench characterise.tcl} -corner typ -netlists $netlists -lef $scratch -area 5 -out $out \
        -work [file join $scratch characterise_work] olka_c2_wk_1] code output
    list $code [string match "*$netlists/olka_c2_wk_1.spice: the .subckt olka_c2_wk_1 has no .ends*" $output] \
        [file exists $out]
} -result {1 1 0}

test grid-cut-netlist {bench/grid.tcl reads its netlists first, names the cut one and starts no ngspice} -body {
    set netlists [cut_netlists grid]
    set out [earlier grid_netlist.txt]
    lassign [run {bench grid.tcl} -corner typ -netlists $netlists -lib [file join $root lib olka_typ_1p20V_25C.lib] \
        -out $out -work [file join $scratch grid_netlist_work] olka_c2_wk_1] code output
    list $code [string match "*$netlists/olka_c2_wk_1.spice: the .subckt olka_c2_wk_1 has no .ends*" $output] \
        [string match *ngspice* $output] [bytes $out]
} -result [list 1 1 0 "earlier output of grid_netlist.txt\n"]

test feet-cut-netlist {study/feet.tcl sweep names the netlist it was given, not its work copy} -body {
    set netlists [cut_netlists feet]
    set out [earlier sweep.txt]
    lassign [run {study feet.tcl} sweep -netlists $netlists -steps {1 2} -samples 2 \
        -work [file join $scratch feet_work] -out $out olka_c2_wk_1] code output
    list $code [string match "*$netlists/olka_c2_wk_1.spice: the .subckt olka_c2_wk_1 has no .ends*" $output] \
        [string match *k01* $output] [bytes $out]
} -result [list 1 1 0 "earlier output of sweep.txt\n"]

cleanupTests
