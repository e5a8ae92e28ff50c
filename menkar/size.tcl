# menkar size: the folded cascode sized from a spec at the worst corner of its table set

namespace eval menkar::size {
    variable roles {input source pcascode ncascode sink}

    # devices whose length follows a role; the bias diodes take bias_length
    variable length_roles {
        input    {xn1 xn2 xnria xnrib}
        source   {xpb0 xpb1 xpb2 xp1 xp2 xpr xsp}
        pcascode {xpb0c xpb1c xp3 xp4 xprc}
        ncascode {xnb1c xn3 xn4 xnrc}
        sink     {xnb1 xn0 xnb3 xnrt xsn xn5 xn6 xn7 xn8 xnr}
    }

    # the floorplan of the hand-drawn ota, which the sized cell keeps
    variable rows {
        {xsp xpb0 xpb1 xpb2 xpb3 xpr xp1 xp2}
        {xpb0c xpb1c xprc xp3 xp4}
        {xnria xnrib xnrt xn1 xn0 xn2}
        {xnrc xn3 xn4}
        {xnr xn7 xn5 xn6 xn8 xnb1c xnb1 xnb2 xnb3 xsn xsk}
    }
    variable ports {vdd vss vinp vinn voutp voutn vcmfb vbias_cm ibias}
    variable nets {
        xpb0  {pref ibias vdd vdd}      xpb0c {ibias vbpc pref vdd}
        xpb1  {pleg ibias vdd vdd}      xpb1c {vbn vbpc pleg vdd}
        xnb1c {vbn vbnc nleg vss}       xnb1  {nleg vbn vss vss}
        xpb2  {vbnc ibias vdd vdd}      xnb2  {vbnc vbnc vss vss}
        xnb3  {vbpc vbn vss vss}        xpb3  {vbpc vbpc vdd vdd}
        xsp   {kick ibias vdd vdd}      xsn   {kick vbn vss vss}
        xsk   {vbpc kick vss vss}
        xpr   {rfold ibias vdd vdd}     xprc  {vbias_cm vbpc rfold vdd}
        xnria {rfold vinp rtail vss}    xnrib {rfold vinn rtail vss}
        xnrt  {rtail vbn vss vss}       xnrc  {vbias_cm vbnc rsink vss}
        xnr   {rsink vbias_cm vss vss}
        xn0   {tail vbn vss vss}
        xn1   {foldn vinp tail vss}     xn2   {foldp vinn tail vss}
        xp1   {foldn ibias vdd vdd}     xp2   {foldp ibias vdd vdd}
        xp3   {voutn vbpc foldn vdd}    xp4   {voutp vbpc foldp vdd}
        xn3   {voutn vbnc sinkn vss}    xn4   {voutp vbnc sinkp vss}
        xn5   {sinkn vcmfb vss vss}     xn6   {sinkp vcmfb vss vss}
        xn7   {sinkn vbias_cm vss vss}  xn8   {sinkp vbias_cm vss vss}
    }

    # the start-up devices are not sized by a rule: these are the hand cell's
    variable startup {
        xsp {w 2.4 nf 1}
        xsn {w 4 nf 1}
        xsk {w 1.5 l 1 nf 1}
    }
    variable lines {}
    variable starts {}
}

proc menkar::size::say {text} {
    variable lines
    lappend lines $text
}

# ID/W at a gm/ID, the least over the corners, so that the width drawn from
# it reaches the gm/ID at every corner
proc menkar::size::density {spec type length gm_id vds vsb} {
    set values {}
    dict for {corner conditions} [dict get $spec corner_set] {
        dict set values $corner [menkar::tables::lookup [dict get $spec devices $type] $corner id_w \
            -folder [dict get $spec tables] -kit [dict get $spec kit] \
            -l $length -vds [at $vds $corner] -vsb [at $vsb $corner] -gm_id $gm_id]
    }
    set corner [menkar::predict::worst $values low]
    return [list [dict get $values $corner] $corner]
}

# A voltage that is either one number or a dict of one per corner
proc menkar::size::at {value corner} {
    if {[llength $value] == 1} {
        return $value
    }
    return [dict get $value $corner]
}

# Fingers that reach a gm/ID at every corner, with the current that each
# corner's mirrors give (ratio to the drawn current, one per corner)
proc menkar::size::fingers_worst {spec type length gm_id vds vsb current ratio width} {
    set values {}
    dict for {corner conditions} [dict get $spec corner_set] {
        set id_w [menkar::tables::lookup [dict get $spec devices $type] $corner id_w \
            -folder [dict get $spec tables] -kit [dict get $spec kit] \
            -l $length -vds [at $vds $corner] -vsb [at $vsb $corner] -gm_id $gm_id]
        dict set values $corner [expr {$current * [at $ratio $corner] / ($id_w * $width)}]
    }
    set fingers [dict get $values [menkar::predict::worst $values high]]
    return [expr {max(1, int(ceil($fingers - 1e-9)))}]
}

proc menkar::size::rounded {width} {
    return [format %.2f [expr {max(0.42, round($width * 100) / 100.0)}]]
}

