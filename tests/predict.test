# Predictions against hand calculations and against simulations of the hand-drawn ota

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {sizes tables switches spec predict cmfb} {
    source [file join $root menkar $part.tcl]
}
source [file join $root tests common.tcl]

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return 1
    }
    return "$value is not within $tolerance of $expected"
}

# A half circuit with round numbers. Hand values:
# up side   rs = 1/(50u + 10u) = 16.667k, r3 = 100k, R = r3 + rs (1 + 1.2m r3) = 2.1167M
# down side rn = 200k, rsink = 25k, R = rn + rsink (1 + 1.2m rn) = 6.225M
# share of the signal current passed by the cascode 1.21m / (1.21m + 60u) = 0.95276
proc synthetic {{pcascode_gds 10e-6} {pcascode_cgd 0}} {
    set p3 [dict create gm 1e-3 gmb 0.2e-3 gds $pcascode_gds cgg 0 cgd $pcascode_cgd vgs 1.2]
    set n3 [dict create gm 1e-3 gmb 0.2e-3 gds 5e-6 cgg 0 cgd 0 vgs 1.1]
    return [dict create \
        n1 [dict create gm 1e-3 gds 10e-6 cgd 1e-18 cgg 190e-15] \
        p1 [dict create gds 50e-6 cgd 0] \
        n5 [dict create gds 40e-6 cgd 0] \
        n0 [dict create id 200e-6] \
        sides [list [dict create vout 1.65 p3 $p3 n3 $n3]]]
}

proc synthetic_network {output fold {beta 1.0}} {
    return [dict create beta $beta input 0 series 0 load $output fold $fold \
                output $output sink 1e-18 cgd1 1e-18 switch 0]
}

# gain and output resistance

test gain-hand {gm1 times the passed share times the parallel output resistance, 0.95276 * 1579.57 = 1504.95 by hand} -body {
    set point [synthetic]
    near [menkar::predict::side_gain $point [lindex [dict get $point sides] 0]] 1504.95 0.5
} -result 1

# The weak side passes 2.2m / 2.26m = 0.97345 of its current.
test held-gain-hand {with one side's cascode at 1 mS of gds the held gain is gm (share_high + share_low) / (G_high + G_low), 70.448 by hand} -body {
    set point [synthetic]
    set weak [lindex [dict get [synthetic 1e-3] sides] 0]
    near [menkar::predict::held_gain $point $weak [lindex [dict get $point sides] 0]] 70.448 0.01
} -result 1

test held-gain-symmetric {two equal sides give the gain of one side} -body {
    set point [synthetic]
    set side [lindex [dict get $point sides] 0]
    near [menkar::predict::held_gain $point $side $side] [menkar::predict::side_gain $point $side] 1e-6
} -result 1

# frequency response

test response-dc {the response at low frequency is the DC gain, inverted} -body {
    set value [menkar::predict::response [synthetic] [synthetic_network 2e-12 1e-18] 1.0]
    list [near [lindex $value 0] -1504.95 0.5] [near [lindex $value 1] 0 0.01]
} -result {1 1}

test ugf-hand {with the other nodes bare the unity-gain frequency is the passed gm over 2 pi C, 0.95276 * 79.577 = 75.818 MHz} -body {
    lassign [menkar::predict::crossing [synthetic] [synthetic_network 2e-12 1e-18] response] w
    near [expr {$w / (2 * acos(-1)) / 1e6}] 75.818 0.4
} -result 1

test crossover-beta {a feedback factor of 0.5 halves the crossover of a single pole, 37.909 MHz} -body {
    lassign [menkar::predict::crossing [synthetic] [synthetic_network 2e-12 1e-18 0.5] loop] w
    near [expr {$w / (2 * acos(-1)) / 1e6}] 37.909 0.2
} -result 1

