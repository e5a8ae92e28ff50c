# menkar predict: operating point, gain, poles, margin and settling of the folded cascode from the tables

namespace eval menkar::predict {
    # Devices of the folded cascode by name. The half circuit is the side of
    # xn1, and each pair member must equal its partner.
    variable topology {
        xpb0 pfet xpb0c pfet xpb1 pfet xpb1c pfet xnb1c nfet xnb1 nfet
        xpb2 pfet xnb2 nfet xnb3 nfet xpb3 pfet xsp pfet xsn nfet xsk nfet
        xpr pfet xprc pfet xnria nfet xnrib nfet xnrt nfet xnrc nfet xnr nfet
        xn0 nfet xn1 nfet xn2 nfet xp1 pfet xp2 pfet xp3 pfet xp4 pfet
        xn3 nfet xn4 nfet xn5 nfet xn6 nfet
    }
    variable pairs {xn1 xn2 xp1 xp2 xp3 xp4 xn3 xn4 xn5 xn6 xnria xnrib}

    # The sink fingers on vbias_cm, drawn where vcmfb drives only part of
    # each sink. A cell has both or neither.
    variable split {xn7 nfet xn8 nfet}

    # figures in the order printed, with the sense in which a corner is worse
    variable figures {
        gm_ms         {sense low  format %.3f about "input pair gm"}
        gain_db       {sense low  format %.2f about "open-loop differential gain"}
        gain_fs_db    {sense low  format %.2f about "gain at +-full scale, the lower"}
        gain_cut_db   {sense low  format %.2f about "gain with the PMOS cascode pair at 0.5 um"}
        swing_vpp     {sense low  format %.2f about "differential range with the gain at the gain row"}
        ugf_mhz       {sense low  format %.1f about "open-loop unity-gain frequency with the hold load"}
        crossover_mhz {sense low  format %.1f about "crossover of the hold-phase loop gain"}
        fold_pole_mhz {sense low  format %.1f about "folding-node pole"}
        sink_pole_mhz {sense low  format %.1f about "NMOS cascode source-node pole"}
        cgd_zero_mhz  {sense low  format %.0f about "right-half-plane zero of the input pair Cgd"}
        pm_deg        {sense low  format %.1f about "phase margin of the hold-phase loop"}
        beta          {sense low  format %.3f about "hold-phase feedback factor"}
        slew_v_us     {sense low  format %.1f about "differential slew rate"}
        slew_ns       {sense high format %.2f about "slewing time of the full-scale step"}
        linear_ns     {sense high format %.2f about "linear settling time to the band"}
        settle_ns     {sense high format %.2f about "slewing plus linear settling"}
        idd_ma        {sense high format %.3f about "supply current of the ota"}
        replica_mv    {sense far  format %.1f about "vcmfb less vbias_cm"}
    }

    variable said {}
    variable left {}
}

# Corner selection

# The worst corner of a dict {corner value}, for a figure whose worse sense
# is low, high or far (from zero). Of equal values the first corner is kept.
proc menkar::predict::worst {values sense} {
    if {[dict size $values] == 0} {
        error "no corner to choose from"
    }
    set chosen ""
    dict for {corner value} $values {
        if {![string is double -strict $value]} {
            error "corner $corner has '$value', not a number"
        }
        switch -- $sense {
            low  {set score [expr {-$value}]}
            high {set score $value}
            far  {set score [expr {abs($value)}]}
            default {error "unknown sense $sense"}
        }
        if {$chosen eq "" || $score > $best} {
            set chosen $corner
            set best $score
        }
    }
    return $chosen
}

# Assumptions are printed once per process
proc menkar::predict::assume {text} {
    variable said
    if {$text ni $said} {
        lappend said $text
        puts "assumed: $text"
    }
}

# Table points

proc menkar::predict::table {spec type corner} {
    return [menkar::tables::load [dict get $spec tables] [dict get $spec devices $type] $corner]
}

# Weights of every table row that a point (L, Vds, Vsb, Vgs) takes
proc menkar::predict::pairs {table length vds vsb vgs} {
    set path [dict get $table path]
    set nv [llength [dict get $table vgs]]
    set ns [llength [dict get $table vsb]]
    set nd [llength [dict get $table vds]]
    set by_length [menkar::tables::length_weights [dict get $table lengths] $length $path]
    set by_vds [menkar::tables::weights [dict get $table vds] $vds Vds $path cubic]
    set by_vsb [menkar::tables::weights [dict get $table vsb] $vsb Vsb $path cubic]
    set by_vgs [menkar::tables::weights [dict get $table vgs] $vgs Vgs $path cubic]
    set result {}
    foreach {l lw} $by_length {
        foreach {d dw} $by_vds {
            foreach {s sw} $by_vsb {
                set base [expr {(($l * $nd + $d) * $ns + $s) * $nv}]
                foreach {v vw} $by_vgs {
                    lappend result [expr {$base + $v}] [expr {$lw * $dw * $sw * $vw}]
                }
            }
        }
    }
    return $result
}