# Sizes of every device from the lengths, the tail current and the bias
# targets of the last operating points
proc menkar::size::build {spec lengths tail_target bias {split 1}} {
    variable length_roles
    variable nets
    variable startup
    variable rows
    variable ports
    set ota [dict get $spec ota]
    set iref [dict get $ota ibias]
    set gm_id [dict get $ota gm_id]
    set finger [dict create nfet [table_width $spec nfet] pfet [table_width $spec pfet]]
    set wn [dict get $finger nfet]
    set wp [dict get $finger pfet]
    foreach role [dict keys $length_roles] {
        set l($role) [dict get $lengths $role]
    }

    # Mirror references: a whole number of fingers at ibias sets each group's
    # current density, the NMOS group's at the sinks' gm/ID
    lassign [density $spec nfet $l(sink) [dict get $gm_id sink] 0.5 0] d_sink
    lassign [density $spec pfet $l(source) [dict get $gm_id source] 0.4 0] d_source
    set nf_ref_n [expr {max(1, round($iref / ($d_sink * $wn)))}]
    set nf_ref_p [expr {max(1, round($iref / ($d_source * $wp)))}]
    set unit_n [expr {$iref / $nf_ref_n}]
    set unit_p [expr {$iref / $nf_ref_p}]

    set nf0 [expr {max(2, round($tail_target / $unit_n))}]
    set tail [expr {$nf0 * $unit_n}]
    set nf_p1 [expr {int(ceil([dict get $ota fold_ratio] * $tail / $unit_p - 1e-9))}]
    set source [expr {$nf_p1 * $unit_p}]
    set branch [expr {$source - $tail / 2.0}]

    set nf1 [fingers_worst $spec nfet $l(input) [dict get $gm_id input] [dict get $bias input_vds] \
                 [dict get $bias input_vsb] [expr {$tail / 2.0}] [dict get $bias input_ratio] $wn]
    set nf3 [fingers_worst $spec pfet $l(pcascode) [dict get $gm_id pcascode] 1.0 \
                 [dict get $bias source_vds] $branch [dict get $bias branch_ratio] $wp]
    set nf_n3 [fingers_worst $spec nfet $l(ncascode) [dict get $gm_id ncascode] 1.0 \
                   [dict get $bias sink_vds] $branch [dict get $bias branch_ratio] $wn]
    set nf5 [fingers_worst $spec nfet $l(sink) [dict get $gm_id sink] [dict get $bias sink_vds] 0 \
                 $branch [dict get $bias branch_ratio] $wn]

    # the replica in whole fingers, with the sink count that it matches,
    # then the sink fingers on vcmfb that the wiring allows
    set replica [replica_counts $nf_p1 $nf0 $nf1 $nf3 $nf_n3 $nf5 $unit_p $unit_n]
    set nf5 [dict get $replica sink]
    set nf_v [expr {$split ? [vcmfb_fingers $spec $nf5 $wn] : $nf5}]

    set devices [dict create]
    foreach {name nf width} [list \
        xn0 $nf0 $wn  xn1 $nf1 $wn  xn2 $nf1 $wn  xp1 $nf_p1 $wp  xp2 $nf_p1 $wp \
        xp3 $nf3 $wp  xp4 $nf3 $wp  xn3 $nf_n3 $wn  xn4 $nf_n3 $wn  xn5 $nf_v $wn  xn6 $nf_v $wn \
        xpb0 $nf_ref_p $wp  xpb1 $nf_ref_p $wp  xpb2 $nf_ref_p $wp \
        xpb0c [expr {max(1, round($nf3 * $iref / $branch))}] $wp \
        xpb1c [expr {max(1, round($nf3 * $iref / $branch))}] $wp \
        xnb1 $nf_ref_n $wn  xnb3 $nf_ref_n $wn \
        xnb1c [expr {max(1, round($nf_n3 * $iref / $branch))}] $wn] {
        dict set devices $name [dict create w $width nf $nf]
    }

    # bias diodes at the widths that put the sources and sinks their margin above the edge
    dict set devices xpb3 [dict create w [dict get $bias xpb3] nf 1]
    dict set devices xnb2 [dict create w [dict get $bias xnb2] nf 1]

    if {$nf_v < $nf5} {
        foreach name {xn7 xn8} {
            dict set devices $name [dict create w $wn nf [expr {$nf5 - $nf_v}]]
        }
    }
    foreach {name type} {xpr pfet xprc pfet xnria nfet xnrib nfet xnrt nfet xnrc nfet xnr nfet} {
        dict set devices $name [dict create w [dict get $finger $type] nf [dict get $replica $name]]
    }
    dict for {name device} $startup {
        dict set devices $name [dict create w [dict get $device w] nf [dict get $device nf]]
        if {[dict exists $device l]} {
            dict set devices $name l [dict get $device l]
        }
    }

    # lengths, types and nets
    dict for {role names} $length_roles {
        foreach name $names {
            if {[dict exists $devices $name]} {
                dict set devices $name l $l($role)
            }
        }
    }
    foreach name {xpb3 xnb2} {
        dict set devices $name l [dict get $ota bias_length]
    }
    set typed {}
    dict for {name device} $devices {
        set type [dict get [dict merge $menkar::predict::topology $menkar::predict::split] $name]
        dict set typed $name [dict create type $type nets [dict get $nets $name] \
            w [dict get $device w] l [dict get $device l] nf [dict get $device nf]]
    }
    lassign [arrange $typed] drawn ordered
    return [dict create cell ota ports $ports devices $ordered rows $drawn straps {vcmfb} \
                currents [dict create tail $tail source $source branch $branch unit_n $unit_n unit_p $unit_p] \
                replica [dict get $replica mismatch]]
}

