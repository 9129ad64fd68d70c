# The test runner on stand-in test files
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests all.tcl]
set cases [file join $root tests cases]
set pending [file join $cases runner_pending]

set results [runner::run_folder $cases $pending {runner_*.test}]
set by_file [dict create]
foreach result $results {
    dict set by_file [dict get $result file] $result
}

# Passed, failed and listed cases of one stand-in, with its error
proc outcome {file} {
    set result [dict get $::by_file $file]
    list [dict get $result passed] [dict get $result failed] \
        [lmap miss [dict get $result listed] {lindex $miss 0}] [dict get $result error]
}

# One file at a time

test runner-files {the stand-ins run in name order} -body {
    dict keys $by_file
} -result {runner_crash.test runner_fail.test runner_miss.test runner_mixed.test runner_pass.test runner_silent.test runner_skip.test}

test runner-pass {a passing file counts its cases} -body {
    outcome runner_pass.test
} -result {2 {} {} {}}

test runner-fail {an unlisted failing case counts as failed} -body {
    outcome runner_fail.test
} -result {1 runner-fail-wrong {} {}}

test runner-miss {a listed failing case counts as a listed miss} -body {
    outcome runner_miss.test
} -result {1 {} runner-miss-known {}}

test runner-mixed {a listed miss does not cover a new failure in the same file} -body {
    outcome runner_mixed.test
} -result {0 runner-mixed-new runner-mixed-known {}}

test runner-crash {a file that stops before its summary fails} -body {
    outcome runner_crash.test
} -result {0 {} {} {no tcltest summary (exit code 1)}}

test runner-silent {a file that exits cleanly without a summary fails} -body {
    outcome runner_silent.test
} -result {0 {} {} {no tcltest summary}}

test runner-skip {a skipped case could not run, so it fails and is named with its constraint} -body {
    list [outcome runner_skip.test] [runner::describe [dict get $by_file runner_skip.test]]
} -match glob -result {{1 runner-skip-needs-tool {} {}} {runner_skip.test * 1 passed, FAILED: runner-skip-needs-tool (skipped: no_such_tool)}}

# Output parsing

test runner-parse-count {a failure count that the output does not name fails} -body {
    dict get [runner::parse x.test 0 "x.test:\tTotal\t2\tPassed\t1\tSkipped\t0\tFailed\t1\n"] error
} -result {summary says 1 failed, output names 0}

test runner-parse-skip-count {a skip count that the output does not name fails} -body {
    dict get [runner::parse x.test 0 "x.test:\tTotal\t2\tPassed\t1\tSkipped\t1\tFailed\t0\n"] error
} -result {summary says 1 skipped, output names 0}

test runner-parse-total {a summary that does not add up fails} -body {
    dict get [runner::parse x.test 0 "x.test:\tTotal\t3\tPassed\t1\tSkipped\t0\tFailed\t0\n"] error
} -result {summary does not add up to its total of 3}

test runner-parse-exit {a non-zero exit with no failed case fails} -body {
    dict get [runner::parse x.test 1 "x.test:\tTotal\t1\tPassed\t1\tSkipped\t0\tFailed\t0\n"] error
} -result {exit code 1 with no failed case}

test runner-parse-other {a summary of another file does not count} -body {
    dict get [runner::parse x.test 0 "y.test:\tTotal\t1\tPassed\t1\tSkipped\t0\tFailed\t0\n"] error
} -result {no tcltest summary}

# Totals and the last line

test runner-totals {crashed and silent files count as one failure each} -body {
    runner::summary $results
} -result {tests: 5 passed, 5 failed, 2 listed misses}

test runner-totals-clean {passing files and listed misses alone fail nothing} -body {
    runner::summary [runner::run_folder $cases $pending {runner_pass runner_miss}]
} -result {tests: 3 passed, 0 failed, 1 listed misses}

test runner-describe {a listed miss is printed with its reason} -body {
    lindex [split [runner::describe [dict get $by_file runner_miss.test]] \n] 1
} -result {    listed miss runner-miss-known: stand-in for a known miss}

# Inputs

test runner-default {the default run leaves the stand-ins out} -body {
    set names [lmap path [runner::test_files [file join $root tests] {}] {file tail $path}]
    list [expr {"runner.test" in $names}] [llength [lsearch -all $names runner_*]]
} -result {1 0}

test runner-no-match {a pattern that matches no file fails} -body {
    runner::run_folder $cases $pending {nomatch}
} -returnCodes error -result "no test file in $cases matches nomatch"

test runner-no-pending {a missing pending file fails} -body {
    runner::run_folder $cases [file join $cases runner_none] {runner_pass}
} -returnCodes error -match glob -result {*runner_none: no such file}

test runner-garbled-pending {a garbled pending file fails} -body {
    runner::run_folder $cases [file join $cases pending_no_reason] {runner_pass}
} -returnCodes error -match glob -result {*not a row with a key and a reason*}

# The command itself

test runner-main {tests/all.tcl ends with the totals line and exits 0 when nothing fails} -body {
    set code [catch {exec [info nameofexecutable] tests/all.tcl pending 2>@1} output]
    list $code [regexp {\ntests: \d+ passed, 0 failed, 0 listed misses$} $output]
} -result {0 1}

test runner-main-no-match {tests/all.tcl exits 1 when no file matches} -body {
    set code [catch {exec [info nameofexecutable] tests/all.tcl nomatch 2>@1} output]
    list $code [lindex [split $output \n] 0]
} -result {1 {tests: cannot run: no test file in tests matches nomatch}}

cleanupTests