# The folding node at (gm3 + gmb3 + gds3 + gds_p1 + gds_n1) / C = 1.27 mS / 0.84 pF
# = 1.5119e9 rad/s is about 3 times the unity gain of 0.95276 mS into 2 pF
# (4.7638e8 rad/s). By hand the magnitude crosses one at
# w^2 = (p^2 / 2) (sqrt(1 + 4 wu^2 / p^2) - 1), w = 4.5608e8 rad/s, and the
# margin is 90 - atan(w / p) = 73.21 deg.
test margin-hand {one pole at about 3 times the unity gain leaves 73.21 deg} -body {
    lassign [menkar::predict::crossing [synthetic] [synthetic_network 2e-12 0.84e-12] loop] w lag
    list [near $w 4.5608e8 0.02e8] [near [expr {180 - $lag}] 73.21 0.5]
} -result {1 1}

# Five equal poles at 1e6 rad/s under an inverted DC gain of 1000. By hand
# the gain falls to one at (w/p)^2 = 1000^0.4 - 1 = 14.8489, w = 3.85343e6
# rad/s, where the lag is 5 atan(3.85343) = 377.26 deg. The phase passes
# -180 deg at a lag of 360 deg, so the scan turns one step upward there.
proc five_poles {point network w} {
    set x [expr {$w / 1e6}]
    set magnitude [expr {1000.0 / pow(1 + $x * $x, 2.5)}]
    set phase [expr {acos(-1) - 5 * atan($x)}]
    return [list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
}

test crossing-past-turn {a lag that passes 360 deg before the gain falls to one is followed through the turn: 377.26 deg at 3.8534e6 rad/s by hand} -body {
    lassign [menkar::predict::crossing {} {} ::five_poles] w lag
    list [near $w 3.85343e6 0.002e6] [near $lag 377.26 0.05]
} -result {1 1}

proc flat_gain {point network w} {
    return {-10.0 0.0}
}

test crossing-never {a gain that never falls to one is refused at the end of the scan} -body {
    menkar::predict::crossing {} {} ::flat_gain
} -returnCodes error -result {the ::flat_gain gain does not fall to one below 1e13 rad/s}

# One pole at 99 rad/s under a gain of 10 falls through one at 99 sqrt(99)
# = 985.04 rad/s, and one at 101 rad/s at 1004.94 rad/s, either side of
# where the scan starts, with a lag of atan(sqrt(99)) = 84.26 deg
proc pole_99 {point network w} {
    return [menkar::predict::cdiv {10.0 0.0} [list 1.0 [expr {$w / 99.0}]]]
}
proc pole_101 {point network w} {
    return [menkar::predict::cdiv {10.0 0.0} [list 1.0 [expr {$w / 101.0}]]]
}
proc half_gain {point network w} {
    return {0.5 0.0}
}

test crossing-below-start {a gain that falls to one just below 1e3 rad/s is refused, and one just above is found} -body {
    set below [catch {menkar::predict::crossing {} {} ::pole_99} message]
    lassign [menkar::predict::crossing {} {} ::pole_101] w lag
    list $below $message [near $w 1004.94 0.01] [near $lag 84.26 0.01]
} -result {1 {the ::pole_99 gain falls to one below 1e3 rad/s} 1 1}

test crossing-below-one {a gain below one at DC is refused} -body {
    menkar::predict::crossing {} {} ::half_gain
} -returnCodes error -result {the ::half_gain gain is below one at DC}

proc unity_gain {point network w} {
    return {1.0 0.0}
}
proc above_unity {point network w} {
    return {1.001 0.0}
}

test crossing-one-at-dc {a gain of exactly one at DC is refused, and one just above it passes the DC check} -body {
    list [catch {menkar::predict::crossing {} {} ::unity_gain} at] $at \
        [catch {menkar::predict::crossing {} {} ::above_unity} above] $above
} -result {1 {the ::unity_gain gain is below one at DC} 1 {the ::above_unity gain does not fall to one below 1e13 rad/s}}

test wrap-limits {a phase step just past 180 deg either way turns once, 180 deg itself stays} -body {
    lmap step {180.001 -180.001 180 -180 359.9 -359.9 0} {format %.3f [menkar::predict::wrap $step]}
} -result {-179.999 179.999 180.000 -180.000 -0.100 0.100 0.000}

test wrap-two-turns {a phase step more than one turn out is refused, in both senses} -body {
    list [catch {menkar::predict::wrap 540.5} up] $up [catch {menkar::predict::wrap -540.5} down] $down
} -result {1 {a phase step of 540.5 deg is more than one turn from -180 to 180 deg} 1 {a phase step of -540.5 deg is more than one turn from -180 to 180 deg}}

test wrap-garbled {a phase step that is no number fails} -body {
    menkar::predict::wrap abc
} -returnCodes error -match glob -result {*}

test poles-hand {folding pole, NMOS cascode pole and Cgd zero from their nodes} -body {
    set network [dict create fold 1e-12 sink 0.5e-12 cgd1 10e-15]
    lassign [menkar::predict::poles [synthetic] $network] fold sink zero
    # 1.2 mS / (2 pi 1 pF) = 190.99 MHz, 1.2 mS / (2 pi 0.5 pF) = 381.97 MHz, 1 mS / (2 pi 10 fF) = 15.915 GHz
    list [near [expr {$fold / 1e6}] 190.99 0.01] [near [expr {$sink / 1e6}] 381.97 0.01] [near [expr {$zero / 1e9}] 15.915 0.001]
} -result {1 1 1}

# hold-phase network

test network-hand {feedback factor, series capacitance and output load of the hold phase} -body {
    set spec [dict create load 2e-12 \
        hold [dict create sampling 1e-12 cmfb_hold 0.36e-12 switch 1000] \
        parasitics [dict create junction [dict create nfet 0.1e-15 pfet 0.2e-15] \
                        wiring [dict create fold 10e-15 output 20e-15 sink 5e-15 input 10e-15]]]
    set sizes [dict create devices [dict create \
        xp1 {w 16 nf 10} xp3 {w 16 nf 12} xn1 {w 4 nf 20} xn3 {w 4 nf 15} xn5 {w 4 nf 10}]]
    set point [synthetic 10e-6 5e-15]
    set network [menkar::predict::network $spec $sizes $point]
    # Cp = 190 + 10 fF, beta = 1/1.2, series = 1 pF * 0.2 pF / 1.2 pF, load = 2 + 0.36 + 0.16667 pF
    # output = load + 5 fF + 0.2 fF * 192 + 0.1 fF * 60 + 20 fF = 2.59607 pF
    list [near [dict get $network beta] 0.83333 1e-5] [near [dict get $network series] 0.16667e-12 1e-17] \
        [near [dict get $network load] 2.52667e-12 1e-17] [near [dict get $network output] 2.59607e-12 1e-17]
} -result {1 1 1 1}

# settling

test settling-hand {1 V at 100 V/us and a 5e8 rad/s crossover: 8 ns of slewing, 2 ns ln 200 = 10.597 ns linear} -body {
    lassign [menkar::predict::settling 1.0 1e-3 1e8 5e8] slewing linear
    list [near [expr {$slewing * 1e9}] 8.0 1e-6] [near [expr {$linear * 1e9}] 10.597 0.001]
} -result {1 1}

test settling-single-pole {no slewing where the slew rate is high: tau ln 1000 = 13.816 ns} -body {
    lassign [menkar::predict::settling 1.0 1e-3 1e10 5e8] slewing linear
    list $slewing [near [expr {$linear * 1e9}] 13.816 0.001]
} -result {0.0 1}

# The hand-drawn ota at tt against its simulations (the schematic op and the
# extracted openloop, swing, loop and holdstep runs in docs/prediction.md).
# The settling prediction is single-pole and long by about 25%.
set spec_path [file join $root specs samplehold.spec]
set hand [file join $root specs ota.sizes]

test hand-ota-tt {the predicted point and figures of the hand-drawn ota at tt} -body {
    cd $root
    set spec [menkar::spec::read $spec_path]
    # the loop and holdstep benches hold CH at 0.36 pF
    dict set spec hold cmfb_hold 0.36e-12
    set sizes [menkar::sizes::read $hand]
    set result [menkar::predict::corner $spec $sizes tt]
    set point [dict get $result point]
    set figures [dict get $result figures]
    list \
        [near [expr {[dict get $point n1 id] * 1e6}] 124.61 1.3] \
        [near [expr {[dict get $point p1 id] * 1e6}] 300.33 3.0] \
        [near [expr {[dict get $point branch] * 1e6}] 175.72 1.8] \
        [near [expr {[dict get $point n1 gm] * 1e3}] 1.7973 0.054] \
        [near [dict get $point fold] 2.8862 0.02] \
        [near [dict get $point vbpc] 1.5750 0.02] \
        [near [dict get $figures gain_db] 69.27 1.0] \
        [near [dict get $figures gain_fs_db] 67.89 1.0] \
        [near [dict get $figures gain_cut_db] 61.28 1.0] \
        [near [dict get $figures swing_vpp] 3.726 0.1] \
        [near [dict get $figures idd_ma] 0.7233 0.007] \
        [near [dict get $figures replica_mv] 1.2 3.0] \
        [near [dict get $figures pm_deg] 72.20 2.0] \
        [near [dict get $figures crossover_mhz] 77.58 4.7] \
        [near [dict get $figures slew_ns] 9.28 0.5] \
        [expr {[dict get $figures settle_ns] >= 15.33 && [dict get $figures settle_ns] <= 1.3 * 15.33}]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test hand-ota-gm {the predicted gm is gm/ID times ID of the table at the predicted point} -body {
    set spec [menkar::spec::read $spec_path]
    set sizes [menkar::sizes::read $hand]
    set point [menkar::predict::operating_point $spec $sizes tt {1.65}]
    set n1 [dict get $point n1]
    set gm_id [menkar::tables::lookup nfet_g5v0d10v5 tt gm_id -l 0.75 -vds [dict get $n1 vds] \
                   -vsb [dict get $n1 vsb] -vgs [dict get $n1 vgs]]
    near [dict get $n1 gm] [expr {$gm_id * [dict get $n1 id]}] [expr {1e-3 * [dict get $n1 gm]}]
} -result 1

# The replica's lower pair carries one current: xnr with its gate on
# vbias_cm and its drain on rsink, and above it xnrc with its gate on vbnc,
# its source on rsink and its drain on vbias_cm. Each is read from the
# tables at its own Vgs, Vds and Vsb at the solved nodes; 0.1% of current
# is about 0.1 mV of Vgs at a gm/ID of 10.
test replica-stack-tt {xnr and xnrc of the hand-drawn ota carry one current at the solved nodes at tt, within 0.1%} -body {
    set spec [menkar::spec::read $spec_path]
    set sizes [menkar::sizes::read $hand]
    set point [menkar::predict::operating_point $spec $sizes tt {1.65}]
    set device [dict get $spec devices nfet]
    set rsink [dict get $point rsink]
    set vbias_cm [dict get $point vbias_cm]
    set vbnc [dict get $point vbnc]
    set currents {}
    foreach {name vgs vds vsb} [list xnr $vbias_cm $rsink 0 \
                                    xnrc [expr {$vbnc - $rsink}] [expr {$vbias_cm - $rsink}] $rsink] {
        set sized [dict get $sizes devices $name]
        set id_w [menkar::tables::lookup $device tt id_w -l [dict get $sized l] -vds $vds -vsb $vsb -vgs $vgs]
        dict set currents $name [expr {$id_w * [dict get $sized w] * [dict get $sized nf]}]
    }
    near [expr {[dict get $currents xnrc] / [dict get $currents xnr]}] 1.0 0.001
} -result 1

test hand-ota-openloop {with beta 1 and 2 pF the unity-gain frequency is within 3% of the extracted openloop at tt} -body {
    set spec [menkar::spec::read $spec_path]
    dict set spec beta_override 1.0
    dict set spec load 2e-12
    dict set spec hold cmfb_hold 0
    set sizes [menkar::sizes::read $hand]
    set figures [dict get [menkar::predict::corner $spec $sizes tt 0] figures]
    list [near [dict get $figures ugf_mhz] 120.54 3.6] [near [dict get $figures pm_deg] 70.07 5.0]
} -result {1 1}

# input

test sizes-unknown-device {a sizes file with a device outside the folded cascode is refused} -body {
    set sizes [menkar::sizes::read $hand]
    dict set sizes devices xextra {type nfet nets {a b c d} w 4 l 1 nf 1}
    menkar::predict::check_sizes $sizes demo
} -returnCodes error -result {demo: xextra is no device of the folded cascode}

test sizes-missing-device {a sizes file without the tail is refused} -body {
    set sizes [menkar::sizes::read $hand]
    dict unset sizes devices xn0
    menkar::predict::check_sizes $sizes demo
} -returnCodes error -result {demo has no xn0, which the folded cascode needs}

test sizes-unequal-pair {a pair whose members differ is refused} -body {
    set sizes [menkar::sizes::read $hand]
    dict set sizes devices xn2 nf 5
    menkar::predict::check_sizes $sizes demo
} -returnCodes error -result {demo: xn1 and xn2 differ in nf}

test sizes-split-half {a split sink with xn7 and no xn8 is refused} -body {
    set sizes [menkar::sizes::read [file join $root tests fixtures area split.sizes]]
    dict unset sizes devices xn8
    menkar::predict::check_sizes $sizes demo
} -returnCodes error -result {demo has one of xn7 and xn8, and a split sink needs both}

test sizes-split-then-whole {checking a split ota leaves no trace: a whole-sink ota checked after it in the same interpreter passes} -body {
    menkar::predict::check_sizes [menkar::sizes::read [file join $root tests fixtures area split.sizes]] split
    menkar::predict::check_sizes [menkar::sizes::read $hand] hand
} -result {}

test sizes-whole-then-split-unequal {a split ota whose xn7 and xn8 differ is refused after a whole-sink ota was checked} -body {
    menkar::predict::check_sizes [menkar::sizes::read $hand] hand
    set sizes [menkar::sizes::read [file join $root tests fixtures area split.sizes]]
    dict set sizes devices xn8 nf [expr {[dict get $sizes devices xn7 nf] + 1}]
    menkar::predict::check_sizes $sizes split
} -returnCodes error -result {split: xn7 and xn8 differ in nf}

# corner selection, the fault best_corner and its test

test corners-script {the corner-selection test passes on the tool} -body {
    exec tclsh [file join $root tests corners.tcl]
} -match glob -result {corner selection: 12 cases passed}

test corners-fault {the best_corner patch, applied to a copy of the tool, fails the corner-selection test} -body {
    set copy [file join $root build tests best_corner]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root menkar] [file join $copy menkar]
    exec patch -d $copy -p1 -i [file join $root tests faults best_corner.patch]
    list [catch {exec tclsh [file join $root tests corners.tcl] [file join $copy menkar]} output] \
        [string match {*not the worst corner*} $output]
} -result {1 1}

test worst-tie {of equal values the first corner is kept, in both orders} -body {
    list [menkar::predict::worst {tt 61 ss_hot 61} low] [menkar::predict::worst {ss_hot 61 tt 61} low]
} -result {tt ss_hot}

test worst-empty {no corner is an error} -body {
    menkar::predict::worst {} low
} -returnCodes error -result {no corner to choose from}
