#!/usr/bin/env tclsh
# Stand-in runs for the shared-foot cases

set here [file dirname [file normalize [info script]]]
set out /tmp/rev
set groups {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set arg [lindex $argv $i]
    if {$arg eq "-out"} {
        set out [file normalize [lindex $argv [incr i]]]
    } elseif {$arg in {disturb write write_mc keeper_mc}} {
        lappend groups $arg
    } else {
        puts stderr "usage: tclsh run.tcl ?-out DIR? ?disturb? ?write? ?write_mc? ?keeper_mc?"
        exit 2
    }
}
if {![llength $groups]} {
    set groups {disturb write write_mc keeper_mc}
}

set workers 3
set mc_samples 200
set supplies {1.2 0.9 0.6 0.45}
set feet {1.30u 0.26u}
set corners {
    typ  {section mos_tt temp 25 vdd 1.2}
    slow {section mos_ss temp 125 vdd 1.08}
    fast {section mos_ff temp -40 vdd 1.32}
}

proc fail {message} {
    puts stderr "run.tcl: $message"
    exit 1
}

# kit and tools
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set osdi {}
foreach name {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
    set path [file join $kit osdi $name]
    if {![file readable $path]} {
        fail "missing $path"
    }
    lappend osdi $path
}
set library [file join $kit models cornerMOSlv.lib]
if {![file readable $library]} {
    fail "missing $library"
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}

# job list
set jobs {}
proc job {name deck section temp params {control {}} {samples 0}} {
    lappend ::jobs [dict create name $name deck $deck section $section temp $temp \
        params $params control $control samples $samples]
}

if {"disturb" in $groups} {
    foreach corner {typ slow fast} {
        set vdd [dict get $corners $corner vdd]
        foreach side {1 0} {
            foreach load {0.3p 1p} {
                foreach fix {0 1} {
                    job disturb_${corner}_s${side}_${load}_f$fix disturb \
                        [dict get $corners $corner section] [dict get $corners $corner temp] \
                        [list vdd $vdd side $side cload $load fix $fix]
                }
            }
        }
    }

    # heavier loads, towards the limit where the switching Z never falls
    foreach corner {typ fast} {
        foreach side {1 0} {
            foreach load {3p 10p} {
                foreach fix {0 1} {
                    job disturb_${corner}_s${side}_${load}_f$fix disturb \
                        [dict get $corners $corner section] [dict get $corners $corner temp] \
                        [list vdd [dict get $corners $corner vdd] side $side cload $load fix $fix] \
                        {tstop 80n tstep 10p}
                }
            }
        }
    }

    # low supplies at tt, with a window long enough for the loaded Z to fall
    foreach vdd {0.9 0.6 0.45} stop {40n 100n 600n} step {10p 20p 100p} {
        foreach side {1 0} {
            foreach fix {0 1} {
                job disturb_typ${vdd}_s${side}_0.3p_f$fix disturb mos_tt 25 \
                    [list vdd $vdd side $side cload 0.3p fix $fix] [list tstop $stop tstep $step]
            }
        }
    }
}

# neighbour settings of the write deck, as overrides for side 1 and side 0
set neighbour_modes {
    alone  {1 {shared 0} 0 {shared 0}}
    driven {1 {shared 1 na 1 nb 1} 0 {shared 1 na 0 nb 0}}
    same   {1 {shared 1 na 0 nb 0} 0 {shared 1 na 1 nb 1}}
    hold   {1 {shared 1 na 1 nb 0} 0 {shared 1 na 0 nb 1}}
    open   {1 {shared 1 rin 1e15} 0 {shared 1 rin 1e15}}
}

if {"write" in $groups} {
    foreach foot $feet {
        foreach side {1 0} {
            foreach vdd $supplies {
                dict for {mode settings} $neighbour_modes {
                    job write_${foot}_s${side}_${vdd}_$mode write mos_tt 25 \
                        [concat [list vdd $vdd side $side lfoot $foot] [dict get $settings $side]] \
                        [list samples 1] 1
                }
            }
        }
    }
}

if {"write_mc" in $groups} {
    foreach foot $feet {
        foreach side {1 0} {
            foreach vdd {0.6 0.45} {
                foreach mode {alone driven same} {
                    job mcwrite_${foot}_s${side}_${vdd}_$mode write mos_tt_mismatch 25 \
                        [concat [list vdd $vdd side $side lfoot $foot] \
                             [dict get $neighbour_modes $mode $side]] \
                        [list samples $mc_samples] $mc_samples
                }
            }
        }
    }
}

if {"keeper_mc" in $groups} {
    foreach foot $feet {
        foreach side {1 0} {
            foreach vdd $supplies {
                foreach neighbours {0 1 2} {
                    job mckeeper_${foot}_s${side}_${vdd}_n$neighbours keeper mos_tt_mismatch 25 \
                        [list vdd $vdd side $side lfoot $foot neighbours $neighbours] \
                        [list samples $mc_samples] $mc_samples
                }
            }
        }
    }
}

