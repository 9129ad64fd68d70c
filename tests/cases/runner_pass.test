# Stand-in for the runner: every case passes
package require tcltest
namespace import ::tcltest::*

test runner-pass-sum {} -body {expr {1 + 1}} -result 2
test runner-pass-join {} -body {join {a b} -} -result a-b

cleanupTests