# Vgs at which one um of the device carries id_w, at L, Vds and Vsb. ID/W
# rises with Vgs, so the grid interval is found by halving, and only the
# grid points that the search and the cubic weights touch are combined.
proc menkar::predict::vgs_at {spec type corner length vds vsb id_w} {
    set table [table $spec $type $corner]
    set path [dict get $table path]
    set grid [dict get $table vgs]
    set nv [llength $grid]
    set ns [llength [dict get $table vsb]]
    set nd [llength [dict get $table vds]]
    set bases {}
    foreach {l lw} [menkar::tables::length_weights [dict get $table lengths] $length $path] {
        foreach {d dw} [menkar::tables::weights [dict get $table vds] $vds Vds $path cubic] {
            foreach {s sw} [menkar::tables::weights [dict get $table vsb] $vsb Vsb $path cubic] {
                lappend bases [expr {(($l * $nd + $d) * $ns + $s) * $nv}] [expr {$lw * $dw * $sw}]
            }
        }
    }
    set values [dict get $table values id_w]
    set curve [lrepeat $nv {}]
    set where [format "%s at %s, L = %g, Vds = %.3f, Vsb = %.3f" [dict get $spec devices $type] $corner $length $vds $vsb]

    set low 0
    set high [expr {$nv - 1}]
    foreach index [list $low $high] {
        lset curve $index [grid_value $values $bases $index]
    }
    if {$id_w >= [lindex $curve $high] || $id_w <= [lindex $curve $low]} {
        error [format "%s: %.4g A/um is outside the table (%.3g to %.3g A/um)" $where $id_w [lindex $curve $low] [lindex $curve $high]]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        lset curve $middle [grid_value $values $bases $middle]
        if {[lindex $curve $middle] < $id_w} {
            set low $middle
        } else {
            set high $middle
        }
    }
    # regula falsi (Illinois) on log ID/W of the cubic curve in the interval
    set below [lindex $grid $low]
    set above [lindex $grid $high]
    set target [expr {log($id_w)}]
    set f_below [expr {log([lindex $curve $low]) - $target}]
    set f_above [expr {log([lindex $curve $high]) - $target}]
    set side 0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {$above - $f_above * ($above - $below) / ($f_above - $f_below)}]
        set pairs [menkar::tables::weights $grid $middle Vgs $path cubic]
        foreach {index weight} $pairs {
            if {[lindex $curve $index] eq {}} {
                lset curve $index [grid_value $values $bases $index]
            }
        }
        set f [expr {log([menkar::tables::combine id_w $curve $pairs]) - $target}]
        if {abs($f) < 1e-10 || $above - $below < 1e-12} break
        if {$f < 0} {
            set below $middle
            set f_below $f
            if {$side == -1} {set f_above [expr {$f_above / 2}]}
            set side -1
        } else {
            set above $middle
            set f_above $f
            if {$side == 1} {set f_below [expr {$f_below / 2}]}
            set side 1
        }
    }
    return $middle
}

# ID/W at one grid Vgs, combined over L, Vds and Vsb
proc menkar::predict::grid_value {values bases index} {
    set shifted {}
    foreach {base weight} $bases {
        lappend shifted [expr {$base + $index}] $weight
    }
    return [menkar::tables::combine id_w $values $shifted]
}

# A device of total width w (um) at a bias point: currents, conductances
# and capacitances of the whole device, voltages as magnitudes
proc menkar::predict::device {spec type corner length width vgs vds vsb} {
    set table [table $spec $type $corner]
    set weights [pairs $table $length $vds $vsb $vgs]
    set point [dict create vgs $vgs vds $vds vsb $vsb l $length w $width]
    foreach quantity {id_w gm_id gds_w gmb_id cgg_w cgd_w vth vdsat} {
        dict set point $quantity [menkar::tables::combine $quantity [dict get $table values $quantity] $weights]
    }
    set id [expr {[dict get $point id_w] * $width}]
    dict set point id $id
    dict set point gm [expr {[dict get $point gm_id] * $id}]
    dict set point gmb [expr {[dict get $point gmb_id] * $id}]
    dict set point gds [expr {[dict get $point gds_w] * $width}]
    dict set point cgg [expr {[dict get $point cgg_w] * $width}]
    dict set point cgd [expr {[dict get $point cgd_w] * $width}]
    return $point
}

# A device that carries a current: its Vgs from the tables, then the rest
proc menkar::predict::carrying {name spec type corner length width current vds vsb} {
    if {[catch {
        set vgs [vgs_at $spec $type $corner $length $vds $vsb [expr {$current / $width}]]
        device $spec $type $corner $length $width $vgs $vds $vsb
    } result]} {
        error "$name: $result"
    }
    return $result
}

# Sizes

proc menkar::predict::check_sizes {sizes source} {
    variable split
    set topology $menkar::predict::topology
    set pairs $menkar::predict::pairs
    set devices [dict get $sizes devices]
    set present [expr {[dict exists $devices xn7] + [dict exists $devices xn8]}]
    if {$present == 1} {
        error "$source has one of xn7 and xn8, and a split sink needs both"
    }
    # local copies, so that a split ota checked before leaves no trace
    if {$present == 2} {
        set topology [concat $topology $split]
        lappend pairs xn7 xn8
    }
    foreach {name type} $topology {
        if {![dict exists $devices $name]} {
            error "$source has no $name, which the folded cascode needs"
        }
        if {[dict get $devices $name type] ne $type} {
            error "$source: $name is [dict get $devices $name type], not $type"
        }
    }
    dict for {name device} $devices {
        if {![dict exists $topology $name]} {
            error "$source: $name is no device of the folded cascode"
        }
    }
    foreach {one other} $pairs {
        foreach key {w l nf} {
            if {[dict get $devices $one $key] != [dict get $devices $other $key]} {
                error "$source: $one and $other differ in $key"
            }
        }
    }
}

proc menkar::predict::width {sizes name} {
    set device [dict get $sizes devices $name]
    return [expr {[dict get $device w] * [dict get $device nf]}]
}

proc menkar::predict::length {sizes name} {
    return [dict get $sizes devices $name l]
}

# Table finger widths that a drawn device does not share are said once
proc menkar::predict::check_widths {spec sizes} {
    set table_widths {}
    foreach type {nfet pfet} {
        dict set table_widths $type [dict get [table $spec $type [lindex [dict keys [dict get $spec corner_set]] 0]] width]
    }
    set off {}
    dict for {name device} [dict get $sizes devices] {
        if {abs([dict get $device w] - [dict get $table_widths [dict get $device type]]) > 1e-9} {
            lappend off "$name [dict get $device w]"
        }
    }
    if {$off ne {}} {
        assume "the tables hold one finger of [dict get $table_widths nfet] um (nfet) and [dict get $table_widths pfet] um (pfet); these fingers take their per-um figures: [join $off {, }] um"
    }
}

# Operating point

