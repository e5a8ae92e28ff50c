# menkar size, its trades: the least drawn area, and the sink split over f

namespace eval menkar::size {
    # the roles whose gm/ID the area search lowers, and the lowest it tries
    variable area_roles {ncascode sink pcascode}
    variable lowest_gm_id 4
}

# A sizing built again from the settled lengths, tail and bias with other
# gm/ID targets, with one more pass for the bias diodes
proc menkar::size::candidate {spec sized gm_id {split 0}} {
    dict set spec ota gm_id $gm_id
    set lengths [dict get $sized sizes design lengths]
    set bias [dict get $sized bias]
    set sizes [build $spec $lengths [dict get $sized tail] $bias $split]
    set results [predict $spec $sizes]
    set widths [bias_widths $spec $sizes $results]
    set bias [dict merge [bias_points $sizes $results] $widths]
    set sizes [build $spec $lengths [dict get $sized tail] $bias $split]
    dict set sizes design [dict get $sized sizes design]
    return [list $sizes [predict $spec $sizes] $bias]
}

# The ota's binding rows that a candidate breaks. cm_step and cm_error are
# judged once the sinks are split and the replica trimmed.
proc menkar::size::candidate_breaks {spec sizes results} {
    lassign [budgets $spec] budget supply
    return [broken_rows [rules $spec $sizes $results $budget $supply]]
}

# Lower the gm/ID of each role in turn, one step at a time, while every
# binding row holds and the predicted area shrinks. Returns the sizing
# chosen, or nothing where the first one stays, and the lines that say so.
proc menkar::size::least_area {spec sized} {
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
            set broken [candidate_breaks $spec $sizes $results]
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
                            text [dict get $sized text] gm_id $gm_id]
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

# The sink's gm/ID. A lower gm/ID puts more current in each finger, so the
# fingers that the vcmfb wiring allows give more gm from vcmfb, and the
# replica's offset is multiplied less. The lowest gm/ID at which the ota's
# binding rows still hold is taken, and the common-mode loop of each split
# is printed beside it.
proc menkar::size::choose_sink {spec sized design} {
    variable lowest_gm_id
    set gm_id [dict get $sized gm_id]
    set lines [list "sink gm/ID: the lowest at which the rows hold puts the most gm on the vcmfb fingers" \
                   [format "%10s %8s %8s %7s %8s  %s" gm/ID fingers vcmfb f cm_MHz rows]]
    set chosen {}
    for {set value [dict get $gm_id sink]} {$value >= $lowest_gm_id} {set value [expr {$value - 1}]} {
        set trial $gm_id
        dict set trial sink $value
        if {$value == [dict get $gm_id sink]} {
            set found [list [dict get $sized sizes] [dict get $sized results] [dict get $sized bias]]
        } elseif {[catch {candidate $spec $sized $trial} found]} {
            lappend lines [format "%10g  no operating point (%s)" $value $found]
            break
        }
        lassign $found sizes results bias
        set broken [candidate_breaks $spec $sizes $results]
        set total [dict get $sizes devices xn5 nf]
        set fingers [vcmfb_fingers $spec $total [dict get $sizes devices xn5 w]]
        lassign [resplit $sizes $fingers] split
        if {[catch {menkar::cmfb::figures $spec [predict $spec $split] $design} common]} {
            set loop "-"
        } else {
            set loop [format %.1f [lindex [menkar::cmfb::worst $common cm_ugf_mhz low] 0]]
        }
        lappend lines [format "%10g %8d %8d %7.3f %8s  %s" $value $total $fingers [expr {double($fingers) / $total}] \
                           $loop [expr {$broken eq {} ? "held" : "breaks [join $broken {, }]"}]]
        if {$broken ne {}} break
        set chosen [dict create sizes $sizes results $results bias $bias tail [dict get $sized tail] \
                        text [dict get $sized text] gm_id $trial]
    }
    if {$chosen eq {}} {
        return [list $sized $lines]
    }
    set results [predict $spec [dict get $chosen sizes] 1]
    lassign [budgets $spec] budget supply
    dict set chosen results $results
    dict set chosen text [join [rules $spec [dict get $chosen sizes] $results $budget $supply] \n]
    lappend lines "sink gm/ID [dict get $chosen gm_id sink] taken"
    return [list $chosen $lines]
}

proc menkar::size::gm_id_text {gm_id roles} {
    return [join [lmap role $roles {format "%s %g" $role [dict get $gm_id $role]}] ", "]
}

