# Run every tcltest file in this folder

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# runAllTests prints the summary line and returns 1 when a test or a test
# file failed, which tclsh does not turn into an exit code by itself.
exit [runAllTests]
