# Stand-in for the runner: a listed and an unlisted failure in one file
package require tcltest
namespace import ::tcltest::*

test runner-mixed-known {} -body {expr {1 + 1}} -result 3
test runner-mixed-new {} -body {expr {2 + 2}} -result 5

cleanupTests
