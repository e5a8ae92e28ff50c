# menkar gainerror: extracted gain less the predicted gain, the post of the prediction bench

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]

set cases [file join $root tests cases prediction]

# Runs the command as signoff runs the post, with SIGNOFF_CORNER set to
# corner or unset when corner is empty; returns {status output}
proc gainerror_run {corner log {table predict}} {
    set saved [array get ::env SIGNOFF_CORNER]
    unset -nocomplain ::env(SIGNOFF_CORNER)
    if {$corner ne ""} {
        set ::env(SIGNOFF_CORNER) $corner
    }
    set status [catch {
        exec [info nameofexecutable] [file join $::root menkar menkar] gainerror \
            [file join $::cases $log.txt] --predict [file join $::cases $table.txt] 2>@1
    } output]
    unset -nocomplain ::env(SIGNOFF_CORNER)
    array set ::env $saved
    return [list $status $output]
}

proc gain_error {corner log {table predict}} {
    lassign [gainerror_run $corner $log $table] status output
    return [list $status [dict get [figures $output] gain_error_db]]
}

# figure

test prediction-round {the figure is the extracted gain less the starred ss_hot prediction} -body {
    lassign [gain_error ss_hot round] status figure
    list $status $figure [expr {$figure == 66.5 - 64.0}]
} -result {0 2.500 1}

test prediction-one-figure {only the figure has the form name = number} -body {
    lassign [gainerror_run tt round] status output
    list $status [dict keys [figures $output]] [lindex [split $output \n] 0]
} -result {0 gain_error_db {gain_db 66.500 extracted, 69.700 predicted at tt in */predict.txt}} -match glob

# limits of the row

test prediction-past-high {3.01 dB over the prediction is outside the gain_prediction row} -body {
    lassign [gain_error tt past_high] status figure
    list $status $figure [expr {$figure > [spec_row gain_prediction max]}]
} -result {0 3.010 1}

test prediction-past-low {3.01 dB under the prediction is outside the gain_prediction row} -body {
    lassign [gain_error tt past_low] status figure
    list $status $figure [expr {$figure < [spec_row gain_prediction min]}]
} -result {0 -3.010 1}

test prediction-inside-high {2.99 dB over the prediction meets the gain_prediction row} -body {
    lassign [gain_error tt inside_high] status figure
    list $status $figure [expr {$figure <= [spec_row gain_prediction max]}]
} -result {0 2.990 1}

test prediction-inside-low {2.99 dB under the prediction meets the gain_prediction row} -body {
    lassign [gain_error tt inside_low] status figure
    list $status $figure [expr {$figure >= [spec_row gain_prediction min]}]
} -result {0 -2.990 1}

test prediction-row {the row judges the figure of the prediction bench} -body {
    list [spec_row gain_prediction figure] [spec_row gain_prediction unit]
} -result {prediction.gain_error_db dB}

# missing and garbled input

test prediction-corner-missing {a corner that the prediction does not hold fails} -body {
    gainerror_run ff_cold round two_corners
} -match glob -result {1 {menkar gainerror: corner ff_cold is not in the prediction */two_corners.txt, which holds tt, ss_hot*}}

test prediction-no-header {a prediction with no header row fails} -body {
    gainerror_run tt round no_header
} -match glob -result {1 {menkar gainerror: */no_header.txt has no header row*}}

test prediction-no-gain-row {a prediction with no gain_db row fails} -body {
    gainerror_run tt round no_gain_row
} -match glob -result {1 {menkar gainerror: */no_gain_row.txt has no gain_db row*}}

test prediction-garbled-value {a predicted gain that is no number fails, at any corner} -body {
    gainerror_run tt round garbled_value
} -match glob -result {1 {menkar gainerror: */garbled_value.txt line 4: gain_db at ss_hot is not a number: 6x.00\**}}

test prediction-missing-table {a missing prediction fails} -body {
    gainerror_run tt round absent
} -match glob -result {1 {menkar gainerror: prediction */absent.txt cannot be read*}}

test prediction-missing-log {a missing run log fails} -body {
    gainerror_run tt absent
} -match glob -result {1 {menkar gainerror: run log */absent.txt cannot be read*}}

test prediction-no-gain {a run log with no gain_db line fails} -body {
    gainerror_run tt no_gain
} -match glob -result {1 {menkar gainerror: */no_gain.txt has no line 'gain_db = number'*}}

test prediction-failed-measure {a failed gain measure fails} -body {
    gainerror_run tt failed_measure
} -match glob -result {1 {menkar gainerror: */failed_measure.txt line 11: gain_db is not a number: failed*}}

test prediction-twice {a run log that prints gain_db twice fails} -body {
    gainerror_run tt twice
} -match glob -result {1 {menkar gainerror: */twice.txt prints gain_db 2 times, on lines 11, 12*}}

test prediction-no-corner {a run with SIGNOFF_CORNER unset fails} -body {
    gainerror_run "" round
} -match glob -result {1 {menkar gainerror: SIGNOFF_CORNER is not set*}}
