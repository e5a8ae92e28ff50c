# Runs every tests/*.test file and prints one closing line

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set misses_path [file join $here misses]

# Listed misses count apart and do not fail the run. They are kept in a
# namespace of their own, because test bodies run at global level and some
# set a variable of the same name.
namespace eval ::listed {
    variable misses {}
}
if {[file exists $misses_path]} {
    set channel [open $misses_path]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {#*} $line]} continue
        lappend ::listed::misses [lindex $line 0]
    }
    close $channel
}

set passed 0
set failed 0
set missed 0
set failures {}

proc record {name result} {
    global passed failed missed failures
    if {$result} {
        incr passed
    } elseif {$name in $::listed::misses} {
        incr missed
        puts "listed miss: $name"
    } else {
        incr failed
        lappend failures $name
    }
}

tcltest::configure -verbose {e} -testdir $here
rename tcltest::test tcltest::original_test
proc tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list tcltest::original_test $name {*}$args]
    ::record $name [expr {$::tcltest::numTests(Failed) == $before}]
}

foreach file [lsort [glob -directory $here *.test]] {
    if {[catch {source $file} problem]} {
        puts "error in [file tail $file]: $problem"
        incr failed
        lappend failures [file tail $file]
    }
}

if {$failures ne {}} {
    puts "failed: [join $failures {, }]"
}
if {$missed} {
    puts "$missed listed misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