# The floorplan's rows less the devices that a sizing does not have, and
# the devices in the order of the rows, with the vcmfb sinks contacted on
# the strap's side
proc menkar::size::arrange {devices} {
    variable rows
    set drawn {}
    foreach row $rows {
        lappend drawn [lmap name $row {expr {[dict exists $devices $name] ? $name : [continue]}}]
    }
    set ordered [dict create]
    foreach row $drawn {
        foreach name $row {
            dict set ordered $name [dict get $devices $name]
        }
    }
    dict set ordered xn5 gate_contacts top
    dict set ordered xn6 gate_contacts top
    return [list $drawn $ordered]
}

# Whole fingers of the replica. Its branch (xpr less xnrt) must carry per
# finger of xnr what the half circuit's branch carries per sink finger, also
# when the NMOS mirrors give 5% more or less than the PMOS mirrors, and
# its cascodes and input devices must run at the half circuit's current
# densities, so that its nodes sit where the half circuit's do and the
# tables' errors cancel. The source, tail and sink counts are searched for
# the worst mismatch of the branch plus a fiftieth of the worst density
# error, with a small charge for current and for added sink fingers.
# Returns the choices in that order, best first.
proc menkar::size::replica_choices {nf_p1 nf0 nf1 nf3 nf_n3 nf5 unit_p unit_n} {
    variable replica_cache
    set key [list $nf_p1 $nf0 $nf1 $nf3 $nf_n3 $nf5 $unit_p $unit_n]
    if {[info exists replica_cache($key)]} {
        return $replica_cache($key)
    }
    set branch [expr {$nf_p1 * $unit_p - $nf0 * $unit_n / 2.0}]
    set scored {}
    for {set sink $nf5} {$sink <= $nf5 + 3} {incr sink} {
        set per_finger [expr {$branch / $sink}]
        for {set source 1} {$source <= 12} {incr source} {
            for {set tail 1} {$tail * $unit_n < $source * $unit_p} {incr tail} {
                set replica [expr {$source * $unit_p - $tail * $unit_n}]
                set ratio [expr {$replica / $branch}]
                set input_ideal [expr {$tail * $nf1 / double($nf0)}]
                set input [expr {max(1, round($input_ideal))}]
                set prc [expr {max(1, round($nf3 * $ratio))}]
                set nrc [expr {max(1, round($nf_n3 * $ratio))}]
                set density [expr {max(abs($input / $input_ideal - 1), abs($prc / ($nf3 * $ratio) - 1),
                                       abs($nrc / ($nf_n3 * $ratio) - 1))}]
                for {set diode 1} {$diode <= 16} {incr diode} {
                    set mismatch [expr {$replica / ($diode * $per_finger) - 1}]
                    set worst 0.0
                    foreach spread {0.95 1.05} {
                        set ratio_n [expr {$spread * $unit_n}]
                        set half [expr {($nf_p1 * $unit_p - $nf0 * $ratio_n / 2.0) / $sink}]
                        set copy [expr {($source * $unit_p - $tail * $ratio_n) / $diode}]
                        set worst [expr {max($worst, abs($copy / $half - 1))}]
                    }
                    set cost [expr {max(abs($mismatch), $worst) + 0.02 * $density + 0.0005 * $source + 0.001 * ($sink - $nf5)}]
                    lappend scored [list $cost [dict create \
                        sink $sink mismatch $mismatch xpr $source xnrt $tail xnr $diode xnria $input xnrib $input \
                        xprc $prc xnrc $nrc]]
                }
            }
        }
    }
    set ordered [lmap choice [lsort -real -index 0 $scored] {lindex $choice 1}]
    set replica_cache($key) $ordered
    return $ordered
}

proc menkar::size::replica_counts {args} {
    return [lindex [replica_choices {*}$args] 0]
}

# The most sink fingers on vcmfb, each side, that the ota's share of the
# vcmfb wiring allows, and at least one
proc menkar::size::vcmfb_fingers {spec nf5 width} {
    set switches [expr {[dict exists $spec cmfb_switches] ? [dict get $spec cmfb_switches] : {}}]
    lassign [menkar::cmfb::ota_share $spec [dict get $spec hold cmfb_hold] $switches] share
    set model [dict get $spec parasitics vcmfb]
    set fingers [expr {int(floor(($share - [dict get $model strap]) / (2 * [dict get $model gate] * $width) + 1e-9))}]
    return [expr {max(1, min($nf5, $fingers))}]
}

proc menkar::size::table_width {spec type} {
    set corner [lindex [dict keys [dict get $spec corner_set]] 0]
    return [dict get [menkar::predict::table $spec $type $corner] width]
}

# Predictions at every corner, or at some; full adds the swing and the cut gain
proc menkar::size::predict {spec sizes {full 0} {corners {}}} {
    variable starts
    if {$corners eq {}} {
        set corners [dict keys [dict get $spec corner_set]]
    }
    set results {}
    foreach corner $corners {
        set start [expr {[dict exists $starts $corner] ? [dict get $starts $corner] : {}}]
        dict set results $corner [menkar::predict::corner $spec $sizes $corner $full $start]
        dict set starts $corner [dict get $results $corner point]
    }
    return $results
}

proc menkar::size::values {results figure} {
    set values {}
    dict for {corner result} $results {
        dict set values $corner [dict get $result figures $figure]
    }
    return $values
}

# The worst corner of a figure and its value
proc menkar::size::worst {results figure sense} {
    set values [values $results $figure]
    set corner [menkar::predict::worst $values $sense]
    return [list [dict get $values $corner] $corner]
}

