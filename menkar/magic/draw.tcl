# Magic layout of a menkar cell: kit devices in rows, routed channels between them

namespace eval menkar::draw {
    # Lengths are in Magic internal units of 5 nm
    variable per_um 200

    variable models {
        nfet sky130::sky130_fd_pr__nfet_g5v0d10v5
        pfet sky130::sky130_fd_pr__pfet_g5v0d10v5
    }

    # Device pitch and wiring widths
    variable device_gap 500
    variable channel_margin 200
    variable bar_height 100
    variable narrow_bar_height 56
    variable stub_width 70
    variable stub_pitch 140
    variable track_height 100
    variable power_height 300
    variable track_space 80
    variable trunk_space 100

    # Spare width of a slot past its stubs, inset of the terminal strips in
    # a slot, and how far a track runs past its last stub or trunk
    variable slot_spare 160
    variable strip_inset 40
    variable track_overhang 20

    # Geometry of each generated device cell, by cell name
    variable shapes {}

    # Scratch folder for the device cells read back as text
    variable scratch [file join build magic devices]
}

proc menkar::draw::internal {um} {
    variable per_um
    return [expr {int(round($um * $per_um))}]
}

proc menkar::draw::rect {layer x1 y1 x2 y2} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
}

# Rectangles that share area or an edge
proc menkar::draw::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc menkar::draw::union {a b} {
    if {$a eq {}} {
        return $b
    }
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
        [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

proc menkar::draw::generate {device} {
    variable models
    variable shapes
    set model [dict get $models [dict get $device type]]
    set bottom 1
    if {[dict exists $device gate_contacts]} {
        switch -- [dict get $device gate_contacts] {
            top {set bottom 0}
            both {}
            default {error "gate_contacts '[dict get $device gate_contacts]' is neither top nor both"}
        }
    }
    set cell [magic::gencell_makecell $model \
        w [dict get $device w] l [dict get $device l] nf [dict get $device nf] \
        m 1 guard 1 viagb 100 topc 1 botc $bottom]
    if {![dict exists $shapes $cell]} {
        dict set shapes $cell [menkar::draw::measure $cell]
    }
    return $cell
}

# Rectangles of a cell by layer, read back from its saved text
proc menkar::draw::layers {cell} {
    variable scratch
    file mkdir $scratch
    # Saving under a path would rename the cell to that path, and a later getcell
    # of the last new device would find nothing, so the folder goes on the cell
    load $cell
    cellname filepath $cell $scratch
    save
    set channel [open [file join $scratch $cell.mag]]
    set text [read $channel]
    close $channel

    set layers {}
    set layer {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
        }
    }
    return $layers
}

# Terminals of a generated device found from its drawn shapes
proc menkar::draw::measure {cell} {
    set layers [menkar::draw::layers $cell]

    # Cell extent
    set extent {}
    dict for {layer rects} $layers {
        if {$layer eq "checkpaint"} continue
        foreach r $rects {
            set extent [menkar::draw::union $extent $r]
        }
    }

    # Metal1 pieces joined into islands
    set metal {}
    foreach layer {metal1 viali} {
        if {[dict exists $layers $layer]} {
            lappend metal {*}[dict get $layers $layer]
        }
    }
    set islands {}
    foreach r $metal {
        set joined [list $r]
        set kept {}
        foreach island $islands {
            set hit 0
            foreach s $island {
                if {[menkar::draw::touch $r $s]} {
                    set hit 1
                    break
                }
            }
            if {$hit} {
                lappend joined {*}$island
            } else {
                lappend kept $island
            }
        }
        set islands [linsert $kept end $joined]
    }
    set boxes {}
    foreach island $islands {
        set b {}
        foreach s $island {
            set b [menkar::draw::union $b $s]
        }
        lappend boxes $b
    }

    # Source and drain columns, gate contacts and tap contacts
    set columns {}
    set gates {}
    set taps {}
    dict for {layer rects} $layers {
        if {[string match *subdiffcont $layer]} {
            lappend taps {*}$rects
        } elseif {[string match *diffc $layer]} {
            lappend columns {*}$rects
        } elseif {$layer eq "polycont"} {
            lappend gates {*}$rects
        }
    }

    set stripes {}
    foreach c [lsort -integer -index 0 $columns] {
        set m [menkar::draw::island $boxes $c]
        lassign $c x1 - x2 -
        lappend stripes [list [expr {($x1 + $x2) / 2}] [lindex $m 1] [lindex $m 3]]
    }

    set gate {}
    foreach g $gates {
        lassign $g - y1 - y2
        if {$y1 + $y2 > 0} {
            set gate [menkar::draw::union $gate [menkar::draw::island $boxes $g]]
        }
    }

    set ring {}
    foreach t [lsort -integer -index 1 $taps] {
        set ring [menkar::draw::island $boxes $t]
        if {$ring ne {}} break
    }

    if {[llength $stripes] < 2 || $gate eq {} || $ring eq {}} {
        error "device cell $cell has no terminals where expected"
    }
    return [dict create extent $extent stripes $stripes gate $gate ring $ring]
}

proc menkar::draw::island {boxes r} {
    foreach b $boxes {
        if {[menkar::draw::touch $b $r]} {
            return $b
        }
    }
    return {}
}

proc menkar::draw::shift {r dx dy} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Via1 on a metal1 run, with a metal1 patch that gives the directional overlap
proc menkar::draw::via1 {x y direction} {
    if {$direction eq "vertical"} {
        menkar::draw::rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    } else {
        menkar::draw::rect metal1 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    }
    menkar::draw::rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# Place one device centred in a slot from x to x + width, and tie its fingers.
# Each terminal becomes a metal2 strip across the slot, so that a narrow device
# still has room for one stub per net. Returns the terminals in cell coordinates.
proc menkar::draw::place {instance cell x y width {strapped 0}} {
    variable shapes
    variable strip_inset
    set shape [dict get $shapes $cell]
    lassign [dict get $shape extent] ex1 ey1 ex2 ey2
    set ox [expr {$x + ($width - ($ex2 - $ex1)) / 2 - $ex1}]
    set oy [expr {$y - $ey1}]
    if {[cellname list exists $cell] eq "0"} {
        error "device cell $cell of $instance is not in memory"
    }
    box values 0i 0i 0i 0i
    getcell $cell child 0 0 parent ${ox}i ${oy}i
    identify $instance

    lassign [menkar::draw::shift [dict get $shape extent] $ox $oy] - by1 - by2
    set strip [list [expr {$x + $strip_inset}] [expr {$x + $width - $strip_inset}]]
    lassign [menkar::draw::bars $instance $shape $ox $oy $strip] drain_y source_y
    set gate [menkar::draw::gate [menkar::draw::shift [dict get $shape gate] $ox $oy] $strip $strapped]

    # Tap ring via sits inside its metal1 top edge
    lassign [menkar::draw::shift [dict get $shape ring] $ox $oy] rx1 ry1 rx2 ry2
    set bulk_y [expr {$ry2 - 26}]
    menkar::draw::via1 [expr {($rx1 + $rx2) / 2}] $bulk_y horizontal
    menkar::draw::rect metal2 [lindex $strip 0] [expr {$bulk_y - 28}] [lindex $strip 1] [expr {$bulk_y + 28}]

    return [dict create extent [list $x $by1 [expr {$x + $width}] $by2] \
        drain [linsert $strip end $drain_y] \
        source [linsert $strip end $source_y] \
        gate $gate \
        bulk [linsert $strip end $bulk_y]]
}

# Drain and source bars across the stripes, drain on even stripes and source
# on odd ones. Returns the heights of the two bars.
proc menkar::draw::bars {instance shape ox oy strip} {
    variable bar_height
    variable narrow_bar_height
    lassign $strip strip_x1 strip_x2
    set top {}
    set bottom {}
    foreach stripe [dict get $shape stripes] {
        lassign $stripe sx sy1 sy2
        lappend top [expr {$sy2 + $oy}]
        lappend bottom [expr {$sy1 + $oy}]
    }
    # A device too short for two full bars, such as a 1 um switch finger,
    # gets bars just tall enough for their vias
    foreach height [list $bar_height $narrow_bar_height] {
        set drain_y [expr {[tcl::mathfunc::min {*}$top] - 20 - $height / 2}]
        set source_y [expr {[tcl::mathfunc::max {*}$bottom] + 20 + $height / 2}]
        if {$drain_y - $source_y >= $height + 40} break
    }
    if {$drain_y - $source_y < $height + 40} {
        error "device $instance is too narrow for its drain and source bars"
    }
    foreach bar_y [list $drain_y $source_y] {
        menkar::draw::rect metal2 $strip_x1 [expr {$bar_y - $height / 2}] \
            $strip_x2 [expr {$bar_y + $height / 2}]
    }

    set index 0
    foreach stripe [dict get $shape stripes] {
        set sx [expr {[lindex $stripe 0] + $ox}]
        menkar::draw::via1 $sx [expr {$index % 2 == 0 ? $drain_y : $source_y}] vertical
        incr index
    }
    return [list $drain_y $source_y]
}

# Gate contacts joined by one metal1 bar, taken up to a metal2 strip across the
# slot. A strapped gate has no strip, which would run beside the drain bar over
# the whole slot, and its bar is the narrowest metal1 along the top of the
# contacts, as far from the drain and source columns as it can be. The strap
# brings its own vias.
proc menkar::draw::gate {gate strip strapped} {
    lassign $gate gx1 gy1 gx2 gy2
    set gate_y [expr {$gy1 + 40}]
    if {$strapped} {
        menkar::draw::rect metal1 $gx1 [expr {$gy2 - 28}] $gx2 $gy2
        return [list $gx1 $gx2 $gate_y]
    }
    lassign $strip strip_x1 strip_x2
    menkar::draw::rect metal1 $gx1 $gy1 $gx2 [expr {$gy1 + 80}]
    menkar::draw::via1 [expr {($gx1 + $gx2) / 2}] $gate_y horizontal
    menkar::draw::rect metal2 $strip_x1 [expr {$gate_y - 28}] $strip_x2 [expr {$gate_y + 28}]
    return [list $strip_x1 $strip_x2 $gate_y]
}

# Slot width of a device: its own width, or more where its nets need stubs
proc menkar::draw::slot {cell nets} {
    variable shapes
    lassign [dict get $shapes $cell extent] x1 - x2 -
    return [menkar::draw::slot_width [expr {$x2 - $x1}] $nets]
}

proc menkar::draw::slot_width {width nets} {
    variable stub_pitch
    variable slot_spare
    set distinct [llength [lsort -unique $nets]]
    return [expr {max($width, $distinct * $stub_pitch + $slot_spare)}]
}

# Stub positions for the nets of one device, narrowest choice first
proc menkar::draw::stubs {terminals nets} {
    variable stub_pitch
    set wanted {}
    foreach role {drain gate source bulk} net $nets {
        lassign [dict get $terminals $role] x1 x2
        set x1 [expr {$x1 + 37}]
        set x2 [expr {$x2 - 37}]
        if {[dict exists $wanted $net]} {
            lassign [dict get $wanted $net] a1 a2
            set x1 [expr {max($x1, $a1)}]
            set x2 [expr {min($x2, $a2)}]
        }
        dict set wanted $net [list $x1 $x2]
    }

    set order {}
    dict for {net span} $wanted {
        lassign $span x1 x2
        lappend order [list $net [expr {$x2 - $x1}]]
    }
    set chosen {}
    foreach item [lsort -integer -index 1 $order] {
        set net [lindex $item 0]
        lassign [dict get $wanted $net] x1 x2
        set middle [expr {($x1 + $x2) / 2}]
        set found {}
        for {set step 0} {$step <= 2 * ($x2 - $x1) / $stub_pitch + 2} {incr step} {
            set offset [expr {($step + 1) / 2 * $stub_pitch * ($step % 2 ? 1 : -1)}]
            set x [expr {$middle + $offset}]
            if {$x < $x1 || $x > $x2} continue
            set free 1
            dict for {other ox} $chosen {
                if {abs($x - $ox) < $stub_pitch} {
                    set free 0
                }
            }
            if {$free} {
                set found $x
                break
            }
        }
        if {$found eq {}} {
            error "no room for a stub of net $net"
        }
        dict set chosen $net $found
    }
    return $chosen
}

# Device cells, and the power nets
proc menkar::draw::devices {devices} {
    set cells {}
    dict for {instance device} $devices {
        dict set cells $instance [menkar::draw::generate $device]
    }
    return [dict create cells $cells power [menkar::draw::power $devices]]
}

# The power nets are the bulk nets
proc menkar::draw::power {devices} {
    set power {}
    dict for {instance device} $devices {
        set bulk [lindex [dict get $device nets] 3]
        if {$bulk ni $power} {
            lappend power $bulk
        }
    }
    return $power
}

# Nets of each channel, and trunks at the left for nets in more than one
proc menkar::draw::nets {rows devices power straps} {
    variable device_gap
    variable stub_width
    variable power_height
    variable trunk_space

    # Nets of each row, power first, the rest in the order they are met
    set row_nets {}
    foreach row $rows {
        set nets {}
        foreach instance $row {
            foreach net [dict get $devices $instance nets] {
                if {$net ni $nets && $net ni $straps} {
                    lappend nets $net
                }
            }
        }
        set first [lmap net $power {expr {$net in $nets ? $net : [continue]}}]
        lappend row_nets [concat $first [lmap net $nets {expr {$net in $power ? [continue] : $net}}]]
    }

    # Trunk columns
    set channels {}
    foreach nets $row_nets {
        foreach net $nets {
            dict incr channels $net
        }
    }
    set trunks {}
    set x $trunk_space
    dict for {net count} $channels {
        if {$count < 2} continue
        set width [expr {$net in $power ? $power_height : $stub_width}]
        dict set trunks $net [list [expr {$x + $width / 2}] $width]
        incr x [expr {$width + $trunk_space}]
    }
    return [dict create rows $row_nets trunks $trunks left [expr {$x + $device_gap}] straps $straps]
}

# Height of a channel with its margins
proc menkar::draw::depth {nets power} {
    variable channel_margin
    variable track_height
    variable power_height
    variable track_space
    set depth [expr {2 * $channel_margin - $track_space}]
    foreach net $nets {
        incr depth [expr {($net in $power ? $power_height : $track_height) + $track_space}]
    }
    return $depth
}

# Rows from the top, each device in its slot and each row above its channel
proc menkar::draw::placement {rows devices generated nets} {
    variable shapes
    variable device_gap
    set cells [dict get $generated cells]
    set power [dict get $generated power]
    set y 0
    set placement {}
    foreach row $rows row_nets [dict get $nets rows] {
        set height 0
        foreach instance $row {
            lassign [dict get $shapes [dict get $cells $instance] extent] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
        }
        set bottom [expr {$y - $height}]

        set x [dict get $nets left]
        set placed {}
        foreach instance $row {
            set cell [dict get $cells $instance]
            set device_nets [dict get $devices $instance nets]
            set width [menkar::draw::slot $cell $device_nets]
            set strapped [expr {[lindex $device_nets 1] in [dict get $nets straps]}]
            set terminals [menkar::draw::place $instance $cell $x $bottom $width $strapped]
            set x [expr {[lindex [dict get $terminals extent] 2] + $device_gap}]
            dict set placed $instance $terminals
        }
        lappend placement [dict create bottom $bottom placed $placed]
        set y [expr {$bottom - [menkar::draw::depth $row_nets $power]}]
    }
    return $placement
}

# Tracks of each channel, stubs down to them, then the metal2 tracks
proc menkar::draw::channels {rows devices generated nets placement} {
    variable channel_margin
    variable track_overhang
    variable stub_width
    variable track_height
    variable power_height
    variable track_space
    set power [dict get $generated power]
    set trunks [dict get $nets trunks]

    set tracks {}
    set stubs {}
    foreach row $rows row_nets [dict get $nets rows] row_placement $placement {
        set y [expr {[dict get $row_placement bottom] - $channel_margin}]
        set row_tracks {}
        foreach net $row_nets {
            set h [expr {$net in $power ? $power_height : $track_height}]
            dict set row_tracks $net [list [expr {$y - $h / 2}] $h]
            set y [expr {$y - $h - $track_space}]
        }
        lappend tracks $row_tracks

        # Stubs from each device down to its tracks
        set row_stubs {}
        foreach instance $row {
            set terminals [dict get $row_placement placed $instance]
            set device_nets [dict get $devices $instance nets]
            set chosen [menkar::draw::stubs $terminals $device_nets]
            dict for {net stub_x} $chosen {
                if {![dict exists $row_tracks $net]} continue
                set top {}
                foreach role {drain gate source bulk} terminal_net $device_nets {
                    if {$terminal_net ne $net} continue
                    lassign [dict get $terminals $role] - - terminal_y
                    menkar::draw::rect via2 [expr {$stub_x - 28}] [expr {$terminal_y - 28}] \
                        [expr {$stub_x + 28}] [expr {$terminal_y + 28}]
                    set top [expr {$top eq {} ? $terminal_y : max($top, $terminal_y)}]
                }
                lassign [dict get $row_tracks $net] track_y h
                menkar::draw::rect metal3 [expr {$stub_x - $stub_width / 2}] [expr {$track_y - $h / 2}] \
                    [expr {$stub_x + $stub_width / 2}] [expr {$top + 35}]
                dict lappend row_stubs $net $stub_x
            }
        }
        lappend stubs $row_stubs
    }

    # Metal2 tracks with vias to stubs and trunks
    foreach row_tracks $tracks row_stubs $stubs {
        dict for {net track} $row_tracks {
            lassign $track track_y h
            set xs [dict get $row_stubs $net]
            set half [expr {$stub_width / 2}]
            if {[dict exists $trunks $net]} {
                lassign [dict get $trunks $net] trunk_x width
                lappend xs $trunk_x
                set half [expr {max($half, $width / 2)}]
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - $half - $track_overhang}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + $half + $track_overhang}]
            menkar::draw::rect metal2 $x1 [expr {$track_y - $h / 2}] $x2 [expr {$track_y + $h / 2}]
            foreach stub_x [dict get $row_stubs $net] {
                menkar::draw::rect via2 [expr {$stub_x - 28}] [expr {$track_y - $h / 2 + 20}] \
                    [expr {$stub_x + 28}] [expr {$track_y + $h / 2 - 20}]
            }
        }
    }
    return [dict create tracks $tracks stubs $stubs]
}

