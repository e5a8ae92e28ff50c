# Magic layout of a menkar cell: kit devices in rows, routed channels between them

namespace eval menkar::draw {
    # Lengths are in Magic internal units of 5 nm
    variable per_um 200

    variable models {
        nfet sky130::sky130_fd_pr__nfet_g5v0d10v5
        pfet sky130::sky130_fd_pr__pfet_g5v0d10v5
    }

    # Device pitch and wiring widths. A row drawn upside down holds the
    # devices of one sensitive net, which runs along it, so they stand
    # closer: 0.4 um apart, 0.1 um more than a pfet's diffusion needs from
    # the next nfet's tap ring (diff/tap.20), and two pfets just at the 2 um
    # that their thick-oxide n-wells need (nwell.8).
    variable device_gap 500
    variable flipped_gap 80
    variable flipped_well_gap 400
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
    set tap {viagb 100}
    if {[dict exists $device tap_contacts]} {
        switch -- [dict get $device tap_contacts] {
            top {set tap {viagb 0 viagt 100}}
            bottom {}
            default {error "tap_contacts '[dict get $device tap_contacts]' is neither top nor bottom"}
        }
    }
    set cell [magic::gencell_makecell $model \
        w [dict get $device w] l [dict get $device l] nf [dict get $device nf] \
        m 1 guard 1 {*}$tap topc 1 botc $bottom]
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

# Geometry of a device cell turned upside down about its origin
proc menkar::draw::flip {shape} {
    lassign [dict get $shape extent] x1 y1 x2 y2
    dict set shape extent [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]]
    dict set shape stripes [lmap stripe [dict get $shape stripes] {
        lassign $stripe x y1 y2
        list $x [expr {-$y2}] [expr {-$y1}]
    }]
    foreach key {gate ring} {
        lassign [dict get $shape $key] x1 y1 x2 y2
        dict set shape $key [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]]
    }
    return $shape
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
proc menkar::draw::place {instance cell x y width {strapped 0} {flipped 0} {short {}}} {
    variable shapes
    variable strip_inset
    set shape [dict get $shapes $cell]
    if {$flipped} {
        set shape [menkar::draw::flip $shape]
    }
    lassign [dict get $shape extent] ex1 ey1 ex2 ey2
    set ox [expr {$x + ($width - ($ex2 - $ex1)) / 2 - $ex1}]
    set oy [expr {$y - $ey1}]
    if {[cellname list exists $cell] eq "0"} {
        error "device cell $cell of $instance is not in memory"
    }
    box values 0i 0i 0i 0i
    if {$flipped} {
        getcell $cell v child 0 0 parent ${ox}i ${oy}i
    } else {
        getcell $cell child 0 0 parent ${ox}i ${oy}i
    }
    identify $instance

    lassign [menkar::draw::shift [dict get $shape extent] $ox $oy] - by1 - by2
    set strip [list [expr {$x + $strip_inset}] [expr {$x + $width - $strip_inset}]]
    lassign [menkar::draw::bars $instance $shape $ox $oy $strip $short $flipped] drain_y source_y drain_span source_span
    set drain_strip [expr {"drain" in $short ? $drain_span : $strip}]
    set source_strip [expr {"source" in $short ? $source_span : $strip}]
    set gate [menkar::draw::gate [menkar::draw::shift [dict get $shape gate] $ox $oy] $strip $strapped $flipped]

    # Tap ring via sits on the upper half of the ring's metal1 edge, or on
    # its lower half on a device drawn upside down
    lassign [menkar::draw::shift [dict get $shape ring] $ox $oy] rx1 ry1 rx2 ry2
    set bulk_y [expr {$flipped ? $ry1 + 26 : $ry2 - 26}]
    menkar::draw::via1 [expr {($rx1 + $rx2) / 2}] $bulk_y horizontal
    menkar::draw::rect metal2 [lindex $strip 0] [expr {$bulk_y - 28}] [lindex $strip 1] [expr {$bulk_y + 28}]

    return [dict create extent [list $x $by1 [expr {$x + $width}] $by2] \
        drain [linsert $drain_strip end $drain_y] \
        source [linsert $source_strip end $source_y] \
        gate $gate \
        bulk [linsert $strip end $bulk_y]]
}

# Drain and source bars across the stripes, drain on even stripes and source
# on odd ones. Returns the heights of the two bars.
proc menkar::draw::bars {instance shape ox oy strip {short {}} {flipped 0}} {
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
    # The rail of a short net runs above a device drawn upside down, so the
    # short bar takes the upper height and its stub crosses no other bar. A
    # device with the short net on both sides has the one upper bar.
    if {$flipped && $short eq "source"} {
        lassign [list $source_y $drain_y] drain_y source_y
    } elseif {[llength $short] == 2} {
        set source_y $drain_y
    }
    # A short bar covers only its own stripes, for a net that must carry as
    # little wiring as it can. Drain and source both short span every stripe,
    # so that one stub reaches both.
    set spans {}
    foreach role {drain source} bar_y [list $drain_y $source_y] parity {0 1} {
        if {$role eq "source" && [llength $short] == 2} {
            lappend spans [lindex $spans 0]
            break
        }
        set x1 $strip_x1
        set x2 $strip_x2
        if {$role in $short} {
            set xs {}
            set index 0
            foreach stripe [dict get $shape stripes] {
                if {$index % 2 == $parity || [llength $short] == 2} {
                    lappend xs [expr {[lindex $stripe 0] + $ox}]
                }
                incr index
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 40}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 40}]
        }
        menkar::draw::rect metal2 $x1 [expr {$bar_y - $height / 2}] $x2 [expr {$bar_y + $height / 2}]
        lappend spans [list $x1 $x2]
    }

    set index 0
    foreach stripe [dict get $shape stripes] {
        set sx [expr {[lindex $stripe 0] + $ox}]
        menkar::draw::via1 $sx [expr {$index % 2 == 0 ? $drain_y : $source_y}] vertical
        incr index
    }
    if {$short eq {}} {
        return [list $drain_y $source_y]
    }
    return [list $drain_y $source_y {*}$spans]
}