# Bias diode widths from the last operating points: at every corner the
# width that puts xp1 (xpb3) and xn5 (xnb2) at the saturation margin, and of
# these the narrowest, so that every corner keeps at least the margin
proc menkar::size::bias_widths {spec sizes results} {
    set margin [dict get $spec ota saturation_margin]
    set length [dict get $spec ota bias_length]
    set iref [dict get $spec ota ibias]
    set widths {}
    foreach {name type} {xpb3 pfet xnb2 nfet} {
        set values {}
        dict for {corner result} $results {
            set point [dict get $result point]
            if {$name eq "xpb3"} {
                set p3 [dict get [lindex [dict get $point sides] 0] p3]
                set target [expr {[dict get $point p1 vdsat] + $margin + 0.005 + [dict get $p3 vgs]}]
                set current [dict get $point pb3 id]
            } else {
                set n3 [dict get [lindex [dict get $point sides] 0] n3]
                set target [expr {[dict get $point n5 vdsat] + $margin + 0.005 + [dict get $n3 vgs]}]
                set current $iref
            }
            set id_w [menkar::tables::lookup [dict get $spec devices $type] $corner id_w \
                -folder [dict get $spec tables] -kit [dict get $spec kit] \
                -l $length -vds $target -vsb 0 -vgs $target]
            dict set values $corner [expr {$current / $id_w}]
        }
        set corner [menkar::predict::worst $values low]
        dict set widths $name [rounded [dict get $values $corner]]
    }
    return $widths
}

# First bias diode widths, from the gm/ID targets of the sources, sinks and
# cascodes before any operating point is known
proc menkar::size::initial_bias {spec lengths} {
    set ota [dict get $spec ota]
    set iref [dict get $ota ibias]
    set options [list -folder [dict get $spec tables] -kit [dict get $spec kit]]
    set widths {}
    set margin [dict get $ota saturation_margin]
    foreach {name type edge_role cascode_role} {
        xpb3 pfet source pcascode
        xnb2 nfet sink ncascode
    } {
        set device [dict get $spec devices $type]
        set values {}
        dict for {corner conditions} [dict get $spec corner_set] {
            set vdsat [menkar::tables::lookup $device $corner vdsat {*}$options \
                -l [dict get $lengths $edge_role] -vds 0.4 -vsb 0 -gm_id [dict get $ota gm_id $edge_role]]
            set drop [expr {$vdsat + $margin}]
            set vgs [menkar::tables::lookup $device $corner vgs {*}$options \
                -l [dict get $lengths $cascode_role] -vds 1.0 -vsb $drop -gm_id [dict get $ota gm_id $cascode_role]]
            set target [expr {$drop + $vgs}]
            set id_w [menkar::tables::lookup $device $corner id_w {*}$options \
                -l [dict get $ota bias_length] -vds $target -vsb 0 -vgs $target]
            dict set values $corner [expr {$iref / $id_w}]
        }
        dict set widths $name [rounded [dict get $values [menkar::predict::worst $values low]]]
    }
    return $widths
}

# Operating voltages of the input pair, the sources and the sinks at every corner
proc menkar::size::bias_points {sizes results} {
    set bias {}
    dict for {corner result} $results {
        set point [dict get $result point]
        dict set bias input_vds $corner [dict get $point n1 vds]
        dict set bias input_vsb $corner [dict get $point n1 vsb]
        dict set bias source_vds $corner [dict get $point p1 vds]
        dict set bias sink_vds $corner [dict get $point n5 vds]
        dict set bias input_ratio $corner [expr {[dict get $point n1 id] / ([dict get $sizes currents tail] / 2.0)}]
        dict set bias branch_ratio $corner [expr {[dict get $point branch] / [dict get $sizes currents branch]}]
    }
    return $bias
}

# The lengths one step longer in a role, or nothing at the longest
proc menkar::size::longer {spec lengths role} {
    set list [dict get $spec ota lengths]
    set index [lsearch -real $list [dict get $lengths $role]]
    if {$index < 0 || $index + 1 >= [llength $list]} {
        return {}
    }
    dict set lengths $role [lindex $list $index+1]
    return $lengths
}

# Shortfall of the two gain rules at their worst corners, in dB
proc menkar::size::gain_short {spec results} {
    set tolerance [dict get $spec ota tolerance]
    lassign [worst $results gain_db low] gain
    lassign [worst $results gain_fs_db low] fullscale
    return [expr {max([dict get $spec figures gain min] + $tolerance - $gain,
                      [dict get $spec figures fullscale_gain min] - $fullscale)}]
}

# Scores {penalty gain-shortfall}, compared in order
proc menkar::size::better {score other} {
    foreach a $score b $other {
        if {$a < $b} {return 1}
        if {$a > $b} {return 0}
    }
    return 0
}

# The least ratio of a pole to the loop crossover over the corners
proc menkar::size::pole_ratio {results pole} {
    set ratios {}
    dict for {name result} $results {
        dict set ratios $name [expr {[dict get $result figures $pole] / [dict get $result figures crossover_mhz]}]
    }
    return [dict get $ratios [menkar::predict::worst $ratios low]]
}

# Shortfall of the phase_margin row with its prediction tolerance, in degrees
proc menkar::size::margin_short {spec results} {
    lassign [worst $results pm_deg low] margin
    return [expr {[dict get $spec figures phase_margin min] + [dict get $spec ota pm_tolerance] - $margin}]
}

