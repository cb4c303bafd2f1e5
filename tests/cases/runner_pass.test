# Runner case with two passing tests
package require tcltest
namespace import ::tcltest::*

test runner_pass-1.1 {sum} {expr {1 + 1}} 2
test runner_pass-1.2 {join} {join {a b} -} a-b

cleanupTests