# A mirror copy at the Vgs of its reference and its own Vds
proc menkar::predict::copy {spec sizes corner name vgs vds vsb} {
    set type [dict get $sizes devices $name type]
    if {[catch {device $spec $type $corner [length $sizes $name] [width $sizes $name] $vgs $vds $vsb} result]} {
        error "$name at $corner: $result"
    }
    return $result
}

# The quiescent point of the ota at a corner, with the outputs at vout (a
# list of the levels at which the output branch is taken, vcm first). The
# bias network, the main branch and the replica are solved in turn until no
# node moves, each from the node voltages of the last pass.
proc menkar::predict::operating_point {spec sizes corner outputs {start {}}} {
    variable left
    set nodes [first_nodes $spec $sizes $corner $start]
    set names [dict keys $nodes]
    set previous {}
    for {set pass 0} {$pass < 100} {incr pass} {
        set left {}
        set bias [bias_network $spec $sizes $corner $nodes]
        set nodes [dict merge $nodes [dict get $bias nodes]]
        set vsg0 [dict get $bias devices vsg0]
        set main [main_branch $spec $sizes $corner $nodes $vsg0]
        set nodes [dict merge $nodes [dict get $main nodes]]
        set replica [replica $spec $sizes $corner $nodes $vsg0]
        set nodes [dict merge $nodes [dict get $replica nodes]]

        set state [dict values $nodes]
        if {$previous ne {}} {
            set change 0
            foreach a $state b $previous {
                set change [expr {max($change, abs($a - $b))}]
            }
            if {$change < 1e-6} break

            # past 20 passes every node moves half way, which stops a cycle
            if {$pass >= 20} {
                foreach name $names a $state b $previous {
                    dict set nodes $name [expr {0.5 * ($a + $b)}]
                }
                set state [dict values $nodes]
            }
        }
        set previous $state
    }
    if {$pass == 100} {
        error "$corner: the operating point did not settle in 100 passes"
    }
    if {$left ne {}} {
        error "$corner: [lindex $left 0]"
    }
    return [point $spec $sizes $corner $outputs $nodes \
                [dict merge [dict get $bias devices] [dict get $main devices] [dict get $replica devices]]]
}

# Starting guesses, every diode at ibias and every drain 0.4 V from its
# rail, or the nodes of a solved point of nearby sizes
proc menkar::predict::first_nodes {spec sizes corner start} {
    set vdd [dict get $spec corner_set $corner vdd]
    set iref [dict get $spec ota ibias]
    set nodes [dict create vsd0 0.4 vds_nb1 0.4 \
        vbn [dict get [carrying xnb1 $spec nfet $corner [length $sizes xnb1] [width $sizes xnb1] $iref 0.4 0] vgs] \
        vbnc [diode xnb2 $spec $sizes nfet $corner $iref] \
        vbpc [expr {$vdd - [diode xpb3 $spec $sizes pfet $corner $iref]}] \
        tail 0.5 fold [expr {$vdd - 0.4}] sink 0.4 \
        rfold [expr {$vdd - 0.4}] rtail 0.5 rsink 0.4 vbias_cm 1.0]
    dict for {name value} $nodes {
        if {[dict exists $start $name]} {
            dict set nodes $name [dict get $start $name]
        }
    }
    return $nodes
}

# The bias network: vbpc from the diode xpb3 fed by xnb3, the reference leg
# xpb0 under xpb0c with ibias as its diode node, the vbn leg into the
# cascoded diode xnb1 and xnb1c, and vbnc from the diode xnb2 fed by xpb2
proc menkar::predict::bias_network {spec sizes corner nodes} {
    dict with nodes {}
    set vdd [dict get $spec corner_set $corner vdd]
    set iref [dict get $spec ota ibias]

    set nb3 [copy $spec $sizes $corner xnb3 $vbn [bounded $vbpc "vbpc"] 0]
    set vsg_pb3 [dict get [carrying xpb3 $spec pfet $corner [length $sizes xpb3] [width $sizes xpb3] \
                     [dict get $nb3 id] [expr {$vdd - $vbpc}] 0] vgs]
    set vbpc [expr {$vdd - $vsg_pb3}]
    set pb3 [device $spec pfet $corner [length $sizes xpb3] [width $sizes xpb3] $vsg_pb3 $vsg_pb3 0]

    set vsg0 [dict get [carrying xpb0 $spec pfet $corner [length $sizes xpb0] [width $sizes xpb0] $iref $vsd0 0] vgs]
    set ref_casc [carrying xpb0c $spec pfet $corner [length $sizes xpb0c] [width $sizes xpb0c] $iref \
                      [bounded [expr {$vsg0 - $vsd0}] "Vsd of xpb0c"] $vsd0]
    set vsd0 [bounded [expr {$vdd - ($vbpc + [dict get $ref_casc vgs])}] "Vsd of xpb0"]

    set pb1 [copy $spec $sizes $corner xpb1 $vsg0 $vsd0 0]
    set inb1 [dict get $pb1 id]
    set nb1 [carrying xnb1 $spec nfet $corner [length $sizes xnb1] [width $sizes xnb1] $inb1 $vds_nb1 0]
    set vbn [dict get $nb1 vgs]
    set nb1c [carrying xnb1c $spec nfet $corner [length $sizes xnb1c] [width $sizes xnb1c] $inb1 \
                  [bounded [expr {$vbn - $vds_nb1}] "Vds of xnb1c"] $vds_nb1]
    set vds_nb1 [bounded [expr {$vbnc - [dict get $nb1c vgs]}] "Vds of xnb1"]

    set pb2 [copy $spec $sizes $corner xpb2 $vsg0 [bounded [expr {$vdd - $vbnc}] "Vsd of xpb2"] 0]
    set nb2 [carrying xnb2 $spec nfet $corner [length $sizes xnb2] [width $sizes xnb2] [dict get $pb2 id] $vbnc 0]
    set vbnc [dict get $nb2 vgs]
    return [dict create nodes [dict create vsd0 $vsd0 vds_nb1 $vds_nb1 vbn $vbn vbnc $vbnc vbpc $vbpc] \
                devices [dict create vsg0 $vsg0 nb3 $nb3 pb3 $pb3 pb1 $pb1 pb2 $pb2]]
}