# The ota's share of the settling row (s) and of the supply row (mA)
proc menkar::size::budgets {spec} {
    set ota [dict get $spec ota]
    set figures [dict get $spec figures]
    return [list [expr {[dict get $ota settling_share] * [dict get $figures settling max] * 1e-9}] \
                 [expr {[dict get $figures supply_current max] - [dict get $ota other_current] * 1e3}]]
}

# The ota sized at the worst corner: passes that set the currents from the
# settling budget, refine the network and bias from the last predictions,
# lengthen a role while a gain rule is short, and scale the tail current to
# the least that meets the settling rule
proc menkar::size::run {spec} {
    variable lines
    variable starts
    set lines {}
    set starts {}
    set state [start $spec]
    for {set pass 1} {$pass <= 60} {incr pass} {
        set state [step $spec $state]
        if {[dict get $state next] eq "done"} break
    }
    dict set state passes $pass
    return [verdict $spec $state]
}

# Assumptions, first lengths and first guesses of the network and bias
proc menkar::size::start {spec} {
    variable roles
    set ota [dict get $spec ota]
    lassign [budgets $spec] budget supply
    menkar::predict::assume [format "the ota may use %.0f%% of the settling row, %.1f ns, and %.0f%% of that for slewing" \
        [expr {100 * [dict get $ota settling_share]}] [expr {$budget * 1e9}] [expr {100 * [dict get $ota slew_share]}]]
    menkar::predict::assume [format "the ota may draw %.3f mA, the supply row less %.3f mA for the rest of the block" \
        $supply [expr {[dict get $ota other_current] * 1e3}]]
    menkar::predict::assume "the start-up devices xsp, xsn and xsk keep the sizes of the hand-drawn ota"

    set lengths {}
    foreach role $roles {
        dict set lengths $role [lindex [dict get $ota lengths] 0]
    }
    set bias [dict merge [dict create input_vds 1.5 input_vsb 0.5 source_vds 0.4 sink_vds 0.4 \
                              input_ratio 1.0 branch_ratio 1.0] \
                  [initial_bias $spec $lengths]]
    return [dict create budget $budget supply $supply lengths $lengths \
                output [expr {1.2 * ([dict get $spec load] + [dict get $spec hold cmfb_hold])}] \
                beta 0.85 bias $bias scale 1.0 refusal {} seen {} meets {} misses {} least {} within {} \
                sizes {} results {} next {}]
}

# One pass: currents, sizes and predictions, then the next move
proc menkar::size::step {spec state} {
    set tail [tail_current $spec $state]
    set sizes [build $spec [dict get $state lengths] $tail [dict get $state bias] 0]
    set results [predict $spec $sizes]
    dict set state sizes $sizes
    dict set state results $results
    lassign [refine $spec $state] state moved

    # a large gain shortfall is taken at once, a small one once the bias has settled
    set short [gain_short $spec $results]
    if {$moved && $short <= 1.0} {
        return [dict replace $state next pass]
    }
    if {$short > 0} {
        set role [lengthen $spec $state $results $tail]
        if {$role ne {}} {
            return [dict replace $state lengths [longer $spec [dict get $state lengths] $role] next pass]
        }
    }
    if {$moved} {
        return [dict replace $state next pass]
    }
    return [rescale $state]
}

# Tail current from the settling budget: the slew rate that ends slewing
# within its part, and the time constant of the linear part
proc menkar::size::tail_current {spec state} {
    set ota [dict get $spec ota]
    set budget [dict get $state budget]
    set slew_time [expr {[dict get $ota slew_share] * $budget}]
    lassign [settling_split [dict get $ota full_scale] [dict get $ota accuracy] $slew_time \
                 [expr {$budget - $slew_time}]] slew tau
    set output [dict get $state output]
    set gm [expr {$output / ([dict get $state beta] * $tau)}]
    set tail_gm [expr {2 * $gm / [dict get $ota gm_id input]}]
    return [expr {[dict get $state scale] * max($tail_gm, $slew * $output)}]
}

# Network and bias of the worst corners for the next pass, and whether they moved
proc menkar::size::refine {spec state} {
    set sizes [dict get $state sizes]
    set results [dict get $state results]
    set output [dict get $state output]
    set beta [dict get $state beta]
    set bias [dict get $state bias]
    lassign [worst_network $results] next_output next_beta
    set widths [bias_widths $spec $sizes $results]
    set next_bias [dict merge [bias_points $sizes $results] [dict create xpb3 [dict get $widths xpb3] xnb2 [dict get $widths xnb2]]]
    set moved [expr {abs($next_output / $output - 1) > 0.01 || abs($next_beta / $beta - 1) > 0.01
                     || abs([dict get $next_bias xpb3] / [dict get $bias xpb3] - 1) > 0.005
                     || abs([dict get $next_bias xnb2] / [dict get $bias xnb2] - 1) > 0.005}]

    # whole fingers can make the passes cycle; sizes seen before count as settled
    set signature [dict get $sizes devices]
    if {$signature in [dict get $state seen]} {
        set moved 0
    }
    dict lappend state seen $signature
    return [list [dict replace $state output $next_output beta $next_beta bias $next_bias] $moved]
}

