# menkar cmfb: capacitors, switches and common-mode figures of the four-capacitor SC-CMFB

namespace eval menkar::cmfb {
    # the usual rules, which the binding rows may break
    variable load_share 0.2
    variable ratio_rule {3 5}
    variable ron_share 0.1
    variable ratio_step 0.01

    # Square cap_mim_m3_1 units: the kit model's area and perimeter
    # capacitance at nominal (camimc, cpmimc), the edge that it adds to each
    # drawn side (m3_dw), the kit's least and most side, and the drawing grid,
    # all in F and um. CS is drawn from 4 to 8 units.
    variable mim {area 2e-15 perimeter 0.19e-15 edge -0.025 least 2.0 most 30.0 grid 0.01}
    variable cs_units {4 5 6 7 8}

    # Every switch is a transmission gate. The CMFB switches must meet the
    # Ron.CS rule, the switches of the block the resistance that the
    # hold-phase prediction takes (hold.switch).
    variable switches {
        cmfb_out  {clock phase1  passes output   rule cmfb about "CS to the output"}
        cmfb_top  {clock phase1  passes vcmfb    rule cmfb about "CS top plate to vcmfb"}
        cmfb_ref  {clock phase2  passes vcm_ref  rule cmfb about "CS to vcm_ref"}
        cmfb_bias {clock phase2  passes vbias_cm rule cmfb about "CS top plate to vbias_cm"}
        sample_in {clock phase1  passes input    rule hold about "input to the sampling capacitor"}
        sample_cm {clock phase1e passes vcm_ref  rule hold about "ota input to vcm_ref"}
        feedback  {clock phase2  passes output   rule hold about "sampling capacitor to the output"}
        short     {clock phase1  passes output   rule hold about "output short"}
    }

    # common-mode figures in the table of menkar predict, after the ota's
    variable figures {
        cs_pf           {sense high format %.3f about "CS, each side"}
        ch_pf           {sense high format %.3f about "CH, each side"}
        cg_pf           {sense high format %.3f about "gate capacitance of both sinks on vcmfb (Cg)"}
        sense_share     {sense low  format %.3f about "share of an output common-mode change on vcmfb in phase 2, 2CH/(2CH + Cg + wiring)"}
        cm_ugf_mhz      {sense low  format %.1f about "unity-gain frequency of the common-mode loop from vcmfb"}
        cm_ugf_ratio    {sense low  format %.2f about "common-mode over differential crossover, aim 0.5 to 1"}
        cm_pm_deg       {sense low  format %.1f about "phase margin of the common-mode loop, aim 55 deg or more"}
        cm_first_mv     {sense high format %.2f about "vcmfb correction of one share after a 50 mV change, first order (CS/CH)"}
        cm_exact_mv     {sense high format %.2f about "the same, exact charge share CS/(CS + CH)"}
        cm_avg_cycles   {sense high format %.2f about "cycles to the band after the step, averaged model"}
        cm_exact_cycles {sense high format %.2f about "cycles to the band after a worst-timed step, exact recursion"}
        ripple_mv       {sense high format %.2f about "vcmfb ripple from injection and feedthrough, bound without dummies"}
        inject_mv       {sense far  format %.2f about "output common-mode shift from the injection on CS, dummies not counted"}
        cm_error_mv     {sense far  format %.2f about "replica offset plus the injection"}
        vcmfb_budget_ff {sense low  format %.1f about "5% of CH, the wiring budget of vcmfb"}
        vcmfb_ota_ff    {sense high format %.1f about "the ota's share of the vcmfb wiring, from its sink fingers on vcmfb"}
        vcmfb_wiring_ff {sense high format %.1f about "all vcmfb wiring: the ota's share, the CMFB's switches and the route"}
    }
}

# Recursion of the common-mode step

# Whole shares that bring a step to the band, and what is left after them
proc menkar::cmfb::shares {step band ratio} {
    if {$ratio <= 0 || $step <= 0 || $band <= 0} {
        error "shares need a positive step, band and CH/CS"
    }
    set z [expr {$ratio / (1.0 + $ratio)}]
    set left $step
    for {set count 0} {$count < 10000} {incr count} {
        if {$left <= $band} {
            return [list $count $left]
        }
        set left [expr {$left * $z}]
    }
    error "CH/CS = $ratio needs more than 10000 shares"
}

# Cycles of the averaged model: R_eq = 1/(fclk CS) charging CH
proc menkar::cmfb::averaged_cycles {step band ratio} {
    return [expr {$ratio * log(double($step) / $band)}]
}

