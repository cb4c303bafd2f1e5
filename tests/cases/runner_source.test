# Runner case that stops on an unknown command between tests
package require tcltest
namespace import ::tcltest::*

test runner_source-1.1 {sum} {expr {1 + 1}} 2
runner_no_such_command
test runner_source-1.2 {sum} {expr {2 + 2}} 4

cleanupTests