# Sizes with another count of sink fingers on vcmfb, each side, of the
# sink count as drawn or of another
proc menkar::size::resplit {sizes fingers {total {}}} {
    set devices [dict get $sizes devices]
    if {$total eq {}} {
        set total [dict get $devices xn5 nf]
        if {[dict exists $devices xn7]} {
            incr total [dict get $devices xn7 nf]
        }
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
    lassign [arrange $devices] rows devices
    dict set sizes devices $devices
    dict set sizes rows $rows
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
    set fewest {}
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
        lassign $values - - error - - cycles
        if {$fewest eq {} && $cycles <= [dict get $spec figures cm_step max]
            && $error >= [dict get $spec figures cm_error min] && $error <= [dict get $spec figures cm_error max]} {
            set fewest $count
        }
    }
    lappend lines [format "n = %d is the most whole fingers within the ota's %.1f fF of vcmfb wiring, set by %s; the wiring bench measures the ota's share on the drawn cell, and the figures are the worst over the corners" \
                       $chosen [expr {$share * 1e15}] [expr {$row eq "vcmfb_load" ? "own row vcmfb_load" : "5% of CH less the CMFB's switches and route"}]]
    if {$fewest eq {}} {
        lappend lines "no count in the table holds cm_step and cm_error"
    } else {
        lappend lines "n = $fewest is the fewest in the table at which cm_step and cm_error hold"
    }
    return [join $lines \n]
}

# The replica's counts trimmed on the predicted offset. The branch counts
# of least mismatch come first. The offset left by the unequal drain
# voltages of the replica and the half circuit is then trimmed by the
# densities of the replica's cascodes and input devices, one finger at a
# time, while the worst offset (vcmfb less vbias_cm) over the corners falls.
proc menkar::size::trim_replica {spec sized} {
    set sizes [dict get $sized sizes]
    set total [dict get $sizes devices xn5 nf]
    if {[dict exists $sizes devices xn7]} {
        incr total [dict get $sizes devices xn7 nf]
    }
    lassign [resplit $sizes [vcmfb_fingers $spec $total [dict get $sizes devices xn5 w]]] sizes
    set devices [dict get $sizes devices]
    set counts [lmap name {xp1 xn0 xn1 xp3 xn3} {dict get $devices $name nf}]
    set counts [replica_counts {*}$counts $total [dict get $sizes currents unit_p] [dict get $sizes currents unit_n]]
    set first [replica_offset $spec [with_replica $sizes $counts]]
    set best [concat $first [list $counts]]
    for {set round 0} {$round < 12} {incr round} {
        set improved 0
        foreach name {xnrc xprc xnria} {
            foreach change {-1 1} {
                set trial [lindex $best 2]
                dict incr trial $name $change
                dict set trial xnrib [dict get $trial xnria]
                if {[dict get $trial $name] < 1} continue
                if {[catch {replica_offset $spec [with_replica $sizes $trial]} offset]} continue
                if {abs([lindex $offset 0]) < abs([lindex $best 0]) - 1e-3} {
                    set best [concat $offset [list $trial]]
                    set improved 1
                }
            }
        }
        if {!$improved} break
    }
    lassign $best offset corner trial
    set names {xpr xprc xnria xnrib xnrt xnrc xnr}
    set line [format "replica: %s, worst offset %.2f mV at %s, against %.2f mV at %s before the trim" \
                  [join [lmap name $names {format "%s %d" $name [dict get $trial $name]}] ", "] \
                  $offset $corner {*}$first]
    set sizes [with_replica $sizes $trial]
    set results [predict $spec $sizes 1]
    lassign [budgets $spec] budget supply
    set text [join [rules $spec $sizes $results $budget $supply] \n]
    return [list [dict replace $sized sizes $sizes results $results text $text] $line]
}

# Sizes with other replica counts, and the sink fingers on vbias_cm that
# make up the sink count that they match
proc menkar::size::with_replica {sizes counts} {
    foreach name {xpr xprc xnria xnrib xnrt xnrc xnr} {
        dict set sizes devices $name nf [dict get $counts $name]
    }
    return [lindex [resplit $sizes [dict get $sizes devices xn5 nf] [dict get $counts sink]] 0]
}

# The worst offset of the replica over the corners, in mV, and its corner
proc menkar::size::replica_offset {spec sizes} {
    set values {}
    set vcm [dict get $spec ota common_mode]
    foreach corner [dict keys [dict get $spec corner_set]] {
        set point [menkar::predict::operating_point $spec $sizes $corner [list $vcm]]
        dict set values $corner [expr {1e3 * ([dict get $point vcmfb] - [dict get $point vbias_cm])}]
    }
    set corner [menkar::predict::worst $values far]
    return [list [dict get $values $corner] $corner]
}
