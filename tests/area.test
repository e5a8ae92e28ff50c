# Drawn area predicted from the sizes

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root menkar sizes.tcl]
source [file join $root menkar area.tcl]

set fixtures [file join $root tests fixtures area]
set cases [file join $root tests cases area]
set scratch [file join $root build tests area]
file mkdir $scratch

# Largest relative error of the predicted width, height and area
set tolerance 0.01

proc error_of {sizes_path width height} {
    set result [menkar::area::predict [menkar::sizes::read $sizes_path]]
    set worst 0
    foreach key {width height area} drawn [list $width $height [expr {$width * $height}]] {
        set worst [expr {max($worst, abs([dict get $result $key] - $drawn) / $drawn)}]
    }
    return $worst
}

proc within {value expected} {
    return [expr {abs($value - $expected) < 1e-6}]
}

# Drawn figures: bounding box of the top cell of the GDS, read with KLayout.
# Every drawing used menkar/magic/draw.tcl of commit 08b56eb, as in commit 5734420.

test area-hand {the hand ota, drawn by make gds} -body {
    # build/gds/ota.gds from make gds, 106.330 x 136.450 um
    expr {[error_of [file join $fixtures hand.sizes] 106.330 136.450] <= $tolerance}
} -result 1

test area-sized {the ota sized by the tool} -body {
    # sized.sizes through menkar emit, drawn by Magic as in the make rule, in a scratch folder,
    # 301.465 x 121.380 um. A second drawing with every device measured ahead of placement
    # (the make-rule drawing leaves out xsk) gave the same box.
    expr {[error_of [file join $fixtures sized.sizes] 301.465 121.380] <= $tolerance}
} -result 1

test area-split {the trial sizing with split sinks} -body {
    # split.sizes drawn in the same way as sized.sizes, 308.625 x 113.780 um with or without xsk
    expr {[error_of [file join $fixtures split.sizes] 308.625 113.780] <= $tolerance}
} -result 1

# One row of two devices, by hand in um.
# Footprints are 1.99 + nf (l + 0.29) wide and w + 2.58 high, so 14.89 and 27.79 by 6.58.
# Without trunks the row spans 14.89 + 2.5 + 27.79 = 45.18. The channel holds vss (1.5),
# a and b (0.5 each) with 0.4 between tracks and a 1.0 margin above, so it is 4.3 deep
# and the cell 10.88 high. Magic drew this row 45.18 x 10.88 um (its saved cell).
set row {
    cell demo
    ports {vss a b}
    devices {
        xa {type nfet nets {a b vss vss} w 4 l 1 nf 10}
        xb {type nfet nets {b a vss vss} w 4 l 1 nf 20}
    }
    rows {{xa xb}}
}

test area-row {one row of two devices against the hand figures} -body {
    set result [menkar::area::predict $row]
    list [within [dict get $result width] 45.18] [within [dict get $result height] 10.88] \
        [within [dict get $result area] [expr {45.18 * 10.88}]] \
        [dict get $result devices xb] [dict get $result rows]
} -result {1 1 1 {27.79 6.58 27.79} {{devices {xa xb} width 45.18 height 6.58 channel 5.3 tracks 3}}}

