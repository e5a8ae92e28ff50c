# menkar correction: the cmfb bench's correction after a step over the tool's exact charge share,
# and its ripple beside the tool's bound

namespace eval menkar::correction {
    variable table build/size/samplehold.predict.txt
    # cg_pf is printed to 1 fF, so the stand-in may differ by half of that
    variable cg_tolerance 0.5
}

# menkar correction RUNLOG [--predict FILE], at the corner in SIGNOFF_CORNER
proc menkar::correction::report {log options} {
    variable table
    variable cg_tolerance
    lassign [menkar::prediction::source_corner $options $table] source corner

    set up [menkar::prediction::extracted $log correction_up_mv]
    set down [menkar::prediction::extracted $log correction_down_mv]
    set cg [menkar::prediction::extracted $log cg_ff]
    set ripple [menkar::prediction::extracted $log ripple_mv]
    set exact [menkar::prediction::predicted $source $corner cm_exact_mv]
    set predicted_cg [expr {1e3 * [menkar::prediction::predicted $source $corner cg_pf]}]
    set bound [menkar::prediction::predicted $source $corner ripple_mv]
    if {$exact <= 0} {
        error "$source gives cm_exact_mv $exact at $corner, not a positive correction"
    }

    # a stand-in left behind by a new sizing would judge another ota
    if {abs($cg - $predicted_cg) > $cg_tolerance} {
        error [format "the stand-in loads vcmfb with %.1f fF, not the %.1f fF of cg_pf at %s in %s" \
                   $cg $predicted_cg $corner $source]
    }

    set lines [list [format "correction_up_mv %.3f and correction_down_mv %.3f simulated, cm_exact_mv %.3f predicted at %s in %s" \
        $up $down $exact $corner $source]]
    lappend lines [format "ripple_mv %.3f simulated, a bound of %.2f predicted without dummies" $ripple $bound]
    lappend lines [format "correction_ratio = %.4f" [expr {$up / $exact}]]
    lappend lines [format "correction_ratio = %.4f" [expr {$down / $exact}]]
    return [join $lines \n]
}
