# Layout drawing in Magic and the make rule that runs it

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests layout]

# Copy of the parts that make gds needs, with one cell script of our own
proc layout_copy {name script} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir [file join $folder layout] [file join $folder menkar magic]
    file copy [file join $::root Makefile] $folder
    file copy [file join $::root menkar magic draw.tcl] [file join $folder menkar magic]
    set channel [open [file join $folder layout demo.tcl] w]
    puts $channel "source \[file join \[file dirname \[file normalize \[info script\]\]\] .. menkar magic draw.tcl\]"
    puts $channel $script
    close $channel
    return $folder
}

proc make_gds {folder} {
    set status [catch {exec make -C $folder --no-print-directory build/gds/demo.gds 2>@1} output]
    return [list $status [file exists [file join $folder build gds demo.gds]] $output]
}

set pair {
    menkar::draw::cell demo {vss a b} {{xa xb}} {
        xa {type nfet nets {a b vss vss} w 2 l 0.5 nf 2}
        xb {type nfet nets {b a vss vss} w 2 l 0.5 nf 1}
    }
}

test draw-pair {two devices in one row give a GDS} -body {
    lrange [make_gds [layout_copy pair $pair]] 0 1
} -result {0 1}

# Instances in the saved top cell, sorted
proc drawn_instances {folder} {
    set channel [open [file join $folder build magic demo.mag]]
    set text [read $channel]
    close $channel
    lsort [lmap {- instance} [regexp -all -inline -line {^use \S+ +(\S+)} $text] {set instance}]
}

test draw-last-cell {the last device with a cell of its own is drawn, as every other one} -body {
    set folder [layout_copy last $pair]
    lassign [make_gds $folder] status made
    list $status $made [drawn_instances $folder]
} -result {0 1 {xa xb}}

test draw-last-cell-shared {a last device that shares its cell is drawn with the first} -body {
    set folder [layout_copy shared {
        menkar::draw::cell demo {vss a b} {{xa xb xc}} {
            xa {type nfet nets {a b vss vss} w 2 l 0.5 nf 2}
            xb {type nfet nets {b a vss vss} w 2 l 0.5 nf 1}
            xc {type nfet nets {a a vss vss} w 2 l 0.5 nf 2}
        }
    }]
    lassign [make_gds $folder] status made
    list $status $made [drawn_instances $folder]
} -result {0 1 {xa xb xc}}

test draw-cell-gone {placing a device cell that Magic no longer holds stops the build} -body {
    set folder [layout_copy gone {
        dict set menkar::draw::shapes nocell {extent {0 0 400 400} gate {0 0 400 80} ring {0 0 400 400} stripes {}}
        load demo
        menkar::draw::place xa nocell 0 0 400
    }]
    lassign [make_gds $folder] status made output
    list $status $made [string match "*device cell nocell of xa is not in memory*" $output]
} -result {1 0 1}

test draw-narrow {a device too narrow for its bars stops the build} -body {
    set folder [layout_copy narrow {
        menkar::draw::cell demo {vss a b} {{xa}} {
            xa {type nfet nets {a b vss vss} w 0.6 l 0.5 nf 1}
        }
    }]
    lassign [make_gds $folder] status made output
    list $status $made [string match "*too narrow*" $output]
} -result {1 0 1}

test draw-narrow-edge {a width just under the narrowest drawable one stops the build} -body {
    set folder [layout_copy edge {
        menkar::draw::cell demo {vss a b} {{xa}} {
            xa {type nfet nets {a b vss vss} w 0.95 l 0.5 nf 1}
        }
    }]
    lrange [make_gds $folder] 0 1
} -result {1 0}

test draw-narrowest {the narrowest drawable width gives a GDS, on the narrow bars} -body {
    set folder [layout_copy narrowest {
        menkar::draw::cell demo {vss a b} {{xa}} {
            xa {type nfet nets {a b vss vss} w 0.96 l 0.5 nf 1}
        }
    }]
    lrange [make_gds $folder] 0 1
} -result {0 1}

# The switches are drawn from 1 um fingers, under the full bars' reach of 1.4 um
test draw-switch-fingers {a transmission gate of 1 um fingers with its dummies gives a GDS} -body {
    set folder [layout_copy switch {
        menkar::draw::cell demo {vss vdd a b g gb} {{xa xb} {xc xd}} {
            xa {type nfet nets {a g b vss} w 1 l 0.5 nf 6}
            xb {type nfet nets {a gb a vss} w 1 l 0.5 nf 3}
            xc {type pfet nets {a gb b vdd} w 1 l 0.5 nf 6}
            xd {type pfet nets {a g a vdd} w 1 l 0.5 nf 3}
        }
    }]
    lrange [make_gds $folder] 0 1
} -result {0 1}

test draw-port-missing {a port on no device stops the build} -body {
    set folder [layout_copy port {
        menkar::draw::cell demo {vss a b c} {{xa}} {
            xa {type nfet nets {a b vss vss} w 2 l 0.5 nf 1}
        }
    }]
    lassign [make_gds $folder] status made output
    list $status $made [string match "*port c is on no device*" $output]
} -result {1 0 1}

test draw-stale-gds {a failed build leaves no GDS of an earlier run} -body {
    set folder [layout_copy stale $pair]
    make_gds $folder
    set channel [open [file join $folder layout demo.tcl] a]
    puts $channel "error {script broken on purpose}"
    close $channel
    file mtime [file join $folder layout demo.tcl] [expr {[clock seconds] + 5}]
    lrange [make_gds $folder] 0 1
} -result {1 0}