# deck edits: corner, temperature, parameters and control variables
proc edit_deck {text job} {
    set seen {}
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.lib cornerMOSlv\.lib \S+$} $line]} {
            set line ".lib $::library [dict get $job section]"
            dict set seen lib 1
        } elseif {[regexp {^\.temp } $line]} {
            set line ".temp [dict get $job temp]"
            dict set seen temp 1
        } elseif {[regexp {^\.param } $line]} {
            dict for {key value} [dict get $job params] {
                if {[regsub "(\\s)$key=\\S+" $line "\\1$key=$value" line]} {
                    dict set seen param:$key 1
                }
            }
        } elseif {[regexp {^set (\w+) = } $line -> variable]
                  && [dict exists $job control $variable]} {
            set line "set $variable = [dict get $job control $variable]"
            dict set seen control:$variable 1
        }
        lappend lines $line
    }
    set wanted {lib temp}
    foreach key [dict keys [dict get $job params]] {
        lappend wanted param:$key
    }
    foreach key [dict keys [dict get $job control]] {
        lappend wanted control:$key
    }
    foreach key $wanted {
        if {![dict exists $seen $key]} {
            fail "[dict get $job name]: the deck has no place for $key"
        }
    }
    return [join $lines \n]
}

proc prepare {job} {
    set folder [file join $::out [dict get $job name]]
    file delete -force $folder
    file mkdir $folder

    set init "set num_threads=1\n"
    foreach path $::osdi {
        append init "osdi '$path'\n"
    }
    set handle [open [file join $folder .spiceinit] w]
    puts -nonewline $handle $init
    close $handle

    file copy [file join $::here cells.spice] $folder
    set handle [open [file join $::here [dict get $job deck].spice]]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder deck.spice] w]
    puts -nonewline $handle [edit_deck $text $job]
    close $handle
    return $folder
}

# worker pool, one ngspice per worker
proc start {job} {
    set name [dict get $job name]
    set folder [prepare $job]
    set ::output($name) ""
    set pipe [open "|[list sh -c {cd "$1" && exec ngspice -b deck.spice} sh $folder] 2>@1" r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list collect $name $pipe]
}

proc collect {name pipe} {
    append ::output($name) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        set ::status($name) "ngspice failed: $message"
    } else {
        set ::status($name) ok
    }
    set handle [open [file join $::out $name output.txt] w]
    puts -nonewline $handle $::output($name)
    close $handle
    incr ::running -1
    incr ::finished
    pump
}

proc pump {} {
    while {$::running < $::workers && [llength $::queue]} {
        start [lindex $::queue 0]
        set ::queue [lrange $::queue 1 end]
        incr ::running
    }
}

# parsing; anything unexpected makes the run a failure
proc parse {job} {
    set name [dict get $job name]
    set results {}
    set samples {}
    set problems {}
    if {$::status($name) ne "ok"} {
        lappend problems $::status($name)
    }
    set width [dict get {disturb 0 write 10 keeper 7} [dict get $job deck]]
    foreach line [split $::output($name) \n] {
        if {[regexp {^RESULT (\S+) (\S+)$} $line -> key value]} {
            if {![string is double -strict $value]} {
                lappend problems "unparsed: $line"
            }
            dict set results $key $value
        } elseif {[regexp {^SAMPLE (.*)$} $line -> fields]} {
            if {[llength $fields] != $width} {
                lappend problems "unparsed: $line"
                continue
            }
            foreach field $fields {
                if {![string is double -strict $field]} {
                    lappend problems "unparsed: $line"
                }
            }
            lappend samples [lrange $fields 1 end]
        } elseif {[regexp {^Warning: (Dynamic gmin|source) stepping failed} $line]} {
            # ngspice goes on to the next homotopy, and a later failure still ends in an error
            dict incr results stepping
        } elseif {[regexp -nocase {^\s*error|timestep too small|singular matrix|no convergence|aborted|failed} $line]} {
            lappend problems $line
        }
    }
    if {[dict get $job deck] eq "disturb"} {
        foreach key {qmax pmin xhmax xhmin zhmax zhmin zhstart zhend tzs} {
            if {![dict exists $results $key]} {
                lappend problems "no $key"
            }
        }
    } elseif {[llength $samples] != [dict get $job samples]} {
        lappend problems "[llength $samples] samples of [dict get $job samples]"
    }
    return [list $results $samples $problems]
}