# The role to lengthen by one step for the gain rules: the one that costs
# least phase margin and NMOS cascode pole ratio (3 asked), and of those the
# one that gains most, or none at the longest lengths
proc menkar::size::lengthen {spec state results tail} {
    set lengths [dict get $state lengths]
    set corners [lsort -unique [list [lindex [worst $results gain_db low] 1] \
        [lindex [worst $results gain_fs_db low] 1] [lindex [worst $results pm_deg low] 1]]]
    set chosen {}
    foreach role {source pcascode ncascode sink} {
        set trial [longer $spec $lengths $role]
        if {$trial eq {}} continue
        set trial_results [predict $spec [build $spec $trial $tail [dict get $state bias] 0] 0 $corners]
        set penalty [expr {max(0, [margin_short $spec $trial_results])
                           + 10 * max(0, 3 - [pole_ratio $trial_results sink_pole_mhz])}]
        set score [list [format %.2f $penalty] [gain_short $spec $trial_results]]
        if {$chosen eq {} || [better $score $chosen_score]} {
            set chosen $role
            set chosen_score $score
        }
    }
    return $chosen
}

# The least current that meets the settling rule: the tail current is
# scaled until a scale that meets it and one that misses it lie within 3%
# of each other, and the sizing ends at the one that meets it
proc menkar::size::rescale {state} {
    set results [dict get $state results]
    set scale [dict get $state scale]
    lassign [worst $results settle_ns high] settle
    lassign [worst $results idd_ma high] idd
    set target [expr {[dict get $state budget] * 1e9}]
    set within [dict get $state within]
    set least [dict get $state least]
    if {$idd <= [dict get $state supply] && ($within eq {} || $settle < [lindex $within 0])} {
        dict set state within [list $settle $idd]
    }
    if {$settle <= $target} {
        dict set state meets $scale
        if {$least eq {} || $idd < [lindex $least 0]} {
            dict set state least [list $idd [dict get $state sizes] $results [dict get $state lengths] $scale]
        }
    } else {
        dict set state misses $scale
    }
    set meets [dict get $state meets]
    set misses [dict get $state misses]
    if {$meets ne {} && $misses ne {}} {
        if {$meets / $misses < 1.03} {
            return [keep_least $state]
        }
        set scale [expr {sqrt($meets * $misses)}]
    } elseif {$meets ne {}} {
        set scale [expr {$scale * max(0.6, min(0.97, $settle / $target))}]
    } else {
        set scale [expr {$scale * min(1.5, max(1.03, $settle / $target))}]
    }
    if {$scale < 0.2 || $scale > 20} {
        if {$meets eq {}} {
            return [dict replace $state refusal settling next done]
        }
        return [keep_least $state]
    }
    return [dict replace $state scale $scale next pass]
}

# The sizing that met the settling rule with the least current
proc menkar::size::keep_least {state} {
    lassign [dict get $state least] idd sizes results lengths scale
    return [dict replace $state sizes $sizes results $results lengths $lengths scale $scale next done]
}

# Refusals, then every rule printed, and a broken binding row refuses
proc menkar::size::verdict {spec state} {
    variable lines
    set refusal [dict get $state refusal]
    set sizes [dict get $state sizes]
    set results [dict get $state results]
    set lengths [dict get $state lengths]
    set supply [dict get $state supply]
    set budget [dict get $state budget]
    if {[dict get $state next] ne "done"} {
        set refusal converge
    } elseif {$refusal eq {} && [lindex [worst $results idd_ma high] 0] > $supply} {
        set refusal conflict
    }

    # the least current that meets the settling row is over the supply row
    if {$refusal eq "conflict"} {
        lassign [worst $results idd_ma high] need need_corner
        set within [dict get $state within]
        set reached [expr {$within eq {} ? "no sizing within it was reached"
            : [format "the best settling within it was %.2f ns at %.3f mA" {*}$within]}]
        error [format "refused: rows settling and supply_current cannot both be met; the least current that meets the settling rule is %.3f mA at %s against the ota's %.3f mA of the supply row, and %s, against the ota's %.2f ns\nlast sizing: lengths %s" \
                   $need $need_corner $supply $reached [expr {$budget * 1e9}] $lengths]
    }

    set results [predict $spec $sizes 1]
    set rules [rules $spec $sizes $results $budget $supply]
    foreach line $rules {
        say $line
    }
    dict set sizes design [dict create lengths $lengths scale [dict get $state scale] passes [dict get $state passes]]
    set broken [broken_rows $rules]
    if {$refusal eq "converge"} {
        error "refused: the sizing did not settle in 60 passes\n[join $lines \n]"
    }
    if {$refusal ne {} || $broken ne {}} {
        set row [expr {$refusal ne {} ? $refusal : [lindex $broken 0]}]
        set currents [dict get $sizes currents]
        error [format "refused: row %s cannot be met; %s\nlast sizing: lengths %s, tail %.1f uA, each PMOS source %.1f uA\n%s" \
                   $row [best $spec $results $row] $lengths [expr {[dict get $currents tail] * 1e6}] \
                   [expr {[dict get $currents source] * 1e6}] [join $lines \n]]
    }
    return [dict create sizes $sizes results $results text [join $lines \n] \
                tail [dict get $sizes currents tail] bias [dict get $state bias] gm_id [dict get $spec ota gm_id]]
}

# The binding rows that a list of rules breaks
proc menkar::size::broken_rows {rules} {
    set broken {}
    foreach line $rules {
        if {[lindex $line 0] eq "broken" && [lindex $line 1] in {gain fullscale_gain phase_margin settling supply_current}} {
            lappend broken [lindex $line 1]
        }
    }
    return $broken
}

