# Stand-in for the runner: the file stops with an error before its summary
package require tcltest
namespace import ::tcltest::*

test runner-crash-first {} -body {expr {1 + 1}} -result 2
error "stand-in crash"

cleanupTests
