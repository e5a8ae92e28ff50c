# Charge injection of one transmission gate, simulated against the switch tables

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root menkar tables.tcl]
source [file join $root menkar switches.tcl]

namespace eval injection {
    variable root $::root
    variable tables [file join $root build tables]
    variable scratch [file join $root build tests injection]
    variable library [menkar::tables::kit_library sky130A]
    variable settings [menkar::tables::table_set [file join $root signoff samplehold.limits.toml]]

    # 1 um fingers at the switch length, so the widths in um equal the counts
    variable fingers 2
    variable hold 0.5e-12
    variable levels {1.0 1.65}
    variable steps {2p 1p}
    variable corners {ss_cold tt}
}

proc injection::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc injection::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The gate passes the level to hold until the clocks turn it off at 5 ns
# with 0.2 ns edges. The dummy has its drain and source on hold and is
# clocked the other way.
proc injection::deck {corner dummy} {
    variable library
    variable settings
    variable fingers
    variable hold
    variable levels
    variable steps
    set corner_settings [dict get $settings $corner]
    set vdd [dict get $corner_settings vdd]
    set nfet sky130_fd_pr__nfet_g5v0d10v5
    set pfet sky130_fd_pr__pfet_g5v0d10v5

    set title "* transmission gate charge injection, corner $corner, $fingers fingers"
    if {$dummy} {
        append title ", half-size dummy"
    }
    set lines [list $title ".lib $library [dict get $corner_settings process]" \
        ".temp [dict get $corner_settings temp]" ""]
    lappend lines "vlevel level 0 [lindex $levels 0]" "vbulk bulk 0 $vdd" \
        "vclock clock 0 pwl(0 $vdd 5n $vdd 5.2n 0)" "vclockb clockb 0 pwl(0 0 5n 0 5.2n $vdd)" \
        "chold hold 0 $hold"
    for {set i 1} {$i <= $fingers} {incr i} {
        lappend lines "xn$i hold clock level 0 $nfet w=1 l=0.5"
    }
    for {set i 1} {$i <= $fingers} {incr i} {
        lappend lines "xp$i hold clockb level bulk $pfet w=1 l=0.5"
    }
    if {$dummy} {
        for {set i 1} {$i <= $fingers / 2} {incr i} {
            lappend lines "xdn$i hold clockb hold 0 $nfet w=1 l=0.5"
            lappend lines "xdp$i hold clock hold bulk $pfet w=1 l=0.5"
        }
    }

    lappend lines "" ".control" "set num_threads=1"
    foreach level $levels {
        foreach step $steps {
            lappend lines "alter vlevel $level" "tran 10p 15n 0 $step" "let offset = v(hold) - v(level)" \
                "echo case $level $step" "meas tran before find offset at=4.9n" \
                "meas tran after find offset at=10n" "meas tran late find offset at=15n" "destroy all"
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

proc injection::folder {corner dummy} {
    variable scratch
    return [file join $scratch [expr {$dummy ? "$corner-dummy" : $corner}]]
}

proc injection::run {} {
    variable scratch
    variable corners
    variable status
    file delete -force $scratch
    set runs {}
    foreach corner $corners {
        foreach dummy {0 1} {
            set folder [folder $corner $dummy]
            file mkdir $folder
            menkar::tables::write_spiceinit $folder
            write_text [file join $folder gate.sp] [deck $corner $dummy]
            lappend runs [list $folder gate.sp]
        }
    }
    set status [menkar::tables::run_decks $runs 2]
}

# The offsets of hold from the level {before after late} in V, keyed by
# {level step}, of one run
proc injection::measured {corner dummy} {
    variable status
    variable settings
    variable levels
    variable steps
    set folder [folder $corner $dummy]
    if {[dict get $status $folder] != 0} {
        error "ngspice failed in $folder"
    }
    set out [file join $folder ngspice.out]
    menkar::tables::check_run $out [dict get $settings $corner] [expr {[llength $levels] * [llength $steps]}]

    set results [dict create]
    set case {}
    foreach line [split [read_text $out] \n] {
        if {[regexp {^case (\S+) (\S+)$} $line -> level step]} {
            set case [list $level $step]
        } elseif {[regexp {failed} $line]} {
            error "$out: $line"
        } elseif {[regexp {^(before|after|late)\s+=\s+(\S+)$} $line -> name value]} {
            if {$case eq {} || ![string is double -strict $value]} {
                error "$out: unparsed line $line"
            }
            dict set results $case $name $value
        }
    }
    foreach level $levels {
        foreach step $steps {
            foreach name {before after late} {
                if {![dict exists $results [list $level $step] $name]} {
                    error "$out: no $name at level $level, step $step"
                }
            }
        }
    }
    return $results
}

# Signed charge in C put on hold, at the finer step
proc injection::charge {corner dummy level} {
    variable hold
    variable steps
    set offsets [dict get [measured $corner $dummy] [list $level [lindex $steps end]]]
    return [expr {$hold * ([dict get $offsets after] - [dict get $offsets before])}]
}

# The even-split charge and the any-split bound, as menkar::cmfb::corner
# takes them from the table for a gate of this size
proc injection::predicted {corner level} {
    variable tables
    variable fingers
    set table [menkar::switches::load $tables $corner]
    set vdd [dict get $table vdd]
    lassign [menkar::switches::charge $table $level $fingers $fingers] qn qp
    lassign [menkar::switches::overlap $table $fingers $fingers] cn cp
    return [dict create split [expr {($qp - $qn) / 2.0 + $vdd * ($cp - $cn)}] \
        bound [expr {max($qn + $vdd * $cn, $qp + $vdd * $cp)}]]
}

injection::run

# the runs themselves

# The floor of 1 uV keeps the nearly cancelled steps of the dummy runs from
# failing on rounding of the printed offsets
test injection-step-halved {halving the maximum time step moves no step of hold by more than 1%} -body {
    set misses {}
    set largest 0.0
    foreach corner $injection::corners {
        foreach dummy {0 1} {
            set results [injection::measured $corner $dummy]
            foreach level $injection::levels {
                set moves {}
                foreach step $injection::steps {
                    set offsets [dict get $results [list $level $step]]
                    lappend moves [expr {[dict get $offsets after] - [dict get $offsets before]}]
                }
                lassign $moves coarse fine
                set largest [expr {max($largest, abs($coarse - $fine))}]
                if {abs($coarse - $fine) > 0.01 * abs($fine) + 1e-6} {
                    lappend misses [format "%s dummy %d %s V: %.4g V against %.4g V" $corner $dummy $level $coarse $fine]
                }
            }
        }
    }
    puts [format "injection: halving the maximum step from %s to %s moves a step of hold by %.2g uV at most" \
        {*}$injection::steps [expr {1e6 * $largest}]]
    set misses
} -result {}

test injection-settled {hold moves by less than 1% of its step between 10 ns and 15 ns} -body {
    set misses {}
    foreach corner $injection::corners {
        foreach dummy {0 1} {
            dict for {case offsets} [injection::measured $corner $dummy] {
                lassign [dict get $offsets before] start
                lassign [dict get $offsets after] settled
                lassign [dict get $offsets late] final
                if {abs($final - $settled) > 0.01 * abs($settled - $start) + 1e-6} {
                    lappend misses "$corner dummy $dummy $case"
                }
            }
        }
    }
    set misses
} -result {}

# the figures of menkar/cmfb.tcl

foreach corner $injection::corners {
    foreach level $injection::levels {
        test injection-split-$corner-$level "the even-split charge at $corner, $level V has the simulated sign and is within a factor of 2" -body {
            set simulated [injection::charge $corner 0 $level]
            set split [dict get [injection::predicted $corner $level] split]
            puts [format "injection %s %s V, %d/%d um gate: simulated %+.3f fC, even split %+.3f fC, simulated/split %.2f" \
                $corner $level $injection::fingers $injection::fingers [expr {$simulated * 1e15}] [expr {$split * 1e15}] \
                [expr {$simulated / $split}]]
            set ratio [expr {$simulated / $split}]
            list [expr {$ratio > 0}] [expr {$ratio >= 0.5 && $ratio <= 2}]
        } -result {1 1}

        test injection-bound-$corner-$level "the simulated charge at $corner, $level V stays inside the any-split bound" -body {
            set simulated [injection::charge $corner 0 $level]
            set bound [dict get [injection::predicted $corner $level] bound]
            puts [format "injection %s %s V, %d/%d um gate: simulated %.3f fC in magnitude, bound %.3f fC, %.0f%% of it" \
                $corner $level $injection::fingers $injection::fingers [expr {abs($simulated) * 1e15}] [expr {$bound * 1e15}] \
                [expr {100 * abs($simulated) / $bound}]]
            expr {abs($simulated) <= $bound}
        } -result 1

        # reported only, because the tool counts no dummy
        test injection-dummy-$corner-$level "a half-size dummy at $corner, $level V gives a simulated charge" -body {
            set bare [injection::charge $corner 0 $level]
            set dummied [injection::charge $corner 1 $level]
            puts [format "injection %s %s V, %d/%d um gate: simulated %+.3f fC bare, %+.2f aC with a %d/%d um dummy, %.1f%% removed" \
                $corner $level $injection::fingers $injection::fingers [expr {$bare * 1e15}] [expr {$dummied * 1e18}] \
                [expr {$injection::fingers / 2}] [expr {$injection::fingers / 2}] [expr {100 * (1 - $dummied / $bare)}]]
            string is double -strict $dummied
        } -result 1
    }
}
