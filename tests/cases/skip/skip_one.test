# skip_one.test -- planted fault for tests/all.tcl: one test passes, one is skipped by a
# constraint that never holds. all.tcl must count the skip as a failure and name this file.
package require tcltest
namespace import ::tcltest::*
test runs {a test that runs} { expr {1 + 1} } 2
test skipped {a test that never runs} -constraints neverTrue -body { expr 1 } -result 1
cleanupTests