# Gate contacts joined by one metal1 bar, taken up to a metal2 strip across the
# slot. A strapped gate has no strip, which would run beside the drain bar over
# the whole slot, and its bar is the narrowest metal1 along the top of the
# contacts, as far from the drain and source columns as it can be. The strap
# brings its own vias.
proc menkar::draw::gate {gate strip strapped {flipped 0}} {
    lassign $gate gx1 gy1 gx2 gy2
    # The bar keeps to the side of the contacts that faces the device, which
    # is the top one on a device drawn upside down
    if {$flipped} {
        set gy1 [expr {$gy2 - 80}]
    }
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

# Nets of each channel, and trunks at the left for nets in more than one.
# Clock nets, where a cell has them, take the bottom of each channel below a
# track of the shield net, and their trunks stand right of the power trunks,
# so that no other net runs beside a clock on one layer.
proc menkar::draw::nets {rows devices power straps {forced {}} {clocks {}} {shield {}}} {
    variable device_gap
    variable stub_width
    variable power_height
    variable trunk_space
    if {$clocks ne {} && $shield ni $power} {
        error "the shield net '$shield' of the clock tracks is no power net of the cell"
    }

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
        set signals [lmap net $nets {expr {$net in $power || $net in $clocks ? [continue] : $net}}]
        set row_clocks [lmap net $clocks {expr {$net in $nets ? $net : [continue]}}]
        if {$row_clocks ne {}} {
            lappend row_nets [concat $first $signals [list shield:$shield] $row_clocks]
        } else {
            lappend row_nets [concat $first $signals]
        }
    }

    # Trunk columns, the clocks' last
    set channels {}
    foreach nets $row_nets {
        foreach net $nets {
            if {[string match shield:* $net]} continue
            dict incr channels $net
        }
    }
    if {$clocks ne {}} {
        set ordered {}
        foreach group [list [lmap net [dict keys $channels] {expr {$net in $power || $net in $clocks ? [continue] : $net}}] \
                           [lmap net [dict keys $channels] {expr {$net in $power ? $net : [continue]}}] \
                           [lmap net $clocks {expr {[dict exists $channels $net] ? $net : [continue]}}]] {
            foreach net $group {
                dict set ordered $net [dict get $channels $net]
            }
        }
        set channels $ordered
    }
    set trunks {}
    set x $trunk_space
    dict for {net count} $channels {
        if {$count < 2 && $net ni $forced} continue
        set width [expr {$net in $power ? $power_height : $stub_width}]
        dict set trunks $net [list [expr {$x + $width / 2}] $width]
        incr x [expr {$width + $trunk_space}]
    }
    return [dict create rows $row_nets trunks $trunks left [expr {$x + $device_gap}] straps $straps]
}

