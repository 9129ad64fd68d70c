# Tests of the foot-length sweep: the choice of K, the sweep file, the feet of a netlist
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root study feet.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests feet]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Choice tables by name
set tables [dict create]
foreach line [split [slurp [file join $cases feet_choice.txt]] \n] {
    if {[string trim $line] ne "" && [string index $line 0] ne "#"} {
        dict set tables [lindex $line 0] [lindex $line 1]
    }
}

proc choice {name} {
    set choice [feet::choose [dict get $::tables $name]]
    return [list [dict get $choice k] [dict get $choice misses]]
}

proc bytes {path} {
    set file [open $path rb]
    set data [read $file]
    close $file
    return $data
}

proc write_bytes {path data} {
    set file [open $path wb]
    puts -nonewline $file $data
    close $file
}

proc run_feet {args} {
    set code [catch {exec tclsh [file join $::root study feet.tcl] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $code $output]
}

# Stand-in netlists under the names the study looks for
proc stand_in {folder k} {
    file mkdir $folder
    set text [slurp [file join $::cases invariant_c2_wk_1.spice]]
    if {$k ne ""} {
        set text [feet::set_length $text $k]
    }
    ::spice::write [file join $folder olka_c2_wk_1.spice] $text
    return $folder
}

# Choice of K

test choose-middle {the first passing K in the middle of the sweep} -body {
    choice middle
} -result {3 {}}

test choose-first {every K passes, so the first} -body {
    choice first
} -result {1 {}}

test choose-last {only the last K passes} -body {
    choice last
} -result {5 {}}

test choose-nowhere {a key no K meets is a miss; K is the smallest that meets the other} -body {
    choice nowhere
} -result {2 a}

test choose-none-met {no key is met anywhere: the first K, both keys missed} -body {
    choice none_met
} -result {1 {a b}}

test choose-pass-fail-pass {margins pass, fail and pass again: K is where they pass for good} -body {
    choice pass_fail
} -result {4 {}}

test choose-met-then-not {met at 2 and 3 only, failing at the last K: a miss} -body {
    choice met_then_not
} -result {1 a}

test choose-at-one {a margin of exactly 1 fails, 1.0001 passes} -body {
    choice at_one
} -result {4 {}}

test choose-a-later {the key that passes later sets K} -body {
    choice a_later
} -result {4 {}}

test choose-b-later {the same with the keys the other way round} -body {
    choice b_later
} -result {4 {}}

test choose-from {each key's own first K of passing for good} -body {
    dict get [feet::choose [dict get $tables nowhere]] from
} -result {a {} b 2}

test choose-gap {a K left out of the sweep fails} -body {
    feet::choose [dict get $tables gap]
} -returnCodes error -result {the K of the table are not consecutive: 1 2 4 5}

test choose-other-keys {a K with other keys fails} -body {
    feet::choose [dict get $tables other_keys]
} -returnCodes error -result {K = 2 has other keys than K = 1}

test choose-not-number {a margin that is not a number fails} -body {
    feet::choose [dict get $tables not_number]
} -returnCodes error -result {K = 2, b: margin "two" is not a number}

test choose-nan {NaN is not a margin} -body {
    feet::choose {1 {a 1.2} 2 {a NaN}}
} -returnCodes error -result {K = 2, a: margin "NaN" is not a number}

test choose-empty {an empty table fails} -body {
    feet::choose {}
} -returnCodes error -result {no K in the table}

# Sweep file

test sweep-read {margins by cell, K and key} -body {
    set sweep [feet::read_sweep [file join $cases feet_sweep.txt]]
    list [dict get $sweep run steps] [dict get $sweep table olka_c2_wk_1 1 0.45/pullup/write/ln] \
        [dict get $sweep table olka_c2_wk_1 2 0.45/pullup/write/ln] [dict size [dict get $sweep table olka_c2_wk_1 2]]
} -result {{1 2} 0.8 1.2 8}

test sweep-choose {the stand-in sweep chooses K = 2} -body {
    dict get [feet::choose [dict get [feet::read_sweep [file join $cases feet_sweep.txt]] table olka_c2_wk_1]] k
} -result 2

test sweep-short {a margin left out fails} -body {
    feet::read_sweep [file join $cases feet_sweep_short.txt]
} -returnCodes error -match glob -result {*feet_sweep_short.txt: no margin of olka_c2_wk_1 at K = 2, 0.45/pulldown/hold/ln}

test sweep-garbled {a garbled line fails} -body {
    feet::read_sweep [file join $cases feet_sweep_garbled.txt]
} -returnCodes error -match glob -result {*feet_sweep_garbled.txt line 18: the margin figures are not one dict: *}

test sweep-word {a line that is neither a run nor a margin fails} -body {
    feet::read_sweep [file join $cases feet_sweep_word.txt]
} -returnCodes error -match glob -result {*feet_sweep_word.txt line 9: neither a run nor a margin line: margn *}

test sweep-nan {a margin that is not a number fails} -body {
    feet::read_sweep [file join $cases feet_sweep_nan.txt]
} -returnCodes error -match glob -result {*feet_sweep_nan.txt line 12: K "2" or margin "nan" is not a number}

test sweep-twice {a margin given twice fails} -body {
    feet::read_sweep [file join $cases feet_sweep_twice.txt]
} -returnCodes error -match glob -result {*feet_sweep_twice.txt line 19: olka_c2_wk_1 K = 1 0.45/pullup/write/linear is given twice}

test sweep-no-run {a file with no run line fails} -body {
    feet::read_sweep [file join $cases feet_sweep_no_run.txt]
} -returnCodes error -match glob -result {*feet_sweep_no_run.txt: no run line}

test sweep-missing {a missing file fails} -body {
    feet::read_sweep [file join $cases feet_sweep_none.txt]
} -returnCodes error -match glob -result {*feet_sweep_none.txt: no such file}

test worst-rows {the worst of each condition and form, with its supply and side, both orders} -body {
    feet::worst_rows {1 {0.6/pullup/write/ln 0.9 0.45/pulldown/write/ln 0.8 0.6/pullup/write/linear 2 0.45/pulldown/write/linear 3
                         0.6/pullup/hold/ln 5 0.45/pullup/hold/ln 4 0.6/pullup/hold/linear 6 0.45/pullup/hold/linear 7}}
} -result {{1 {2 0.6 pullup} {0.8 0.45 pulldown} {6 0.6 pullup} {4 0.45 pullup}}}

# Feet of a netlist

test feet-found {the two feet of the stand-in olka_c2_wk_1, and of the foot cell} -body {
    list [feet::foot_lines [slurp [file join $cases invariant_c2_wk_1.spice]]] \
        [feet::foot_lines [slurp [file join $cases invariant_skfoot_4.spice]]] \
        [feet::foot_lines [slurp [file join $cases invariant_c2sk_1.spice]]]
} -result {{6 9} {3 4} {}}

test feet-length {every foot set to K steps, nothing else changed} -body {
    set before [slurp [file join $cases invariant_c2_wk_1.spice]]
    set after [feet::set_length $before 13]
    set changed {}
    foreach old [split $before \n] new [split $after \n] {
        if {$old ne $new} {
            lappend changed [lindex $new 0] [lindex [regexp -inline {\sl=\S+} $new] 0]
        }
    }
    list $changed [feet::drawn_k $after]
} -result {{X3 { l=1.69u} X6 { l=1.69u}} 13}

test feet-drawn {the drawn K of the stand-ins} -body {
    list [feet::drawn_k [slurp [file join $cases invariant_c2_wk_1.spice]]] \
        [feet::drawn_k [slurp [file join $cases invariant_skfoot_4.spice]]]
} -result {10 10}

test feet-none {a netlist with no foot fails} -body {
    feet::drawn_k [slurp [file join $cases invariant_no_keeper.spice]]
} -returnCodes error -result {no foot: no NMOS with its gate on VDD and no PMOS with its gate on VSS}

test feet-mixed {feet of different lengths fail} -body {
    feet::drawn_k [slurp [file join $cases feet_mixed.spice]]
} -returnCodes error -result {feet of different lengths: K = 10, 13}

test feet-odd {a foot that is not a whole number of steps fails} -body {
    feet::drawn_k [slurp [file join $cases feet_odd.spice]]
} -returnCodes error -match glob -result {line 6: a foot of 1.25 um is not a whole number of 0.13 um steps}

# Command line

test choose-drawn-other {a cell drawn at another K than the sweep's choice fails} -body {
    run_feet choose -sweep [file join $cases feet_sweep.txt] -netlists [stand_in [file join $scratch drawn10] ""] olka_c2_wk_1
} -result {1 {olka_c2_wk_1: K = 2 (0.26 um), drawn at K = 10
feet: 1 cell(s) drawn at another K than the sweep chooses}}

test choose-drawn-same {a cell drawn at the chosen K passes} -body {
    run_feet choose -sweep [file join $cases feet_sweep.txt] -netlists [stand_in [file join $scratch drawn2] 2] olka_c2_wk_1
} -result {0 {olka_c2_wk_1: K = 2 (0.26 um), drawn}}

test choose-unknown-cell {a cell the sweep did not measure fails} -body {
    run_feet choose -sweep [file join $cases feet_sweep.txt] -netlists [stand_in [file join $scratch drawn2] 2] olka_ac2_wk_1
} -match glob -result {1 {feet: *feet_sweep.txt: no margins of olka_ac2_wk_1}}

test options-steps {steps must be a first and a last K} -body {
    run_feet sweep -steps {5 2} olka_c2_wk_1
} -result {1 {feet: -steps must be a first and a last K, 1 or more}}

test options-mode {a mode must be named} -body {
    lindex [run_feet olka_c2_wk_1] 0
} -result 1

test sweep-keeps-earlier {a sweep on a garbled netlist fails, names the copy it read and leaves the earlier file} -body {
    set netlists [file join $scratch outside]
    file mkdir $netlists
    file copy -force [file join $cases invariant_outside.spice] [file join $netlists olka_c2_wk_1.spice]
    set out [file join $scratch kept.txt]
    set earlier "# Generated by an earlier sweep\nrun {steps {1 20}}\r\nno newline at the end"
    write_bytes $out $earlier
    lassign [run_feet sweep -steps {2 3} -samples 2 -netlists $netlists -work [file join $scratch keep] \
        -out $out olka_c2_wk_1] code output
    list $code $output [expr {[file exists $out] && [bytes $out] eq $earlier}] [file exists $out.part]
} -result [list 1 "feet: [file join $scratch keep k02 netlists olka_c2_wk_1.spice]: device lines outside a .subckt" 1 0]

# A short sweep on the stand-in: two K, eight samples. The longer foot must pass less
# keeper current in the write, so every write margin grows from K = 2 to K = 3.
test sweep-run {a sweep of two K on the stand-in, longer foot writes more easily} -body {
    set netlists [stand_in [file join $scratch sweep_netlists] ""]
    set out [file join $scratch sweep.txt]
    lassign [run_feet sweep -steps {2 3} -samples 8 -jobs 2 -netlists $netlists \
        -work [file join $scratch sweep] -out $out olka_c2_wk_1] code output
    set sweep [feet::read_sweep $out]
    set grown {}
    foreach vdd {1.2 0.45} {
        foreach side {pullup pulldown} {
            foreach form {linear ln} {
                set key $vdd/$side/write/$form
                lappend grown [expr {[dict get $sweep table olka_c2_wk_1 3 $key] > [dict get $sweep table olka_c2_wk_1 2 $key]}]
            }
        }
    }
    list $code [lsort -unique $grown] [feet::drawn_k [slurp [file join $scratch sweep k03 netlists olka_c2_wk_1.spice]]]
} -result {0 1 3}

# Window of the sweep

# Tables of K = 1 to 20 by name, keys a and b
set windows [dict create]
foreach line [split [slurp [file join $cases feet_window_tables.txt]] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
        continue
    }
    set margins [lassign $line name key]
    set k 0
    foreach margin $margins {
        dict set windows $name [incr k] $key $margin
    }
}

