# The sink split, the replica counts and the trade that menkar size prints,
# with the split's figures against a second simulation

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {sizes area tables switches spec predict cmfb size trade} {
    source [file join $root menkar $part.tcl]
}
cd $root
source [file join $root tests common.tcl]

set scratch [file join $root build tests trade]
file delete -force $scratch
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A spec with only what the wiring procs read
proc wiring_spec {row} {
    dict create figures [dict create vcmfb_load [dict create max $row]] \
        parasitics [dict create junction [dict create nfet 0.12e-15 pfet 0.20e-15] \
                        vcmfb [dict create gate 0.25e-15 strap 0.6e-15 route 5e-15]] \
        hold [dict create cmfb_hold 1e-12]
}

# A figure of the released ota's prediction table at one corner
proc predicted {figure corner} {
    set channel [open [file join $::root build size samplehold.predict.txt]]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "figure"} {
            set corners [lrange $fields 1 [lsearch $fields worst]-1]
        } elseif {[lindex $fields 0] eq $figure} {
            return [string trimright [lindex $fields [expr {[lsearch $corners $corner] + 1}]] *]
        }
    }
    error "no $figure in the prediction"
}

# vcmfb wiring

test wiring-ota-hand {the ota's share: 0.25 fF per um of sink gate on vcmfb plus 0.6 fF of strap} -body {
    # two sinks of 4 fingers of 4 um: 32 um * 0.25 fF + 0.6 fF = 8.6 fF
    near [menkar::cmfb::ota_wiring [wiring_spec 10] 32] 8.6e-15 1e-20
} -result 1

test wiring-cmfb-hand {the CMFB's share: the junctions of both top-plate switches and their dummies, and the route} -body {
    # each side 1 um * (2 + 2 * 1) of nfet and pfet at 0.32 fF/um = 1.28 fF, both sides 2.56 fF, route 5 fF
    set switches {cmfb_top {w 1 nf 2 dummy_nf 1}}
    near [menkar::cmfb::cmfb_wiring [wiring_spec 10] $switches] 7.56e-15 1e-20
} -result 1

test wiring-share-row {the own row sets the ota's share where it is the lesser} -body {
    # 5% of 1 pF less 5 fF of route leaves 45 fF, against the row's 10 fF
    lassign [menkar::cmfb::ota_share [wiring_spec 10] 1e-12 {}] share row
    list [near $share 10e-15 1e-20] $row
} -result {1 vcmfb_load}

test wiring-share-budget {the budget sets the ota's share where it is the lesser} -body {
    # 5% of 0.2 pF less 5 fF of route leaves 5 fF, against the row's 10 fF
    lassign [menkar::cmfb::ota_share [wiring_spec 10] 0.2e-12 {}] share row
    list [near $share 5e-15 1e-20] $row
} -result {1 vcmfb_budget}

test wiring-fingers-at-limit {a share of exactly two fingers each side allows two} -body {
    # 2 sides * 2 fingers * 4 um * 0.25 fF + 0.6 fF = 4.6 fF
    menkar::size::vcmfb_fingers [wiring_spec 4.6] 30 4
} -result 2

test wiring-fingers-past-limit {a share just under two fingers each side allows one} -body {
    menkar::size::vcmfb_fingers [wiring_spec 4.59] 30 4
} -result 1

test wiring-fingers-whole-sink {a share larger than the whole sink puts every finger on vcmfb} -body {
    menkar::size::vcmfb_fingers [wiring_spec 1000] 12 4
} -result 12

# split sinks

set split_sizes [dict create currents {} devices [dict create \
    xn5 {type nfet nets {sinkn vcmfb vss vss} w 4 l 1 nf 10 gate_contacts top} \
    xn6 {type nfet nets {sinkp vcmfb vss vss} w 4 l 1 nf 10 gate_contacts top}]]

test resplit-split {a split keeps the sink count and puts the rest on vbias_cm, contacted as usual} -body {
    lassign [menkar::size::resplit $split_sizes 3] sizes total
    set devices [dict get $sizes devices]
    list $total [dict get $devices xn5 nf] [dict get $devices xn7 nf] [dict get $devices xn7 nets] \
        [dict exists $devices xn7 gate_contacts] [dict get $devices xn8 nets]
} -result {10 3 7 {sinkn vbias_cm vss vss} 0 {sinkp vbias_cm vss vss}}

test resplit-whole {every finger on vcmfb leaves no sink on vbias_cm} -body {
    lassign [menkar::size::resplit $split_sizes 3] sizes
    lassign [menkar::size::resplit $sizes 10] sizes total
    list $total [dict exists $sizes devices xn7] [dict exists $sizes devices xn8] [dict get $sizes devices xn6 nf]
} -result {10 0 0 10}

test resplit-rows {the rows of a split hold the sinks on vbias_cm beside those on vcmfb} -body {
    lassign [menkar::size::resplit $split_sizes 3] sizes
    lsearch -inline -all [dict get $sizes rows] *xn5*
} -result {{xn7 xn5 xn6 xn8}}

