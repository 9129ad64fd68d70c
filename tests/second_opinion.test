# Tests of the keeper study's second opinions
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root study second_opinion.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests second_opinion]
file delete -force $scratch
file mkdir $scratch

# One Monte Carlo of every device, shared by the cases below
set checks ""
proc mismatch_checks {} {
    if {$::checks eq ""} {
        set ::checks [::second_opinion::check_mismatch $::second_opinion::devices \
            mos_tt_mismatch 200 1 [file join $::scratch mismatch]]
    }
    return $::checks
}

# Pelgrom again with one change, against the shared Monte Carlo
proc pelgrom_again {name {device {}} {mismatch {}}} {
    set check [dict get [mismatch_checks] $name]
    set device [dict merge [dict get $check device] $device]
    set sigmas [dict merge [::second_opinion::kit_mismatch mos_tt_mismatch] $mismatch]
    set hand [::second_opinion::pelgrom $device [dict get $check sensitivity] $sigmas]
    return [::second_opinion::agree [dict get $hand sigma] [dict get $check monte_carlo sigma] \
        $::second_opinion::sigma_limit]
}

proc main {args} {
    set code [catch {exec [info nameofexecutable] [file join $::root study second_opinion.tcl] \
        -work [file join $::scratch main] {*}$args 2>@1} output]
    return [list $code $output]
}

proc results_file {name keeper_factor} {
    set file [open [file join $::cases second_results.txt]]
    set text [read $file]
    close $file
    set keeper [dict get [::second_opinion::operating_point [file join $::cases second_c2.spice] \
        olka_c2_wk_1 1.2 pullup [file join $::scratch $name]] keeper_ioff]
    set mean [format %.6g [expr {$keeper * $keeper_factor}]]
    regsub {(side pullup name keeper_ioff pattern - samples 200 mean )\S+} $text "\\1$mean" text
    set path [file join $::scratch $name.txt]
    ::spice::write $path $text
    return $path
}

# Kit

test second-kit-mismatch {the kit's mismatch section gives all four sigmas of both types} -body {
    set sigmas [::second_opinion::kit_mismatch mos_tt_mismatch]
    list [lsort [dict keys $sigmas]] [lsort [dict keys [dict get $sigmas nmos]]] \
        [dict get $sigmas nmos delvto] [dict get $sigmas pmos dw]
} -result {{nmos pmos} {delvto dl dw factuo} 0.0039 4e-9}

test second-kit-nominal {the nominal section has no mismatch to read} -body {
    ::second_opinion::kit_mismatch mos_tt
} -returnCodes error -match glob -result {section mos_tt sets no *_mm, so it has no mismatch for nmos}

test second-kit-unknown {a section the kit lacks fails} -body {
    ::second_opinion::kit_mismatch mos_xx_mismatch
} -returnCodes error -match glob -result {no section mos_xx_mismatch in *}

# Pelgrom against Monte Carlo

foreach name [dict keys $::second_opinion::devices] {
    test second-pelgrom-$name "Pelgrom and 200 Monte Carlo samples agree on $name" -body {
        set check [dict get [mismatch_checks] $name]
        list [dict get $check monte_carlo samples] [dict get $check agree]
    } -result {200 1}
}

test second-pelgrom-keeper-threshold {the minimum keeper near threshold is set by its threshold term} -body {
    expr {[dict get [mismatch_checks] keeper_nmos pelgrom shares delvto] > 0.9}
} -result 1

test second-pelgrom-doubled-dw {the foot NMOS with its width sigma doubled is caught} -body {
    pelgrom_again foot_nmos {} {nmos {delvto 0.0039 factuo 0.005 dw 8e-9 dl 2e-9}}
} -result 0

test second-pelgrom-doubled-delvto {the minimum keeper with its threshold sigma doubled is caught} -body {
    pelgrom_again keeper_nmos {} {nmos {delvto 0.0078 factuo 0.005 dw 4e-9 dl 2e-9}}
} -result 0

test second-pelgrom-swapped {the foot PMOS with W and L swapped is caught} -body {
    pelgrom_again foot_pmos {w 1.30 l 0.15}
} -result 0

test second-pelgrom-unchanged {the same call with nothing changed agrees, so the cases above fail on their change} -body {
    list [pelgrom_again foot_nmos] [pelgrom_again keeper_nmos] [pelgrom_again foot_pmos]
} -result {1 1 1}

test second-monte-carlo-nominal {without mismatch every sample is the same, and no device agrees with Pelgrom} -body {
    set simulated [::second_opinion::monte_carlo $::second_opinion::devices mos_tt 20 1 \
        [file join $scratch nominal_mc]]
    set result {}
    dict for {name figures} $simulated {
        set hand [dict get [mismatch_checks] $name pelgrom sigma]
        lappend result [dict get $figures sigma] \
            [::second_opinion::agree $hand [dict get $figures sigma] $::second_opinion::sigma_limit]
    }
    set result
} -result {0.0 0 0.0 0 0.0 0}

test second-main-nominal {the main run with the nominal section fails} -body {
    lassign [main -samples 10 -section mos_tt mismatch] code output
    list $code [regexp -all {DISAGREE} $output] [string match *FAILED* $output]
} -result {1 3 1}

