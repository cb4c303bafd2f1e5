# Runner case with no test
package require tcltest
namespace import ::tcltest::*

cleanupTests