# Tail, input pair, PMOS source, PMOS and NMOS cascodes and the sink at the
# quiescent output
proc menkar::predict::main_branch {spec sizes corner nodes vsg0} {
    dict with nodes {}
    set vdd [dict get $spec corner_set $corner vdd]
    set vcm [dict get $spec ota common_mode]

    set n0 [copy $spec $sizes $corner xn0 $vbn [bounded $tail "tail"] 0]
    set half [expr {[dict get $n0 id] / 2.0}]
    set n1 [carrying xn1 $spec nfet $corner [length $sizes xn1] [width $sizes xn1] $half \
                [bounded [expr {$fold - $tail}] "Vds of xn1"] $tail]
    set tail [bounded [expr {$vcm - [dict get $n1 vgs]}] "tail"]
    set p1 [copy $spec $sizes $corner xp1 $vsg0 [bounded [expr {$vdd - $fold}] "Vsd of xp1"] 0]
    set branch [expr {[dict get $p1 id] - $half}]
    if {$branch <= 0} {
        error [format "%s: xp1 carries %.1f uA, no more than half the tail (%.1f uA)" $corner \
                   [expr {[dict get $p1 id] * 1e6}] [expr {$half * 1e6}]]
    }

    set p3 [carrying xp3 $spec pfet $corner [length $sizes xp3] [width $sizes xp3] $branch \
                [bounded [expr {$fold - $vcm}] "Vsd of xp3"] [expr {$vdd - $fold}]]
    set fold [expr {$vbpc + [dict get $p3 vgs]}]
    set n3 [carrying xn3 $spec nfet $corner [length $sizes xn3] [width $sizes xn3] $branch \
                [bounded [expr {$vcm - $sink}] "Vds of xn3"] $sink]
    set sink [bounded [expr {$vbnc - [dict get $n3 vgs]}] "sink node"]
    lassign [sink $spec $sizes $corner $branch $sink $vbias_cm] n5 n5v
    return [dict create nodes [dict create tail $tail fold $fold sink $sink] \
                devices [dict create n0 $n0 n1 $n1 p1 $p1 p3 $p3 n3 $n3 n5 $n5 n5v $n5v branch $branch]]
}

# The replica: xpr and xprc, its inputs at vcm on the tail xnrt, then xnrc
# on the diode xnr, whose gate is vbias_cm
proc menkar::predict::replica {spec sizes corner nodes vsg0} {
    dict with nodes {}
    set vdd [dict get $spec corner_set $corner vdd]
    set vcm [dict get $spec ota common_mode]

    set pr [copy $spec $sizes $corner xpr $vsg0 [bounded [expr {$vdd - $rfold}] "Vsd of xpr"] 0]
    set nrt [copy $spec $sizes $corner xnrt $vbn [bounded $rtail "replica tail"] 0]
    set rhalf [expr {[dict get $nrt id] / 2.0}]
    set nria [carrying xnria $spec nfet $corner [length $sizes xnria] [width $sizes xnria] $rhalf \
                  [bounded [expr {$rfold - $rtail}] "Vds of xnria"] $rtail]
    set rtail [bounded [expr {$vcm - [dict get $nria vgs]}] "replica tail"]
    set rbranch [expr {[dict get $pr id] - [dict get $nrt id]}]
    if {$rbranch <= 0} {
        error [format "%s: the replica source carries no more than its tail" $corner]
    }
    set prc [carrying xprc $spec pfet $corner [length $sizes xprc] [width $sizes xprc] $rbranch \
                 [bounded [expr {$rfold - $vbias_cm}] "Vsd of xprc"] [expr {$vdd - $rfold}]]
    set rfold [expr {$vbpc + [dict get $prc vgs]}]
    set nr [carrying xnr $spec nfet $corner [length $sizes xnr] [width $sizes xnr] $rbranch $rsink 0]
    set vbias_cm [dict get $nr vgs]
    set nrc [carrying xnrc $spec nfet $corner [length $sizes xnrc] [width $sizes xnrc] $rbranch \
                 [bounded [expr {$vbias_cm - $rsink}] "Vds of xnrc"] $rsink]
    set rsink [bounded [expr {$vbnc - [dict get $nrc vgs]}] "replica sink node"]
    return [dict create nodes [dict create rfold $rfold rtail $rtail rsink $rsink vbias_cm $vbias_cm] \
                devices [dict create pr $pr]]
}

# The solved point: nodes, devices, supply current and the output branch
# at the levels asked
proc menkar::predict::point {spec sizes corner outputs nodes devices} {
    set vdd [dict get $spec corner_set $corner vdd]
    set iref [dict get $spec ota ibias]

    # start-up: xsp is taken with the node kick at the table's lowest Vds
    set lowest [lindex [dict get [table $spec nfet $corner] vds] 0]
    assume "the start-up source xsp is taken with its drain (kick) at $lowest V, the table's lowest Vds"
    set sp [copy $spec $sizes $corner xsp [dict get $devices vsg0] [expr {$vdd - $lowest}] 0]

    set point [dict merge [dict create vdd $vdd vcmfb [dict get $devices n5v vgs]] $nodes \
                   [dict filter $devices key vsg0 n0 n1 p1 p3 n3 n5 n5v pb3 branch]]
    set idd [expr {$iref + [dict get $devices pb1 id] + [dict get $devices pb2 id] + 2 * [dict get $devices p1 id]
                   + [dict get $devices nb3 id] + [dict get $devices pr id] + [dict get $sp id]}]
    dict set point idd $idd
    dict set point sides [dict get [operating_point_sides $spec $sizes $corner $point $outputs] sides]
    return $point
}

