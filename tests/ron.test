# menkar ron: the cmfb's gates from the cmfbron bench against the switch tables, the post of that bench

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]

set cases [file join $root tests cases ron]

# The fixture table at ss_cold gives six fingers a side 833.33 ohm at 2.0 V,
# the highest from 1.15 to 2.15 V, and 641.03 ohm at 1.7 V, the highest from
# 1.6 to 1.7 V. Runs the command as signoff runs the post, with
# SIGNOFF_CORNER set to corner or unset when corner is empty; returns
# {status output}.
proc ron_run {corner sweep {sizes samplehold.sizes}} {
    set saved [array get ::env SIGNOFF_CORNER]
    unset -nocomplain ::env(SIGNOFF_CORNER)
    if {$corner ne ""} {
        set ::env(SIGNOFF_CORNER) $corner
    }
    set status [catch {
        exec [info nameofexecutable] [file join $::root menkar menkar] ron [file join $::cases $sweep.txt] \
            --tables [file join $::cases tables] --sizes [file join $::cases $sizes] \
            --spec [file join $::cases samplehold.spec] 2>@1
    } output]
    unset -nocomplain ::env(SIGNOFF_CORNER)
    array set ::env $saved
    return [list $status $output]
}

# figures

test ron-good {a sweep equal to the table gives 1 for both gates} -body {
    lassign [ron_run ss_cold good] status output
    list $status [figures $output]
} -result {0 {ron_out_ratio 1.0000 ron_ref_ratio 1.0000}}

test ron-lines {each gate is named with both highest values, their levels and the range} -body {
    lassign [ron_run ss_cold good] status output
    lindex [split $output \n] 0
} -result {cmfb_out: highest 833.3 ohm at 2.00 V simulated, 833.3 ohm at 2.00 V from the switch table of ss_cold, 6 fingers a side, over 1.15 to 2.15 V}

test ron-high {16% more at the table's worst level gives 1.16} -body {
    lassign [ron_run ss_cold out_high] status output
    list $status [dict get [figures $output] ron_out_ratio]
} -result {0 1.1600}

# the highest of unequal values, first and last in the range

test ron-peak-first {900 ohm at 1.15 V, the first level of the range, is the highest} -body {
    lassign [ron_run ss_cold peak_first] status output
    list $status [dict get [figures $output] ron_out_ratio] [string match "*highest 900.0 ohm at 1.15 V*" $output]
} -result {0 1.0800 1}

test ron-peak-last {900 ohm at 2.15 V, the last level of the range, is the highest} -body {
    lassign [ron_run ss_cold peak_last] status output
    list $status [dict get [figures $output] ron_out_ratio] [string match "*highest 900.0 ohm at 2.15 V*" $output]
} -result {0 1.0800 1}

test ron-peak-outside {levels outside the range do not count} -body {
    lassign [ron_run ss_cold peak_outside] status output
    list $status [dict get [figures $output] ron_out_ratio]
} -result {0 1.0000}

# missing and garbled input

test ron-short-range {a sweep that starts above the range fails} -body {
    ron_run ss_cold short_range
} -match glob -result {1 {menkar ron: the sweep from 1.2000000e+00 to 2.2000000e+00 V does not reach 1.15 to 2.15 V*}}

test ron-garbled {a value that is no number fails} -body {
    ron_run ss_cold garbled
} -match glob -result {1 {menkar ron: */garbled.txt line 10: '6.4x0000e+02' is not a number*}}

test ron-negative {a resistance of zero or less fails} -body {
    ron_run ss_cold negative
} -match glob -result {1 {menkar ron: r_ref is -6.4000000e+02 ohm at 1.6500000e+00 V, not an on-resistance*}}

test ron-short-row {a row with a value missing fails} -body {
    ron_run ss_cold short_row
} -match glob -result {1 {menkar ron: */short_row.txt line 6: 2 fields, not 3*}}

test ron-falling {levels that do not rise fail} -body {
    ron_run ss_cold falling
} -match glob -result {1 {menkar ron: */falling.txt line 7: the level 1.3000000e+00 does not rise*}}

test ron-no-header {a sweep without its header fails} -body {
    ron_run ss_cold no_header
} -match glob -result {1 {menkar ron: */no_header.txt line 1: not a header 'v-sweep NAME ...'*}}

test ron-no-column {a sweep without r_ref fails} -body {
    ron_run ss_cold no_ref
} -match glob -result {1 {menkar ron: the sweep has no column r_ref*}}

test ron-missing-sweep {a missing sweep fails} -body {
    ron_run ss_cold absent
} -match glob -result {1 {menkar ron: sweep */absent.txt cannot be read*}}

test ron-no-table {a corner without a switch table fails} -body {
    ron_run tt good
} -match glob -result {1 {menkar ron: *tt/switch.table does not exist*}}

test ron-no-switch {sizes without the switch fail} -body {
    ron_run ss_cold good no_ref.sizes
} -match glob -result {1 {menkar ron: sizes file */no_ref.sizes has no cmfb switch cmfb_ref*}}

test ron-no-corner {a run with SIGNOFF_CORNER unset fails} -body {
    ron_run "" good
} -match glob -result {1 {menkar ron: SIGNOFF_CORNER is not set*}}