# The largest CH/CS on the grid whose whole shares leave the last cycle of
# the row for the delay of a worst-timed step
proc menkar::cmfb::largest_ratio {step band limit} {
    variable ratio_step
    set allowed [expr {max(1, int(floor($limit + 1e-9)) - 1)}]
    set z [expr {pow(double($band) / $step, 1.0 / $allowed)}]
    # z / (1 - z) gives the allowed shares exactly, so the grid needs a
    # step or two below it; 1000 steps bound the walk
    set ratio [expr {floor($z / (1.0 - $z) / $ratio_step + 1e-9) * $ratio_step}]
    for {set count 0} {$ratio > $ratio_step / 2 && [lindex [shares $step $band $ratio] 0] > $allowed} {incr count} {
        if {$count == 1000} {
            error "no CH/CS within 1000 grid steps below [expr {$z / (1.0 - $z)}] brings the step to the band in $allowed shares"
        }
        set ratio [expr {$ratio - $ratio_step}]
    }
    if {$ratio < $ratio_step / 2} {
        set ratio $ratio_step
    }
    return [format %.2f $ratio]
}

# Cycles from a step that arrives as phase 2 ends until the output common
# mode enters the band for good. Every phase-1 share is left incomplete by
# its switches' time constant, CS is charged to the new level in phase 2
# through its own, and the output follows the voltage on CH through the
# closed common-mode loop of the ota. Keys of timing: step band cs ch period
# phase gap share (time constant of a phase-1 share) charge (of the phase-2
# charging of CS) loop (of the closed common-mode loop) hold (cycles the
# output must stay in the band) gain (DC gain from vcmfb to the output
# common mode, whose static error the output keeps). Returns {cycles settled}.
proc menkar::cmfb::exact_cycles {timing} {
    foreach key {step band cs ch period phase gap share charge loop hold gain} {
        if {![dict exists $timing $key]} {
            error "the exact recursion needs $key"
        }
        set $key [dict get $timing $key]
        if {![string is double -strict [set $key]] || [set $key] < 0} {
            error "the exact recursion needs $key as a number of zero or more, not '[set $key]'"
        }
    }
    if {$period <= 0 || $phase <= 0 || $cs <= 0 || $ch <= 0 || $band <= 0 || $gain <= 0} {
        error "the exact recursion needs a positive period, phase, band, gain, CS and CH"
    }
    if {2 * ($phase + 2 * $gap) > $period * (1 + 1e-9)} {
        error "two phases and their gaps do not fit in the period"
    }
    set opened [expr {$share > 0 ? exp(-$phase / $share) : 0.0}]
    set charged [expr {$charge > 0 ? exp(-$phase / $charge) : 0.0}]
    set kept [expr {$ch / ($cs + $ch)}]

    # the output moves by gain/(1 + gain) of CH and stops short of the new level
    set follows [expr {$gain / (1.0 + $gain)}]
    set short [expr {$step / (1.0 + $gain)}]

    # errors against the new level: on CH, on CS and at the output
    set h [expr {-$step}]
    set c [expr {-$step}]
    set y [expr {-$step}]
    set time 0.0
    set since {}
    for {set cycle 0} {$cycle < 400 + $hold} {incr cycle} {
        set start [expr {$cycle * $period + 2 * $gap}]
        set end [expr {$start + $phase}]
        set next [expr {$start + $period}]
        set target [expr {$kept * $h + (1 - $kept) * $c}]
        set after [expr {$target + ($h - $target) * $opened}]
        foreach piece [list \
            [list $time $start [expr {$follows * $h - $short}] 0.0] \
            [list $start $end [expr {$follows * $target - $short}] [expr {$follows * ($h - $target)}]] \
            [list $end $next [expr {$follows * $after - $short}] 0.0]] {
            lassign [follow $piece $y $share $loop $band $since] y since
        }
        set h [expr {$target + ($h - $target) * $opened}]
        set c [expr {($target + ($c - $target) * $opened) * $charged}]
        set time $next
        if {$since ne {} && $time - $since >= $hold * $period} {
            return [list [expr {$since / $period}] 1]
        }
    }
    return [list [expr {$time / $period}] 0]
}

# The output over one piece {from to a b} in which CH stands at
# a + b exp(-t/share), through the loop's time constant. Returns the output
# at the end and the time since which it has stayed in the band, with the
# entry found by halving between samples.
proc menkar::cmfb::follow {piece y share loop band since} {
    lassign $piece from to
    if {$to <= $from} {
        return [list $y $since]
    }
    set count 64
    set step [expr {($to - $from) / $count}]
    set was_in [expr {abs($y) <= $band}]
    if {!$was_in} {
        set since {}
    } elseif {$since eq {}} {
        set since $from
    }
    for {set i 1} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set in [expr {abs([output_at $piece $y $share $loop $t]) <= $band}]
        if {$in && !$was_in} {
            set low [expr {$t - $step}]
            set high $t
            for {set k 0} {$k < 40} {incr k} {
                set middle [expr {0.5 * ($low + $high)}]
                if {abs([output_at $piece $y $share $loop $middle]) <= $band} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            set since [expr {$from + $high}]
        } elseif {!$in} {
            set since {}
        }
        set was_in $in
    }
    return [list [output_at $piece $y $share $loop [expr {$to - $from}]] $since]
}