# The net of a channel track: its own, or the shield's net
proc menkar::draw::track_net {key} {
    if {[string match shield:* $key]} {
        return [string range $key 7 end]
    }
    return $key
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

# Space after a device in its row. A row drawn upside down holds the devices
# of one sensitive net and stands closer.
proc menkar::draw::gap {devices row instance upside_down} {
    variable device_gap
    variable flipped_gap
    variable flipped_well_gap
    if {!$upside_down} {
        return $device_gap
    }
    set next [lindex $row [expr {[lsearch -exact $row $instance] + 1}]]
    set wells [expr {[dict get $devices $instance type] eq "pfet"
        && $next ne {} && [dict get $devices $next type] eq "pfet"}]
    return [expr {$wells ? $flipped_well_gap : $flipped_gap}]
}

# Width of a row from the left edge of its first slot to the right edge of its last
proc menkar::draw::row_width {row devices generated upside_down} {
    set width 0
    foreach instance $row {
        set cell [dict get $generated cells $instance]
        incr width [menkar::draw::slot $cell [dict get $devices $instance nets]]
        if {$instance ne [lindex $row end]} {
            incr width [menkar::draw::gap $devices $row $instance $upside_down]
        }
    }
    return $width
}

# Rows from the top, each device in its slot and each row above its channel.
# A row starts at the left of the cell unless starts gives its own left edge.
proc menkar::draw::placement {rows devices generated nets {flipped {}} {short_nets {}} {starts {}}} {
    variable shapes
    set cells [dict get $generated cells]
    set power [dict get $generated power]
    set y 0
    set placement {}
    set index -1
    foreach row $rows row_nets [dict get $nets rows] {
        incr index
        set upside_down [expr {$index in $flipped}]
        set height 0
        foreach instance $row {
            lassign [dict get $shapes [dict get $cells $instance] extent] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
        }
        set bottom [expr {$y - $height}]

        set x [expr {[dict exists $starts $index] ? [dict get $starts $index] : [dict get $nets left]}]
        set placed {}
        foreach instance $row {
            set cell [dict get $cells $instance]
            set device_nets [dict get $devices $instance nets]
            set width [menkar::draw::slot $cell $device_nets]
            set strapped [expr {[lindex $device_nets 1] in [dict get $nets straps]}]
            set short {}
            foreach role {drain source} position {0 2} {
                if {[lindex $device_nets $position] in $short_nets} {
                    lappend short $role
                }
            }
            if {[llength $short] == 2 && [lindex $device_nets 0] ne [lindex $device_nets 2]} {
                error "device $instance has two short nets, [lindex $device_nets 0] and [lindex $device_nets 2]"
            }
            set terminals [menkar::draw::place $instance $cell $x $bottom $width $strapped $upside_down $short]
            set gap [menkar::draw::gap $devices $row $instance $upside_down]
            set x [expr {[lindex [dict get $terminals extent] 2] + $gap}]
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

    # Metal2 tracks with vias to stubs and trunks. A shield track runs from
    # its net's trunk past the ends of every track below it.
    foreach row_tracks $tracks row_stubs $stubs {
        set spans {}
        dict for {key track} $row_tracks {
            set net [menkar::draw::track_net $key]
            set xs [expr {$key eq $net ? [dict get $row_stubs $net] : {}}]
            set half [expr {$stub_width / 2}]
            if {[dict exists $trunks $net]} {
                lassign [dict get $trunks $net] trunk_x width
                lappend xs $trunk_x
                set half [expr {max($half, $width / 2)}]
            }
            if {$xs eq {}} {
                error "the shield track of $net has no trunk to join"
            }
            dict set spans $key [list [expr {[tcl::mathfunc::min {*}$xs] - $half - $track_overhang}] \
                                     [expr {[tcl::mathfunc::max {*}$xs] + $half + $track_overhang}]]
        }
        set shield {}
        dict for {key span} $spans {
            if {[string match shield:* $key]} {
                set shield $key
            } elseif {$shield ne {}} {
                lassign [dict get $spans $shield] x1 x2
                dict set spans $shield [list [expr {min($x1, [lindex $span 0])}] [expr {max($x2, [lindex $span 1])}]]
            }
        }
        dict for {key track} $row_tracks {
            lassign $track track_y h
            lassign [dict get $spans $key] x1 x2
            menkar::draw::rect metal2 $x1 [expr {$track_y - $h / 2}] $x2 [expr {$track_y + $h / 2}]
            if {$key ne [menkar::draw::track_net $key]} continue
            foreach stub_x [dict get $row_stubs $key] {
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
            foreach key [list $net shield:$net] {
                if {![dict exists $row_tracks $key]} continue
                lassign [dict get $row_tracks $key] track_y h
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

# A port label on the first track of the port's net, at its leftmost stub or
# trunk. Returns 0 where no channel holds the net.
proc menkar::draw::track_label {port index nets channels} {
    set trunks [dict get $nets trunks]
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
        return 1
    }
    return 0
}

# Port labels on the first track of each port net, in port order, or on its strap
proc menkar::draw::labels {ports nets channels strapped} {
    set index 0
    foreach port $ports {
        incr index
        if {[dict exists $strapped $port]} {
            lassign [dict get $strapped $port] x y
            box values ${x}i [expr {$y - 28}]i ${x}i [expr {$y + 28}]i
            label $port c metal2
            port make $index
            continue
        }
        if {![menkar::draw::track_label $port $index $nets $channels]} {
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

# MIM arrays

namespace eval menkar::draw {
    variable mim_model sky130::sky130_fd_pr__cap_mim_m3_1

    # The kit's least side of a cap_mim_m3_1 plate in um, and how near a whole
    # count of units a value must come, in units
    variable mim_least 2.0
    variable mim_whole 0.01

    # Gap between the metal3 plates of neighbouring units, as in the kit's own
    # arrays, and the least distance from a MIM plate to metal3 of another net
    # (capm.11 in Magic's rules is 1.34 um), with a little to spare
    variable mim_gap 240
    variable mim_clearance 280

    # Metal3 tracks in the channels, metal4 stubs to them
    variable mim_track_height 80
    variable mim_track_space 60
    variable mim_stub_width 80

    # Height of the metal4 short from a dummy's top plate to its own
    # bottom-plate contact, and of its tie to the ring
    variable mim_short_height 200
}

# Unit counts of the capacitors, refused unless every value is a whole number
# of units of the unit capacitance, and the unit is one that the kit draws
proc menkar::draw::mim_counts {capacitors unit} {
    variable mim_least
    variable mim_whole
    foreach key {side c} {
        if {![dict exists $unit $key]} {
            error "the MIM unit has no $key"
        }
        if {![string is double -strict [dict get $unit $key]] || [dict get $unit $key] <= 0} {
            error "the MIM unit has $key '[dict get $unit $key]', not a positive number"
        }
    }
    set side [dict get $unit side]
    if {$side < $mim_least} {
        error "a MIM unit of $side um is under the kit's least side of $mim_least um"
    }
    set count [dict size $capacitors]
    if {$count != 2 && $count != 4} {
        error "a MIM array is drawn for two or four capacitors, not $count"
    }
    set counts {}
    dict for {name capacitor} $capacitors {
        foreach key {value top bottom} {
            if {![dict exists $capacitor $key]} {
                error "capacitor $name has no $key"
            }
        }
        set value [dict get $capacitor value]
        if {![string is double -strict $value] || $value <= 0} {
            error "capacitor $name has value '$value', not a positive number"
        }
        set units [expr {$value / [dict get $unit c]}]
        set whole [expr {round($units)}]
        if {$whole < 1 || abs($units - $whole) > $mim_whole} {
            error [format "capacitor %s of %.4g F is %.4f units of %.4g F, not a whole number" \
                $name $value $units [dict get $unit c]]
        }
        dict set counts $name $whole
    }
    return $counts
}

# Common-centroid placement in column segments. Each capacitor takes one
# column in each half of the array, its units at the top of one and at the
# bottom of the other, which is the first turned through half a turn about
# the array's centre. A column thus holds two capacitors, one from the top
# and one from the bottom, each reaching its own end of the column, and the
# array has as many columns as capacitors. A column holds twice the half of
# the largest count; a capacitor with fewer units leaves dummies between its
# units and the other capacitor's, which only the outermost columns may hold,
# as they are tied sideways to the ring. Capacitors whose top plate is a
# joined net take the two middle columns.
# Returns rows, columns and the capacitor of each cell ({} for a dummy).
proc menkar::draw::mim_placement {counts capacitors joined} {
    set names [dict keys $counts]
    set largest [tcl::mathfunc::max {*}[dict values $counts]]
    set half [expr {($largest + 1) / 2}]
    set rows [expr {2 * $half}]
    set columns [llength $names]

    # Middle columns first: the joined capacitors, or else the full ones
    set middle [lmap name $names {expr {[dict get $capacitors $name top] in $joined ? $name : [continue]}}]
    if {$middle ne {} && [llength $middle] != 2 && [llength $middle] != $columns} {
        error "the joined net [join $joined {, }] is the top plate of [join $middle {, }], not of two capacitors"
    }
    if {$middle eq {} || [llength $middle] == $columns} {
        set sorted [lsort -integer -decreasing -index 1 [lmap name $names {list $name [dict get $counts $name]}]]
        set middle [lmap item [lrange $sorted 0 1] {lindex $item 0}]
    }
    set outer [lmap name $names {expr {$name in $middle ? [continue] : $name}}]
    if {$columns == 2} {
        set order $middle
    } else {
        set order [concat [lindex $outer 0] [lindex $middle 0]]
        set partner [dict create [lindex $middle 0] [lindex $middle 1] [lindex $outer 0] [lindex $outer 1]]
    }
    if {$columns == 2} {
        set partner [dict create [lindex $middle 0] [lindex $middle 1]]
    }
    foreach name $middle {
        if {$columns == 4 && [dict get $counts $name] != $rows} {
            error "capacitor $name of [dict get $counts $name] units cannot take a middle column of $rows"
        }
    }

    # Left half: column j takes name at the top and its partner at the bottom;
    # the right half is the left turned about the centre
    set cells {}
    for {set j 0} {$j < $columns / 2} {incr j} {
        set top_name [lindex $order $j]
        set bottom_name [dict get $partner $top_name]
        set mirror [expr {$columns - 1 - $j}]
        foreach {name column from} [list $top_name $j top $bottom_name $j bottom \
                                        $bottom_name $mirror top $top_name $mirror bottom] {
            set count [dict get $counts $name]
            # the larger share of an odd count goes to the left half
            set share [expr {$column < $columns / 2 ? ($count + 1) / 2 : $count / 2}]
            for {set k 0} {$k < $half} {incr k} {
                set r [expr {$from eq "top" ? $k : $rows - 1 - $k}]
                dict set cells [list $r $column] [expr {$k < $share ? $name : {}}]
            }
        }
    }
    return [dict create rows $rows columns $columns cells $cells]
}

# Geometry of a generated MIM unit: the metal3 plate, the MIM plate (capm),
# the metal4 top plate and the metal4 column of the bottom-plate contact
# Generating and measuring a unit loads it for editing, so the first call
# for a side comes before the cell that places it is loaded
proc menkar::draw::mim_unit {side} {
    variable mim_model
    variable mim_cells
    variable shapes
    if {[info exists mim_cells] && [dict exists $mim_cells $side]} {
        return [dict get $mim_cells $side]
    }
    set cell [magic::gencell_makecell $mim_model w $side l $side nx 1 ny 1]
    dict set mim_cells $side $cell
    if {![dict exists $shapes $cell]} {
        set layers [menkar::draw::layers $cell]
        set shape {}
        foreach {key names} {plate {metal3} capm {mimcap mimcapcontact}} {
            set box {}
            foreach name $names {
                if {[dict exists $layers $name]} {
                    foreach r [dict get $layers $name] {
                        set box [menkar::draw::union $box $r]
                    }
                }
            }
            dict set shape $key $box
        }
        set top {}
        set contact {}
        lassign [dict get $shape capm] - - capm_x2 -
        foreach r [dict get $layers metal4] {
            if {[lindex $r 0] < $capm_x2} {
                set top [menkar::draw::union $top $r]
            } else {
                set contact [menkar::draw::union $contact $r]
            }
        }
        if {$top eq {} || $contact eq {} || [dict get $shape capm] eq {}} {
            error "MIM unit $cell has no plates where expected"
        }
        dict set shape top $top
        dict set shape contact $contact
        dict set shapes $cell $shape
    }
    return $cell
}

# A box of a unit placed at x y, mirrored left to right when asked
proc menkar::draw::mim_box {box x y mirrored} {
    lassign $box x1 y1 x2 y2
    if {$mirrored} {
        return [list [expr {$x - $x2}] [expr {$y + $y1}] [expr {$x - $x1}] [expr {$y + $y2}]]
    }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# Via3 as Magic draws it: the 0.2 um cut with its 0.06 um surround
proc menkar::draw::via3 {x y} {
    menkar::draw::rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

# The trunks of an array drawn alone: one metal4 column a net, left to right
proc menkar::draw::mim_trunks {nets dummy} {
    variable trunk_space
    variable stub_width
    variable power_height
    set trunks {}
    set x $trunk_space
    foreach net $nets {
        set width [expr {$net eq $dummy ? $power_height : $stub_width}]
        dict set trunks $net [list [expr {$x + $width / 2}] $width]
        incr x [expr {$width + $trunk_space}]
    }
    return [list $trunks $x]
}

# The x of the joined line of an array of so many columns with its left edge at x0
proc menkar::draw::mim_middle {columns unit x0} {
    variable shapes
    variable mim_gap
    lassign [dict get $shapes [menkar::draw::mim_unit [dict get $unit side]] plate] px1 - px2 -
    set pitch [expr {$px2 - $px1 + $mim_gap}]
    set half [expr {$columns / 2}]
    return [expr {(2 * ($x0 - $px1) + (2 * $half + 1) * $pitch) / 2}]
}

# A MIM array in common centroid with a ring of dummy units, its left edge
# at x0 and its top edge (its bottom edge with anchor bottom) at y0. The left
# half is mirrored, so that the middle columns face each other with their top
# plates and every bottom-plate contact faces out. The end unit of each
# column segment takes its top plate and contact on metal4 stubs to metal3
# tracks in a channel above or below the core, and the tracks end on the
# metal4 trunks that the caller places (net {x width}). The top plates of a
# joined net form one metal4 plate over the middle columns, with one line down
# the middle from edge to edge between dummy top plates. Dummies are shorted,
# top plate to contact, and tied to the dummy net, except the four ring units
# beside the line, which take the bottom-plate nets of the core units next to
# them. Returns the extent, the trunks, the lines and the two bottom flanks.
proc menkar::draw::mim_array {capacitors unit dummy joined x0 y0 trunks {anchor top}} {
    variable shapes
    variable mim_gap
    variable mim_clearance
    variable mim_track_height
    variable mim_track_space
    variable mim_stub_width
    variable mim_short_height
    variable track_overhang

    set counts [menkar::draw::mim_counts $capacitors $unit]
    set placed [menkar::draw::mim_placement $counts $capacitors $joined]
    set rows [dict get $placed rows]
    set columns [dict get $placed columns]
    set cells [dict get $placed cells]

    set cell [menkar::draw::mim_unit [dict get $unit side]]
    set shape [dict get $shapes $cell]
    lassign [dict get $shape plate] px1 py1 px2 py2
    lassign [dict get $shape capm] cx1 cy1 cx2 cy2
    set width [expr {$px2 - $px1}]
    set height [expr {$py2 - $py1}]
    set pitch [expr {$width + $mim_gap}]
    set row_pitch [expr {$height + $mim_gap}]
    set half_stub [expr {$mim_stub_width / 2}]

    set nets_of {}
    dict for {position name} $cells {
        if {$name eq {}} {
            dict set nets_of $position [list $dummy $dummy]
        } else {
            dict set nets_of $position [list [dict get $capacitors $name top] [dict get $capacitors $name bottom]]
        }
    }

    # Column centres, ring columns -1 and columns, with the mirrored half
    set half [expr {$columns / 2}]
    set centre_x {}
    set mirrored {}
    for {set c -1} {$c <= $columns} {incr c} {
        dict set centre_x $c [expr {$x0 - $px1 + ($c + 1) * $pitch}]
        dict set mirrored $c [expr {$c < $half}]
    }
    set middle_x [menkar::draw::mim_middle $columns $unit $x0]

    # Stubs into each channel: net, x and the part of the end unit it leaves
    set stubs {top {} bottom {}}
    foreach side {top bottom} {
        set r [expr {$side eq "top" ? 0 : $rows - 1}]
        for {set c 0} {$c < $columns} {incr c} {
            lassign [dict get $nets_of [list $r $c]] top bottom
            set m [dict get $mirrored $c]
            lassign [menkar::draw::mim_box [dict get $shape top] [dict get $centre_x $c] 0 $m] tx1 - tx2 -
            lassign [menkar::draw::mim_box [dict get $shape contact] [dict get $centre_x $c] 0 $m] kx1 - kx2 -
            if {$top ni $joined} {
                dict lappend stubs $side [list $top [expr {($tx1 + $tx2) / 2}] top]
            }
            dict lappend stubs $side [list $bottom [expr {($kx1 + $kx2) / 2}] contact]
        }
    }
    # The ring's left column reaches the dummy net in the top channel
    set ring_left [lindex [menkar::draw::mim_box [dict get $shape contact] [dict get $centre_x -1] 0 1] 0]
    set ring_x [expr {$ring_left + ([lindex [dict get $shape contact] 2] - [lindex [dict get $shape contact] 0]) / 2}]
    dict lappend stubs top [list $dummy $ring_x ring]

    # Tracks of the two channels, both as deep as the deeper one
    set channel_nets {}
    set deepest 1
    foreach side {top bottom} {
        set nets {}
        foreach stub [dict get $stubs $side] {
            if {[lindex $stub 0] ni $nets} {
                lappend nets [lindex $stub 0]
            }
        }
        dict set channel_nets $side $nets
        set deepest [expr {max($deepest, [llength $nets])}]
    }
    set track_pitch [expr {$mim_track_height + $mim_track_space}]
    set depth [expr {2 * $mim_clearance + $mim_track_height + ($deepest - 1) * $track_pitch}]

    # Row centres from the top: ring, channel, core rows, channel, ring
    set centre_y [dict create -1 [expr {-$py2}]]
    set first [expr {-$py2 + $cy1 - $depth - $cy2}]
    for {set r 0} {$r < $rows} {incr r} {
        dict set centre_y $r [expr {$first - $r * $row_pitch}]
    }
    dict set centre_y $rows [expr {[dict get $centre_y [expr {$rows - 1}]] + $cy1 - $depth - $cy2}]
    set lift [expr {$anchor eq "bottom" ? $y0 - ([dict get $centre_y $rows] + $py1) : $y0}]
    dict for {r y} $centre_y {
        dict set centre_y $r [expr {$y + $lift}]
    }

    # Track heights: the top channel's tracks from the core upwards, the
    # bottom channel's from the core downwards, so that each stub crosses
    # only the tracks nearer the core than its own
    set tracks {}
    foreach side {top bottom} {
        if {$side eq "top"} {
            set y [expr {[dict get $centre_y 0] + $cy2 + $mim_clearance + $mim_track_height / 2}]
            set step $track_pitch
        } else {
            set y [expr {[dict get $centre_y [expr {$rows - 1}]] + $cy1 - $mim_clearance - $mim_track_height / 2}]
            set step [expr {-$track_pitch}]
        }
        set row_tracks {}
        foreach net [dict get $channel_nets $side] {
            dict set row_tracks $net $y
            incr y $step
        }
        dict set tracks $side $row_tracks
    }

    # Centroid of each capacitor against the array's centre, within half a
    # unit's side on each axis
    set all_x 0.0
    set all_y 0.0
    set sums {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            lassign [menkar::draw::mim_box [dict get $shape capm] [dict get $centre_x $c] [dict get $centre_y $r] [dict get $mirrored $c]] a1 b1 a2 b2
            set ux [expr {($a1 + $a2) / 2.0}]
            set uy [expr {($b1 + $b2) / 2.0}]
            set all_x [expr {$all_x + $ux}]
            set all_y [expr {$all_y + $uy}]
            set name [dict get $cells [list $r $c]]
            if {$name ne {}} {
                dict lappend sums $name [list $ux $uy]
            }
        }
    }
    set mean_x [expr {$all_x / ($rows * $columns)}]
    set mean_y [expr {$all_y / ($rows * $columns)}]
    set limit [expr {($cx2 - $cx1) / 2.0}]
    dict for {name points} $sums {
        set sx 0.0
        set sy 0.0
        foreach point $points {
            set sx [expr {$sx + [lindex $point 0]}]
            set sy [expr {$sy + [lindex $point 1]}]
        }
        set dx [expr {$sx / [llength $points] - $mean_x}]
        set dy [expr {$sy / [llength $points] - $mean_y}]
        if {abs($dx) > $limit || abs($dy) > $limit} {
            error [format "capacitor %s has its centroid %.2f um and %.2f um from the array's centre" \
                $name [expr {$dx / 200.0}] [expr {$dy / 200.0}]]
        }
    }

    # Units, with every dummy shorted from its top plate to its contact
    set units {}
    set count 0
    set spare 0
    for {set r -1} {$r <= $rows} {incr r} {
        for {set c -1} {$c <= $columns} {incr c} {
            set ring [expr {$r < 0 || $r == $rows || $c < 0 || $c == $columns}]
            set name [expr {$ring ? {} : [dict get $cells [list $r $c]]}]
            if {$ring} {
                set instance ring_[incr count]
            } elseif {$name eq {}} {
                set instance dummy_[incr spare]
            } else {
                set index [expr {[dict exists $units $name] ? [llength [dict get $units $name]] + 1 : 1}]
                set instance ${name}_$index
            }
            set x [dict get $centre_x $c]
            set y [dict get $centre_y $r]
            set m [dict get $mirrored $c]
            box values 0i 0i 0i 0i
            if {$m} {
                getcell $cell child 0 0 parent ${x}i ${y}i h
            } else {
                getcell $cell child 0 0 parent ${x}i ${y}i
            }
            identify $instance
            if {$name ne {}} {
                dict lappend units $name [list $x $y]
                continue
            }
            lassign [menkar::draw::mim_box [dict get $shape top] $x $y $m] tx1 - tx2 -
            lassign [menkar::draw::mim_box [dict get $shape contact] $x $y $m] kx1 - kx2 -
            set h [expr {$mim_short_height / 2}]
            if {$m} {
                menkar::draw::rect metal4 $kx1 [expr {$y - $h}] $tx1 [expr {$y + $h}]
            } else {
                menkar::draw::rect metal4 $tx2 [expr {$y - $h}] $kx2 [expr {$y + $h}]
            }

            # A dummy of the core lies in an outermost column, beside the ring,
            # and is tied to the ring unit beside it, plate and contact
            if {!$ring} {
                if {$c != 0 && $c != $columns - 1} {
                    error "a dummy of the core at row $r, column $c is not beside the ring"
                }
                set beside [expr {$c == 0 ? -1 : $columns}]
                set other [menkar::draw::mim_box [dict get $shape top] [dict get $centre_x $beside] $y $m]
                set plate [menkar::draw::mim_box [dict get $shape plate] $x $y $m]
                set ring_plate [menkar::draw::mim_box [dict get $shape plate] [dict get $centre_x $beside] $y $m]
                if {$c == 0} {
                    menkar::draw::rect metal4 [lindex $other 2] [expr {$y - $h}] $kx1 [expr {$y + $h}]
                    menkar::draw::rect metal3 [lindex $ring_plate 2] [lindex $plate 1] [lindex $plate 0] [lindex $plate 3]
                } else {
                    menkar::draw::rect metal4 $kx2 [expr {$y - $h}] [lindex $other 0] [expr {$y + $h}]
                    menkar::draw::rect metal3 [lindex $plate 2] [lindex $plate 1] [lindex $ring_plate 0] [lindex $plate 3]
                }
            }
        }
    }

    # Segments: plates, top plates and contacts joined across the gaps
    for {set c 0} {$c < $columns} {incr c} {
        set m [dict get $mirrored $c]
        set x [dict get $centre_x $c]
        for {set r 0} {$r < $rows - 1} {incr r} {
            set a [dict get $cells [list $r $c]]
            set b [dict get $cells [list [expr {$r + 1}] $c]]
            if {$a eq {} || $b eq {}} continue
            set y_low [expr {[dict get $centre_y [expr {$r + 1}]] + $py2}]
            set y_high [expr {[dict get $centre_y $r] + $py1}]
            lassign [dict get $nets_of [list $r $c]] top_a bottom_a
            lassign [dict get $nets_of [list [expr {$r + 1}] $c]] top_b bottom_b
            if {$bottom_a eq $bottom_b} {
                lassign [menkar::draw::mim_box [dict get $shape plate] $x 0 $m] x1 - x2 -
                menkar::draw::rect metal3 $x1 $y_low $x2 $y_high
                lassign [menkar::draw::mim_box [dict get $shape contact] $x 0 $m] x1 - x2 -
                menkar::draw::rect metal4 $x1 [expr {[dict get $centre_y [expr {$r + 1}]] + [lindex [dict get $shape contact] 3]}] \
                    $x2 [expr {[dict get $centre_y $r] + [lindex [dict get $shape contact] 1]}]
            }
            if {$top_a eq $top_b} {
                lassign [menkar::draw::mim_box [dict get $shape top] $x 0 $m] x1 - x2 -
                menkar::draw::rect metal4 $x1 [expr {[dict get $centre_y [expr {$r + 1}]] + [lindex [dict get $shape top] 3]}] \
                    $x2 [expr {[dict get $centre_y $r] + [lindex [dict get $shape top] 1]}]
            }
        }
    }

    # Flanks of the joined line: the ring units beside it in the top and
    # bottom rows take the bottom-plate net of the core unit next to them, so
    # that the line's coupling to them adds to the joined capacitors rather
    # than loading the joined net
    set flanks {}
    if {$joined ne {}} {
        foreach r [list -1 $rows] {
            set next [expr {$r < 0 ? 0 : $rows - 1}]
            foreach c [list [expr {$half - 1}] $half] {
                dict set flanks [list $r $c] [lindex [dict get $nets_of [list $next $c]] 1]
            }
        }
    }

    # Ring: metal3 between the plates of the top and bottom rows, but not to
    # the flanks, and metal4 down the contacts of the side columns
    foreach r [list -1 $rows] {
        set y [dict get $centre_y $r]
        for {set c -1} {$c < $columns} {incr c} {
            if {[dict exists $flanks [list $r $c]] || [dict exists $flanks [list $r [expr {$c + 1}]]]} continue
            lassign [menkar::draw::mim_box [dict get $shape plate] [dict get $centre_x $c] $y [dict get $mirrored $c]] - a1 a2 -
            lassign [menkar::draw::mim_box [dict get $shape plate] [dict get $centre_x [expr {$c + 1}]] $y [dict get $mirrored [expr {$c + 1}]]] b1 - - b2
            menkar::draw::rect metal3 $a2 $a1 $b1 $b2
        }
    }
    set top_y [expr {[dict get $centre_y -1] + $py2}]
    set bottom_y [expr {[dict get $centre_y $rows] + $py1}]
    lassign [dict get $shape contact] - ky1 - ky2
    foreach c [list -1 $columns] {
        lassign [menkar::draw::mim_box [dict get $shape contact] [dict get $centre_x $c] 0 [dict get $mirrored $c]] kx1 - kx2 -
        menkar::draw::rect metal4 $kx1 [expr {[dict get $centre_y $rows] + $ky1}] \
            $kx2 [expr {[dict get $centre_y -1] + $ky2}]
    }

    # Each flank's contact joins the contact of the core unit next to it by a
    # metal4 column across the channel. The flanks part the ring in both
    # rows, so a metal2 jumper under the top row joins its two halves, with a
    # via in the contact part of the plate of each unit beside the flanks.
    dict for {position net} $flanks {
        lassign $position r c
        lassign [menkar::draw::mim_box [dict get $shape contact] [dict get $centre_x $c] 0 [dict get $mirrored $c]] kx1 - kx2 -
        if {$r < 0} {
            set y1 [expr {[dict get $centre_y 0] + $ky2}]
            set y2 [expr {[dict get $centre_y -1] + $ky1}]
        } else {
            set y1 [expr {[dict get $centre_y $rows] + $ky2}]
            set y2 [expr {[dict get $centre_y [expr {$rows - 1}]] + $ky1}]
        }
        menkar::draw::rect metal4 $kx1 $y1 $kx2 $y2
    }
    if {$flanks ne {}} {
        set y [dict get $centre_y -1]
        set xs {}
        foreach c [list [expr {$half - 2}] [expr {$half + 1}]] {
            lassign [menkar::draw::mim_box [dict get $shape capm] [dict get $centre_x $c] 0 [dict get $mirrored $c]] cx1 - cx2 -
            lassign [menkar::draw::mim_box [dict get $shape contact] [dict get $centre_x $c] 0 [dict get $mirrored $c]] kx1 - kx2 -
            set x [expr {$kx1 > $cx2 ? ($cx2 + $kx1) / 2 : ($kx2 + $cx1) / 2}]
            menkar::draw::rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
            lappend xs $x
        }
        lassign [lsort -integer $xs] x1 x2
        menkar::draw::rect metal2 [expr {$x1 - 40}] [expr {$y - 28}] [expr {$x2 + 40}] [expr {$y + 28}]
    }

    # Stubs from the end units to their tracks
    set reach {}
    foreach side {top bottom} {
        set r [expr {$side eq "top" ? 0 : $rows - 1}]
        set y [dict get $centre_y $r]
        foreach stub [dict get $stubs $side] {
            lassign $stub net x kind
            set track_y [dict get $tracks $side $net]
            menkar::draw::via3 $x $track_y
            dict lappend reach [list $side $net] $x
            if {$kind eq "ring"} continue
            lassign [menkar::draw::mim_box [dict get $shape $kind] 0 $y 0] - start_low - start_high
            if {$side eq "top"} {
                menkar::draw::rect metal4 [expr {$x - $half_stub}] [expr {$start_high - 20}] \
                    [expr {$x + $half_stub}] [expr {$track_y + $mim_track_height / 2}]
            } else {
                menkar::draw::rect metal4 [expr {$x - $half_stub}] [expr {$track_y - $mim_track_height / 2}] \
                    [expr {$x + $half_stub}] [expr {$start_low + 20}]
            }
        }
    }

    # Tracks from the trunks to their last stub, and the trunks
    set spans {}
    foreach side {top bottom} {
        dict for {net track_y} [dict get $tracks $side] {
            if {![dict exists $trunks $net]} {
                error "the MIM array has no trunk for net $net"
            }
            lassign [dict get $trunks $net] trunk_x trunk_width
            set xs [dict get $reach [list $side $net]]
            set x1 [expr {$trunk_x - $trunk_width / 2 - $track_overhang}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + $half_stub + $track_overhang}]
            menkar::draw::rect metal3 $x1 [expr {$track_y - $mim_track_height / 2}] \
                $x2 [expr {$track_y + $mim_track_height / 2}]
            menkar::draw::via3 $trunk_x $track_y
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] high low
                dict set spans $net [list [expr {max($high, $track_y)}] [expr {min($low, $track_y)}]]
            } else {
                dict set spans $net [list $track_y $track_y]
            }
        }
    }
    set drawn {}
    dict for {net span} $spans {
        lassign [dict get $trunks $net] trunk_x trunk_width
        lassign $span high low
        set h [expr {$mim_track_height / 2}]
        menkar::draw::rect metal4 [expr {$trunk_x - $trunk_width / 2}] [expr {$low - $h}] \
            [expr {$trunk_x + $trunk_width / 2}] [expr {$high + $h}]
        dict set drawn $net [list $trunk_x $trunk_width $high $low]
    }

    # Joined top plates: one metal4 plate over both middle columns, and one
    # line of the least width down the middle from edge to edge, as it
    # crosses both channels
    set lines {}
    foreach net $joined {
        set a [expr {$half - 1}]
        foreach r [list 0 [expr {$rows - 1}]] {
            foreach c [list $a $half] {
                if {[lindex [dict get $nets_of [list $r $c]] 0] ne $net} {
                    error "joined net $net is not the top plate of both middle columns"
                }
            }
        }
        set left_top [menkar::draw::mim_box [dict get $shape top] [dict get $centre_x $a] 0 1]
        set right_top [menkar::draw::mim_box [dict get $shape top] [dict get $centre_x $half] 0 0]
        menkar::draw::rect metal4 [lindex $left_top 2] [expr {[dict get $centre_y [expr {$rows - 1}]] + [lindex [dict get $shape top] 1]}] \
            [lindex $right_top 0] [expr {[dict get $centre_y 0] + [lindex [dict get $shape top] 3]}]
        menkar::draw::rect metal4 [expr {$middle_x - 30}] $bottom_y [expr {$middle_x + 30}] $top_y
        dict set lines $net [list $middle_x $top_y $bottom_y]

        # Shields under the joined plate, where it spans the gap between the
        # middle columns: metal2 over each half of the core, tied by a via in
        # the left column's segment there to that segment's bottom plate, so
        # that the plate couples to the bottom plates in equal parts instead
        # of to the substrate
        set left_edge [lindex [menkar::draw::mim_box [dict get $shape plate] [dict get $centre_x $a] 0 1] 2]
        set right_edge [lindex [menkar::draw::mim_box [dict get $shape plate] [dict get $centre_x $half] 0 0] 0]
        set vias {}
        foreach {first last} [list 0 [expr {$rows / 2 - 1}] [expr {$rows / 2}] [expr {$rows - 1}]] {
            for {set r $first} {$r < $last} {incr r} {
                if {[dict get $cells [list $r $a]] eq [dict get $cells [list [expr {$r + 1}] $a]]} {
                    lappend vias [list $first $last [expr {([dict get $centre_y [expr {$r + 1}]] + $py2 + [dict get $centre_y $r] + $py1) / 2}]]
                    break
                }
            }
        }
        if {[llength $vias] == 2} {
            foreach via $vias {
                lassign $via first last via_y
                set x [expr {$left_edge - 40}]
                menkar::draw::rect via2 [expr {$x - 28}] [expr {$via_y - 28}] [expr {$x + 28}] [expr {$via_y + 28}]
                menkar::draw::rect metal2 [expr {$left_edge - 80}] [expr {[dict get $centre_y $last] + $py1}] \
                    [expr {$right_edge + 80}] [expr {[dict get $centre_y $first] + $py2}]
            }
        }
    }

    set x_left [expr {[dict get $centre_x -1] - $px2}]
    set x_right [expr {[dict get $centre_x $columns] + $px2}]
    # Bottom flanks, left to right: net, and a via place in the contact
    # part of the plate, on its lower edge
    set bottom_flanks {}
    foreach c [list [expr {$half - 1}] $half] {
        if {![dict exists $flanks [list $rows $c]]} continue
        lassign [menkar::draw::mim_box [dict get $shape capm] [dict get $centre_x $c] 0 [dict get $mirrored $c]] cx1 - cx2 -
        lassign [menkar::draw::mim_box [dict get $shape contact] [dict get $centre_x $c] 0 [dict get $mirrored $c]] kx1 - kx2 -
        set x [expr {$kx1 > $cx2 ? ($cx2 + $kx1) / 2 : ($kx2 + $cx1) / 2}]
        lappend bottom_flanks [list [dict get $flanks [list $rows $c]] $x $bottom_y]
    }
    return [dict create extent [list $x_left $bottom_y $x_right $top_y] trunks $drawn lines $lines \
        flanks $bottom_flanks]
}

# A MIM array drawn alone, each net labelled on its trunk and each joined net
# at the top of its line
proc menkar::draw::mim_cell {name capacitors unit dummy {joined {}}} {
    menkar::draw::mim_counts $capacitors $unit
    menkar::draw::mim_unit [dict get $unit side]
    load $name
    box values 0i 0i 0i 0i
    set nets {}
    dict for {capacitor about} $capacitors {
        foreach key {top bottom} {
            if {[dict exists $about $key] && [dict get $about $key] ni $nets && [dict get $about $key] ni $joined} {
                lappend nets [dict get $about $key]
            }
        }
    }
    if {$dummy ni $nets} {
        lappend nets $dummy
    }
    lassign [menkar::draw::mim_trunks $nets $dummy] trunks left
    set drawn [menkar::draw::mim_array $capacitors $unit $dummy $joined [expr {$left + 400}] 0 $trunks]

    set index 0
    dict for {net trunk} [dict get $drawn trunks] {
        lassign $trunk x width high
        box values ${x}i [expr {$high - 40}]i ${x}i [expr {$high + 40}]i
        label $net c metal4
        port make [incr index]
    }
    dict for {net line} [dict get $drawn lines] {
        lassign $line x top
        box values ${x}i [expr {$top - 80}]i ${x}i ${top}i
        label $net c metal4
        port make [incr index]
    }

    select top cell
    file mkdir [file join build gds]
    gds write [file join build gds $name.gds]
    save [file join build magic $name]
    return $drawn
}

# Port labels as menkar::draw::labels puts them, except the ports given in
# placed (port {layer x1 y1 x2 y2}), which are labelled where they say
proc menkar::draw::labels_placed {ports nets channels placed} {
    set index 0
    foreach port $ports {
        incr index
        if {[dict exists $placed $port]} {
            lassign [dict get $placed $port] layer x1 y1 x2 y2
            box values ${x1}i ${y1}i ${x2}i ${y2}i
            label $port c $layer
            port make $index
            continue
        }
        if {![menkar::draw::track_label $port $index $nets $channels]} {
            error "port $port is on no device"
        }
    }
}

# A cell of device rows with a MIM array above them. The array's joined net
# (one) runs on metal4 from the array's top edge, where it leaves the cell, down
# its middle to a metal4 rail just above the first row, which is drawn upside
# down so that the joined net's drain and source bars face the rail and the
# gates, bulk strips and every other net go down to the channel below. The
# first row is centred under the line, and metal2 shields tied to the array's
# bottom flanks lie under the rail. The joined net is on no track. Every other
# net of the array has a trunk at the left, and the array's metal4 trunks come
# down onto the rows' metal3 trunks.
proc menkar::draw::array_cell {name ports rows devices capacitors unit dummy joined {clocks {}}} {
    variable stub_width
    if {[llength $joined] != 1} {
        error "an array cell takes one joined net, not [llength $joined]"
    }
    set line_net [lindex $joined 0]
    menkar::draw::mim_counts $capacitors $unit
    menkar::draw::mim_unit [dict get $unit side]

    # The first row is drawn upside down, so contacts at the top of a device
    # cell end up at the bottom, away from the rail
    foreach instance [lindex $rows 0] {
        dict set devices $instance gate_contacts top
        dict set devices $instance tap_contacts top
    }
    set generated [menkar::draw::devices $devices]
    load $name
    box values 0i 0i 0i 0i

    set array_nets {}
    dict for {capacitor about} $capacitors {
        foreach key {top bottom} {
            set net [dict get $about $key]
            if {$net ni $array_nets && $net ni $joined} {
                lappend array_nets $net
            }
        }
    }
    if {$dummy ni $array_nets} {
        lappend array_nets $dummy
    }
    set power [dict get $generated power]
    set nets [menkar::draw::nets $rows $devices $power $joined $array_nets $clocks $dummy]
    foreach net $array_nets {
        if {![dict exists [dict get $nets trunks] $net]} {
            error "net $net of the array is on no device of the rows"
        }
    }
    # The first row is centred under the joined line, so that the rail
    # reaches as far to each side of it
    set middle [menkar::draw::mim_middle [dict size $capacitors] $unit [dict get $nets left]]
    set width [menkar::draw::row_width [lindex $rows 0] $devices $generated 1]
    set start [expr {max([dict get $nets left], $middle - $width / 2)}]
    set placement [menkar::draw::placement $rows $devices $generated $nets {0} $joined [dict create 0 $start]]
    set channels [menkar::draw::channels $rows $devices $generated $nets $placement]
    menkar::draw::trunks $nets $channels

    # Stubs of the joined net up from the first row
    set rail_y 200
    set xs {}
    foreach instance [lindex $rows 0] {
        set device_nets [dict get $devices $instance nets]
        if {$line_net ni $device_nets} continue
        set terminals [dict get [lindex $placement 0] placed $instance]
        set stub_x [dict get [menkar::draw::stubs $terminals $device_nets] $line_net]
        set low {}
        foreach role {drain gate source bulk} terminal_net $device_nets {
            if {$terminal_net ne $line_net} continue
            if {$role ni {drain source}} {
                error "joined net $line_net is the $role of $instance, not its drain or source"
            }
            lassign [dict get $terminals $role] - - terminal_y
            menkar::draw::rect via2 [expr {$stub_x - 28}] [expr {$terminal_y - 28}] \
                [expr {$stub_x + 28}] [expr {$terminal_y + 28}]
            set low [expr {$low eq {} ? $terminal_y : min($low, $terminal_y)}]
        }
        menkar::draw::rect metal3 [expr {$stub_x - $stub_width / 2}] [expr {$low - 35}] \
            [expr {$stub_x + $stub_width / 2}] [expr {$rail_y + 40}]
        menkar::draw::via3 $stub_x $rail_y
        lappend xs $stub_x
    }
    if {$xs eq {}} {
        error "joined net $line_net is on no device of the first row"
    }

    # The array, its bottom edge clear of the rail by the MIM clearance
    set drawn [menkar::draw::mim_array $capacitors $unit $dummy $joined [dict get $nets left] 500 \
        [dict get $nets trunks] bottom]
    lassign [dict get $drawn lines $line_net] line_x line_top line_bottom
    lappend xs $line_x
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 40}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 40}]
    menkar::draw::rect metal4 $x1 [expr {$rail_y - 40}] $x2 [expr {$rail_y + 40}]
    menkar::draw::rect metal4 [expr {$line_x - 30}] [expr {$rail_y - 40}] [expr {$line_x + 30}] $line_bottom

    # Shields under the rail: metal2 parted at the middle of the rail, each
    # half tied up to the flank of the array above it, so that the rail's
    # coupling goes to the joined capacitors' bottom plates in equal parts
    # rather than all to the substrate
    lassign [dict get $drawn flanks] left_flank right_flank
    lassign $left_flank - left_x flank_y
    lassign $right_flank - right_x
    set split [expr {($x1 + $x2) / 2}]
    if {$left_x >= $split - 80 || $right_x <= $split + 80} {
        error "the flanks of the array are not on either side of the middle of the rail"
    }
    set shield_y1 [expr {$rail_y - 100}]
    set shield_y2 [expr {$rail_y + 100}]
    menkar::draw::rect metal2 [expr {min($x1 - 60, $left_x - 40)}] $shield_y1 [expr {$split - 14}] $shield_y2
    menkar::draw::rect metal2 [expr {$split + 14}] $shield_y1 [expr {max($x2 + 60, $right_x + 40)}] $shield_y2
    set via_y [expr {$flank_y + 40}]
    foreach x [list $left_x $right_x] {
        menkar::draw::rect metal2 [expr {$x - 28}] $shield_y2 [expr {$x + 28}] [expr {$via_y + 42}]
        menkar::draw::rect via2 [expr {$x - 28}] [expr {$via_y - 28}] [expr {$x + 28}] [expr {$via_y + 28}]
    }

    # Array trunks down onto the rows' trunks, at the first track of each net
    dict for {net trunk} [dict get $drawn trunks] {
        lassign $trunk trunk_x width high low
        set first {}
        foreach row_tracks [dict get $channels tracks] {
            if {[dict exists $row_tracks $net]} {
                set first [lindex [dict get $row_tracks $net] 0]
                break
            }
        }
        menkar::draw::rect metal4 [expr {$trunk_x - $width / 2}] [expr {$first - 40}] \
            [expr {$trunk_x + $width / 2}] $low
        menkar::draw::via3 $trunk_x $first
    }

    set placed [dict create $line_net [list metal4 [expr {$line_x - 30}] [expr {$line_top - 80}] \
        [expr {$line_x + 30}] $line_top]]
    menkar::draw::labels_placed $ports $nets $channels $placed

    # GDS
    select top cell
    file mkdir [file join build gds]
    gds write [file join build gds $name.gds]
    save [file join build magic $name]
    return $drawn
}
