# make test: builds every view, runs the invariant, the report check, the unit tests and signoff, each stage timed
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : [exec nproc]}]
set passed 0
set failed 0
set stages {}

# Run a command, echo its output, and return {exit-code output seconds}
proc run {args} {
    set start [clock milliseconds]
    set channel [open |[list {*}$args 2>@1] r]
    set output ""
    while {[gets $channel line] >= 0} {
        puts $line
        append output $line \n
    }
    set code 0
    if {[catch {close $channel} message options]} {
        set status [lindex [dict get $options -errorcode] 0]
        set code [expr {$status eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    return [list $code $output [expr {([clock milliseconds] - $start) / 1000.0}]]
}

proc stage {name ok seconds {detail ""}} {
    global passed failed stages
    if {$ok} { incr passed } else { incr failed }
    lappend stages [format "%-10s %-5s %7.1f s  %s" $name [expr {$ok ? "pass" : "FAIL"}] $seconds $detail]
}

# views
lassign [run make -j $jobs views] code output seconds
stage views [expr {$code == 0}] $seconds

# routed block
lassign [run make block] code output seconds
stage block [expr {$code == 0}] $seconds

# keeper invariant: 200 samples of the mismatch section, judged against signoff/pending
lassign [run make invariant] code output seconds
stage invariant [expr {$code == 0}] $seconds

# the committed keeper report against this build and this invariant run
lassign [run make report-check] code output seconds
stage report [expr {$code == 0}] $seconds

# unit tests; they read the built GDS, so they come after the views
lassign [run tclsh tests/all.tcl] code output seconds
set unit_ok [regexp {tests: (\d+) passed, (\d+) failed, (\d+) listed misses\s*$} $output -> unit_passed unit_failed unit_misses]
if {$unit_ok} {
    incr passed $unit_passed
    incr failed $unit_failed
    lappend stages [format "%-10s %-5s %7.1f s  %d passed, %d failed, %d listed misses" unit \
        [expr {$code == 0 && $unit_failed == 0 ? "pass" : "FAIL"}] $seconds $unit_passed $unit_failed $unit_misses]
} else {
    stage unit 0 $seconds "no summary line from tests/all.tcl"
}

# sign-off: only SIGNOFF PASS is signed off; OPEN means every failure is on the pending list
lassign [run signoff run signoff/olka.toml] code output seconds
set verdict [lindex [split [string trimright $output] \n] end]
stage signoff [expr {$code == 0 && [regexp {^SIGNOFF (PASS|OPEN)} $verdict]}] $seconds $verdict

# Liberty between grid points: kind models on the same extracted netlists
lassign [run signoff run signoff/olka_models.toml] code output seconds
set verdict [lindex [split [string trimright $output] \n] end]
stage models [expr {$code == 0 && [regexp {^SIGNOFF (PASS|OPEN)} $verdict]}] $seconds $verdict

puts "\nOpen items (signoff/pending):"
set pending [open signoff/pending]
puts [string trimright [read $pending]]
close $pending

puts "\nStages:"
foreach line $stages { puts $line }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