# statistics
proc mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc sigma {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# reports
set report {}
proc say {text} {
    lappend ::report $text
}

proc report_disturb {job results} {
    set p [dict get $job params]
    set vdd [dict get $p vdd]
    set side [dict get $p side]
    set delay [expr {([dict get $results tzs] - 2.05e-9) * 1e9}]
    if {$side == 1} {
        set foot [dict get $results qmax]
        set node [dict get $results xhmax]
        set z [dict get $results zhmin]
        set move [expr {($vdd - $z) / $vdd}]
        set flipped [expr {$z < 0.5 * $vdd}]
    } else {
        set foot [dict get $results pmin]
        set node [dict get $results xhmin]
        set z [dict get $results zhmax]
        set move [expr {$z / $vdd}]
        set flipped [expr {$z > 0.5 * $vdd}]
    }
    if {$flipped} {
        set verdict flips
    } elseif {$move > 0.1} {
        set verdict "dips over 10%"
    } else {
        set verdict holds
    }
    say [format "%-26s %5s %4s %5s %5s %8.3f %8.3f %8.3f %7.1f%% %8.3f %7.2f  %s" \
        [dict get $job name] $vdd [expr {$side ? "Q" : "P"}] [dict get $p cload] \
        [expr {[dict get $p fix] ? "inv" : "Z"}] $foot $node $z [expr {100 * $move}] \
        [dict get $results zhend] $delay $verdict]
}

proc written {side vdd x z} {
    if {$side == 1} {
        return [expr {$x > 0.5 * $vdd && $z < 0.5 * $vdd}]
    }
    return [expr {$x < 0.5 * $vdd && $z > 0.5 * $vdd}]
}

proc report_write {job samples} {
    set p [dict get $job params]
    lassign [lindex $samples 0] vdd x z pfoot qfoot xn zn an bn
    set state [expr {[written [dict get $p side] $vdd $x $z] ? "written" : "held"}]
    say [format "%-30s %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f  %s" \
        [dict get $job name] $x $z $pfoot $qfoot $xn $an $bn $state]
}

proc report_write_mc {job samples} {
    set p [dict get $job params]
    set side [dict get $p side]
    set failed 0
    set worst {}
    foreach sample $samples {
        lassign $sample vdd x z
        if {![written $side $vdd $x $z]} {
            incr failed
        }
        set level [expr {$side ? $x : $vdd - $x}]
        if {$worst eq "" || $level < $worst} {
            set worst $level
        }
    }
    say [format "%-34s %4d of %4d not written, weakest new level %.4f V of %s V" \
        [dict get $job name] $failed [llength $samples] $worst [dict get $p vdd]]
}

proc report_keeper_mc {job samples} {
    set p [dict get $job params]
    set side [dict get $p side]
    set keeper {}
    set stack {}
    set footnode {}
    foreach sample $samples {
        lassign $sample vdd ikeeper iup idown pfoot qfoot
        lappend keeper [expr {abs($ikeeper)}]
        lappend stack [expr {abs($side ? $iup : $idown)}]
        lappend footnode [expr {$side ? $qfoot : $vdd - $pfoot}]
    }
    set linear [expr {([mean $stack] - 3 * [sigma $stack]) / ([mean $keeper] + 3 * [sigma $keeper])}]
    set lnstack {}
    set lnkeeper {}
    foreach value $stack {
        lappend lnstack [expr {log($value)}]
    }
    foreach value $keeper {
        lappend lnkeeper [expr {log($value)}]
    }
    set logarithmic [expr {exp([mean $lnstack] - 3 * [sigma $lnstack]
                               - [mean $lnkeeper] - 3 * [sigma $lnkeeper])}]
    set met [expr {$linear > 1 && $logarithmic > 1 ? "met" : "missed"}]
    say [format "%-32s %9.3e %9.3e %9.3e %9.3e %7.3f %7.2f %7.2f  %s" \
        [dict get $job name] [mean $keeper] [sigma $keeper] [mean $stack] [sigma $stack] \
        [mean $footnode] $linear $logarithmic $met]
}

# run
file mkdir $out
set queue $jobs
set running 0
set finished 0
pump
while {$finished < [llength $jobs]} {
    vwait finished
}

set broken 0
set heading {}
foreach job $jobs {
    lassign [parse $job] results samples problems
    if {[llength $problems]} {
        say "[dict get $job name]: FAILED: [join [lrange $problems 0 4] {; }]"
        incr broken
        continue
    }
    set deck [dict get $job deck]
    set kind [expr {$deck eq "write" && [dict get $job samples] > 1 ? "write_mc" : $deck}]
    if {$kind ne $heading} {
        set heading $kind
        say ""
        switch $kind {
            disturb {
                say "run                          vdd side  load  gate  foot pk  x_ pk    Z ext   Z move    Z end  delay ns"
            }
            write {
                say "run                                  x_       Z        P        Q   x_ nb1   A nb     B nb"
            }
            keeper {
                say "run                              keeper Ioff  sigma  stack Ion  sigma   foot nd  linear  ln I"
            }
        }
    }
    switch $kind {
        disturb { report_disturb $job $results }
        write { report_write $job $samples }
        write_mc { report_write_mc $job $samples }
        keeper { report_keeper_mc $job $samples }
    }
}
say ""
say "[llength $jobs] runs, $broken failed"

set handle [open [file join $out summary.txt] w]
puts $handle [join $report \n]
close $handle
puts [join $report \n]
exit [expr {$broken > 0}]
