# Stand-in for the runner: one case needs a tool that no machine has
package require tcltest
namespace import ::tcltest::*
testConstraint no_such_tool 0

test runner-skip-runs {} -body {expr {1 + 1}} -result 2
test runner-skip-needs-tool {} -constraints no_such_tool -body {expr {1 + 1}} -result 2

cleanupTests