# The sink of one side at its drain voltage: the fingers on vbias_cm, if
# any, carry their share and xn5 on vcmfb carries the rest. Returns the
# whole sink, as the differential path sees it, and the part on vcmfb.
proc menkar::predict::sink {spec sizes corner branch vds vbias_cm} {
    if {![dict exists $sizes devices xn7]} {
        set n5 [carrying xn5 $spec nfet $corner [length $sizes xn5] [width $sizes xn5] $branch $vds 0]
        return [list $n5 $n5]
    }
    variable left
    set n7 [copy $spec $sizes $corner xn7 $vbias_cm $vds 0]
    set rest [expr {$branch - [dict get $n7 id]}]

    # a first guess of vbias_cm can leave xn5 nothing; a point that settles so is refused
    if {$rest < 0.05 * $branch} {
        lappend left [format "the sink fingers on vbias_cm carry %.1f uA of the %.1f uA branch" \
                          [expr {[dict get $n7 id] * 1e6}] [expr {$branch * 1e6}]]
        set rest [expr {0.05 * $branch}]
    }
    set n5v [carrying xn5 $spec nfet $corner [length $sizes xn5] [width $sizes xn5] $rest $vds 0]
    return [list [parallel $n5v $n7] $n5v]
}

# Two devices side by side at one drain and source, taken as one
proc menkar::predict::parallel {a b} {
    set both $a
    foreach quantity {w id gm gmb gds cgg cgd} {
        dict set both $quantity [expr {[dict get $a $quantity] + [dict get $b $quantity]}]
    }
    dict set both gm_id [expr {[dict get $both gm] / [dict get $both id]}]
    dict set both vdsat [expr {max([dict get $a vdsat], [dict get $b vdsat])}]
    return $both
}

# Width of one side's sink, both parts
proc menkar::predict::sink_width {sizes} {
    set total [width $sizes xn5]
    if {[dict exists $sizes devices xn7]} {
        set total [expr {$total + [width $sizes xn7]}]
    }
    return $total
}

# Gate voltage of a diode-connected device at a current
proc menkar::predict::diode {name spec sizes type corner current} {
    set vgs 1.0
    for {set pass 0} {$pass < 60} {incr pass} {
        set next [dict get [carrying $name $spec $type $corner [length $sizes $name] [width $sizes $name] $current $vgs 0] vgs]
        if {abs($next - $vgs) < 1e-7} break
        set vgs $next
    }
    return $next
}

# A drain voltage inside the table while the operating point is sought. A
# point that still needs the bound once it has settled is refused.
proc menkar::predict::bounded {value name} {
    variable left
    set lowest 0.1
    if {$value < $lowest} {
        lappend left [format "%s is %.3f V, below the table's lowest Vds (%g V)" $name $value $lowest]
        return $lowest
    }
    return $value
}

proc menkar::predict::positive {value name} {
    if {$value <= 0} {
        error [format "%s is %.3f V, so the device leaves the table" $name $value]
    }
    return $value
}

# Small signal

proc menkar::predict::output_resistance {point side} {
    set p1 [dict get $point p1]
    set n1 [dict get $point n1]
    set n5 [dict get $point n5]
    set p3 [dict get $side p3]
    set n3 [dict get $side n3]
    set rs [expr {1.0 / ([dict get $p1 gds] + [dict get $n1 gds])}]
    set r3 [expr {1.0 / [dict get $p3 gds]}]
    set up [expr {$r3 + $rs * (1 + ([dict get $p3 gm] + [dict get $p3 gmb]) * $r3)}]
    set rn [expr {1.0 / [dict get $n3 gds]}]
    set rsink [expr {1.0 / [dict get $n5 gds]}]
    set down [expr {$rn + $rsink * (1 + ([dict get $n3 gm] + [dict get $n3 gmb]) * $rn)}]
    return [list $up $down]
}

# Share of the input pair's signal current that the PMOS cascode passes on
# to the output at DC, against the conductance of the folding node
proc menkar::predict::passed {point side} {
    set p3 [dict get $side p3]
    set through [expr {[dict get $p3 gm] + [dict get $p3 gmb] + [dict get $p3 gds]}]
    set fold [expr {[dict get $point p1 gds] + [dict get $point n1 gds]}]
    return [expr {$through / ($through + $fold)}]
}

# gm1 times the passed share times the output resistance of one side
proc menkar::predict::side_gain {point side} {
    lassign [output_resistance $point $side] up down
    return [expr {[dict get $point n1 gm] * [passed $point $side] * $up * $down / ($up + $down)}]
}

# Differential gain with the output common mode held, when the two sides
# stand at different levels: gm1 (share_high + share_low) / (G_high + G_low)
proc menkar::predict::held_gain {point high low} {
    lassign [output_resistance $point $high] up down
    set g_high [expr {1.0 / $up + 1.0 / $down}]
    lassign [output_resistance $point $low] up down
    set g_low [expr {1.0 / $up + 1.0 / $down}]
    set shares [expr {[passed $point $high] + [passed $point $low]}]
    return [expr {[dict get $point n1 gm] * $shares / ($g_high + $g_low)}]
}

proc menkar::predict::db {value} {
    return [expr {20.0 * log10(abs($value))}]
}

# Complex numbers as {re im}

proc menkar::predict::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}
proc menkar::predict::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}
proc menkar::predict::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# Solve a small complex system by Gaussian elimination with pivoting
proc menkar::predict::solve {matrix vector} {
    set n [llength $vector]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {[magnitude [lindex $matrix $i $k]] > [magnitude [lindex $matrix $pivot $k]]} {
                set pivot $i
            }
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set value [lindex $vector $k]
            lset vector $k [lindex $vector $pivot]
            lset vector $pivot $value
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [cdiv [lindex $matrix $i $k] [lindex $matrix $k $k]]
            for {set j $k} {$j < $n} {incr j} {
                lset matrix $i $j [csub [lindex $matrix $i $j] [cmul $factor [lindex $matrix $k $j]]]
            }
            lset vector $i [csub [lindex $vector $i] [cmul $factor [lindex $vector $k]]]
        }
    }
    set result [lrepeat $n {0 0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $vector $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [csub $sum [cmul [lindex $matrix $i $j] [lindex $result $j]]]
        }
        lset result $i [cdiv $sum [lindex $matrix $i $i]]
    }
    return $result
}

