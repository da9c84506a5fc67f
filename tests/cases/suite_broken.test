# ---------------------------------------------------------------------------
# suite_broken.test : test file that stops while being sourced
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import -force ::tcltest::*

test case-2.1 {passes} -body {expr {1 + 1}} -result 2

package require nopackage

test case-2.2 {never reached} -body {expr {1 + 1}} -result 2

cleanupTests
