# Runner case with one passing and one failing test
package require tcltest
namespace import ::tcltest::*

test runner_fail-1.1 {sum} {expr {1 + 1}} 2
test runner_fail-1.2 {wrong sum} {expr {1 + 1}} 3

cleanupTests