# Slew rate and time constant that settle a step to the band in the two
# parts of the budget. Slewing ends where the linear response is as fast as
# the slew (error = slew * tau), and the linear part takes tau ln(error / band).
proc menkar::size::settling_split {step accuracy slew_time linear_time} {
    set band [expr {$accuracy * $step}]
    set tau [expr {$linear_time / log(1.0 / $accuracy)}]
    for {set i 0} {$i < 50} {incr i} {
        set slew [expr {$step / ($slew_time + $tau)}]
        set edge [expr {min($step, $slew * $tau)}]
        set next [expr {$linear_time / log($edge / $band)}]
        if {abs($next - $tau) < 1e-6 * $tau} break
        set tau $next
    }
    return [list $slew $next]
}

proc menkar::size::worst_network {results} {
    set outputs {}
    set betas {}
    dict for {corner result} $results {
        dict set outputs $corner [dict get $result network output]
        dict set betas $corner [dict get $result network beta]
    }
    return [list [dict get $outputs [menkar::predict::worst $outputs high]] \
                 [dict get $betas [menkar::predict::worst $betas low]]]
}

# The best figure reached for a row that fails
proc menkar::size::best {spec results row} {
    switch -- $row {
        gain {
            lassign [worst $results gain_db low] gain corner
            lassign [worst $results gain_fs_db low] fullscale fs_corner
            return [format "best reached %.2f dB at %s and %.2f dB at full scale at %s" \
                        $gain $corner $fullscale $fs_corner]
        }
        fullscale_gain {
            lassign [worst $results gain_fs_db low] fullscale corner
            return [format "best reached %.2f dB at %s" $fullscale $corner]
        }
        phase_margin {
            lassign [worst $results pm_deg low] margin corner
            return [format "best reached %.1f deg at %s" $margin $corner]
        }
        settling {
            lassign [worst $results settle_ns high] settle corner
            return [format "best reached %.2f ns at %s" $settle $corner]
        }
        supply_current {
            lassign [worst $results idd_ma high] idd corner
            return [format "best reached %.3f mA at %s" $idd $corner]
        }
        default {
            return "see the rules below"
        }
    }
}

# Every rule, held or broken, at its worst corner
proc menkar::size::rules {spec sizes results budget supply} {
    set figures [dict get $spec figures]
    set ota [dict get $spec ota]
    set tolerance [dict get $ota tolerance]
    set margin [dict get $ota saturation_margin]
    set rules {}

    lassign [worst $results gain_db low] value corner
    set limit [expr {[dict get $figures gain min] + $tolerance}]
    lappend rules [rule gain [expr {$value >= $limit}] \
        [format "%.2f dB at %s, row gain at least %g dB with %g dB of prediction tolerance" $value $corner [dict get $figures gain min] $tolerance]]
    lassign [worst $results gain_fs_db low] value corner
    lappend rules [rule fullscale_gain [expr {$value >= [dict get $figures fullscale_gain min]}] \
        [format "%.2f dB at %s, row fullscale_gain at least %g dB" $value $corner [dict get $figures fullscale_gain min]]]
    lassign [worst $results pm_deg low] value corner
    set pm_tolerance [dict get $ota pm_tolerance]
    lappend rules [rule phase_margin [expr {$value >= [dict get $figures phase_margin min] + $pm_tolerance}] \
        [format "%.1f deg at %s at the hold-phase feedback factor, row phase_margin at least %g deg with %g deg of prediction tolerance" \
             $value $corner [dict get $figures phase_margin min] $pm_tolerance]]
    foreach {name pole text} {
        fold_pole fold_pole_mhz "folding pole"
        sink_pole sink_pole_mhz "NMOS cascode source-node pole"
    } {
        set ratios {}
        dict for {corner result} $results {
            dict set ratios $corner [expr {[dict get $result figures $pole] / [dict get $result figures crossover_mhz]}]
        }
        set corner [menkar::predict::worst $ratios low]
        lappend rules [rule $name [expr {[dict get $ratios $corner] >= 3}] \
            [format "%s at %.2f times the crossover at %s, the usual rule asks 3; the phase_margin row decides" $text [dict get $ratios $corner] $corner]]
    }
    lassign [worst $results settle_ns high] value corner
    lappend rules [rule settling [expr {$value <= $budget * 1e9}] \
        [format "%.2f ns at %s, within the ota's %.1f ns of the row settling at most %g ns" $value $corner [expr {$budget * 1e9}] [dict get $figures settling max]]]
    lassign [worst $results idd_ma high] value corner
    lappend rules [rule supply_current [expr {$value <= $supply}] \
        [format "%.3f mA at %s, within the ota's %.3f mA of the row supply_current at most %g mA" $value $corner $supply [dict get $figures supply_current max]]]

    # saturation margins at the quiescent point
    foreach {name key label} {p1 xp1 "PMOS source xp1" n5 xn5 "sink xn5" n0 xn0 "tail xn0" n1 xn1 "input xn1"} {
        set values {}
        dict for {corner result} $results {
            set device [dict get $result point $name]
            dict set values $corner [expr {[dict get $device vds] - [dict get $device vdsat]}]
        }
        set corner [menkar::predict::worst $values low]
        set need [expr {$key in {xp1 xn5} ? $margin : 0.0}]
        lappend rules [rule saturation_$key [expr {[dict get $values $corner] >= $need - 1e-3}] \
            [format "%s %.3f V above its saturation voltage at %s, the rule asks %g V" $label [dict get $values $corner] $corner $need]]
    }

    # gm/ID reached by the drawn widths
    foreach {role name} {input n1 pcascode p3 sink n5} {
        set values {}
        dict for {corner result} $results {
            if {$name eq "p3"} {
                set device [dict get [lindex [dict get $result point sides] 0] p3]
            } else {
                set device [dict get $result point $name]
            }
            dict set values $corner [dict get $device gm_id]
        }
        set corner [menkar::predict::worst $values low]
        set target [dict get $ota gm_id $role]
        lappend rules [rule gm_id_$role [expr {[dict get $values $corner] >= $target - 0.05}] \
            [format "gm/ID %.2f at %s, the target is %g" [dict get $values $corner] $corner $target]]
    }

    # the folding current keeps the cascodes on while the pair slews
    set currents [dict get $sizes currents]
    set ratio [expr {[dict get $currents source] / [dict get $currents tail]}]
    lappend rules [rule fold_ratio [expr {$ratio >= [dict get $ota fold_ratio] - 1e-9}] \
        [format "each PMOS source carries %.2f times the tail current, the rule asks %g" $ratio [dict get $ota fold_ratio]]]
    return $rules
}