# Output at time t into a piece, from y at its start
proc menkar::cmfb::output_at {piece y share loop t} {
    lassign $piece from to a b
    set fall [expr {$share > 0 ? exp(-$t / $share) : ($t > 0 ? 0.0 : 1.0)}]
    if {$loop <= 0} {
        return [expr {$a + $b * $fall}]
    }
    set lag [expr {exp(-$t / $loop)}]
    if {$share <= 0 || $b == 0} {
        return [expr {$a + $b * $fall + ($y - $a - $b * $fall) * $lag}]
    }
    if {abs($share - $loop) < 1e-6 * $loop} {
        return [expr {$a + ($y - $a) * $lag + $b * ($t / $loop) * $lag}]
    }
    set k [expr {$share / ($share - $loop)}]
    return [expr {$a + $b * $k * $fall + ($y - $a - $b * $k) * $lag}]
}

# Capacitors

# CS at the largest that the load rule allows, because CH must dominate Cg
# and the vcmfb wiring, and CH at the largest CH/CS that the cm_step row
# allows, or at a lower ceiling, both in whole MIM units. Under one CH unit
# to the most CS units the least whole ratio is taken, and the cm_step row
# judges it.
proc menkar::cmfb::capacitors {spec {ceiling {}}} {
    variable load_share
    variable cs_units
    if {$ceiling eq {}} {
        set ceiling [largest_ratio [dict get $spec cmfb step] [dict get $spec cmfb band] \
                         [dict get $spec figures cm_step max]]
    }
    set ceiling [expr {max($ceiling, 1.0 / [tcl::mathfunc::max {*}$cs_units])}]
    return [whole_units [expr {$load_share * [dict get $spec load]}] $ceiling]
}

# Capacitance of a square cap_mim_m3_1 unit of the side given (um), as the
# kit's model takes it at its nominal parameters
proc menkar::cmfb::unit_capacitance {side} {
    variable mim
    set drawn [expr {$side + [dict get $mim edge]}]
    return [expr {[dict get $mim area] * $drawn * $drawn + 4 * [dict get $mim perimeter] * $drawn}]
}

# The largest side on the drawing grid whose unit holds at most c
proc menkar::cmfb::unit_side {c} {
    variable mim
    set area [dict get $mim area]
    set perimeter [dict get $mim perimeter]
    set grid [dict get $mim grid]
    set drawn [expr {(-4 * $perimeter + sqrt(16 * $perimeter * $perimeter + 4 * $area * $c)) / (2 * $area)}]
    set side [expr {floor(($drawn - [dict get $mim edge]) / $grid + 1e-6) * $grid}]
    set side [format %.2f $side]
    if {$side < [dict get $mim least] || $side > [dict get $mim most]} {
        error [format "a MIM unit of %.2f fF needs a side of %s um, outside the kit's %g to %g um" \
                   [expr {$c * 1e15}] $side [dict get $mim least] [dict get $mim most]]
    }
    return $side
}

# CS and CH in whole units of one square unit: of the CS counts allowed, the
# one whose whole CH count comes nearest under the ceiling of CH/CS, and of
# equal ratios the fewest units. The unit is the largest on the grid that
# keeps CS at most the given CS.
proc menkar::cmfb::whole_units {most ceiling} {
    variable cs_units
    if {![string is double -strict $ceiling] || $ceiling <= 0} {
        error "the ceiling of CH/CS must be a positive number, not '$ceiling'"
    }
    set best {}
    foreach count $cs_units {
        set hold [expr {int(floor($ceiling * $count + 1e-9))}]
        if {$hold < 1} continue
        if {$best eq {} || $hold * [lindex $best 0] > [lindex $best 1] * $count} {
            set best [list $count $hold]
        }
    }
    if {$best eq {}} {
        error "no whole count of CH units gives a CH/CS of $ceiling or less with CS in [join $cs_units {, }] units"
    }
    lassign $best count hold
    set side [unit_side [expr {double($most) / $count}]]
    set c [unit_capacitance $side]
    return [dict create cs [format %.4g [expr {$count * $c}]] ch [format %.4g [expr {$hold * $c}]] \
                ratio [format %.4g [expr {double($hold) / $count}]] \
                unit [dict create side $side c [format %.4g $c]] units [dict create cs $count ch $hold]]
}

# Every whole-unit CH/CS under a ratio, highest first
proc menkar::cmfb::whole_ratios {below} {
    variable cs_units
    set ratios {}
    foreach count $cs_units {
        for {set hold 1} {$hold < $below * $count - 1e-9} {incr hold} {
            lappend ratios [format %.4g [expr {double($hold) / $count}]]
        }
    }
    return [lsort -real -decreasing -unique $ratios]
}

# Switches

# The phase that a switch has, the period's half less two gaps
proc menkar::cmfb::phase {spec} {
    return [expr {0.5 / [dict get $spec clock] - 2 * [dict get $spec cmfb gap]}]
}

proc menkar::cmfb::table {spec corner} {
    return [menkar::switches::load [dict get $spec tables] $corner [dict get $spec kit]]
}

