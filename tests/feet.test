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

cleanupTests
