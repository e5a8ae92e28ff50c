# Spec files and the sizing of the folded cascode

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {sizes tables switches spec predict cmfb size} {
    source [file join $root menkar $part.tcl]
}
cd $root

set scratch [file join $root build tests size]
file mkdir $scratch
set cases [file join $root tests cases size]

# A spec case with some of its text replaced, written to the scratch folder
proc spec_case {name replacements} {
    set channel [open [file join $::cases tt.spec]]
    set text [read $channel]
    close $channel
    set path [file join $::scratch $name.spec]
    set channel [open $path w]
    puts -nonewline $channel [string map $replacements $text]
    close $channel
    return $path
}

# The sizing cases run side by side, one process each
set sizing {tt gain_past gain_inside pm_past pm_inside settling_past settling_inside supply_past supply_inside cm_step_past cm_step_inside}
set pipes {}
foreach name $sizing {
    file delete [file join $scratch $name.sizes]
    dict set pipes $name [open "|tclsh menkar/menkar size [file join $cases $name.spec] --out [file join $scratch $name.sizes] 2>@1"]
}
# the reference sizing: the project's spec, at all its corners
file delete [file join $scratch samplehold.sizes]
dict set pipes samplehold [open "|tclsh menkar/menkar size specs/samplehold.spec --out [file join $scratch samplehold.sizes] 2>@1"]
set outputs {}
dict for {name pipe} $pipes {
    set text [read $pipe]
    set status [expr {[catch {close $pipe}] ? 1 : 0}]
    dict set outputs $name [list $status $text]
}

proc sized {name} {
    return [dict get $::outputs $name]
}

# spec files

test spec-read {the project's spec is read with its figures from the limits files} -body {
    set spec [menkar::spec::read specs/samplehold.spec]
    list [dict get $spec figures gain min] [dict get $spec figures settling max] \
        [dict get $spec figures fullscale_gain min] [dict keys [dict get $spec corner_set]]
} -result {60 40 60 {tt ss_hot ff_cold ss_cold ff_hot}}

test spec-corner-from-table {a corner's supply and temperature come from its tables} -body {
    set spec [menkar::spec::read specs/samplehold.spec]
    list [dict get $spec corner_set ss_cold vdd] [dict get $spec corner_set ss_cold temp]
} -result {3.0 -40}

test spec-missing {a missing spec file fails} -body {
    menkar::spec::read [file join $scratch absent.spec]
} -returnCodes error -match glob -result {spec file */absent.spec cannot be read}

test spec-not-dict {a spec that is not a Tcl dict fails} -body {
    menkar::spec::read [spec_case notdict {{block case_tt} {block case_tt dangling}}]
} -returnCodes error -match glob -result {spec file * is not a Tcl dict}

test spec-garbled-value {a garbled number fails and names its key} -body {
    menkar::spec::read [spec_case garbled {{load 2e-12} {load 2p}}]
} -returnCodes error -match glob -result {*: load is '2p', not a number}

test spec-garbled-nested {a garbled number inside the ota dict fails} -body {
    menkar::spec::read [spec_case nested {{ibias 20e-6} {ibias twenty}}]
} -returnCodes error -match glob -result {*: ota.ibias is 'twenty', not a number}

test spec-unknown-device {an unknown device fails at its table} -body {
    menkar::spec::read [spec_case device {{nfet nfet_g5v0d10v5 pfet} {nfet nfet_g5v0d10v9 pfet}}]
} -returnCodes error -match glob -result {unknown device nfet_g5v0d10v9; the tables hold *}

test spec-nokit {a spec of the kit nokit fails against tables of sky130A} -body {
    menkar::spec::read [spec_case nokit {{kit sky130A} {kit nokit}}]
} -returnCodes error -match glob -result {*: the tables in build/tables are of kit sky130A, not nokit}

test spec-missing-table {a corner without tables fails} -body {
    menkar::spec::read [spec_case table {{corners {tt}} {corners {tt sf_warm}}}]
} -returnCodes error -result {no tables for corner sf_warm in build/tables}

test spec-missing-table-folder {a table folder that does not exist fails} -body {
    menkar::spec::read [spec_case folder {{tables build/tables} {tables build/no_tables}}]
} -returnCodes error -result {no tables for corner tt in build/no_tables}

test spec-missing-key {a spec without the ota dict fails} -body {
    menkar::spec::read [spec_case nokey [list "ota \{" "hot \{"]]
} -returnCodes error -match glob -result {*: the spec has no ota}

test spec-missing-row {inline rows without the settling row fail} -body {
    menkar::spec::read [spec_case norow {{settling {max 40}} {}}]
} -returnCodes error -match glob -result {*: no row settling in the inline rows}