# Low and high level that a switch passes at a corner
proc menkar::cmfb::range {spec point passes} {
    set vcm [dict get $spec ota common_mode]
    set half [expr {[dict get $spec ota full_scale] / 2.0}]
    set step [dict get $spec cmfb step]
    switch -- $passes {
        output - input {return [list [expr {$vcm - $half}] [expr {$vcm + $half}]]}
        vcm_ref {return [list [expr {$vcm - $step}] [expr {$vcm + $step}]]}
        vbias_cm {return [list [dict get $point vbias_cm] [dict get $point vbias_cm]]}
        vcmfb {return [list [dict get $point vcmfb] [dict get $point vcmfb]]}
        default {error "unknown level $passes"}
    }
}

# The worst corner of {corner {level ohm-um}}: the highest on-resistance,
# and of equal ones the first corner. Returns {corner level ohm-um}.
proc menkar::cmfb::pick {values} {
    set ohms {}
    dict for {corner pair} $values {
        if {[llength $pair] != 2} {
            error "corner $corner has '$pair', not a level and an on-resistance"
        }
        dict set ohms $corner [lindex $pair 1]
    }
    set corner [menkar::predict::worst $ohms high]
    return [concat $corner [dict get $values $corner]]
}

# The highest on-resistance of every switch at every corner, per um of
# each device: {name {corner {level ohm-um}}}
proc menkar::cmfb::resistances {spec results} {
    variable switches
    set found {}
    dict for {name about} $switches {
        dict for {corner result} $results {
            lassign [range $spec [dict get $result point] [dict get $about passes]] low high
            dict set found $name $corner [menkar::switches::worst [table $spec $corner] $low $high 1 1]
        }
    }
    return $found
}

# Every switch sized for its highest on-resistance at the worst corner, in
# whole fingers of the table's width, an even count so that the half-size
# dummy is whole fingers too
proc menkar::cmfb::size_switches {spec results design {share {}}} {
    variable switches
    variable ron_share
    if {$share eq {}} {
        set share $ron_share
    }
    set phase [phase $spec]
    set sized {}
    dict for {name values} [resistances $spec $results] {
        lassign [pick $values] corner level ohm_um
        if {[dict get $switches $name rule] eq "cmfb"} {
            set target [expr {$share * $phase / [dict get $design cs]}]
        } else {
            set target [dict get $spec hold switch]
        }
        set table [table $spec $corner]
        set width [dict get $table width]
        set fingers [expr {int(ceil($ohm_um / ($target * $width) - 1e-9))}]
        set fingers [expr {max(2, $fingers + $fingers % 2)}]
        dict set sized $name [dict create clock [dict get $switches $name clock] \
            passes [dict get $switches $name passes] w $width l [dict get $table length] \
            nf $fingers dummy_nf [expr {$fingers / 2}] target $target]
    }
    return [measure $spec $results $sized]
}

# The on-resistance of drawn switches at every corner (ohms), and the
# worst corner and level of each (corner, level, ron)
proc menkar::cmfb::measure {spec results sized} {
    variable switches
    dict for {name values} [resistances $spec $results] {
        if {![dict exists $sized $name]} {
            error "the CMFB sizes have no switch $name"
        }
        set switch [dict get $sized $name]
        foreach key {w nf} {
            if {![dict exists $switch $key]} {
                error "the CMFB switch $name has no $key"
            }
        }
        set wide [expr {[dict get $switch w] * [dict get $switch nf]}]
        lassign [pick $values] corner level ohm_um
        set ohms {}
        dict for {other pair} $values {
            dict set ohms $other [expr {[lindex $pair 1] / $wide}]
        }
        dict set sized $name [dict merge $switch [dict create corner $corner level $level \
            ron [expr {$ohm_um / $wide}] ohms $ohms]]
        if {![dict exists $sized $name target]} {
            dict set sized $name target {}
        }
    }
    return $sized
}

# Common-mode loop and figures

# Loop gain of the common-mode loop: the sense share of an output change on
# vcmfb, times the ota from the sink gates to the outputs
proc menkar::cmfb::loop_gain {point network w} {
    return [menkar::predict::cmul [list [dict get $network sense] 0] \
                [menkar::predict::sink_response $point $network $w]]
}

