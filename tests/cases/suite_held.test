# ---------------------------------------------------------------------------
# suite_held.test : case held back by an unmet constraint
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

test case-3.1 {held back} -constraints neverSet -body {expr {1 + 1}} -result 2

cleanupTests
