# Runs every tests/*.test in its own tclsh and totals the cases
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl pending.tcl]

namespace eval ::runner {}

# Test files in folder whose name, with or without .test, matches one of the patterns
proc ::runner::test_files {folder patterns} {
    if {[llength $patterns] == 0} {
        set patterns {*.test}
    }
    set files {}
    foreach path [lsort [glob -nocomplain -directory $folder *.test]] {
        set name [file tail $path]
        foreach pattern $patterns {
            if {[string match $pattern $name] || [string match $pattern [file rootname $name]]} {
                lappend files $path
                break
            }
        }
    }
    if {[llength $files] == 0} {
        error "no test file in $folder matches [join $patterns { }]"
    }
    return $files
}

# What a tcltest run printed: passed and failed cases, or the reason it cannot be trusted.
# A skipped case could not run, so it counts as failed, with the constraint that skipped it.
proc ::runner::parse {name code output} {
    set result [dict create passed 0 failed {} skipped {} error ""]

    set summaries [regexp -all -inline -line \
        {^(\S+):\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $output]
    set found 0
    foreach {line file total passed skipped failed} $summaries {
        if {$file eq $name} {
            incr found
            set counts [list $total $passed $skipped $failed]
        }
    }
    if {$found != 1} {
        dict set result error [expr {$found ? "$found tcltest summaries" : "no tcltest summary"}]
        if {$code} {
            dict append result error " (exit code $code)"
        }
        return $result
    }
    lassign $counts total passed skipped failed

    set names {}
    foreach {line case} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {$case ni $names} {
            lappend names $case
        }
    }
    set skips {}
    foreach {line case constraint} [regexp -all -inline -line {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $output] {
        dict set skips $case $constraint
    }
    if {[llength $names] != $failed} {
        dict set result error "summary says $failed failed, output names [llength $names]"
    } elseif {[dict size $skips] != $skipped} {
        dict set result error "summary says $skipped skipped, output names [dict size $skips]"
    } elseif {$passed + $skipped + $failed != $total} {
        dict set result error "summary does not add up to its total of $total"
    } elseif {$code && $failed == 0} {
        dict set result error "exit code $code with no failed case"
    }
    dict set result passed $passed
    dict set result failed [concat $names [dict keys $skips]]
    dict set result skipped $skips
    return $result
}

# Run one test file in a child tclsh and split its failures into listed misses and failures
proc ::runner::run_file {path rows} {
    set name [file tail $path]
    set start [clock milliseconds]
    set code [catch {exec [info nameofexecutable] $path -verbose bs 2>@1} output options]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    regsub {\n?child process exited abnormally$} $output "" output
    if {$code} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : "($status)"}]
    }

    set result [parse $name $code $output]
    set failed {}
    set listed {}
    foreach case [dict get $result failed] {
        set key test:misses:$name/$case
        if {[dict exists $rows $key]} {
            lappend listed [list $case [dict get $rows $key]]
        } else {
            lappend failed $case
        }
    }
    dict set result failed $failed
    dict set result listed $listed
    dict set result file $name
    dict set result seconds $seconds
    dict set result output $output
    return $result
}

# Run the matching files of a folder in turn; progress, if given, is called with each result
proc ::runner::run_folder {folder pending_path {patterns {}} {progress {}}} {
    set rows [pending::read_rows $pending_path]
    set results {}
    foreach path [test_files $folder $patterns] {
        set result [run_file $path $rows]
        if {$progress ne ""} {
            {*}$progress $result
        }
        lappend results $result
    }
    return $results
}

# Passed cases, failed cases (a file that cannot be trusted counts as one) and listed misses
proc ::runner::totals {results} {
    set passed 0
    set failed 0
    set listed 0
    foreach result $results {
        if {[dict get $result error] ne ""} {
            incr failed
            continue
        }
        incr passed [dict get $result passed]
        incr failed [llength [dict get $result failed]]
        incr listed [llength [dict get $result listed]]
    }
    return [list $passed $failed $listed]
}

proc ::runner::summary {results} {
    lassign [totals $results] passed failed listed
    return "tests: $passed passed, $failed failed, $listed listed misses"
}

proc ::runner::describe {result} {
    set head [format "%-24s %7.1f s  " [dict get $result file] [dict get $result seconds]]
    if {[dict get $result error] ne ""} {
        return "${head}FAILED: [dict get $result error]"
    }
    set text "$head[dict get $result passed] passed"
    if {[llength [dict get $result failed]]} {
        set names [lmap case [dict get $result failed] {
            expr {[dict exists $result skipped $case] ? "$case (skipped: [dict get $result skipped $case])" : $case}
        }]
        append text ", FAILED: [join $names { }]"
    }
    foreach miss [dict get $result listed] {
        append text "\n    listed miss [lindex $miss 0]: [lindex $miss 1]"
    }
    return $text
}

# The child's own output is shown only when something in it failed
proc ::runner::print {result} {
    if {[dict get $result error] ne "" || [llength [dict get $result failed]]} {
        puts [string trim [dict get $result output] \n]
    }
    puts [describe $result]
    flush stdout
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    set start [clock milliseconds]
    if {[catch {runner::run_folder tests signoff/pending $argv runner::print} results]} {
        puts "tests: cannot run: $results"
        exit 1
    }
    puts [format "all files %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    puts [runner::summary $results]
    exit [expr {[lindex [runner::totals $results] 1] > 0}]
}