proc menkar::predict::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# Devices of the half circuit at the quiescent output: xp1, xn1, xn5, xp3, xn3
proc menkar::predict::half {point} {
    set side [lindex [dict get $point sides] 0]
    return [list [dict get $point p1] [dict get $point n1] [dict get $point n5] \
                [dict get $side p3] [dict get $side n3]]
}

# Node capacitances of the half circuit and the hold-phase network
proc menkar::predict::network {spec sizes point} {
    set junction [dict get $spec parasitics junction]
    set wiring [dict get $spec parasitics wiring]
    set hold [dict get $spec hold]
    lassign [half $point] p1 n1 n5 p3 n3
    set jn [dict get $junction nfet]
    set jp [dict get $junction pfet]

    set input [expr {[dict get $n1 cgg] + [dict get $wiring input]}]
    set sampling [dict get $hold sampling]
    set beta [expr {$sampling / ($sampling + $input)}]
    set series [expr {$sampling * $input / ($sampling + $input)}]
    if {[dict exists $spec beta_override]} {
        set beta [dict get $spec beta_override]
        set series 0.0
    }
    set load [expr {[dict get $spec load] + [dict get $hold cmfb_hold] + $series}]

    set fold [expr {[dict get $p3 cgg] - [dict get $p3 cgd] + [dict get $p1 cgd]
                    + $jp * ([width $sizes xp1] + [width $sizes xp3]) + $jn * [width $sizes xn1]
                    + [dict get $wiring fold]}]
    set output [expr {$load + [dict get $p3 cgd] + [dict get $n3 cgd]
                      + $jp * [width $sizes xp3] + $jn * [width $sizes xn3] + [dict get $wiring output]}]
    set sink [expr {[dict get $n3 cgg] - [dict get $n3 cgd] + [dict get $n5 cgd]
                    + $jn * ([width $sizes xn3] + [sink_width $sizes]) + [dict get $wiring sink]}]
    return [dict create beta $beta input $input series $series load $load fold $fold \
                output $output sink $sink cgd1 [dict get $n1 cgd] switch [dict get $hold switch]]
}

# Nodal matrix of the half circuit (folding node, output, NMOS cascode
# source) at angular frequency w
proc menkar::predict::half_matrix {point network w} {
    lassign [half $point] p1 n1 n5 p3 n3
    set g3 [expr {[dict get $p3 gm] + [dict get $p3 gmb]}]
    set gn3 [expr {[dict get $n3 gm] + [dict get $n3 gmb]}]
    set gds3 [dict get $p3 gds]
    set gdsn3 [dict get $n3 gds]
    set cgd1 [dict get $network cgd1]

    set matrix [list \
        [list [list [expr {[dict get $p1 gds] + [dict get $n1 gds] + $g3 + $gds3}] \
                    [expr {$w * ([dict get $network fold] + $cgd1)}]] \
              [list [expr {-$gds3}] 0] \
              {0 0}] \
        [list [list [expr {-($g3 + $gds3)}] 0] \
              [list [expr {$gds3 + $gdsn3}] [expr {$w * [dict get $network output]}]] \
              [list [expr {-($gdsn3 + $gn3)}] 0]] \
        [list {0 0} \
              [list [expr {-$gdsn3}] 0] \
              [list [expr {[dict get $n5 gds] + $gn3 + $gdsn3}] [expr {$w * [dict get $network sink]}]]]]
    return $matrix
}

# Output over gate voltage of the input pair, one side
proc menkar::predict::response {point network w} {
    set n1 [dict get $point n1]
    set cgd1 [dict get $network cgd1]
    set drive [list [list [expr {-[dict get $n1 gm]}] [expr {$w * $cgd1}]] {0 0} {0 0}]
    return [lindex [solve [half_matrix $point $network $w] $drive] 1]
}

# Output over the voltage on the sink gates (vcmfb), one side
proc menkar::predict::sink_response {point network w} {
    set n5v [dict get $point n5v]
    set drive [list {0 0} {0 0} [list [expr {-[dict get $n5v gm]}] [expr {$w * [dict get $n5v cgd]}]]]
    return [lindex [solve [half_matrix $point $network $w] $drive] 1]
}

# Loop gain of the hold phase: beta through the switch, times the ota
proc menkar::predict::loop {point network w} {
    set feedback [cdiv [list [dict get $network beta] 0] \
                      [list 1 [expr {$w * [dict get $network switch] * [dict get $network series]}]]]
    return [cmul $feedback [response $point $network $w]]
}

proc menkar::predict::angle {a} {
    return [expr {atan2([lindex $a 1], [lindex $a 0]) * 180 / acos(-1)}]
}

# The change of phase between two angles of -180 to 180 deg, taken into
# -180 to 180 deg by one turn at most
proc menkar::predict::wrap {change} {
    set step $change
    if {$step > 180} {
        set step [expr {$step - 360}]
    } elseif {$step < -180} {
        set step [expr {$step + 360}]
    }
    if {$step > 180 || $step < -180} {
        error "a phase step of $change deg is more than one turn from -180 to 180 deg"
    }
    return $step
}