proc menkar::size::rule {name held text} {
    return [format "%-7s %-16s %s" [expr {$held ? "held" : "broken"}] $name $text]
}

# The sizes as a Tcl dict file
proc menkar::size::write {sizes spec path} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# Generated by menkar size (menkar/size.tcl) from [dict get $spec path]. Do not edit."
    menkar::sizes::write_cell $channel $sizes
    puts $channel "straps [list [dict get $sizes straps]]"
    set currents {}
    dict for {key value} [dict get $sizes currents] {
        lappend currents $key [format %.6g $value]
    }
    puts $channel "currents [list $currents]"
    puts $channel "design [list [dict get $sizes design]]"
    if {[dict exists $sizes cmfb]} {
        puts $channel "cmfb \{"
        foreach key {cs ch ratio unit units} {
            puts $channel "    $key [list [dict get $sizes cmfb $key]]"
        }
        puts $channel "    switches \{"
        dict for {name switch} [dict get $sizes cmfb switches] {
            puts $channel "        $name [list $switch]"
        }
        puts $channel "    \}"
        puts $channel "\}"
    }
    close $channel
}

# menkar size SPEC [--out FILE]
proc menkar::size::command {path options} {
    set spec [menkar::spec::read $path]
    set out [file join build size [dict get $spec block].sizes]
    foreach {option value} $options {
        switch -- $option {
            --out {set out $value}
            default {error "unknown option $option"}
        }
    }
    file delete $out

    # The CMFB sized on the ota sized alone, then the trades of the ota, and
    # the CMFB again on the split ota. Where that CMFB sizing had to size the
    # ota again, the trades are made once more.
    set sized [run $spec]
    lassign [size_cmfb $spec $sized] spec sized found
    for {set round 1} {1} {incr round} {
        lassign [least_area $spec $sized] chosen area_lines
        if {$chosen ne {}} {
            set sized $chosen
        }
        lassign [choose_sink $spec $sized [lindex $found 0]] sized sink_lines
        lassign [trim_replica $spec $sized] sized replica_line
        lassign [size_cmfb $spec $sized] spec sized found resized
        if {!$resized} break
        if {$round == 2} {
            error "refused: the CMFB sizing sized the ota again after its trades twice"
        }
    }
    lassign $found design results lines
    set sizes [dict get $sized sizes]
    set trade [split_trade $spec $sized $design]
    dict set sizes cmfb [cmfb_sizes $design]
    write $sizes $spec $out
    return [join [list [dict get $sized text] [join $lines \n] [join $area_lines \n] [join $sink_lines \n] $replica_line $trade \
                      [menkar::predict::table_text $results] "wrote $out"] \n]
}

# The CMFB sized on the ota's predictions. The ota is sized with CH in its
# load. Where the CMFB needs a lower CH/CS for cm_step, the ota is predicted
# again with that CH, and sized again only where one of its rows then breaks.
proc menkar::size::size_cmfb {spec sized} {
    set resized 0
    for {set round 1} {1} {incr round} {
        set found [menkar::cmfb::run $spec [dict get $sized results]]
        if {[lindex $found 0] ne "lower"} break
        if {$round == 3} {
            error "refused: the CMFB sizing did not settle in 3 rounds of the ota"
        }
        set capacitors [menkar::cmfb::capacitors $spec [lindex $found 1]]
        dict set spec cmfb_capacitors $capacitors
        dict set spec hold cmfb_hold [dict get $capacitors ch]
        set results [predict $spec [dict get $sized sizes] 1]
        lassign [budgets $spec] budget supply
        set lines [rules $spec [dict get $sized sizes] $results $budget $supply]
        if {[broken_rows $lines] ne {}} {
            set sized [run $spec]
            set resized 1
        } else {
            dict set sized results $results
            dict set sized text [join $lines \n]
        }
    }
    dict set spec cmfb_switches [dict get [lindex $found 0] switches]
    return [list $spec $sized $found $resized]
}

# The CMFB part of the sizes file: capacitors and switches
proc menkar::size::cmfb_sizes {design} {
    set switches {}
    dict for {name switch} [dict get $design switches] {
        dict set switches $name [dict filter $switch key clock passes w l nf dummy_nf]
    }
    return [dict create cs [format %.4g [dict get $design cs]] ch [format %.4g [dict get $design ch]] \
                ratio [dict get $design ratio] unit [dict get $design unit] units [dict get $design units] \
                switches $switches]
}
