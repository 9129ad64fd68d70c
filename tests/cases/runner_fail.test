# Stand-in for the runner: one case fails and is not listed
package require tcltest
namespace import ::tcltest::*

test runner-fail-right {} -body {expr {1 + 1}} -result 2
test runner-fail-wrong {} -body {expr {1 + 1}} -result 3

cleanupTests