# The common-mode figures of one corner from the ota's result there
proc menkar::cmfb::corner {spec corner result design} {
    set pi [expr {acos(-1)}]
    set point [dict get $result point]
    set network [dict get $result network]
    set cs [dict get $design cs]
    set ch [dict get $design ch]
    set step [dict get $spec cmfb step]
    set band [dict get $spec cmfb band]
    set switches [dict get $design switches]
    set ota_wiring [ota_wiring $spec [expr {2 * [dict get $point n5v w]}]]
    set wiring [expr {$ota_wiring + [cmfb_wiring $spec $switches]}]
    set vdd [dict get $point vdd]

    # Cg with the gate-drain part of the sinks seen through the gain from
    # vcmfb to the sink nodes with the outputs held, then the sense share
    # and the loop, with CH's load on the outputs less what vcmfb follows
    set n5 [dict get $point n5]
    set n5v [dict get $point n5v]
    set n3 [dict get [lindex [dict get $point sides] 0] n3]
    set sink_gain [expr {-[dict get $n5v gm] / ([dict get $n5 gds] + [dict get $n3 gm] + [dict get $n3 gmb] + [dict get $n3 gds])}]
    set cg [expr {2 * ([dict get $n5v cgg] - $sink_gain * [dict get $n5v cgd])}]
    set node [expr {2 * $ch + $cg + $wiring}]
    set sense [expr {2 * $ch / $node}]
    dict set network sense $sense
    dict set network output [expr {[dict get $network output] - $ch * $sense}]
    lassign [menkar::predict::crossing $point $network ::menkar::cmfb::loop_gain] ugf lag
    set loop [expr {1.0 / $ugf}]
    set gain [menkar::predict::magnitude [menkar::predict::sink_response $point $network 1e3]]

    # time constants of a share and of the charging of CS
    set half_node [expr {($cg + $wiring) / 2.0}]
    set across [expr {$ch + $half_node * [dict get $network output] / ($half_node + [dict get $network output])}]
    set share [expr {([dict get $switches cmfb_out ohms $corner] + [dict get $switches cmfb_top ohms $corner])
                     * $cs * $across / ($cs + $across)}]
    set charge [expr {([dict get $switches cmfb_ref ohms $corner] + [dict get $switches cmfb_bias ohms $corner]) * $cs}]
    set timing [dict create step $step band $band cs $cs ch $ch period [expr {1.0 / [dict get $spec clock]}] \
        phase [phase $spec] gap [dict get $spec cmfb gap] share $share charge $charge loop $loop \
        hold [dict get $spec cmfb hold_cycles] gain $gain]
    lassign [exact_cycles $timing] cycles settled

    # injection and feedthrough: the top-plate switch of phase 1 on vcmfb at
    # both edges, any split, and half the phase-2 switch's charge on the CS top plate
    set top [dict get $switches cmfb_top]
    set wide [expr {[dict get $top w] * [dict get $top nf]}]
    set table [table $spec $corner]
    lassign [menkar::switches::charge $table [dict get $point vcmfb] $wide $wide] qn qp
    lassign [menkar::switches::overlap $table $wide $wide] cn cp
    set edge [expr {max($qn + $vdd * $cn, $qp + $vdd * $cp)}]
    set ripple [expr {2 * 2 * $edge / $node}]
    set bias [dict get $switches cmfb_bias]
    set wide [expr {[dict get $bias w] * [dict get $bias nf]}]
    lassign [menkar::switches::charge $table [dict get $point vbias_cm] $wide $wide] qn qp
    lassign [menkar::switches::overlap $table $wide $wide] cn cp
    set injected [expr {($qp - $qn) / 2.0 + $vdd * ($cp - $cn)}]
    set inject [expr {-$injected / $cs}]

    set figures [dict create \
        cs_pf [expr {$cs * 1e12}] ch_pf [expr {$ch * 1e12}] cg_pf [expr {$cg * 1e12}] sense_share $sense \
        cm_ugf_mhz [expr {$ugf / (2 * $pi) / 1e6}] \
        cm_ugf_ratio [expr {$ugf / (2 * $pi) / 1e6 / [dict get $result figures crossover_mhz]}] \
        cm_pm_deg [expr {180 - $lag}] \
        cm_first_mv [expr {1e3 * $step * $cs / $ch}] cm_exact_mv [expr {1e3 * $step * $cs / ($cs + $ch)}] \
        cm_avg_cycles [averaged_cycles $step $band [expr {$ch / $cs}]] cm_exact_cycles $cycles \
        ripple_mv [expr {1e3 * $ripple}] inject_mv [expr {1e3 * $inject}] \
        cm_error_mv [expr {[dict get $result figures replica_mv] + 1e3 * $inject}] \
        vcmfb_budget_ff [expr {0.05 * $ch * 1e15}] vcmfb_ota_ff [expr {$ota_wiring * 1e15}] \
        vcmfb_wiring_ff [expr {$wiring * 1e15}]]
    return [dict create figures $figures settled $settled timing $timing]
}

# vcmfb wiring

# The ota's share: each sink finger on vcmfb couples to its own contact
# columns and, through its poly and contact heads, to the substrate, whatever
# the routing, so the share grows with the gate width on vcmfb (both sinks, um)
proc menkar::cmfb::ota_wiring {spec width} {
    set model [dict get $spec parasitics vcmfb]
    return [expr {[dict get $model gate] * $width + [dict get $model strap]}]
}

# The CMFB's share: the junctions of the top-plate switches and their
# dummies on each side, and the route to the ota
proc menkar::cmfb::cmfb_wiring {spec switches} {
    set top [dict get $switches cmfb_top]
    set junction [expr {[dict get $spec parasitics junction nfet] + [dict get $spec parasitics junction pfet]}]
    set width [expr {[dict get $top w] * ([dict get $top nf] + 2 * [dict get $top dummy_nf])}]
    return [expr {2 * $junction * $width + [dict get $spec parasitics vcmfb route]}]
}

