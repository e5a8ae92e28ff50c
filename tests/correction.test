# menkar correction: the cmfb bench's correction over the exact charge share, the post of the cmfb bench

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests common.tcl]

set cases [file join $root tests cases correction]

# Runs the command as signoff runs the post, with SIGNOFF_CORNER set to
# corner or unset when corner is empty; returns {status output}
proc correction_run {corner log {table predict}} {
    set saved [array get ::env SIGNOFF_CORNER]
    unset -nocomplain ::env(SIGNOFF_CORNER)
    if {$corner ne ""} {
        set ::env(SIGNOFF_CORNER) $corner
    }
    set status [catch {
        exec [info nameofexecutable] [file join $::root menkar menkar] correction \
            [file join $::cases $log.txt] --predict [file join $::cases $table.txt] 2>@1
    } output]
    unset -nocomplain ::env(SIGNOFF_CORNER)
    array set ::env $saved
    return [list $status $output]
}

# Both values of correction_ratio, up first, as signoff reads them
proc ratios {output} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*correction_ratio\s*=\s*(\S+)\s*$} $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

proc inside_row {value} {
    expr {$value >= [spec_row cmfb_share min] && $value <= [spec_row cmfb_share max]}
}

# figure

test correction-round {each step's correction over the predicted 22.73 mV} -body {
    lassign [correction_run tt round] status output
    list $status [ratios $output]
} -result {0 {1.0001 1.0007}}

test correction-figures {only the two ratios have the form name = number} -body {
    lassign [correction_run tt round] status output
    list $status [dict keys [figures $output]] [lindex [split $output \n] 0]
} -result {0 correction_ratio {correction_up_mv 22.733 and correction_down_mv 22.747 simulated, cm_exact_mv 22.730 predicted at tt in */predict.txt}} -match glob

test correction-ripple {the ripple is printed beside the tool's bound at the run's corner} -body {
    lassign [correction_run tt round] status output
    list $status [lindex [split $output \n] 1]
} -result {0 {ripple_mv 10.515 simulated, a bound of 17.65 predicted without dummies}}

test correction-row {the row judges the figure of the cmfb bench} -body {
    list [spec_row cmfb_share figure] [spec_row cmfb_share cell]
} -result {cmfb.correction_ratio cmfb}

# limits of the row, on the up and on the down step

test correction-past-high {25.01 mV up is past the row's 1.1} -body {
    lassign [correction_run tt past_high] status output
    set up [lindex [ratios $output] 0]
    list $status $up [inside_row $up]
} -result {0 1.1003 0}

test correction-inside-high {24.99 mV up meets the row} -body {
    lassign [correction_run tt inside_high] status output
    set up [lindex [ratios $output] 0]
    list $status $up [inside_row $up]
} -result {0 1.0994 1}

test correction-past-low {20.45 mV down is past the row's 0.9} -body {
    lassign [correction_run tt past_low] status output
    set down [lindex [ratios $output] 1]
    list $status $down [inside_row $down]
} -result {0 0.8997 0}

test correction-inside-low {20.47 mV down meets the row} -body {
    lassign [correction_run tt inside_low] status output
    set down [lindex [ratios $output] 1]
    list $status $down [inside_row $down]
} -result {0 0.9006 1}

test correction-wrong-sign {a share that moves away from the new level fails the row} -body {
    lassign [correction_run tt wrong_sign] status output
    set down [lindex [ratios $output] 1]
    list $status $down [inside_row $down]
} -result {0 -1.0007 0}

# the stand-in's Cg against the tool's at the run's corner

test correction-cg-past {a stand-in 0.6 fF off cg_pf fails} -body {
    correction_run tt cg_past
} -match glob -result {1 {menkar correction: the stand-in loads vcmfb with 90.6 fF, not the 90.0 fF of cg_pf at tt in */predict.txt*}}

test correction-cg-inside {a stand-in 0.4 fF off cg_pf passes} -body {
    lassign [correction_run tt cg_inside] status output
    list $status [ratios $output]
} -result {0 {1.0001 1.0007}}

test correction-cg-corner {the stand-in of tt judged at ff_cold fails, and that of ff_cold passes there} -body {
    lassign [correction_run ff_cold round] status output
    lassign [correction_run ff_cold cg_other] other_status other_output
    list $status [string match "*94.0 fF of cg_pf at ff_cold*" $output] $other_status [ratios $other_output]
} -result {1 1 0 {1.0001 1.0007}}

# missing and garbled input

test correction-no-down {a run log without the down step's correction fails} -body {
    correction_run tt no_down
} -match glob -result {1 {menkar correction: */no_down.txt has no line 'correction_down_mv = number'*}}

test correction-garbled {a correction that is no number fails} -body {
    correction_run tt garbled
} -match glob -result {1 {menkar correction: */garbled.txt line 6: correction_down_mv is not a number: 2.27x7000000e+01*}}

test correction-twice {a run log that prints a correction twice fails} -body {
    correction_run tt twice
} -match glob -result {1 {menkar correction: */twice.txt prints correction_up_mv 2 times, on lines 5, 6*}}

test correction-no-cg {a run log without the stand-in's Cg fails} -body {
    correction_run tt no_cg
} -match glob -result {1 {menkar correction: */no_cg.txt has no line 'cg_ff = number'*}}

test correction-no-ripple {a run log without the ripple fails} -body {
    correction_run tt no_ripple
} -match glob -result {1 {menkar correction: */no_ripple.txt has no line 'ripple_mv = number'*}}

test correction-no-ripple-row {a prediction without the ripple bound fails} -body {
    correction_run tt round no_ripple_row
} -match glob -result {1 {menkar correction: */no_ripple_row.txt has no ripple_mv row*}}

test correction-missing-log {a missing run log fails} -body {
    correction_run tt absent
} -match glob -result {1 {menkar correction: run log */absent.txt cannot be read*}}

test correction-missing-table {a missing prediction fails} -body {
    correction_run tt round absent
} -match glob -result {1 {menkar correction: prediction */absent.txt cannot be read*}}

test correction-no-exact-row {a prediction without cm_exact_mv fails} -body {
    correction_run tt round no_exact_row
} -match glob -result {1 {menkar correction: */no_exact_row.txt has no cm_exact_mv row*}}

test correction-garbled-exact {an exact share that is no number fails} -body {
    correction_run tt round garbled_exact
} -match glob -result {1 {menkar correction: */garbled_exact.txt line 5: cm_exact_mv at tt is not a number: 2x.73\**}}

test correction-zero-exact {an exact share of zero fails} -body {
    correction_run tt round zero_exact
} -match glob -result {1 {menkar correction: */zero_exact.txt gives cm_exact_mv 0.0 at tt, not a positive correction*}}

test correction-corner-missing {a corner that the prediction does not hold fails} -body {
    correction_run ss_hot_low round
} -match glob -result {1 {menkar correction: corner ss_hot_low is not in the prediction */predict.txt, which holds tt, ss_hot, ff_cold, ss_cold, ff_hot*}}

test correction-no-corner {a run with SIGNOFF_CORNER unset fails} -body {
    correction_run "" round
} -match glob -result {1 {menkar correction: SIGNOFF_CORNER is not set*}}