# Metal3 trunks from the first channel of a net to its last
proc menkar::draw::trunks {nets channels} {
    dict for {net trunk} [dict get $nets trunks] {
        lassign $trunk trunk_x width
        set ys {}
        foreach row_tracks [dict get $channels tracks] {
            if {[dict exists $row_tracks $net]} {
                lassign [dict get $row_tracks $net] track_y h
                lappend ys [expr {$track_y + $h / 2}] [expr {$track_y - $h / 2}]
                menkar::draw::rect via2 [expr {$trunk_x - $width / 2 + 5}] [expr {$track_y - $h / 2 + 20}] \
                    [expr {$trunk_x + $width / 2 - 5}] [expr {$track_y + $h / 2 - 20}]
            }
        }
        menkar::draw::rect metal3 [expr {$trunk_x - $width / 2}] [tcl::mathfunc::min {*}$ys] \
            [expr {$trunk_x + $width / 2}] [tcl::mathfunc::max {*}$ys]
    }
}

# Gate terminals of the devices on a strap net, which must be neighbours in one
# row and have the net on their gates only
proc menkar::draw::members {net rows devices placement} {
    set found {}
    foreach row $rows row_placement $placement {
        set members {}
        foreach instance $row {
            set device_nets [dict get $devices $instance nets]
            if {$net ni $device_nets} continue
            if {[lsearch -all $device_nets $net] ne {1}} {
                error "strap net $net is not only the gate of $instance"
            }
            lappend members $instance
        }
        if {$members eq {}} continue
        if {$found ne {}} {
            error "strap net $net is in more than one row"
        }
        set first [lsearch $row [lindex $members 0]]
        if {[lrange $row $first [expr {$first + [llength $members] - 1}]] ne $members} {
            error "the devices on strap net $net are not neighbours in their row"
        }
        set found [lmap instance $members {dict get $row_placement placed $instance gate}]
    }
    if {$found eq {}} {
        error "strap net $net is on no device"
    }
    return $found
}