# A sweep file of olka_c2_wk_1 from a table, its keys a and b on two of the eight; a window
# keeps only the K from its start
proc write_sweep {path table {start ""}} {
    set run [dict create section mos_tt_mismatch samples 200 first_seed 1 cells olka_c2_wk_1 supplies 0.45 \
        steps {1 20} step 0.13]
    if {$start ne ""} {
        dict set run window [list olka_c2_wk_1 [list $start 20]]
    }
    set text "# Sweep of olka_c2_wk_1 written by tests/feet.test\nrun [list $run]\n"
    dict for {k margins} $table {
        if {$start ne "" && $k < $start} {
            continue
        }
        foreach side {pullup pulldown} {
            foreach condition {write hold} {
                foreach form {linear ln} {
                    set margin 3.5
                    if {"$side $condition $form" eq "pullup write ln"} {
                        set margin [dict get $margins a]
                    } elseif {"$side $condition $form" eq "pulldown hold linear"} {
                        set margin [dict get $margins b]
                    }
                    append text "margin [list [dict create cell olka_c2_wk_1 k $k vdd 0.45 side $side \
                        condition $condition form $form margin $margin]]\n"
                }
            }
        }
    }
    ::spice::write $path $text
    return $path
}

# Exit codes of the full sweep's check and the window's, olka_c2_wk_1 drawn at K
proc checks {name drawn} {
    set table [dict get $::windows $name]
    set folder [file join $::scratch window $name $drawn]
    set netlists [stand_in [file join $folder netlists] $drawn]
    set start [expr {min(max(1, $drawn - 1), 20)}]
    set full [write_sweep [file join $folder full.txt] $table]
    set window [write_sweep [file join $folder window.txt] $table $start]
    lmap sweep [list $full $window] {
        lindex [run_feet choose -sweep $sweep -netlists $netlists olka_c2_wk_1] 0
    }
}