test spec-row-bound {a row with the wrong bound fails} -body {
    menkar::spec::read [spec_case bound {{settling {max 40}} {settling {min 40}}}]
} -returnCodes error -match glob -result {*: row settling has no max}

test spec-both-sources {a spec with both limits files and inline rows fails} -body {
    menkar::spec::read [spec_case both {{block case_tt} {block case_tt limits {signoff/samplehold.limits.toml}}}]
} -returnCodes error -match glob -result {*: the spec needs exactly one of limits (files) and rows (inline figures)}

test spec-missing-limits {a limits file that does not exist fails} -body {
    menkar::spec::read [spec_case limits [list "rows \{" "limits signoff/absent.toml old_rows \{"]]
} -returnCodes error -result {limits file signoff/absent.toml does not exist}

test spec-supply-range {a corner outside the supply range fails} -body {
    menkar::spec::read [spec_case supply {{supply {3.0 3.6}} {supply {3.4 3.6}}}]
} -returnCodes error -match glob -result {*: corner tt has supply 3.3, outside the spec's range 3.4 to 3.6}

test spec-load-limits {a load that differs from the limits file's cload fails} -body {
    set channel [open specs/samplehold.spec]
    set text [read $channel]
    close $channel
    set path [file join $scratch load.spec]
    set channel [open $path w]
    puts $channel [string map {{load 2e-12} {load 3e-12}} $text]
    close $channel
    menkar::spec::read $path
} -returnCodes error -match glob -result {*: load 3e-12 differs from cload 2e-12 of corner tt in the limits}

test spec-fold-ratio {a folding current no larger than the tail current fails} -body {
    menkar::spec::read [spec_case fold {{fold_ratio 1.2} {fold_ratio 1.0}}]
} -returnCodes error -match glob -result {*: ota.fold_ratio = 1.0 must exceed 1, *}

# sizing

test size-tt {the tt case is sized, holds every row and writes its sizes} -body {
    lassign [sized tt] status text
    set rows [regexp -all -line {^held\s+(gain|fullscale_gain|phase_margin|settling|supply_current)\s} $text]
    list $status $rows [file exists [file join $scratch tt.sizes]]
} -result {0 5 1}

test size-written {the written sizes are read back, drawn at the table finger widths and predicted again} -body {
    set sizes [menkar::sizes::read [file join $scratch tt.sizes]]
    menkar::predict::check_sizes $sizes tt.sizes
    set off {}
    foreach name {xn0 xn1 xp1 xp3 xn3 xn5 xpb0 xnb1} {
        set device [dict get $sizes devices $name]
        set finger [expr {[dict get $device type] eq "nfet" ? 4 : 16}]
        if {[dict get $device w] != $finger} {
            lappend off $name
        }
    }
    set off
} -result {}

test size-gain-past {a gain row just past reach is refused with the gain reached} -body {
    lassign [sized gain_past] status text
    list $status [string match {*refused: row gain cannot be met; best reached 45.29 dB at tt*} $text] \
        [file exists [file join $scratch gain_past.sizes]]
} -result {1 1 0}

test size-gain-inside {the same gain row 0.2 dB lower is sized} -body {
    lindex [sized gain_inside] 0
} -result 0

test size-pm-past {a phase margin row just past reach is refused with the margin reached} -body {
    lassign [sized pm_past] status text
    list $status [string match {*refused: row phase_margin cannot be met; best reached 84.1 deg at tt*} $text]
} -result {1 1}

test size-pm-inside {the same phase margin row 0.2 deg lower is sized} -body {
    lindex [sized pm_inside] 0
} -result 0

test size-settling-past {a settling row just past what the supply row allows is refused with the settling reached} -body {
    lassign [sized settling_past] status text
    list $status [string match {*rows settling and supply_current cannot both be met;*the best settling within it was * ns at * mA, against the ota's 13.50 ns*} $text]
} -result {1 1}

test size-settling-inside {the same settling row 1 ns longer is sized} -body {
    lindex [sized settling_inside] 0
} -result 0

test size-supply-past {a supply row just under the least current is refused with that current} -body {
    lassign [sized supply_past] status text
    list $status [string match {*rows settling and supply_current cannot both be met; the least current that meets the settling rule is 0.681 mA at tt against the ota's 0.675 mA*} $text]
} -result {1 1}

test size-supply-inside {the same supply row 10 uA higher is sized} -body {
    lindex [sized supply_inside] 0
} -result 0

test size-cm-step-past {a common-mode step row just past what the load allows is refused with the cycles reached, and nothing is written} -body {
    lassign [sized cm_step_past] status text
    list $status [string match {*refused: row cm_step cannot be met; best reached 2.80 cycles at CH/CS = 0.125 at tt*against at most 2.75 cycles*} $text] \
        [file exists [file join $scratch cm_step_past.sizes]]
} -result {1 1 0}

test size-cm-step-inside {the same common-mode step row 0.05 cycle longer is sized} -body {
    lassign [sized cm_step_inside] status text
    list $status [regexp -line {^held\s+cm_step\s+2\.78 cycles at tt} $text]
} -result {0 1}

test size-cmfb-written {the sizes hold CS and CH in whole MIM units and every switch with its half-size dummy} -body {
    set sizes [menkar::sizes::read [file join $scratch tt.sizes]]
    set cmfb [dict get $sizes cmfb]
    set odd {}
    dict for {name switch} [dict get $cmfb switches] {
        if {[dict get $switch nf] != 2 * [dict get $switch dummy_nf]} {
            lappend odd $name
        }
    }
    list [dict get $cmfb cs] [dict get $cmfb ch] [dict get $cmfb ratio] [dict get $cmfb unit] [dict get $cmfb units] \
        [dict size [dict get $cmfb switches]] $odd
} -result {3.995e-13 5.136e-13 1.286 {side 5.18 c 5.707e-14} {cs 7 ch 9} 8 {}}

test size-rules-printed {every rule is printed once as held or broken} -body {
    lassign [sized tt] status text
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^(held|broken)\s+(\S+)} $line -> verdict name]} {
            lappend names $name
        }
    }
    list [llength $names] [llength [lsort -unique $names]]
} -result {27 27}

test size-worst-density {the width is drawn from the corner with the least ID/W} -body {
    set spec [menkar::spec::read specs/samplehold.spec]
    lassign [menkar::size::density $spec nfet 1 10 0.5 0] density corner
    set values {}
    foreach name {tt ss_hot ff_cold ss_cold ff_hot} {
        lappend values [menkar::tables::lookup nfet_g5v0d10v5 $name id_w -l 1 -vds 0.5 -vsb 0 -gm_id 10]
    }
    expr {$density == [tcl::mathfunc::min {*}$values]}
} -result 1

test settling-split {the split of the budget settles a step exactly in its time} -body {
    lassign [menkar::size::settling_split 1.0 1e-3 6e-9 14e-9] slew tau
    lassign [menkar::predict::settling 1.0 1e-3 $slew [expr {1.0 / $tau}]] slewing linear
    list [format %.3f [expr {$slewing * 1e9}]] [format %.3f [expr {$linear * 1e9}]]
} -result {6.000 14.000}

# the reference sizing

test size-reference-poles {the sizing of the project's spec is written and holds the usual rules of the folding and NMOS cascode poles} -body {
    lassign [sized samplehold] status text
    list $status [regexp -line {^held\s+fold_pole\s} $text] [regexp -line {^held\s+sink_pole\s} $text] \
        [file exists [file join $scratch samplehold.sizes]]
} -result {0 1 1 1}

# Whether a pass moved: the worst network (output load and beta) by more
# than 1%, or the bias widths of xpb3 and xnb2 by more than 0.5%. The state
# is the tt case after one pass, whose bias and network are those of its
# own sizes, so that a second look finds nothing moved.
proc refined {} {
    if {![info exists ::refined]} {
        set spec [menkar::spec::read [file join $::cases tt.spec]]
        set state [menkar::size::step $spec [menkar::size::start $spec]]
        dict set state seen {}
        set ::refined [list $spec $state]
    }
    return $::refined
}

# moved or not, with one figure of the state set to the next pass's figure
# divided by a ratio
proc moved_at {path ratio} {
    lassign [refined] spec state
    dict set state {*}$path [expr {[dict get $state {*}$path] / $ratio}]
    return [lindex [menkar::size::refine $spec $state] 1]
}

test refine-settled {a pass whose network and bias did not move counts as settled} -body {
    moved_at {bias xpb3} 1.0
} -result 0

test refine-bias-limits {the xpb3 and xnb2 bias widths count as moved just past 0.5%, either way, and not just inside it} -body {
    set moved {}
    foreach name {xpb3 xnb2} {
        foreach ratio {1.0051 0.9949 1.0049 0.9951} {
            lappend moved [moved_at [list bias $name] $ratio]
        }
    }
    set moved
} -result {1 1 0 0 1 1 0 0}

test refine-network-limits {the output load and beta count as moved just past 1%, either way, and not just inside it} -body {
    set moved {}
    foreach name {output beta} {
        foreach ratio {1.0101 0.9899 1.0099 0.9901} {
            lappend moved [moved_at $name $ratio]
        }
    }
    set moved
} -result {1 1 0 0 1 1 0 0}

test refine-seen {sizes seen before count as settled where the bias moved} -body {
    lassign [refined] spec state
    dict set state seen [list [dict get $state sizes devices]]
    dict set state bias xpb3 [expr {[dict get $state bias xpb3] / 1.1}]
    lindex [menkar::size::refine $spec $state] 1
} -result 0
