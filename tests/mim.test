# MIM arrays of the layout library: placement, refusals and the drawn GDS

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests mim]
source [file join $root menkar magic draw.tcl]
source [file join $root menkar emit.tcl]

# Copy of the parts that make gds needs, with one array script of our own
proc mim_copy {name script} {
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

proc mim_make {folder} {
    set status [catch {exec make -C $folder --no-print-directory build/gds/demo.gds 2>@1} output]
    return [list $status [file exists [file join $folder build gds demo.gds]] $output]
}

proc mim_script {capacitors {unit {side 6.16 c 7.994e-14}} {joined {}}} {
    return "menkar::draw::mim_cell demo {$capacitors} {$unit} vss {$joined}"
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Centre of the MIM plate of each unit in the saved top cell, by instance.
# The plate comes from the saved unit cell, and each use's transform places it.
proc plate_centres {folder} {
    set text [read_text [file join $folder build magic demo.mag]]
    set centres {}
    foreach {- cell instance a b c d e f} [regexp -all -inline -line \
            {^use (\S+) +(\S+)[^\n]*\n[^\n]*\ntransform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text] {
        set box {}
        set layer {}
        foreach line [split [read_text [file join $folder build magic devices $cell.mag]] \n] {
            regexp {^<< (\S+) >>$} $line -> layer
            if {$layer in {mimcap mimcapcontact} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
                if {$box eq {}} {
                    set box [list $x1 $y1 $x2 $y2]
                } else {
                    lassign $box u1 v1 u2 v2
                    set box [list [expr {min($u1, $x1)}] [expr {min($v1, $y1)}] [expr {max($u2, $x2)}] [expr {max($v2, $y2)}]]
                }
            }
        }
        lassign $box x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        dict set centres $instance [list [expr {$a * $x + $b * $y + $c}] [expr {$d * $x + $e * $y + $f}]]
    }
    return $centres
}

# Units of each capacitor, and the largest distance on either axis of its
# centroid from the centre of all units, in um. Instances are NAME_K, spare
# cells of the core dummy_K and the units of the ring ring_K.
proc centroids {folder} {
    set centres [plate_centres $folder]
    set xs {}
    set ys {}
    set groups {}
    dict for {instance centre} $centres {
        lassign $centre x y
        lappend xs $x
        lappend ys $y
        regexp {^(.*)_\d+$} $instance -> name
        if {$name ni {dummy ring}} {
            dict lappend groups $name $centre
        }
    }
    set middle_x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set middle_y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    set result {}
    foreach name [lsort [dict keys $groups]] {
        set points [dict get $groups $name]
        set sx 0.0
        set sy 0.0
        foreach point $points {
            set sx [expr {$sx + [lindex $point 0]}]
            set sy [expr {$sy + [lindex $point 1]}]
        }
        set dx [expr {abs($sx / [llength $points] - $middle_x) / 200.0}]
        set dy [expr {abs($sy / [llength $points] - $middle_y) / 200.0}]
        lappend result $name [list [llength $points] [expr {max($dx, $dy)}]]
    }
    return $result
}

# Each capacitor's unit count, and whether its centroid lies within half a
# unit's side (3.08 um) of the array's centre on both axes
proc centroid_check {folder} {
    set result {}
    foreach {name about} [centroids $folder] {
        lassign $about count distance
        lappend result $name $count [expr {$distance <= 3.08}]
    }
    return $result
}

set two {
    xa {value 3.997e-13 top ta bottom ba}
    xb {value 4.796e-13 top tb bottom bb}
}
set four {
    xch1 {value 4.796e-13 top vcmfb bottom voutp}
    xch2 {value 4.796e-13 top vcmfb bottom voutn}
    xcs1 {value 3.997e-13 top cs1t bottom cs1b}
    xcs2 {value 3.997e-13 top cs2t bottom cs2b}
}

# placement read back from the saved layout

test centroid-two {two capacitors of 5 and 6 units are in common centroid} -body {
    set folder [mim_copy two [mim_script $two]]
    lassign [mim_make $folder] status made
    list $status $made [centroid_check $folder]
} -result {0 1 {xa 5 1 xb 6 1}}

test centroid-four {four capacitors of 6, 6, 5 and 5 units are in common centroid} -body {
    set folder [mim_copy four [mim_script $four]]
    lassign [mim_make $folder] status made
    list $status $made [centroid_check $folder]
} -result {0 1 {xch1 6 1 xch2 6 1 xcs1 5 1 xcs2 5 1}}

test centroid-joined {four capacitors with the top plates of two joined are in common centroid} -body {
    set folder [mim_copy joined [mim_script $four {side 6.16 c 7.994e-14} vcmfb]]
    lassign [mim_make $folder] status made
    list $status $made [centroid_check $folder]
} -result {0 1 {xch1 6 1 xch2 6 1 xcs1 5 1 xcs2 5 1}}

test centroid-even {two capacitors of 6 units each have their centroids on the centre} -body {
    set folder [mim_copy even [mim_script {
        xa {value 4.796e-13 top ta bottom ba}
        xb {value 4.796e-13 top tb bottom bb}
    }]]
    mim_make $folder
    lmap {name about} [centroids $folder] {expr {[lindex $about 1] < 0.01}}
} -result {1 1}

test ring {every unit of the core has a dummy ring around it} -body {
    set folder [mim_copy ring [mim_script $two]]
    mim_make $folder
    set centres [plate_centres $folder]
    set dummy_x {}
    set dummy_y {}
    set core_x {}
    set core_y {}
    dict for {instance centre} $centres {
        lassign $centre x y
        if {[string match ring_* $instance]} {
            lappend dummy_x $x
            lappend dummy_y $y
        } else {
            lappend core_x $x
            lappend core_y $y
        }
    }
    list [expr {[tcl::mathfunc::min {*}$dummy_x] < [tcl::mathfunc::min {*}$core_x]}] \
        [expr {[tcl::mathfunc::max {*}$dummy_x] > [tcl::mathfunc::max {*}$core_x]}] \
        [expr {[tcl::mathfunc::min {*}$dummy_y] < [tcl::mathfunc::min {*}$core_y]}] \
        [expr {[tcl::mathfunc::max {*}$dummy_y] > [tcl::mathfunc::max {*}$core_y]}]
} -result {1 1 1 1}

test gds {a drawn array gives a GDS with a port on each net} -body {
    set folder [mim_copy gds [mim_script $four {side 6.16 c 7.994e-14} vcmfb]]
    lassign [mim_make $folder] status made
    set text [read_text [file join $folder build magic demo.mag]]
    list $status $made [lsort [lmap {- net} [regexp -all -inline -line {^rlabel metal4 .* 0 (\S+)$} $text] {set net}]]
} -result {0 1 {cs1b cs1t cs2b cs2t vcmfb voutn voutp vss}}

# refusals, each with its value and unit in the call

test whole-just-over {a value 5.0101 units, just over a hundredth of a unit past a whole count, is refused} -body {
    set folder [mim_copy wholeover [mim_script {
        xa {value 4.00808e-13 top ta bottom ba}
        xb {value 4.796e-13 top tb bottom bb}
    } {side 6.16 c 8e-14}]]
    lassign [mim_make $folder] status made output
    list $status $made [string match "*capacitor xa of 4.008e-13 F is 5.0101 units*not a whole number*" $output]
} -result {1 0 1}

test whole-just-under {a value of 5.0099 units, just inside a hundredth of a unit, is drawn} -body {
    set folder [mim_copy wholeunder [mim_script {
        xa {value 4.00792e-13 top ta bottom ba}
        xb {value 4.8e-13 top tb bottom bb}
    } {side 6.16 c 8e-14}]]
    lrange [mim_make $folder] 0 1
} -result {0 1}

test whole-below {a value of 4.9899 units, just over a hundredth of a unit short of a whole count, is refused} -body {
    set folder [mim_copy wholebelow [mim_script {
        xa {value 3.9919e-13 top ta bottom ba}
        xb {value 4.8e-13 top tb bottom bb}
    } {side 6.16 c 8e-14}]]
    lassign [mim_make $folder] status made output
    list $status $made [string match "*capacitor xa*4.9899 units*not a whole number*" $output]
} -result {1 0 1}

test whole-half {a value of five and a half units is refused} -body {
    lassign [catch {menkar::draw::mim_counts {
        xa {value 4.4e-13 top ta bottom ba}
        xb {value 4.8e-13 top tb bottom bb}
    } {side 6.16 c 8e-14}} message] status
    list $status [string match "*xa*5.5000 units*" $message]
} -result {1 1}

test least-side {a unit of 1.99 um, under the kit's least side of 2 um, is refused} -body {
    set folder [mim_copy least [mim_script {
        xa {value 4.0e-14 top ta bottom ba}
        xb {value 4.8e-14 top tb bottom bb}
    } {side 1.99 c 8e-15}]]
    lassign [mim_make $folder] status made output
    list $status $made [string match "*MIM unit of 1.99 um is under the kit's least side of 2.0 um*" $output]
} -result {1 0 1}

test least-side-edge {a unit of the kit's least side, 2 um, is drawn} -body {
    set folder [mim_copy leastedge [mim_script {
        xa {value 4.0e-14 top ta bottom ba}
        xb {value 4.8e-14 top tb bottom bb}
    } {side 2.0 c 8e-15}]]
    lrange [mim_make $folder] 0 1
} -result {0 1}

test three {three capacitors are refused} -body {
    catch {menkar::draw::mim_counts {
        xa {value 8e-14 top ta bottom ba}
        xb {value 8e-14 top tb bottom bb}
        xc {value 8e-14 top tc bottom bc}
    } {side 6.16 c 8e-14}} message
    set message
} -result {a MIM array is drawn for two or four capacitors, not 3}

test unit-missing {a unit with no capacitance is refused} -body {
    catch {menkar::draw::mim_counts {
        xa {value 8e-14 top ta bottom ba}
        xb {value 8e-14 top tb bottom bb}
    } {side 6.16}} message
    set message
} -result {the MIM unit has no c}

test unit-garbled {a unit side that is no number is refused} -body {
    catch {menkar::draw::mim_counts {
        xa {value 8e-14 top ta bottom ba}
        xb {value 8e-14 top tb bottom bb}
    } {side 6.1x c 8e-14}} message
    set message
} -result {the MIM unit has side '6.1x', not a positive number}

test value-garbled {a capacitor value that is no number is refused} -body {
    catch {menkar::draw::mim_counts {
        xa {value 8e-1x4 top ta bottom ba}
        xb {value 8e-14 top tb bottom bb}
    } {side 6.16 c 8e-14}} message
    set message
} -result {capacitor xa has value '8e-1x4', not a positive number}

test plate-missing {a capacitor with no bottom plate net is refused} -body {
    catch {menkar::draw::mim_counts {
        xa {value 8e-14 top ta}
        xb {value 8e-14 top tb bottom bb}
    } {side 6.16 c 8e-14}} message
    set message
} -result {capacitor xa has no bottom}

test middle-short {four capacitors whose two largest do not fill the middle columns are refused} -body {
    set counts {xa 5 xb 5 xc 5 xd 5}
    set capacitors [dict map {name count} $counts {list top t$name bottom b$name}]
    catch {menkar::draw::mim_placement $counts $capacitors {}} message
    set message
} -result {capacitor xa of 5 units cannot take a middle column of 6}

test joined-alone {a joined net on the top plate of one capacitor of four is refused} -body {
    set counts {xa 6 xb 6 xc 5 xd 5}
    set capacitors [dict map {name count} $counts {list top t$name bottom b$name}]
    dict set capacitors xa top vcmfb
    catch {menkar::draw::mim_placement $counts $capacitors vcmfb} message
    set message
} -result {the joined net vcmfb is the top plate of xa, not of two capacitors}

test segments {each capacitor of four reaches one end of a column in each half} -body {
    set counts {xch1 6 xch2 6 xcs1 5 xcs2 5}
    set capacitors [dict map {name count} $counts {list top t$name bottom b$name}]
    set placed [menkar::draw::mim_placement $counts $capacitors {}]
    set cells [dict get $placed cells]
    set columns {}
    for {set c 0} {$c < [dict get $placed columns]} {incr c} {
        lappend columns [lmap r {0 1 2 3 4 5} {
            set name [dict get $cells [list $r $c]]
            expr {$name eq {} ? "-" : $name}
        }]
    }
    set columns
} -result {{xcs1 xcs1 xcs1 xcs2 xcs2 xcs2} {xch1 xch1 xch1 xch2 xch2 xch2} {xch2 xch2 xch2 xch1 xch1 xch1} {xcs2 xcs2 - - xcs1 xcs1}}

# a cell of device rows under an array, as the cmfb is drawn

set small_cell {
    menkar::draw::array_cell demo {vss s a b g} {{xa} {xb}} {
        xa {type nfet nets {s g a vss} w 1 l 0.5 nf 2}
        xb {type nfet nets {a g b vss} w 1 l 0.5 nf 2}
    } {
        xc {value 1.6e-13 top s bottom a}
        xd {value 1.6e-13 top s bottom b}
    } {side 6.16 c 8e-14} vss {s}
}

test cell-joined-top {the joined net leaves the cell on metal4 at its top edge} -body {
    set folder [mim_copy cell $small_cell]
    lassign [mim_make $folder] status made
    set text [read_text [file join $folder build magic demo.mag]]
    regexp -line {^rlabel metal4 -?\d+ -?\d+ -?\d+ (-?\d+) 0 s$} $text -> label_top
    set top {}
    set layer {}
    foreach line [split $text \n] {
        regexp {^<< (\S+) >>$} $line -> layer
        if {$layer ni {checkpaint labels} && [regexp {^rect -?\d+ -?\d+ -?\d+ (-?\d+)$} $line -> y]} {
            set top [expr {$top eq {} ? $y : max($top, $y)}]
        }
    }
    list $status $made [expr {$label_top == $top}]
} -result {0 1 1}

test cell-joined-gate {a joined net on the gate of a device in the first row is refused} -body {
    set folder [mim_copy cellgate [string map {{nets {s g a vss}} {nets {a s g vss}}} $small_cell]]
    lassign [mim_make $folder] status made output
    list $status $made [string match "*joined net s is the gate of xa, not its drain or source*" $output]
} -result {1 0 1}

test cell-array-net {an array net on no device of the rows is refused} -body {
    set folder [mim_copy cellnet [string map {{nets {a g b vss}} {nets {a g a vss}}} $small_cell]]
    lassign [mim_make $folder] status made output
    list $status $made [string match "*net b of the array is on no device of the rows*" $output]
} -result {1 0 1}

# Magic's extraction of a drawn cell, run after the drawing in the same script

set extraction {
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o build/demo.spice
}

# Count of MIM units on each pair of nets, as {count top bottom}
proc unit_nets {folder} {
    set counts {}
    foreach line [split [read_text [file join $folder build demo.spice]] \n] {
        if {[regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1} $line -> top bottom]} {
            dict incr counts [list $top $bottom]
        }
    }
    lsort [lmap {pair count} $counts {list $count {*}$pair}]
}

# Extracted capacitance in fF between two nets
proc coupling {folder net other} {
    set total 0.0
    foreach line [split [read_text [file join $folder build demo.spice]] \n] {
        if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f} $line -> a b value]
                && [lsort [list $a $b]] eq [lsort [list $net $other]]} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

test flanks {the ring units beside the joined line take the bottom plate of the core unit next to them} -body {
    set folder [mim_copy flanks "[mim_script $four {side 6.16 c 7.994e-14} vcmfb]\n$extraction"]
    lassign [mim_make $folder] status made
    list $status $made [unit_nets $folder]
} -result {0 1 {{2 voutn voutn} {2 voutp voutp} {22 vss vss} {5 cs1t cs1b} {5 cs2t cs2b} {6 vcmfb voutn} {6 vcmfb voutp}}}

test flanks-balance {the joined net couples to the two outputs within 0.1% of each other} -body {
    set folder [mim_copy balance "[mim_script $four {side 6.16 c 7.994e-14} vcmfb]\n$extraction"]
    mim_make $folder
    set p [coupling $folder vcmfb voutp]
    set n [coupling $folder vcmfb voutn]
    list [expr {$p > 20}] [expr {abs($p - $n) < 0.001 * $p}]
} -result {1 1}

# The first row's device has no bottom-plate net, so that only the rail,
# its shields and the array part the joined net's coupling between them
test cell-balance {the rail and its shields leave the joined net's coupling to the two bottom plates within 1%} -body {
    set folder [mim_copy cellbalance "[string map {{nets {s g a vss}} {nets {s g c vss}}} $small_cell]\n$extraction"]
    lassign [mim_make $folder] status made
    set a [coupling $folder s a]
    set b [coupling $folder s b]
    list $status $made [expr {$a > 5}] [expr {abs($a - $b) < 0.01 * $a}]
} -result {0 1 1 1}

test cell-wide-row {a first row too wide to centre under the joined line is refused} -body {
    set row {}
    set devices {}
    for {set i 0} {$i < 16} {incr i} {
        lappend row xa$i
        lappend devices xa$i {type nfet nets {s g a vss} w 1 l 0.5 nf 2}
    }
    set folder [mim_copy cellwide [string map [list {{{xa} {xb}}} "{{$row} {xb}}" \
        {xa {type nfet nets {s g a vss} w 1 l 0.5 nf 2}} $devices] $small_cell]]
    lassign [mim_make $folder] status made output
    list $status $made [string match "*the flanks of the array are not on either side of the middle of the rail*" $output]
} -result {1 0 1}

# the cmfb layout script that menkar emit writes

set cmfb_part {
    cs 3.997e-13
    ch 4.796e-13
    unit {side 6.16 c 7.994e-14}
    units {cs 5 ch 6}
    switches {
        cmfb_out {clock phase1 w 1 l 0.5 nf 6 dummy_nf 3}
        cmfb_top {clock phase1 w 1 l 0.5 nf 2 dummy_nf 1}
        cmfb_ref {clock phase2 w 1 l 0.5 nf 6 dummy_nf 3}
        cmfb_bias {clock phase2 w 1 l 0.5 nf 2 dummy_nf 1}
    }
}

proc cmfb_script {} {
    set sizes [dict create cmfb $::cmfb_part]
    menkar::emit::cmfb_magic [menkar::emit::cmfb_sizes $sizes] $sizes demo.sizes
}

test emit-header {the cmfb layout script begins with the line that names its generator} -body {
    lindex [split [cmfb_script] \n] 0
} -result {# Generated by menkar emit (menkar/emit.tcl) from demo.sizes. Do not edit.}

test emit-array {the script gives the array each capacitor's value and the unit, with vcmfb joined and the clocks named} -body {
    set text [cmfb_script]
    list [regexp -line {^    xch1 \{value 4.796e-13 top vcmfb bottom voutp\}$} $text] \
        [regexp -line {^    xcs2 \{value 3.997e-13 top cs2t bottom cs2b\}$} $text] \
        [regexp -line {^\} \{side 6.16 c 7.994e-14\} vss \{vcmfb\} \{phi1 phi1b phi2 phi2b\}$} $text]
} -result {1 1 1}

test emit-vcmfb-source {a switch of two fingers has vcmfb on its source, a dummy keeps it on both} -body {
    set text [cmfb_script]
    list [regexp -line {^    xtop1n   \{type nfet nets \{cs1t phi1 vcmfb vss\}} $text] \
        [regexp -line {^    xtop2p   \{type pfet nets \{cs2t phi1b vcmfb vdd\}} $text] \
        [regexp -line {^    xtopdn   \{type nfet nets \{vcmfb phi1b vcmfb vss\} w 1 l 0.5 nf 2\}} $text] \
        [regexp -line {^    xout1n   \{type nfet nets \{voutp phi1 cs1b vss\}} $text]
} -result {1 1 1 1}

test emit-dummies-merged {the dummies on vcmfb are one device of each type with the summed fingers, the others one a side} -body {
    set devices [dict get [menkar::emit::cmfb_sizes [dict create cmfb $::cmfb_part]] devices]
    list [dict get $devices xtopdn] [dict get $devices xtopdp] \
        [dict exists $devices xtop1dn] [dict exists $devices xtop2dp] \
        [dict get $devices xout1dn nf] [dict get $devices xout2dn nf] [dict get $devices xbias2dp nets]
} -result {{type nfet nets {vcmfb phi1b vcmfb vss} w 1 l 0.5 nf 2} {type pfet nets {vcmfb phi1 vcmfb vdd} w 1 l 0.5 nf 2} 0 0 3 3 {cs2t phi2 cs2t vdd}}

test emit-rows-missing {rows that leave out a switch are refused} -body {
    set kept $menkar::emit::cmfb_rows
    set menkar::emit::cmfb_rows [lrange $kept 0 end-1]
    set status [catch {cmfb_script} message]
    set menkar::emit::cmfb_rows $kept
    list $status $message
} -result {1 {the cmfb rows leave out xref1p, xref1dp, xref2p, xref2dp}}

test emit-every-device {every device of the cmfb netlist is in the layout script once} -body {
    set sizes [dict create cmfb $::cmfb_part]
    set cmfb [menkar::emit::cmfb_sizes $sizes]
    set text [cmfb_script]
    set result {}
    dict for {name device} [dict get $cmfb devices] {
        if {[dict get $device type] eq "mim"} continue
        set count 0
        foreach line [split $text \n] {
            if {[regexp {^    (\S+) } $line -> first] && $first eq $name && [string match "*type ?fet nets*" $line]} {
                incr count
            }
        }
        lappend result $count
    }
    lsort -unique $result
} -result 1

# clock tracks: a shield of vss between them and every other net

set clocked_devices {
    xn  {type nfet nets {a phi b vss} w 1 l 0.5 nf 2}
    xdn {type nfet nets {b phib b vss} w 1 l 0.5 nf 1}
    xp  {type pfet nets {a phib b vdd} w 1 l 0.5 nf 2}
    xdp {type pfet nets {b phi b vdd} w 1 l 0.5 nf 1}
}

test clocks-channel {the clocks take the bottom of each channel, under a vss shield track} -body {
    set nets [menkar::draw::nets {{xn xdn} {xp xdp}} $clocked_devices {vss vdd} {} {} {phi phib} vss]
    dict get $nets rows
} -result {{vss a b shield:vss phi phib} {vdd a b shield:vss phi phib}}

test clocks-order {clock nets keep the order given, a phase beside its complement, whichever the row meets first} -body {
    set nets [menkar::draw::nets {{xp xdp}} $clocked_devices {vdd} {} {} {phi phib} vdd]
    lrange [lindex [dict get $nets rows] 0] end-1 end
} -result {phi phib}

test clocks-trunks {the clock trunks stand right of the power trunks, the other nets left of them} -body {
    set nets [menkar::draw::nets {{xn xdn} {xp xdp}} $clocked_devices {vss vdd} {} {vss} {phi phib} vss]
    set order [lmap {net trunk} [dict get $nets trunks] {set net}]
    set xs [lmap {net trunk} [dict get $nets trunks] {lindex $trunk 0}]
    list $order [expr {$xs eq [lsort -integer $xs]}]
} -result {{a b vss phi phib} 1}

test clocks-none {a cell without clocks keeps its tracks and trunks as before} -body {
    set nets [menkar::draw::nets {{xn xdn} {xp xdp}} $clocked_devices {vss vdd} {} {}]
    list [dict get $nets rows] [lmap {net trunk} [dict get $nets trunks] {set net}]
} -result {{{vss a phi b phib} {vdd a phib b phi}} {a phi b phib}}

test clocks-shield-net {a shield net that is no power net of the cell is refused} -body {
    menkar::draw::nets {{xn xdn}} $clocked_devices {vss} {} {} {phi phib} gnd
} -returnCodes error -match glob -result {the shield net 'gnd' of the clock tracks is no power net of the cell}

test clocks-track-net {a shield track belongs to its net, any other track to its own} -body {
    list [menkar::draw::track_net shield:vss] [menkar::draw::track_net phi]
} -result {vss phi}

# the cmfb netlist that menkar emit writes

test emit-netlist-units {each MIM unit is an instance of its own, top plate first, and no subcircuit of ours takes m=} -body {
    set text [menkar::emit::spice [menkar::emit::cmfb_sizes [dict create cmfb $::cmfb_part]] demo.sizes]
    list [llength [regexp -all -inline -line {^xch1_\d+ vcmfb voutp sky130_fd_pr__cap_mim_m3_1 w=6.16 l=6.16$} $text]] \
        [llength [regexp -all -inline -line {^xcs2_\d+ cs2t cs2b sky130_fd_pr__cap_mim_m3_1 w=6.16 l=6.16$} $text]] \
        [regexp -line {^x\S+ .* cmfb .*m=} $text]
} -result {6 5 0}

test emit-netlist-gate {a switch is an nfet on its phase and a pfet on the complement, its dummies the other way round} -body {
    set devices [dict get [menkar::emit::cmfb_sizes [dict create cmfb $::cmfb_part]] devices]
    list [dict get $devices xref1n nets] [dict get $devices xref1p nets] \
        [dict get $devices xref1dn nets] [dict get $devices xref1dp nets]
} -result {{vcm_ref phi2 cs1b vss} {vcm_ref phi2b cs1b vdd} {cs1b phi2b cs1b vss} {cs1b phi2 cs1b vdd}}

test emit-netlist-no-unit {a CMFB part without its MIM unit is refused} -body {
    menkar::emit::cmfb_sizes [dict create cmfb [dict remove $::cmfb_part unit]]
} -returnCodes error -result {the CMFB part of the sizes has no unit}

test emit-netlist-clock {a CMFB switch on the early phase is refused} -body {
    set part $::cmfb_part
    dict set part switches cmfb_ref clock phase1e
    menkar::emit::cmfb_sizes [dict create cmfb $part]
} -returnCodes error -match glob -result {the CMFB switch cmfb_ref is on clock phase1e, not phase1 or phase2}
