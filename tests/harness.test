# The runner of the test files: its closing line and its listed misses

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests harness]

# A copy of the runner beside one test file and a misses list of our own
proc harness_run {body misses} {
    file delete -force $::scratch
    file mkdir $::scratch
    file copy [file join $::root tests all.tcl] $::scratch
    set channel [open [file join $::scratch demo.test] w]
    puts $channel "package require tcltest 2.5\nnamespace import tcltest::test\n$body"
    close $channel
    set channel [open [file join $::scratch misses] w]
    puts $channel "# listed here\n$misses"
    close $channel
    set status [catch {exec tclsh [file join $::scratch all.tcl] 2>@1} output]
    set lines [lsearch -all -inline -not [split [string trim $output] \n] {child process exited abnormally}]
    return [list $status [lindex $lines end]]
}

test harness-listed {a listed failing case is counted apart and does not fail the run} -body {
    harness_run {test a {} -body {expr 1} -result 2
test b {} -body {expr 1} -result 1} {a  fails on purpose}
} -result {0 {1 passed, 0 failed}}

test harness-unlisted {an unlisted failing case fails the run} -body {
    harness_run {test a {} -body {expr 1} -result 2} {b  another case}
} -result {1 {0 passed, 1 failed}}

test harness-clobbered {a test body that sets a global named misses leaves the list alone} -body {
    harness_run {test c {} -body {set misses {}; expr 1} -result 1
test a {} -body {expr 1} -result 2} {a  fails on purpose}
} -result {0 {1 passed, 0 failed}}

test harness-broken-file {a test file that does not load fails the run} -body {
    harness_run {error "broken on purpose"} {}
} -result {1 {0 passed, 1 failed}}