# What is left of 5% of CH for the ota once the CMFB has its share, and the
# own row vcmfb_load, whichever is less, with the row that sets it
proc menkar::cmfb::ota_share {spec ch switches} {
    set left [expr {0.05 * $ch}]
    if {$switches ne {}} {
        set left [expr {$left - [cmfb_wiring $spec $switches]}]
    } else {
        set left [expr {$left - [dict get $spec parasitics vcmfb route]}]
    }
    set row [expr {[dict get $spec figures vcmfb_load max] * 1e-15}]
    if {$row <= $left} {
        return [list $row vcmfb_load]
    }
    return [list $left vcmfb_budget]
}

# The common-mode figures added to every corner's result
proc menkar::cmfb::figures {spec results design} {
    dict for {corner result} $results {
        set found [corner $spec $corner $result $design]
        dict set results $corner figures [dict merge [dict get $result figures] [dict get $found figures]]
        dict set results $corner cmfb [dict remove $found figures]
    }
    return $results
}

# Sizing

# The worst corner of a common-mode figure and its value
proc menkar::cmfb::worst {results figure sense} {
    set values {}
    dict for {corner result} $results {
        dict set values $corner [dict get $result figures $figure]
    }
    set corner [menkar::predict::worst $values $sense]
    return [list [dict get $values $corner] $corner]
}

# Exact cycles at one corner for another CH/CS, the ota and switches kept
proc menkar::cmfb::cycles_at {spec corner result design ratio} {
    dict set design ch [expr {$ratio * [dict get $design cs]}]
    set found [corner $spec $corner $result $design]
    return [dict get $found figures cm_exact_cycles]
}