test area-footprints {every device cell measured in Magic is matched exactly} -body {
    set channel [open [file join $cases footprints.txt]]
    set lines [split [read $channel] \n]
    close $channel
    set count 0
    set wrong {}
    foreach line $lines {
        if {$line eq "" || [string match {#*} $line]} continue
        lassign $line type w l nf contacts width height
        set device [dict create type $type w $w l $l nf $nf gate_contacts $contacts]
        if {[menkar::area::footprint $device] ne [list $width $height]} {
            lappend wrong $line
        }
        incr count
    }
    list [expr {$count >= 90}] $wrong
} -result {1 {}}

# A device of 4 distinct nets needs a slot of 3.6 um, which nf 1 at l 1.32 fills exactly
test area-slot-under {a device just narrower than its stubs gets the wider slot} -body {
    set sizes $row
    dict set sizes devices xa l 1.31
    dict set sizes devices xa nf 1
    dict set sizes devices xa nets {a b vss vdd}
    lrange [dict get [menkar::area::predict $sizes] devices xa] 0 2
} -result {3.59 6.58 3.6}

test area-slot-over {a device just wider than its stubs keeps its own width} -body {
    set sizes $row
    dict set sizes devices xa l 1.33
    dict set sizes devices xa nf 1
    dict set sizes devices xa nets {a b vss vdd}
    lrange [dict get [menkar::area::predict $sizes] devices xa] 0 2
} -result {3.61 6.58 3.61}

# With two rows vss, a and b each get a trunk, and the trunks take 6.3 um on the left
test area-order-rows {the widest row first or last gives the same box} -body {
    set sizes $row
    dict set sizes rows {{xa} {xb}}
    set first [menkar::area::predict $sizes]
    dict set sizes rows {{xb} {xa}}
    set last [menkar::area::predict $sizes]
    list [expr {[dict get $first width] == [dict get $last width]}] \
        [expr {[dict get $first height] == [dict get $last height]}] [dict get $first width]
} -result {1 1 34.09}

test area-order-devices {the taller device first or last gives the same row height} -body {
    set sizes $row
    dict set sizes devices xb w 8
    set first [menkar::area::predict $sizes]
    dict set sizes rows {{xb xa}}
    set last [menkar::area::predict $sizes]
    list [dict get $first rows] [expr {[dict get $first area] == [dict get $last area]}]
} -result {{{devices {xa xb} width 45.18 height 10.58 channel 5.3 tracks 3}} 1}

test area-grows {the area grows with the fingers and the length of a device in the widest row} -body {
    set sizes [menkar::sizes::read [file join $fixtures sized.sizes]]
    set base [dict get [menkar::area::predict $sizes] area]
    set more $sizes
    dict set more devices xn3 nf 76
    set fingers [dict get [menkar::area::predict $more] area]
    set longer $sizes
    dict set longer devices xn3 l 2
    set length [dict get [menkar::area::predict $longer] area]
    list [expr {$fingers > $base}] [expr {$length > $fingers}]
} -result {1 1}

test area-unknown-type {a device of unknown type fails} -body {
    set sizes $row
    dict set sizes devices xa type resistor
    menkar::area::predict $sizes
} -returnCodes error -match glob -result {*device xa has unknown type resistor}

test area-no-footprint {a type with no footprint rule fails} -body {
    menkar::area::footprint {type nokit w 4 l 1 nf 1}
} -returnCodes error -result {no footprint for device type nokit}

test area-garbled {a garbled sizes dict fails} -body {
    menkar::area::predict "cell demo devices \{xa \{type nfet"
} -returnCodes error -result {sizes are not a Tcl dict}

test area-no-rows {sizes without rows fail} -body {
    menkar::area::predict [dict remove $row rows]
} -returnCodes error -result {sizes have no rows}

test area-bad-fingers {a device with a garbled finger count fails} -body {
    set sizes $row
    dict set sizes devices xb nf two
    menkar::area::predict $sizes
} -returnCodes error -match glob -result {*device xb has nf 'two'*}

test area-unplaced {a device in no row fails} -body {
    set sizes $row
    dict set sizes rows {{xa}}
    menkar::area::predict $sizes
} -returnCodes error -match glob -result {*device xb is in no row}

# Saved Magic cell: its own paint, one use placed and one turned a quarter
test area-drawn-mag {the box of a saved Magic cell} -body {
    menkar::area::drawn [file join $cases demo.mag]
} -result {9.0 4.0}

test area-drawn-scale {a Magic cell at another scale fails} -body {
    set path [file join $scratch scale.mag]
    set channel [open $path w]
    puts $channel "magic\ntech sky130A\ntimestamp 0\n<< metal2 >>\nrect 0 0 10 10\n<< end >>"
    close $channel
    menkar::area::drawn $path
} -returnCodes error -match glob -result {*is not at magscale 1 2}

test area-drawn-kind {a drawn cell that is neither GDS nor Magic fails} -body {
    menkar::area::drawn [file join $fixtures hand.sizes]
} -returnCodes error -match glob -result {*is neither .gds nor .mag}

test area-drawn-missing {a missing drawn cell fails} -body {
    menkar::area::drawn [file join $scratch none.gds]
} -returnCodes error -match glob -result {*cannot be read}

test area-drawn-garbled {a garbled GDS fails} -body {
    set path [file join $scratch garbled.gds]
    set channel [open $path w]
    puts $channel "not a GDS"
    close $channel
    menkar::area::drawn $path
} -returnCodes error -match glob -result {*cannot be read with KLayout*}

test area-command {menkar area prints the prediction and the drawn box} -body {
    set output [exec [info nameofexecutable] [file join $root menkar menkar] area \
        [file join $fixtures hand.sizes] --drawn [file join $cases demo.mag]]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend figures $name $value
        }
    }
    set figures
} -result {predicted_width_um 106.33 predicted_height_um 136.45 predicted_area_um2 14509 drawn_width_um 9.00 drawn_height_um 4.00 drawn_area_um2 36 area_error_pct +40202.02}

test area-command-missing {menkar area on a missing sizes file fails} -body {
    list [catch {exec [info nameofexecutable] [file join $root menkar menkar] area \
        [file join $scratch none.sizes] 2>@1} output] [string match "*cannot be read*" $output]
} -result {1 1}