test second-agree-limits {just inside and just past each limit, in both orders} -body {
    set result {}
    foreach limit {1.30 1.15} {
        foreach ratio [list [expr {$limit - 0.01}] [expr {$limit + 0.01}]] {
            lappend result [::second_opinion::agree $ratio 1.0 $limit] [::second_opinion::agree 1.0 $ratio $limit]
        }
    }
    lappend result [::second_opinion::agree 0 0.03 1.3] [::second_opinion::agree 0.03 0 1.3]
} -result {1 1 0 0 1 1 0 0 0 0}

test second-samples {a Monte Carlo of one sample is refused} -body {
    ::second_opinion::monte_carlo $::second_opinion::devices mos_tt_mismatch 1 1 [file join $scratch one]
} -returnCodes error -result {a Monte Carlo needs at least 2 samples, not 1}

# Schematic split

test second-split {keeper devices go to xk and zk, stack devices to xs, the inverter stays on x_} -body {
    set text [::second_opinion::split_netlist [file join $cases second_c2.spice] olka_c2_wk_1]
    set lines [split [string trim $text] \n]
    set header [lindex $lines 0]
    set lines [lrange $lines 1 end]
    list $header \
        [lmap line [lsearch -all -inline -regexp $lines { xk }] {lindex $line 0}] \
        [lmap line [lsearch -all -inline -regexp $lines { zk }] {lindex $line 0}] \
        [lmap line [lsearch -all -inline -regexp $lines { xs }] {lindex $line 0}] \
        [lmap line [lsearch -all -inline -regexp $lines { x_ }] {lindex $line 0}] \
        [llength [lsearch -all -regexp $lines {^M}]]
} -result {{.subckt olka_c2_wk_1_split A B Z VDD VSS x_ xk xs zk} {XMMPK XMMNK} {XMMPK XMMNK} {XMMPA XMMNA} {XMMPO XMMNO} 0}

test second-split-built {the built schematic netlist splits as the stand-in does} -body {
    set built [file join $root build spice olka_c2_wk_1.spice]
    set ours [split [::second_opinion::split_netlist [file join $cases second_c2.spice] olka_c2_wk_1] \n]
    set theirs [split [::second_opinion::split_netlist $built olka_c2_wk_1] \n]
    expr {[lsort [lsearch -all -inline $ours X*]] eq [lsort [lsearch -all -inline $theirs X*]]}
} -result 1

test second-split-no-keeper {a netlist with no keeper device on the output fails} -body {
    ::second_opinion::split_netlist [file join $cases second_c2_no_keeper.spice] olka_c2_wk_1
} -returnCodes error -match glob -result {olka_c2_wk_1 in * has 0 keeper and 2 stack devices on x_}

test second-split-missing {a netlist without the cell fails and names the netlist it read} -body {
    ::second_opinion::split_netlist [file join $cases second_c2.spice] olka_ac2_wk_1
} -returnCodes error -result "[file join $cases second_c2.spice] has no subcircuit olka_ac2_wk_1"

test second-operating-point {the pull-up stack outdrives the keeper at 1.2 V, and the sides differ} -body {
    set up [::second_opinion::operating_point [file join $cases second_c2.spice] olka_c2_wk_1 1.2 pullup \
        [file join $scratch op_up]]
    set down [::second_opinion::operating_point [file join $cases second_c2.spice] olka_c2_wk_1 1.2 pulldown \
        [file join $scratch op_down]]
    list [expr {[dict get $up stack_ion] > 5 * [dict get $up keeper_ioff]}] \
        [expr {[dict get $up keeper_ioff] != [dict get $down keeper_ioff]}]
} -result {1 1}

# Invariant means against the operating point

proc invariant {name} {
    set checks [::second_opinion::check_invariant [file join $::cases $name] \
        [file join $::cases second_c2.spice] [file join $::scratch invariant]]
    return [lmap name {keeper_ioff stack_ion} {dict get $checks $name agree}]
}

test second-invariant-good {the stand-in means agree with the operating point} -body {
    invariant second_results.txt
} -result {1 1}

test second-invariant-keeper-double {a keeper mean twice too large is caught} -body {
    invariant second_results_keeper_double.txt
} -result {0 1}

test second-invariant-stack-half {a stack mean half too small is caught} -body {
    invariant second_results_stack_half.txt
} -result {1 0}

test second-invariant-limit {a keeper mean just past 15% either way fails, just inside passes} -body {
    lmap {name factor} {above 1.16 below 0.86 inside 1.14} {
        lindex [invariant [results_file limit_$name $factor]] 0
    }
} -result {0 0 1}

test second-invariant-garbled {a results line cut short fails} -body {
    invariant second_results_garbled.txt
} -returnCodes error -match glob -result {*second_results_garbled.txt line 3: the current figures are not one dict*}

test second-invariant-no-stack {a results file without the stack current fails} -body {
    invariant second_results_no_stack.txt
} -returnCodes error -match glob -result {*second_results_no_stack.txt: no stack_ion of olka_c2_wk_1 at 1.2 V, side pullup}

test second-invariant-missing {a results file that is not there fails} -body {
    invariant second_results_none.txt
} -returnCodes error -match glob -result {*second_results_none.txt: no such file}

test second-main-invariant {the main run passes the stand-in and fails the doubled keeper} -body {
    set result {}
    foreach name {second_results.txt second_results_keeper_double.txt} {
        lassign [main -results [file join $cases $name] -netlist [file join $cases second_c2.spice] invariant] code output
        lappend result $code [regexp -all {DISAGREE} $output]
    }
    set result
} -result {0 0 1 1}

cleanupTests
