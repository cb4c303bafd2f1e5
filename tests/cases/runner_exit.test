# Runner case that exits with an error code between tests
package require tcltest
namespace import ::tcltest::*

test runner_exit-1.1 {sum} {expr {1 + 1}} 2
exit 3
