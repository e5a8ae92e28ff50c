# Sizes reader and emitter

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root menkar sizes.tcl]
source [file join $root menkar emit.tcl]

set scratch [file join $root build tests sizes]
file mkdir $scratch

proc sizes_file {name devices {rows {{xa xb}}} {straps {}}} {
    set path [file join $::scratch $name.sizes]
    set channel [open $path w]
    puts $channel "# test case $name"
    puts $channel "cell demo"
    puts $channel "ports {a b vss}"
    puts $channel "devices {$devices}"
    puts $channel "rows {$rows}"
    if {$straps ne {}} {
        puts $channel "straps {$straps}"
    }
    close $channel
    return $path
}

set good {
    xa {type nfet nets {a b vss vss} w 0.42 l 0.5 nf 1}
    xb {type pfet nets {b a a a} w 10 l 1.25 nf 15}
}

# good input

test read-good {the smallest legal sizes are read} -body {
    dict keys [dict get [menkar::sizes::read [sizes_file good $good]] devices]
} -result {xa xb}

test read-project {the project's sizes file is read} -body {
    dict size [dict get [menkar::sizes::read [file join $root specs ota.sizes]] devices]
} -result 31

# limits

test width-under {a width just under the kit minimum fails} -body {
    menkar::sizes::read [sizes_file narrow [string map {{w 0.42} {w 0.41}} $good]]
} -returnCodes error -match glob -result {*device xa has w 0.41, under the kit's 0.42 um}

test length-under {a length just under the kit minimum fails} -body {
    menkar::sizes::read [sizes_file short [string map {{l 0.5 } {l 0.49 }} $good]]
} -returnCodes error -match glob -result {*device xa has l 0.49, under the kit's 0.5 um}

test fingers-zero {zero fingers fail} -body {
    menkar::sizes::read [sizes_file nofingers [string map {{nf 1} {nf 0}} $good]]
} -returnCodes error -match glob -result {*nf '0'*}

# missing and garbled input

test missing-file {a missing sizes file fails} -body {
    menkar::sizes::read [file join $scratch absent.sizes]
} -returnCodes error -match glob -result {*cannot be read}

test garbled-file {a sizes file that is no dict fails} -body {
    set path [file join $scratch garbled.sizes]
    set channel [open $path w]
    puts $channel "cell demo ports"
    close $channel
    menkar::sizes::read $path
} -returnCodes error -match glob -result {*not a Tcl dict}

# A good sizes file with one of its four keys left out fails and names
# the key, each key on its own
foreach key {cell ports devices rows} {
    test missing-$key "a sizes file without $key fails and names it" -body {
        set body [dict create cell demo ports {a b vss} devices $good rows {{xa xb}}]
        dict unset body $key
        set path [file join $scratch no_$key.sizes]
        set channel [open $path w]
        puts $channel $body
        close $channel
        menkar::sizes::read $path
    } -returnCodes error -result "sizes file [file join $scratch no_$key.sizes] has no $key"
}

test garbled-width {a width that is no number fails} -body {
    menkar::sizes::read [sizes_file letters [string map {{w 10} {w 1O}} $good]]
} -returnCodes error -match glob -result {*has w '1O', not a number}

test unknown-type {an unknown device type fails} -body {
    menkar::sizes::read [sizes_file nokit [string map {pfet nokit_pfet} $good]]
} -returnCodes error -match glob -result {*unknown type nokit_pfet}

test three-nets {a device with three nets fails} -body {
    menkar::sizes::read [sizes_file threenets [string map {{a b vss vss} {a b vss}} $good]]
} -returnCodes error -match glob -result {*needs four nets*}

test unplaced {a device in no row fails} -body {
    menkar::sizes::read [sizes_file unplaced $good {{xa}}]
} -returnCodes error -match glob -result {*device xb is in no row}

test placed-twice {a device placed twice fails} -body {
    menkar::sizes::read [sizes_file twice $good {{xa xb} {xb}}]
} -returnCodes error -match glob -result {*xb is placed twice}

test row-unknown {a row naming no device fails} -body {
    menkar::sizes::read [sizes_file stranger $good {{xa xb xc}}]
} -returnCodes error -match glob -result {*row names xc*}

# straps and gate contacts

set sinks {
    xa {type nfet nets {a g vss vss} w 4 l 1 nf 9 gate_contacts top}
    xb {type nfet nets {b g vss vss} w 4 l 1 nf 9 gate_contacts top}
    xc {type nfet nets {g g vss vss} w 2 l 1 nf 1}
    xd {type nfet nets {a b vss vss} w 2 l 1 nf 1}
}

test strap-read {the project's strap is read} -body {
    dict get [menkar::sizes::read [file join $root specs ota.sizes]] straps
} -result vcmfb

test strap-none {a sizes file without straps has none} -body {
    dict get [menkar::sizes::read [sizes_file good $good]] straps
} -result {}

test strap-good {two neighbours that share only a gate net take a strap} -body {
    set sinks_only [dict remove $sinks xc]
    dict get [menkar::sizes::read [sizes_file strap $sinks_only {{xd xa xb}} g]] straps
} -result g

test strap-not-gate {a strap net that is also a drain fails} -body {
    menkar::sizes::read [sizes_file strapdrain $sinks {{xa xb xc xd}} g]
} -returnCodes error -match glob -result {*strap net g is not only the gate of xc}

test strap-apart {strap devices with another device between them fail} -body {
    set sinks_only [dict remove $sinks xc]
    menkar::sizes::read [sizes_file strapapart $sinks_only {{xa xd xb}} g]
} -returnCodes error -match glob -result {*strap net g are not neighbours in their row}

test strap-rows {strap devices in two rows fail} -body {
    set sinks_only [dict remove $sinks xc]
    menkar::sizes::read [sizes_file straprows $sinks_only {{xa xd} {xb}} g]
} -returnCodes error -match glob -result {*strap net g are not all in one row}

test strap-nowhere {a strap net on no device fails} -body {
    menkar::sizes::read [sizes_file strapnone $good {{xa xb}} nowhere]
} -returnCodes error -match glob -result {*strap net nowhere is on no device}

test gate-contacts-garbled {gate contacts other than top or both fail} -body {
    menkar::sizes::read [sizes_file contacts {
        xa {type nfet nets {a b vss vss} w 1 l 0.5 nf 1 gate_contacts left}
        xb {type nfet nets {b a vss vss} w 1 l 0.5 nf 1}
    }]
} -returnCodes error -match glob -result {*device xa has gate_contacts 'left', not top or both}

# emitted views

test spice-lines {each device becomes one line with fingers as m} -body {
    set sizes [menkar::sizes::read [sizes_file good $good]]
    lrange [split [menkar::emit::spice $sizes demo.sizes] \n] 1 end
} -result [list {.subckt demo a b vss} \
    {xa a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1} \
    {xb b a a a sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1.25 m=15} \
    .ends {}]

test first-lines {both views name their generator on the first line} -body {
    set sizes [menkar::sizes::read [sizes_file good $good]]
    list [lindex [split [menkar::emit::spice $sizes demo.sizes] \n] 0] \
        [lindex [split [menkar::emit::magic $sizes demo.sizes] \n] 0]
} -result [list \
    {* Generated by menkar emit (menkar/emit.tcl) from demo.sizes. Do not edit.} \
    {# Generated by menkar emit (menkar/emit.tcl) from demo.sizes. Do not edit.}]

test magic-device-lines {the layout script holds one device per line} -body {
    set sizes [menkar::sizes::read [sizes_file good $good]]
    set text [menkar::emit::magic $sizes demo.sizes]
    regexp -all -line {^    x[ab] +\{type [np]fet nets \{[^\}]*\} w [0-9.]+ l [0-9.]+ nf [0-9]+\}$} $text
} -result 2

test magic-strap {the layout script carries gate contacts and the straps} -body {
    set sinks_only [dict remove $sinks xc]
    set sizes [menkar::sizes::read [sizes_file strapemit $sinks_only {{xd xa xb}} g]]
    set lines [split [menkar::emit::magic $sizes demo.sizes] \n]
    list [expr {[lindex $lines end-1] eq "\} \{g\}"}] [llength [lsearch -all $lines "*gate_contacts top\}"]]
} -result {1 2}