# The full choice and its misses, then the checks drawn at the choice, one below and one above
proc agree {name} {
    set choice [feet::choose [dict get $::windows $name]]
    set k [dict get $choice k]
    list $k [dict get $choice misses] [checks $name $k] [expr {$k > 1 ? [checks $name [expr {$k - 1}]] : "-"}] \
        [checks $name [expr {$k + 1}]]
}

test window-middle {a choice in the middle: drawn there passes both checks, one below and one above fails both} -body {
    agree middle
} -result {7 {} {0 0} {1 1} {1 1}}

test window-at-one {a choice at K = 1, where the window is the full sweep} -body {
    agree at_one
} -result {1 {} {0 0} - {1 1}}

test window-at-twenty {a choice at K = 20; drawn at 21 the window is K = 20 alone} -body {
    agree at_twenty
} -result {20 {} {0 0} {1 1} {1 1}}

test window-pass-fail-pass {a condition that passes, fails and passes again sets K where it passes for good} -body {
    agree pass_fail_pass
} -result {9 {} {0 0} {1 1} {1 1}}

test window-miss-at-twenty {a condition that fails at K = 20 is a miss in both, the other one sets K} -body {
    agree miss_at_twenty
} -result {12 a {0 0} {1 1} {1 1}}

# The window from w chooses max(full choice, w), so both checks agree at every drawn K
test window-every-drawn {at every drawn K from 1 to 21 the window and the full sweep agree, and pass only at the choice} -body {
    set passes {}
    set differ {}
    dict for {name table} $windows {
        for {set drawn 1} {$drawn <= 21} {incr drawn} {
            set start [feet::window_start 1 20 $drawn]
            set window [dict filter $table script {k margins} {expr {$k >= $start}}]
            set full_ok [dict get [feet::verdict $table 1 $drawn] ok]
            set window_ok [dict get [feet::verdict $window 1 $drawn] ok]
            if {$full_ok != $window_ok} {
                lappend differ $name $drawn
            }
            if {$full_ok} {
                lappend passes $name $drawn
            }
        }
    }
    list $passes $differ
} -result {{middle 7 at_one 1 at_twenty 20 pass_fail_pass 9 miss_at_twenty 12} {}}

