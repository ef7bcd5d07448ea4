# ------------------------------------------------------------------
# smoke.test: the harness itself
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

test harness-1 {tcltest runs} -body { expr {1 + 1} } -result 2

cleanupTests