# Frequency where the magnitude of a response falls through one, and the
# phase lag from DC there, unwrapped along a scan of 40 points per decade
# from 1e3 rad/s
proc menkar::predict::crossing {point network kind} {
    set dc [$kind $point $network 0.0]
    if {[magnitude $dc] <= 1} {
        error "the $kind gain is below one at DC"
    }
    set w 1e3
    set value [$kind $point $network $w]
    if {[magnitude $value] <= 1} {
        error "the $kind gain falls to one below $w rad/s"
    }
    set last [angle $value]
    set lag [wrap [expr {[angle $dc] - $last}]]
    set ratio [expr {pow(10, 1.0 / 40)}]
    while {$w < 1e13} {
        set next [expr {$w * $ratio}]
        set value [$kind $point $network $next]
        set phase [angle $value]
        set step [wrap [expr {$last - $phase}]]
        set lag_next [expr {$lag + $step}]
        if {[magnitude $value] <= 1} {
            # bisect in log frequency between w and next
            set low $w
            set high $next
            for {set i 0} {$i < 40} {incr i} {
                set middle [expr {sqrt($low * $high)}]
                if {[magnitude [$kind $point $network $middle]] > 1} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            set middle [expr {sqrt($low * $high)}]
            set phase [angle [$kind $point $network $middle]]
            set step [wrap [expr {$last - $phase}]]
            return [list $middle [expr {$lag + $step}]]
        }
        set lag $lag_next
        set last $phase
        set w $next
    }
    error "the $kind gain does not fall to one below 1e13 rad/s"
}

# Folding-node pole, NMOS cascode source-node pole and the Cgd zero of the
# input pair, in Hz, each from its node's conductance and capacitance
proc menkar::predict::poles {point network} {
    set pi [expr {acos(-1)}]
    set side [lindex [dict get $point sides] 0]
    set p3 [dict get $side p3]
    set n3 [dict get $side n3]
    set fold [expr {([dict get $p3 gm] + [dict get $p3 gmb]) / [dict get $network fold] / (2 * $pi)}]
    set sink [expr {([dict get $n3 gm] + [dict get $n3 gmb]) / [dict get $network sink] / (2 * $pi)}]
    set zero [expr {[dict get $point n1 gm] / [dict get $network cgd1] / (2 * $pi)}]
    return [list $fold $sink $zero]
}

# Slewing and linear settling of a step (V) to a relative band, at a slew
# rate (V/s) and a loop crossover (rad/s). Slewing ends where the linear
# response is as fast as the slew, at an error of slew / crossover.
proc menkar::predict::settling {step accuracy slew crossover} {
    set band [expr {$accuracy * $step}]
    set tau [expr {1.0 / $crossover}]
    set edge [expr {$slew * $tau}]
    if {$step > $edge} {
        return [list [expr {($step - $edge) / $slew}] [expr {$tau * log($edge / $band)}]]
    }
    return [list 0.0 [expr {$tau * log($step / $band)}]]
}

# Figures at one corner

proc menkar::predict::corner {spec sizes corner {full 1} {start {}}} {
    set ota [dict get $spec ota]
    set vcm [dict get $ota common_mode]
    set half_scale [expr {[dict get $ota full_scale] / 2.0}]
    set pi [expr {acos(-1)}]

    set point [operating_point $spec $sizes $corner \
                   [list $vcm [expr {$vcm + $half_scale}] [expr {$vcm - $half_scale}]] $start]
    set network [network $spec $sizes $point]
    lassign [dict get $point sides] quiet high low
    set figures [dict create]
    set gm1 [dict get $point n1 gm]
    dict set figures gm_ms [expr {$gm1 * 1e3}]
    dict set figures gain_db [db [side_gain $point $quiet]]
    dict set figures gain_fs_db [db [held_gain $point $high $low]]
    if {$full} {
        dict set figures swing_vpp [swing $spec $sizes $corner $point]

        # the fault cascode_short: the PMOS cascode pair cut to 0.5 um
        set cut $sizes
        foreach name {xp3 xp4} {
            dict set cut devices $name l 0.5
        }
        set cut_point [operating_point $spec $cut $corner [list $vcm] $point]
        dict set figures gain_cut_db [db [side_gain $cut_point [lindex [dict get $cut_point sides] 0]]]
    }

    # poles, zero and the hold-phase loop
    lassign [crossing $point $network response] ugf
    lassign [crossing $point $network loop] crossover lag
    dict set figures ugf_mhz [expr {$ugf / (2 * $pi) / 1e6}]
    dict set figures crossover_mhz [expr {$crossover / (2 * $pi) / 1e6}]
    lassign [poles $point $network] fold sink zero
    dict set figures fold_pole_mhz [expr {$fold / 1e6}]
    dict set figures sink_pole_mhz [expr {$sink / 1e6}]
    dict set figures cgd_zero_mhz [expr {$zero / 1e6}]
    dict set figures pm_deg [expr {180 - $lag}]
    dict set figures beta [dict get $network beta]

    # slewing, then single-pole linear settling at the crossover
    set slew [expr {[dict get $point n0 id] / [dict get $network output]}]
    lassign [settling [dict get $ota full_scale] [dict get $ota accuracy] $slew $crossover] slewing linear
    dict set figures slew_v_us [expr {$slew * 1e-6}]
    dict set figures slew_ns [expr {$slewing * 1e9}]
    dict set figures linear_ns [expr {$linear * 1e9}]
    dict set figures settle_ns [expr {($slewing + $linear) * 1e9}]
    dict set figures idd_ma [expr {[dict get $point idd] * 1e3}]
    dict set figures replica_mv [expr {([dict get $point vcmfb] - [dict get $point vbias_cm]) * 1e3}]
    return [dict create figures $figures point $point network $network]
}

# Differential output range over which the held gain stays at the gain
# row, found in 100 mV steps of differential output and then by halving
proc menkar::predict::swing {spec sizes corner point} {
    set floor [dict get $spec figures gain min]
    set quiet [lindex [dict get $point sides] 0]
    if {[db [held_gain $point $quiet $quiet]] < $floor} {
        return 0.0
    }
    set inside 0.0
    set outside {}
    set edge {}
    for {set k 1} {$k <= 80} {incr k} {
        set out [expr {0.1 * $k}]
        if {[catch {swing_gain $spec $sizes $corner $point $out} gain]} {
            set edge $gain
            set outside $out
            break
        }
        if {$gain < $floor} {
            set outside $out
            break
        }
        set inside $out
    }
    if {$outside eq {}} {
        error "$corner: no gain edge within 8 V of output"
    }
    for {set i 0} {$i < 12} {incr i} {
        set middle [expr {0.5 * ($inside + $outside)}]
        if {[catch {swing_gain $spec $sizes $corner $point $middle} gain]} {
            set edge $gain
            set outside $middle
        } elseif {$gain < $floor} {
            set outside $middle
            set edge {}
        } else {
            set inside $middle
        }
    }
    if {$edge ne {}} {
        assume [format "%s: the gain is still over %g dB at %.2f V of output, where the tables end, so swing_vpp there is a lower bound (%s)" \
                    $corner $floor $inside $edge]
        return [expr {2 * $inside}]
    }
    return [expr {$inside + $outside}]
}

# Held gain in dB at a differential output, or an error where the tables end
proc menkar::predict::swing_gain {spec sizes corner point out} {
    set vcm [dict get $spec ota common_mode]
    set levels [list [expr {$vcm + $out / 2}] [expr {$vcm - $out / 2}]]
    set sides [dict get [operating_point_sides $spec $sizes $corner $point $levels] sides]
    return [db [held_gain $point {*}$sides]]
}

# The output branch of a solved point taken at other output levels
proc menkar::predict::operating_point_sides {spec sizes corner point levels} {
    set sides {}
    set branch [dict get $point branch]
    set vdd [dict get $point vdd]
    set fold [dict get $point fold]
    set sink [dict get $point sink]
    foreach vout $levels {
        set p3 [carrying xp3 $spec pfet $corner [length $sizes xp3] [width $sizes xp3] $branch \
                    [positive [expr {$fold - $vout}] "Vsd of xp3"] [expr {$vdd - $fold}]]
        set n3 [carrying xn3 $spec nfet $corner [length $sizes xn3] [width $sizes xn3] $branch \
                    [positive [expr {$vout - $sink}] "Vds of xn3"] $sink]
        lappend sides [dict create vout $vout p3 $p3 n3 $n3]
    }
    return [dict create sides $sides]
}

# All corners

proc menkar::predict::run {spec sizes source} {
    check_sizes $sizes $source
    check_widths $spec $sizes
    set results {}
    foreach corner [dict keys [dict get $spec corner_set]] {
        dict set results $corner [corner $spec $sizes $corner]
    }
    return $results
}

# The plain table: one row per figure, one column per corner, the worst
# corner of each row marked with * and named at the end
proc menkar::predict::table_text {results} {
    variable figures
    set corners [dict keys $results]
    set lines {}
    set header [format %-16s figure]
    foreach corner $corners {
        append header [format %10s $corner]
    }
    append header [format "  %-9s %s" worst meaning]
    lappend lines $header
    set rows $figures
    if {[info exists ::menkar::cmfb::figures]} {
        set rows [dict merge $rows $::menkar::cmfb::figures]
    }
    dict for {name about} $rows {
        if {![dict exists $results [lindex $corners 0] figures $name]} continue
        set values {}
        foreach corner $corners {
            dict set values $corner [dict get $results $corner figures $name]
        }
        set chosen [worst $values [dict get $about sense]]
        set line [format %-16s $name]
        foreach corner $corners {
            set text [format [dict get $about format] [dict get $values $corner]]
            if {$corner eq $chosen} {
                append text *
            } else {
                append text " "
            }
            append line [format %10s $text]
        }
        append line [format "  %-9s %s" $chosen [dict get $about about]]
        lappend lines $line
    }
    return [join $lines \n]
}

# menkar predict SPEC [--sizes SIZES] [--beta B] [--load C]
proc menkar::predict::command {path options} {
    set spec [menkar::spec::read $path]
    set source [file join build size [dict get $spec block].sizes]
    foreach {option value} $options {
        switch -- $option {
            --sizes {set source $value}
            --beta {
                menkar::spec::number $path --beta $value 0 1
                assume "the hold-phase feedback factor is set to $value and the sampling capacitor is left out of the load"
                dict set spec beta_override $value
            }
            --load {
                menkar::spec::number $path --load $value 0 1e-9
                assume "the load is set to $value F and the CMFB hold capacitor is left out"
                dict set spec load $value
                dict set spec hold cmfb_hold 0
            }
            default {error "unknown option $option"}
        }
    }
    set sizes [menkar::sizes::read $source]
    set results [run $spec $sizes $source]

    # the CMFB of the sizes file, or sized here from the spec
    if {[dict exists $sizes cmfb]} {
        set design [dict filter [dict get $sizes cmfb] key cs ch ratio]
        foreach key {cs ch ratio switches} {
            if {![dict exists $sizes cmfb $key]} {
                error "sizes file $source: cmfb has no $key"
            }
        }
        if {abs([dict get $design ch] - [dict get $spec hold cmfb_hold]) > 1e-3 * [dict get $design ch]} {
            assume "CH is [dict get $design ch] F from $source, not the spec's [dict get $spec hold cmfb_hold] F"
            dict set spec hold cmfb_hold [dict get $design ch]
            set results [run $spec $sizes $source]
        }
        dict set design switches [menkar::cmfb::measure $spec $results [dict get $sizes cmfb switches]]
        set results [menkar::cmfb::figures $spec $results $design]
    } else {
        # sized as menkar size does, with the ota kept
        assume "$source has no CMFB; CS, CH and the switches are sized from the spec"
        for {set round 1} {$round <= 3} {incr round} {
            if {[catch {menkar::cmfb::run $spec $results} found]} {
                assume "the CMFB sizing refuses these sizes, so its figures are shown unsized: [lindex [split $found \n] 0]"
                set design [dict get $spec cmfb_capacitors]
                dict set design switches [menkar::cmfb::size_switches $spec $results $design]
                set results [menkar::cmfb::figures $spec $results $design]
                break
            }
            if {[lindex $found 0] ne "lower"} {
                lassign $found design results
                break
            }
            set capacitors [menkar::cmfb::capacitors $spec [lindex $found 1]]
            dict set spec cmfb_capacitors $capacitors
            dict set spec hold cmfb_hold [dict get $capacitors ch]
            set results [run $spec $sizes $source]
        }
        if {$round > 3} {
            error "the CMFB sizing did not settle in 3 rounds"
        }
    }
    return [table_text $results]
}