# The switches, the common-mode figures and every rule of the CMFB, after
# the ota is sized. A broken binding row refuses, with the best figure
# reached. Returns {design results lines}, or {lower RATIO} when a lower
# CH/CS meets cm_step and the ota must be sized again for its CH.
proc menkar::cmfb::run {spec results} {
    variable load_share
    variable ratio_rule
    variable ron_share
    variable ratio_step
    # The CMFB switches start at a twentieth of the phase, which the CMFB
    # article prefers (section 3.2), and shrink further while cm_step is
    # missed, because CS must reach its new level in phase 2 for the last
    # of the whole shares to count.
    set capacitors [dict get $spec cmfb_capacitors]
    set limit [dict get $spec figures cm_step max]
    menkar::predict::assume [format "a phase lasts half the period less two gaps of %g ns, %.1f ns" \
        [expr {[dict get $spec cmfb gap] * 1e9}] [expr {[phase $spec] * 1e9}]]
    menkar::predict::assume "a switch passes the output and input at the common mode +- half the full scale, vcm_ref +- the step, and vbias_cm and vcmfb at their predicted levels"
    menkar::predict::assume "Cg is the sinks' Cgg, their gate-drain part raised by the gain to the sink nodes with the outputs held"
    menkar::predict::assume "the channel charge of a switch is its intrinsic Cgg times its overdrive, and the ripple and injection count no dummy"
    foreach share {0.05 0.025 0.0125} {
        set design $capacitors
        dict set design share $share
        dict set design switches [size_switches $spec $results $design $share]
        set found [figures $spec $results $design]
        if {[lindex [worst $found cm_exact_cycles high] 0] <= $limit} break
    }
    set results $found
    set cs [dict get $design cs]
    set ch [dict get $design ch]
    set ratio [dict get $design ratio]
    set step [dict get $spec cmfb step]
    set band [dict get $spec cmfb band]
    set lines {}

    # The common-mode step row. Where the exact recursion misses it, for
    # example because the loop's static error takes the little that seven
    # shares leave inside the band, CH/CS steps down until it is met, with
    # the ota and the switches kept.
    lassign [worst $results cm_exact_cycles high] cycles cycles_corner
    if {$cycles > $limit} {
        set best [list $cycles $ratio]
        foreach trial [lrange [whole_ratios $ratio] 0 399] {
            set values {}
            dict for {corner result} $results {
                dict set values $corner [cycles_at $spec $corner $result $design $trial]
            }
            set corner [menkar::predict::worst $values high]
            set value [dict get $values $corner]
            if {$value < [lindex $best 0]} {
                set best [list $value $trial $corner]
            }
            if {$value <= $limit} {
                return [list lower $trial]
            }
            # past the best by a whole cycle the trials only get slower
            if {$value > [lindex $best 0] + 1} break
        }
        if {[llength $best] == 2} {
            lappend best $cycles_corner
        }
        error [format "refused: row cm_step cannot be met; best reached %.2f cycles at CH/CS = %s at %s (exact recursion, worst-timed %g mV step to %g mV), against at most %g cycles\nCS %.3f pF is the most that a fifth of the load allows, and a smaller CH passes less of the output common mode to vcmfb against Cg" \
                   {*}$best [expr {$step * 1e3}] [expr {$band * 1e3}] $limit [expr {$cs * 1e12}]]
    }

    lappend lines [format "CMFB: CS %.3f pF (%d units), CH %.3f pF (%d units), CH/CS = %s on each side, in square MIM units of %s um and %.2f fF" \
        [expr {$cs * 1e12}] [dict get $design units cs] [expr {$ch * 1e12}] [dict get $design units ch] $ratio \
        [dict get $design unit side] [expr {[dict get $design unit c] * 1e15}]]
    lassign [worst $results cg_pf high] cg cg_corner
    lassign [worst $results vcmfb_wiring_ff high] wiring
    lappend lines [format "  Cg %.3f pF of the sink gates on vcmfb at %s, the most of any corner, and %.1f fF of vcmfb wiring" \
        $cg $cg_corner $wiring]
    lappend lines "switches (transmission gates, nfet and pfet of equal width, half-size dummies on the opposite clock):"
    dict for {name switch} [dict get $design switches] {
        lappend lines [format "  %-10s %-7s %2d x %g/%g um, dummy %d x %g um, %.2f kohm at %s and %.2f V, target %.2f kohm" \
            $name [dict get $switch clock] [dict get $switch nf] [dict get $switch w] [dict get $switch l] \
            [dict get $switch dummy_nf] [dict get $switch w] [expr {[dict get $switch ron] / 1e3}] \
            [dict get $switch corner] [dict get $switch level] [expr {[dict get $switch target] / 1e3}]]
    }

    # the usual rules, then the rows
    set load [dict get $spec load]
    lappend lines [rule cs_load [expr {$cs <= $load_share * $load * (1 + 1e-9)}] \
        [format "CS %.3f pF, at most a fifth of the %.2f pF load" [expr {$cs * 1e12}] [expr {$load * 1e12}]]]
    set timing [dict get $results $cycles_corner cmfb timing]
    set ideal [dict merge $timing [dict create share 0 charge 0 loop 0]]
    set rule_cycles {}
    foreach rule_ratio $ratio_rule {
        lappend rule_cycles [lindex [exact_cycles [dict merge $ideal [dict create ch [expr {$rule_ratio * $cs}]]]] 0]
    }
    lassign [shares $step $band $ratio] count left
    set whole [largest_ratio $step $band $limit]
    set static [expr {$step / (1.0 + [dict get $timing gain]) * 1e6}]
    set held [expr {[lindex $rule_cycles 0] <= $limit && $ratio >= [lindex $ratio_rule 0]}]
    if {$ratio == $whole} {
        set chosen "CH/CS = $ratio, the largest whose whole shares meet the row"
    } elseif {$ratio > $whole} {
        set chosen "CH/CS = $ratio, the least in whole MIM units, over the $whole that whole shares allow"
    } elseif {$ratio == [dict get [capacitors $spec $whole] ratio]} {
        set chosen "CH/CS = $ratio, the nearest in whole MIM units under the $whole that whole shares allow"
    } else {
        set chosen [format "CH/CS = %s, lowered from the %s that whole shares allow, because the output stops %.0f uV short of the level at %s" \
                        $ratio $whole $static $cycles_corner]
    }
    lappend lines [rule ch_ratio $held \
        [format "CH three to five times CS: %s times takes %.2f and %s times %.2f cycles after a worst-timed step, so row cm_step (at most %g cycles) breaks it; %s, %d shares leave %.2f mV" \
             [lindex $ratio_rule 0] [lindex $rule_cycles 0] [lindex $ratio_rule 1] [lindex $rule_cycles 1] $limit \
             $chosen $count [expr {$left * 1e3}]]]
    set phase [phase $spec]
    set highest {}
    dict for {name switch} [dict get $design switches] {
        if {![string match cmfb_* $name]} continue
        if {$highest eq {} || [dict get $switch ron] > [lindex $highest 1]} {
            set highest [list $name [dict get $switch ron] [dict get $switch corner]]
        }
    }
    lassign $highest name ron corner
    lappend lines [rule switch_ron [expr {$ron * $cs <= $ron_share * $phase}] \
        [format "Ron.CS below a tenth of the phase: %s %.2f kohm at %s times CS is %.2f ns, against %.2f ns (sized to %g of the phase)" \
             $name [expr {$ron / 1e3}] $corner [expr {$ron * $cs * 1e9}] [expr {$ron_share * $phase * 1e9}] [dict get $design share]]]
    set worst_block {}
    dict for {name switch} [dict get $design switches] {
        if {[string match cmfb_* $name]} continue
        set over [expr {[dict get $switch ron] / [dict get $spec hold switch]}]
        if {$worst_block eq {} || $over > [lindex $worst_block 1]} {
            set worst_block [list $name $over [dict get $switch ron] [dict get $switch corner]]
        }
    }
    lassign $worst_block name over ron corner
    lappend lines [rule block_switches [expr {$over <= 1 + 1e-9}] \
        [format "the switches of the block at most the %.2f kohm that the hold-phase prediction takes: highest %s %.2f kohm at %s" \
             [expr {[dict get $spec hold switch] / 1e3}] $name [expr {$ron / 1e3}] $corner]]
    lappend lines [rule gates 1 "every switch a transmission gate with half-size dummies driven by the opposite clock (as sized above)"]
    set track [expr {([dict get $design switches sample_in ron] + [dict get $design switches sample_cm ron])
                     * [dict get $spec hold sampling] * log(1.0 / [dict get $spec ota accuracy])}]
    lappend lines [rule track [expr {$track <= $phase}] \
        [format "the sampling capacitor tracks to the accuracy within the phase: %.2f ns through sample_in and sample_cm, against %.2f ns" \
             [expr {$track * 1e9}] [expr {$phase * 1e9}]]]

    lassign [worst $results cm_ugf_ratio low] low_ratio low_corner
    lassign [worst $results cm_ugf_ratio high] high_ratio high_corner
    lappend lines [rule cm_loop [expr {$low_ratio >= 0.5 && $high_ratio <= 1.0}] \
        [format "common-mode loop at 0.5 to 1 times the differential crossover: %.2f at %s to %.2f at %s" \
             $low_ratio $low_corner $high_ratio $high_corner]]
    lassign [worst $results cm_pm_deg low] margin corner
    lappend lines [rule cm_margin [expr {$margin >= 55}] \
        [format "common-mode loop margin %.1f deg at %s, the aim is 55 deg or more" $margin $corner]]
    lappend lines [rule cm_step [expr {$cycles <= $limit}] \
        [format "%.2f cycles at %s (exact recursion, worst-timed step) against row cm_step at most %g; the averaged model gives %.2f" \
             $cycles $cycles_corner $limit [averaged_cycles $step $band $ratio]]]
    lassign [worst $results cm_error_mv far] error corner
    set low [dict get $spec figures cm_error min]
    set high [dict get $spec figures cm_error max]
    lappend lines [rule cm_error [expr {$error >= $low && $error <= $high}] \
        [format "%.2f mV at %s (replica offset plus injection without dummies), row cm_error %g to %g mV" \
             $error $corner $low $high]]
    lassign [worst $results ripple_mv high] ripple corner
    set ripple_limit [dict get $spec figures vcmfb_ripple max]
    lappend lines [rule vcmfb_ripple [expr {$ripple <= $ripple_limit}] \
        [format "%.2f mV at %s, a bound without dummies, stretch row vcmfb_ripple at most %g mV" $ripple $corner $ripple_limit]]
    set budget [expr {0.05 * $ch * 1e15}]
    lassign [worst $results vcmfb_wiring_ff high] wiring
    lassign [worst $results vcmfb_ota_ff high] ota
    set row [dict get $spec figures vcmfb_load max]
    lappend lines [rule vcmfb_wiring [expr {$wiring <= $budget && $ota <= $row}] \
        [format "5%% of CH is %.1f fF for all vcmfb wiring, against %.1f fF predicted; the ota's share is %.1f fF, own row vcmfb_load at most %g fF" \
             $budget $wiring $ota $row]]

    # a broken binding row refuses
    if {$error < $low || $error > $high} {
        error "refused: row cm_error cannot be met; best reached [format %.2f $error] mV at $corner\n[join $lines \n]"
    }
    return [list $design $results $lines]
}

