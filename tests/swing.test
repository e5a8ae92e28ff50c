# menkar swing: output range and full-scale gain from the swing bench's points

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root menkar swing.tcl]
source [file join $root tests common.tcl]

set cases [file join $root tests cases swing]

# Runs the command as the bench's post script; returns {status output}
proc swing_run {name} {
    set status [catch {
        exec [info nameofexecutable] [file join $::root menkar menkar] swing \
            [file join $::cases $name.txt] 2>@1
    } output]
    return [list $status $output]
}

proc swing_figures {name} {
    lassign [swing_run $name] status output
    set found [figures $output]
    return [list $status [dict get $found vpp_diff] [dict get $found gain_fs_db]]
}

# figures

test flat {crossings are interpolated on both sides, and the gain at 1 V is read} -body {
    swing_figures flat
} -result {0 1.5 58}

test reversed {points in falling order give the same figures} -body {
    swing_figures reversed
} -result {0 1.5 58}

test plus-low {the lower full-scale gain is taken when +1 V is lower} -body {
    swing_figures plus_low
} -result {0 1.5333 57}

test minus-low {the lower full-scale gain is taken when -1 V is lower} -body {
    swing_figures minus_low
} -result {0 1.5333 57}

test reached {the gain at 1 V is read at the output reached, between points} -body {
    swing_figures reached
} -result {0 2.096 60.96}

test dead {a gain under the floor at zero output gives no range} -body {
    swing_figures dead
} -result {0 0 50}

test wide {a gain that never falls gives the sweep's range and says so} -body {
    lassign [swing_run wide] status output
    list $status [lrange [split $output \n] 0 1] [dict get [figures $output] vpp_diff]
} -result {0 {{gain above 60.0 dB up to the low end of the sweep at -2.5 V} {gain above 60.0 dB up to the high end of the sweep at 2.5 V}} 5}

test two-figures {only the two figures have the form name = number} -body {
    dict keys [figures [lindex [swing_run flat] 1]]
} -result {vpp_diff gain_fs_db}

# limits of the rows

test fullscale-under {59.99 dB at -1 V is under the fullscale_gain row} -body {
    lassign [swing_figures fs_under] status vpp gain
    list $status $gain [expr {$gain < [spec_row fullscale_gain min]}]
} -result {0 59.99 1}

test fullscale-over {60.01 dB at -1 V meets the fullscale_gain row} -body {
    lassign [swing_figures fs_over] status vpp gain
    list $status $gain [expr {$gain >= [spec_row fullscale_gain min]}]
} -result {0 60.01 1}

test swing-under {a range of 2.998 V is under the swing row} -body {
    lassign [swing_figures vpp_under] status vpp gain
    list $status $vpp [expr {$vpp < [spec_row swing min]}]
} -result {0 2.998 1}

test swing-over {a range of 3.002 V meets the swing row} -body {
    lassign [swing_figures vpp_over] status vpp gain
    list $status $vpp [expr {$vpp >= [spec_row swing min]}]
} -result {0 3.002 1}

test rows {the rows judge the figures that the swing bench prints} -body {
    list [spec_row fullscale_gain figure] [spec_row swing figure]
} -result {swing.gain_fs_db swing.vpp_diff}

# missing and garbled input

test missing-log {a missing run log fails} -body {
    swing_run absent
} -match glob -result {1 {menkar swing: run log */absent.txt cannot be read*}}

test garbled-gain {a gain that is no number fails} -body {
    swing_run garbled
} -match glob -result {1 {menkar swing: */garbled.txt line 3: not a point*}}

test short-line {a point with no gain fails} -body {
    swing_run short_line
} -match glob -result {1 {menkar swing: */short_line.txt line 3: not a point*}}

test two-points {two points are too few for a range} -body {
    swing_run two_points
} -match glob -result {1 {menkar swing: */two_points.txt holds 2 swing points, too few*}}

test twice {two points at one output fail} -body {
    swing_run twice
} -match glob -result {1 {menkar swing: */twice.txt has two points at an output of 0.0 V*}}

test narrow {a sweep that never reaches 1 V fails} -body {
    swing_run narrow
} -match glob -result {1 {menkar swing: no point reaches -1.0 V*}}
