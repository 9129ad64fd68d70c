# Stand-in for the runner: the one failing case is listed in runner_pending
package require tcltest
namespace import ::tcltest::*

test runner-miss-right {} -body {expr {1 + 1}} -result 2
test runner-miss-known {} -body {expr {1 + 1}} -result 3

cleanupTests