# A strap joins the gate bars of neighbouring devices in one row on metal2, so
# that a sensitive gate net never runs in a channel beside other tracks. The
# outer devices are taken up at the ends of their bars that face the others,
# which keeps the strap as short as the gap between them.
proc menkar::draw::straps {straps rows devices placement} {
    set drawn {}
    foreach net $straps {
        set found [menkar::draw::members $net $rows $devices $placement]
        set ys [lsort -unique [lmap gate $found {lindex $gate 2}]]
        if {[llength $ys] != 1} {
            error "the gate bars of strap net $net are not level"
        }
        set y [lindex $ys 0]

        set last [expr {[llength $found] - 1}]
        set xs {}
        set index -1
        foreach gate $found {
            incr index
            lassign $gate x1 x2
            set x [expr {($x1 + $x2) / 2}]
            if {$last > 0 && $index == 0} {
                set x [expr {$x2 - 40}]
            } elseif {$last > 0 && $index == $last} {
                set x [expr {$x1 + 40}]
            }
            menkar::draw::via1 $x $y horizontal
            lappend xs $x
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        menkar::draw::rect metal2 [expr {$x1 - 32}] [expr {$y - 28}] [expr {$x2 + 32}] [expr {$y + 28}]
        dict set drawn $net [list $x1 $y]
    }
    return $drawn
}

# Port labels on the first track of each port net, in port order, or on its strap
proc menkar::draw::labels {ports nets channels strapped} {
    set trunks [dict get $nets trunks]
    set index 0
    foreach port $ports {
        incr index
        set done 0
        if {[dict exists $strapped $port]} {
            lassign [dict get $strapped $port] x y
            box values ${x}i [expr {$y - 28}]i ${x}i [expr {$y + 28}]i
            label $port c metal2
            port make $index
            continue
        }
        foreach row_tracks [dict get $channels tracks] row_stubs [dict get $channels stubs] {
            if {![dict exists $row_tracks $port]} continue
            lassign [dict get $row_tracks $port] track_y h
            set xs [dict get $row_stubs $port]
            if {[dict exists $trunks $port]} {
                lappend xs [lindex [dict get $trunks $port] 0]
            }
            set x [tcl::mathfunc::min {*}$xs]
            box values ${x}i [expr {$track_y - $h / 2}]i ${x}i [expr {$track_y + $h / 2}]i
            label $port c metal2
            port make $index
            set done 1
            break
        }
        if {!$done} {
            error "port $port is on no device"
        }
    }
}

proc menkar::draw::cell {name ports rows devices {straps {}}} {
    set generated [menkar::draw::devices $devices]
    load $name
    box values 0i 0i 0i 0i

    set nets [menkar::draw::nets $rows $devices [dict get $generated power] $straps]
    set placement [menkar::draw::placement $rows $devices $generated $nets]
    set channels [menkar::draw::channels $rows $devices $generated $nets $placement]
    menkar::draw::trunks $nets $channels
    set strapped [menkar::draw::straps $straps $rows $devices $placement]
    menkar::draw::labels $ports $nets $channels $strapped

    # GDS
    select top cell
    file mkdir [file join build gds]
    gds write [file join build gds $name.gds]
    save [file join build magic $name]
}