test draw-unknown-type {an unknown device type stops the build} -body {
    set folder [layout_copy type {
        menkar::draw::cell demo {vss a b} {{xa}} {
            xa {type jfet nets {a b vss vss} w 2 l 0.5 nf 1}
        }
    }]
    lrange [make_gds $folder] 0 1
} -result {1 0}

# straps

set strapped {
    menkar::draw::cell demo {vss g a b} {{xc xa xb}} {
        xa {type nfet nets {a g vss vss} w 2 l 1 nf 2 gate_contacts top}
        xb {type nfet nets {b g vss vss} w 2 l 1 nf 2 gate_contacts top}
        xc {type nfet nets {a b vss vss} w 2 l 0.5 nf 1}
    } {g}
}

test draw-strap {neighbours on a strap give a GDS with the port on the strap, 56 units tall} -body {
    set folder [layout_copy strap $strapped]
    lassign [make_gds $folder] status made
    set channel [open [file join $folder build magic demo.mag]]
    set text [read $channel]
    close $channel
    regexp {rlabel metal2 -?\d+ (-?\d+) -?\d+ (-?\d+) 0 g\n} $text -> y1 y2
    list $status $made [expr {$y2 - $y1}]
} -result {0 1 56}

test draw-strap-short {a strap runs only between the facing halves of the strapped devices} -body {
    set folder [layout_copy strapshort $strapped]
    make_gds $folder
    set channel [open [file join $folder build magic demo.mag]]
    set text [read $channel]
    close $channel
    regexp {rlabel metal2 -?\d+ (-?\d+) -?\d+ (-?\d+) 0 g\n} $text -> y1 y2
    set centres {}
    foreach {- instance x} [regexp -all -inline {use \S+ +(x[ab])[^\n]*\n[^\n]*\ntransform 1 0 (-?\d+)} $text] {
        dict set centres $instance $x
    }
    set layer {}
    set xs {}
    foreach line [split $text \n] {
        regexp {^<< (\S+) >>$} $line -> layer
        if {$layer eq "metal2" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> rx1 ry1 rx2 ry2]
                && $ry1 < $y2 && $ry2 > $y1} {
            lappend xs $rx1 $rx2
        }
    }
    list [expr {[tcl::mathfunc::min {*}$xs] > [dict get $centres xa]}] \
        [expr {[tcl::mathfunc::max {*}$xs] < [dict get $centres xb]}]
} -result {1 1}

test draw-strap-single {a strap on one device gives a GDS with the port on it} -body {
    set folder [layout_copy strapsingle {
        menkar::draw::cell demo {vss g a} {{xa}} {
            xa {type nfet nets {a g vss vss} w 2 l 1 nf 2 gate_contacts top}
        } {g}
    }]
    lassign [make_gds $folder] status made
    set channel [open [file join $folder build magic demo.mag]]
    set text [read $channel]
    close $channel
    list $status $made [regexp {rlabel metal2 [^\n]* 0 g\n} $text]
} -result {0 1 1}

test draw-strap-apart {a strap across another device stops the build} -body {
    set folder [layout_copy strapapart [string map {{{xc xa xb}} {{xa xc xb}}} $strapped]]
    lassign [make_gds $folder] status made output
    list $status $made [string match "*not neighbours*" $output]
} -result {1 0 1}

test draw-strap-drain {a strap net that is also a drain stops the build} -body {
    set folder [layout_copy strapdrain [string map {{nets {a b vss vss}} {nets {g b vss vss}}} $strapped]]
    lassign [make_gds $folder] status made output
    list $status $made [string match "*not only the gate of xc*" $output]
} -result {1 0 1}

test draw-gate-contacts {gate contacts other than top or both stop the build} -body {
    set folder [layout_copy contacts [string map {{gate_contacts top} {gate_contacts left}} $strapped]]
    lassign [make_gds $folder] status made output
    list $status $made [string match "*neither top nor both*" $output]
} -result {1 0 1}

test draw-tap-contacts {tap contacts other than top or bottom stop the build} -body {
    set folder [layout_copy taps {
        menkar::draw::cell demo {vss a b} {{xa}} {
            xa {type nfet nets {a b vss vss} w 2 l 0.5 nf 1 tap_contacts left}
        }
    }]
    lassign [make_gds $folder] status made output
    list $status $made [string match "*tap_contacts 'left' is neither top nor bottom*" $output]
} -result {1 0 1}

test draw-tap-contacts-top {a device with its tap contacts at the top gives a GDS} -body {
    set folder [layout_copy tapstop {
        menkar::draw::cell demo {vss a b} {{xa}} {
            xa {type nfet nets {a b vss vss} w 2 l 0.5 nf 1 tap_contacts top}
        }
    }]
    lrange [make_gds $folder] 0 1
} -result {0 1}

# A device on two short nets would get one bar for both
test draw-short-two-nets {a device with two different short nets stops the build} -body {
    set folder [layout_copy shortnets {
        set devices {xa {type nfet nets {s g t vss} w 1 l 0.5 nf 2}}
        set generated [menkar::draw::devices $devices]
        load demo
        set nets [menkar::draw::nets {{xa}} $devices [dict get $generated power] {}]
        menkar::draw::placement {{xa}} $devices $generated $nets {0} {s t}
    }]
    lassign [make_gds $folder] status made output
    list $status $made [string match "*device xa has two short nets, s and t*" $output]
} -result {1 0 1}
