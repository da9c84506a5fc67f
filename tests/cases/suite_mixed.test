# ---------------------------------------------------------------------------
# suite_mixed.test : one passing and one failing case
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

test case-1.1 {passes} -body {expr {1 + 1}} -result 2
test case-1.2 {fails on purpose} -body {expr {1 + 1}} -result 3

cleanupTests