test parallel-hand {two devices side by side add their currents, conductances and capacitances} -body {
    set a {w 4 id 10e-6 gm 100e-6 gmb 20e-6 gds 1e-6 cgg 5e-15 cgd 1e-15 vdsat 0.2 vds 0.4}
    set b {w 12 id 30e-6 gm 300e-6 gmb 60e-6 gds 3e-6 cgg 15e-15 cgd 3e-15 vdsat 0.25 vds 0.4}
    set both [menkar::predict::parallel $a $b]
    list [dict get $both w] [near [dict get $both id] 40e-6 1e-12] [near [dict get $both gm_id] 10 1e-9] \
        [near [dict get $both cgg] 20e-15 1e-21] [dict get $both vdsat] [dict get $both vds]
} -result {16 1 1 1 0.25 0.4}

# replica counts

test replica-exact {a half circuit of round numbers gets the smallest exact copy first} -body {
    # branch 10 * 10 uA - 10 * 10 uA / 2 = 50 uA on 10 sink fingers, 5 uA each;
    # 2 sources less 1 tail finger on 2 diode fingers carry 5 uA each, in the
    # half circuit's ratio of tail to source, so no mirror spread moves it
    set first [menkar::size::replica_counts 10 10 10 10 10 10 10e-6 10e-6]
    list [dict get $first xpr] [dict get $first xnrt] [dict get $first xnr] [dict get $first sink] \
        [near [dict get $first mismatch] 0 1e-12]
} -result {2 1 2 10 1}

test replica-ordered {the choices come in order of rising cost, so a worse one never leads} -body {
    set choices [menkar::size::replica_choices 33 27 24 13 42 17 10e-6 10e-6]
    set first [lindex $choices 0]
    set last [lindex $choices end]
    expr {abs([dict get $first mismatch]) < abs([dict get $last mismatch])}
} -result 1

test replica-densities {the cascodes and inputs of the first choice follow the half circuit's densities} -body {
    set first [menkar::size::replica_counts 10 10 10 10 10 10 10e-6 10e-6]
    # the replica branch is a fifth of the half circuit's: 2 cascode fingers of 10, 1 input finger each
    list [dict get $first xprc] [dict get $first xnrc] [dict get $first xnria] [dict get $first xnrib]
} -result {2 2 1 1}

# the released ota against a second simulation

test released-split {the released ota splits each sink as the trade printed} -body {
    set sizes [menkar::sizes::read [file join $root build size samplehold.sizes]]
    set channel [open [file join $root build size samplehold.size.txt]]
    set text [read $channel]
    close $channel
    regexp {(\d+) +[0-9.]+ +[0-9.]+ +[0-9.]+ +-?[0-9.]+ +[0-9.]+ +[0-9.]+ +[0-9.]+ +-?[0-9.]+ +[0-9.]+ +<- chosen} $text -> chosen
    expr {$chosen == [dict get $sizes devices xn5 nf] && [dict exists $sizes devices xn7]}
} -result 1

test released-wiring {the predicted vcmfb wiring of the released ota against the wiring bench} -body {
    # 8.81311 fF from wiring.vcmfb_wiring_ff in signoff run of the released ota (2026-12-25)
    set sizes [menkar::sizes::read [file join $root build size samplehold.sizes]]
    set spec [menkar::spec::read [file join $root specs samplehold.spec]]
    set width [expr {2 * [dict get $sizes devices xn5 w] * [dict get $sizes devices xn5 nf]}]
    set predicted [expr {[menkar::cmfb::ota_wiring $spec $width] * 1e15}]
    puts "vcmfb wiring of the ota: predicted [format %.2f $predicted] fF, wiring bench 8.81 fF"
    near $predicted 8.81 0.9
} -result 1

test released-cm-loop {the common-mode loop of the released ota at tt against a run of the schematic} -body {
    set deck [file join $scratch cmloop.sp]
    set channel [open [file join $root tests cases trade cmloop.sp]]
    set text [read $channel]
    close $channel
    set csense [expr {([predicted cg_pf tt] + [predicted vcmfb_wiring_ff tt] * 1e-3) * 1e-12}]
    set channel [open $deck w]
    puts $channel [string map [list {{lib}} $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice \
        {{ota}} [file join $root cells ota.spice] {{ch}} [expr {[predicted ch_pf tt] * 1e-12}] {{csense}} $csense] $text]
    close $channel
    file copy -force [file join $root build tables runs tt .spiceinit] [file join $scratch .spiceinit]
    set output [exec sh -c "cd [list $scratch] && ngspice -b cmloop.sp 2>&1"]
    if {![regexp {cm_ugf_mhz = ([0-9.eE+-]+)} $output -> simulated]} {
        error "no cm_ugf_mhz in the run:\n$output"
    }
    set expected [predicted cm_ugf_mhz tt]
    puts "common-mode loop at tt: predicted $expected MHz, simulated [format %.2f $simulated] MHz"
    near $simulated $expected [expr {0.15 * $expected}]
} -result 1

tcltest::cleanupTests