proc menkar::cmfb::rule {name held text} {
    return [format "%-7s %-16s %s" [expr {$held ? "held" : "broken"}] $name $text]
}

# Parameters of benches/cmnetwork.sp for one corner: the capacitors, the
# switches at their on-resistance there, and a stand-in for the ota with the
# sinks' gm, the output resistance and the output load less CH
proc menkar::cmfb::network_params {spec corner result design} {
    set point [dict get $result point]
    set network [dict get $result network]
    set ch [dict get $design ch]
    lassign [menkar::predict::output_resistance $point [lindex [dict get $point sides] 0]] up down
    set params [dict create cs [dict get $design cs] ch $ch \
        cg [expr {([dict get $result figures cg_pf] + [dict get $result figures vcmfb_wiring_ff] * 1e-3) * 1e-12}] \
        gm [dict get $point n5v gm] rout [expr {$up * $down / ($up + $down)}] \
        cout [expr {[dict get $network output] - $ch}] \
        vstar [dict get $point vcmfb] vbias [dict get $point vbias_cm] \
        vref0 [dict get $spec ota common_mode] step [dict get $spec cmfb step] \
        fclk [dict get $spec clock] gap [dict get $spec cmfb gap]]
    foreach {key name} {ron_out cmfb_out ron_top cmfb_top ron_ref cmfb_ref ron_bias cmfb_bias} {
        dict set params $key [dict get $design switches $name ohms $corner]
    }
    return $params
}
