# Benchmark of menkar tables: one ngspice process per corner against one per length and corner
#
#   tclsh tests/benchmark/tables.tcl [REPEATS] [JOBS]
#
# Only the ngspice runs are timed. Both ways write the same sweeps, so the
# conversion to tables, which is the same work in both, is left out.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root menkar tables.tcl]

set repeats [expr {[llength $argv] > 0 ? [lindex $argv 0] : 3}]
set jobs [expr {[llength $argv] > 1 ? [lindex $argv 1] : 2}]
set folder [file join $root build benchmark tables]
set library [menkar::tables::kit_library sky130A]
set corners [menkar::tables::table_set [file join $root signoff samplehold.limits.toml]]
set grid $menkar::tables::grid

# Decks of one way, written afresh before each timed run
proc decks {way} {
    global folder corners grid library
    set runs {}
    file delete -force [file join $folder $way]
    dict for {corner settings} $corners {
        if {$way eq "per_corner"} {
            set parts [list $corner $grid]
        } else {
            set parts {}
            foreach length [dict get $grid lengths] {
                lappend parts $corner-[menkar::tables::length_tag $length] \
                    [dict replace $grid lengths [list $length]]
            }
        }
        foreach {name part} $parts {
            set run [file join $folder $way $name]
            file mkdir $run
            menkar::tables::write_spiceinit $run
            set channel [open [file join $run deck.sp] w]
            puts -nonewline $channel [menkar::tables::deck $corner $settings $library $part]
            close $channel
            lappend runs [list $run deck.sp]
        }
    }
    return $runs
}

proc timed {way} {
    global jobs corners grid
    set runs [decks $way]
    set start [clock milliseconds]
    set statuses [menkar::tables::run_decks $runs $jobs]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set count [llength [menkar::tables::sweeps $grid]]
    foreach run $runs {
        set run [lindex $run 0]
        if {[dict get $statuses $run] != 0} {
            error "ngspice failed in $run"
        }
        set corner [lindex [split [file tail $run] -] 0]
        menkar::tables::check_run [file join $run ngspice.out] [dict get $corners $corner] $count
    }
    return [list $seconds [llength $runs]]
}

proc summary {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count % 2} {
        set median [lindex $sorted [expr {$count / 2}]]
    } else {
        set median [expr {([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]]) / 2.0}]
    }
    return [list [lindex $sorted 0] $median [lindex $sorted end]]
}

# the two ways take turns, and the first way changes from one repeat to the next
set times {per_corner {} per_length {}}
set processes {}
for {set repeat 1} {$repeat <= $repeats} {incr repeat} {
    set order [expr {$repeat % 2 ? {per_corner per_length} : {per_length per_corner}}]
    foreach way $order {
        lassign [timed $way] seconds count
        dict lappend times $way $seconds
        dict set processes $way $count
        puts [format "repeat %d %-10s %3d processes %7.1f s" $repeat $way $count $seconds]
    }
}

puts [format "%-10s %9s %6s %6s %6s" way processes min median max]
foreach way {per_corner per_length} {
    lassign [summary [dict get $times $way]] low median high
    puts [format "%-10s %9d %6.1f %6.1f %6.1f" $way [dict get $processes $way] $low $median $high]
}
set ratio [expr {[lindex [summary [dict get $times per_length]] 1] / [lindex [summary [dict get $times per_corner]] 1]}]
puts [format "ratio of medians, per length over per corner: %.2f (%d jobs, %d repeats)" $ratio $jobs $repeats]