test window-start {the window starts at drawn K - 1, never below the first K nor above the last} -body {
    list [feet::window_start 1 20 10] [feet::window_start 1 20 1] [feet::window_start 1 20 2] \
        [feet::window_start 1 20 22] [feet::window_start 5 20 3]
} -result {9 1 1 20 5}

test window-text {the window prints the full choice where it can tell it, else the bound} -body {
    set table [dict get $windows middle]
    lmap drawn {7 6 8} {
        set start [feet::window_start 1 20 $drawn]
        dict get [feet::verdict [dict filter $table script {k margins} {expr {$k >= $start}}] 1 $drawn] text
    }
} -result {{K = 7 (0.91 um), drawn} {K = 7 (0.91 um), drawn at K = 6} {K = 7 or less, drawn at K = 8}}

test window-above-drawn {a window that starts above drawn K - 1 cannot tell and fails} -body {
    feet::verdict [dict filter [dict get $windows middle] script {k margins} {expr {$k >= 8}}] 1 8
} -returnCodes error -result {the window starts at K = 8, above the drawn K - 1 = 7}

test window-before-first {a table that starts before the sweep's first K fails} -body {
    feet::verdict [dict get $windows middle] 2 7
} -returnCodes error -result {the table starts at K = 1, before the sweep's first K = 2}

# Window sweep file

test window-read {each cell's own range, and its margins only there} -body {
    set sweep [feet::read_sweep [file join $cases feet_window_sweep.txt]]
    list [dict get $sweep ranges] [lsort -integer [dict keys [dict get $sweep table olka_c2_wk_1]]] \
        [lsort -integer [dict keys [dict get $sweep table olka_ac2_wk_1]]]
} -result {{olka_c2_wk_1 {2 3} olka_ac2_wk_1 {1 3}} {2 3} {1 2 3}}

test window-full-ranges {a full sweep gives every cell the sweep's steps} -body {
    dict get [feet::read_sweep [file join $cases feet_sweep.txt]] ranges
} -result {olka_c2_wk_1 {1 2}}

test window-short {a margin left out of a cell's own window fails} -body {
    feet::read_sweep [file join $cases feet_window_short.txt]
} -returnCodes error -match glob -result {*feet_window_short.txt: no margin of olka_c2_wk_1 at K = 2, 0.45/pulldown/hold/ln}

test window-outside {a margin below a cell's window fails} -body {
    feet::read_sweep [file join $cases feet_window_outside.txt]
} -returnCodes error -match glob -result {*feet_window_outside.txt: a margin of olka_c2_wk_1 at K = 1, outside its K = 2 to 3}

test window-not-last {a window that ends before the sweep's last K fails} -body {
    feet::read_sweep [file join $cases feet_window_not_last.txt]
} -returnCodes error -match glob -result {*feet_window_not_last.txt line 2: the window of olka_c2_wk_1, "2 2", is not from a K of the sweep to its last K = 3}

test window-no-cell {a cell of the run with no window fails} -body {
    feet::read_sweep [file join $cases feet_window_no_cell.txt]
} -returnCodes error -match glob -result {*feet_window_no_cell.txt line 2: no window of olka_ac2_wk_1}

test window-extra-cell {a window of a cell the run does not name fails} -body {
    feet::read_sweep [file join $cases feet_window_extra_cell.txt]
} -returnCodes error -match glob -result {*feet_window_extra_cell.txt line 2: a window of olka_c2sk_1, which is not among the cells}

test window-garbled {a garbled window fails} -body {
    feet::read_sweep [file join $cases feet_window_garbled.txt]
} -returnCodes error -match glob -result {*feet_window_garbled.txt line 2: the window of olka_c2_wk_1, "2 three", is not from a K of the sweep to its last K = 3}

test window-choose-drawn {the window file checked against the drawn K: at the choice, one above, and a window that starts too high} -body {
    set sweep [file join $cases feet_window_sweep.txt]
    lmap drawn {3 4 2} {
        run_feet choose -sweep $sweep -netlists [stand_in [file join $scratch window_drawn$drawn] $drawn] olka_c2_wk_1
    }
} -result {{0 {olka_c2_wk_1: K = 3 (0.39 um), drawn, window K = 2 to 3}} {1 {olka_c2_wk_1: K = 3 (0.39 um), drawn at K = 4, window K = 2 to 3
feet: 1 cell(s) drawn at another K than the sweep chooses}} {1 {feet: olka_c2_wk_1: the window starts at K = 2, above the drawn K - 1 = 1}}}

# Window runs

test options-window-bad {an option the window does not take prints its message and the usage} -body {
    run_feet window -sweep x olka_c2_wk_1
} -match glob -result "1 {feet: bad option -sweep\nusage: tclsh study/feet.tcl sweep *\n       tclsh study/feet.tcl window *}"

test options-window-steps {the window's steps must be a first and a last K} -body {
    run_feet window -steps 3 olka_c2_wk_1
} -result {1 {feet: -steps must be a first and a last K, 1 or more}}

test options-mode-message {no mode prints the modes and the usage} -body {
    run_feet olka_c2_wk_1
} -match glob -result "1 {feet: no mode sweep, window or choose\nusage: *}"

test window-no-foot {a window on a netlist with no foot has no drawn K and fails} -body {
    set netlists [file join $scratch window_no_foot]
    file mkdir $netlists
    file copy -force [file join $cases invariant_no_keeper.spice] [file join $netlists olka_c2_wk_1.spice]
    run_feet window -steps {1 4} -samples 2 -netlists $netlists -work [file join $scratch window_no_foot_work] \
        -out [file join $scratch window_no_foot.txt] olka_c2_wk_1
} -match glob -result {1 {feet: no foot in *window_no_foot/olka_c2_wk_1.spice}}

test window-missing {a window on a folder without the cell's netlist fails} -body {
    set netlists [file join $scratch window_empty]
    file mkdir $netlists
    run_feet window -steps {1 4} -samples 2 -netlists $netlists -work [file join $scratch window_empty_work] \
        -out [file join $scratch window_empty.txt] olka_c2_wk_1
} -match glob -result {1 {feet: cannot read netlist *window_empty/olka_c2_wk_1.spice}}

# A full sweep of K = 1 to 4 and windows on the stand-in, eight samples. The windows run only their
# own K and must give the full sweep's margins there, since each K is the same netlist and seeds.
test window-run {windows drawn at 2 and 3 against the full sweep of K = 1 to 4} -body {
    set full [file join $scratch window_run full.txt]
    run_feet sweep -steps {1 4} -samples 8 -jobs 2 -netlists [stand_in [file join $scratch window_run netlists3] 3] \
        -work [file join $scratch window_run full] -out $full olka_c2_wk_1
    set full_table [dict get [feet::read_sweep $full] table olka_c2_wk_1]
    set found {}
    foreach drawn {2 3} {
        set netlists [stand_in [file join $scratch window_run netlists$drawn] $drawn]
        set work [file join $scratch window_run window$drawn]
        set out [file join $work sweep.txt]
        lassign [run_feet window -steps {1 4} -samples 8 -jobs 2 -netlists $netlists -work $work -out $out olka_c2_wk_1] code
        set sweep [feet::read_sweep $out]
        set same [expr {[dict get $sweep table olka_c2_wk_1] eq [dict filter $full_table script {k margins} {
            expr {$k >= [lindex [dict get $sweep ranges olka_c2_wk_1] 0]}}]}]
        set folders [lsort [glob -tails -directory $work k*]]
        set checks [lmap path [list $full $out] {lindex [run_feet choose -sweep $path -netlists $netlists olka_c2_wk_1] 0}]
        lappend found [list $code [dict get $sweep ranges olka_c2_wk_1] $folders $same $checks]
    }
    list [dict get [feet::choose $full_table] k] {*}$found
} -result {2 {0 {1 4} {k01 k02 k03 k04} 1 {0 0}} {0 {2 4} {k02 k03 k04} 1 {1 1}}}

cleanupTests
