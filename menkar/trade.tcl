# menkar size, its trades: the least drawn area, and the sink split over f

namespace eval menkar::size {
    # the roles whose gm/ID the area search lowers, and the lowest it tries
    variable area_roles {ncascode sink pcascode}
    variable lowest_gm_id 4
}

# A sizing built again from the settled lengths, tail and bias with other
# gm/ID targets, with one more pass for the bias diodes
proc menkar::size::candidate {spec sized gm_id} {
    dict set spec ota gm_id $gm_id
    set lengths [dict get $sized sizes design lengths]
    set bias [dict get $sized bias]
    set sizes [build $spec $lengths [dict get $sized tail] $bias]
    set results [predict $spec $sizes]
    set widths [bias_widths $spec $sizes $results]
    set bias [dict merge [bias_points $sizes $results] $widths]
    set sizes [build $spec $lengths [dict get $sized tail] $bias]
    dict set sizes design [dict get $sized sizes design]
    return [list $sizes [predict $spec $sizes] $bias]
}

# The binding rows that a candidate breaks: the ota's, and cm_error and
# cm_step with the CMFB as sized
proc menkar::size::candidate_breaks {spec sizes results design} {
    lassign [budgets $spec] budget supply
    set broken [broken_rows [rules $spec $sizes $results $budget $supply]]
    set found [menkar::cmfb::figures $spec $results $design]
    lassign [menkar::cmfb::worst $found cm_error_mv far] error
    if {$error < [dict get $spec figures cm_error min] || $error > [dict get $spec figures cm_error max]} {
        lappend broken cm_error
    }
    lassign [menkar::cmfb::worst $found cm_exact_cycles high] cycles
    if {$cycles > [dict get $spec figures cm_step max]} {
        lappend broken cm_step
    }
    return $broken
}

# Lower the gm/ID of each role in turn, one step at a time, while every
# binding row holds and the predicted area shrinks. Returns the sizing
# chosen, or nothing where the first one stays, and the lines that say so.
proc menkar::size::least_area {spec sized design} {
    variable area_roles
    variable lowest_gm_id
    set gm_id [dict get $spec ota gm_id]
    set area [dict get [menkar::area::predict [dict get $sized sizes]] area]
    set first $area
    set lines [list [format "area: %.0f um2 predicted at gm/ID %s" $area [gm_id_text $gm_id $area_roles]]]
    set chosen {}
    foreach role $area_roles {
        while {[dict get $gm_id $role] - 1 >= $lowest_gm_id} {
            set trial $gm_id
            dict set trial $role [expr {[dict get $gm_id $role] - 1}]
            if {[catch {candidate $spec $sized $trial} found]} {
                lappend lines [format "  %s gm/ID %g: no operating point (%s)" $role [dict get $trial $role] $found]
                break
            }
            lassign $found sizes results bias
            set trial_area [dict get [menkar::area::predict $sizes] area]
            set broken [candidate_breaks $spec $sizes $results $design]
            set text [format "%s gm/ID %g: %.0f um2" $role [dict get $trial $role] $trial_area]
            if {$broken ne {}} {
                lappend lines "  $text, breaks [join $broken {, }]"
                break
            }
            if {$trial_area >= $area} {
                lappend lines "  $text, no smaller"
                break
            }
            lappend lines "  $text, taken"
            set gm_id $trial
            set area $trial_area
            set chosen [dict create sizes $sizes results $results bias $bias tail [dict get $sized tail] \
                            text [dict get $sized text]]
        }
    }
    lappend lines [format "area: %.0f um2 predicted at gm/ID %s, %.0f um2 at the spec's targets" \
                       $area [gm_id_text $gm_id $area_roles] $first]
    if {$chosen ne {}} {
        # the rules of the sizing taken, printed again
        set results [predict $spec [dict get $chosen sizes] 1]
        lassign [budgets $spec] budget supply
        dict set chosen results $results
        dict set chosen text [join [rules $spec [dict get $chosen sizes] $results $budget $supply] \n]
    }
    return [list $chosen $lines]
}

proc menkar::size::gm_id_text {gm_id roles} {
    return [join [lmap role $roles {format "%s %g" $role [dict get $gm_id $role]}] ", "]
}

# Sizes with another count of sink fingers on vcmfb, each side
proc menkar::size::resplit {sizes fingers} {
    set devices [dict get $sizes devices]
    set total [dict get $devices xn5 nf]
    if {[dict exists $devices xn7]} {
        incr total [dict get $devices xn7 nf]
    }
    foreach {vcmfb bias} {xn5 xn7 xn6 xn8} {
        dict set devices $vcmfb nf $fingers
        if {$fingers < $total} {
            set device [dict get $devices $vcmfb]
            dict unset device gate_contacts
            dict set device nets [lreplace [dict get $device nets] 1 1 vbias_cm]
            dict set device nf [expr {$total - $fingers}]
            dict set devices $bias $device
        } else {
            dict unset devices $bias
        }
    }
    dict set sizes devices $devices
    return [list $sizes $total]
}

# The trade of the split: the vcmfb wiring, the common-mode loop, cm_step,
# cm_error and settling at counts of sink fingers on vcmfb around the one
# chosen, which is the most that the ota's share of the wiring allows
proc menkar::size::split_trade {spec sized design} {
    set sizes [dict get $sized sizes]
    set chosen [dict get $sizes devices xn5 nf]
    lassign [resplit $sizes $chosen] - total
    lassign [menkar::cmfb::ota_share $spec [dict get $design ch] [dict get $design switches]] share row
    set counts [lsort -integer -unique [list 1 [expr {max(1, $chosen - 2)}] [expr {max(1, $chosen - 1)}] $chosen \
                    [expr {min($total, $chosen + 1)}] [expr {min($total, $chosen + 2)}] $total]]
    set lines [list "sink split: vcmfb drives n of the $total fingers of each sink (f = n/$total), the rest sit on vbias_cm" \
                   [format "%4s %6s %9s %9s %9s %8s %8s %9s %9s %9s" n f ota_fF vcmfb_fF cm_err_mV cm_MHz cm_deg cm_cycles replica_mV settle_ns]]
    foreach count $counts {
        lassign [resplit $sizes $count] trial
        if {[catch {menkar::cmfb::figures $spec [predict $spec $trial] $design} results]} {
            lappend lines [format "%4d %6.3f  no operating point: %s" $count [expr {double($count) / $total}] $results]
            continue
        }
        set values {}
        foreach {figure sense} {vcmfb_ota_ff high vcmfb_wiring_ff high cm_error_mv far cm_ugf_mhz low cm_pm_deg low
                                cm_exact_cycles high replica_mv far settle_ns high} {
            lappend values [lindex [menkar::cmfb::worst $results $figure $sense] 0]
        }
        lappend lines [format "%4d %6.3f %9.1f %9.1f %9.2f %8.1f %8.1f %9.2f %9.2f %9.2f%s" $count \
                           [expr {double($count) / $total}] {*}$values [expr {$count == $chosen ? "  <- chosen" : ""}]]
    }
    lappend lines [format "n = %d is the most whole fingers within the ota's %.1f fF of vcmfb wiring, set by %s; the figures are the worst over the corners" \
                       $chosen [expr {$share * 1e15}] [expr {$row eq "vcmfb_load" ? "own row vcmfb_load" : "5% of CH less the CMFB's switches and route"}]]
    return [join $lines \n]
}
