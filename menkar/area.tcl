# menkar area: drawn area of a cell predicted from its sizes, without Magic

# The layout library defines only procs and constants, so its placement
# constants and channel depth are read from it rather than copied
source [file join [file dirname [file normalize [info script]]] magic draw.tcl]

namespace eval menkar::area {
    # Lengths are in Magic internal units of 5 nm, as in menkar/magic/draw.tcl
    variable per_um $::menkar::draw::per_um
    variable device_gap $::menkar::draw::device_gap
    variable trunk_space $::menkar::draw::trunk_space
    variable channel_margin $::menkar::draw::channel_margin
    variable strip_inset $::menkar::draw::strip_inset
    variable track_overhang $::menkar::draw::track_overhang

    # Extent of a generated device with guard 1, viagb 100 and topc 1, fitted to
    # 98 cells that Magic wrote (tests/cases/area/footprints.txt, w 0.42 to 100,
    # l 0.5 to 10, nf 1 to 75). Every one of them is matched exactly by
    #   width  = base + nf * (l + finger)
    #   height = w + rim, less top_only when the gate is contacted on top only
    variable footprints {
        nfet {base 398 finger 58 rim 516 top_only 62}
        pfet {base 458 finger 58 rim 594 top_only 70}
    }
}

proc menkar::area::internal {um} {
    variable per_um
    return [expr {int(round($um * $per_um))}]
}

proc menkar::area::um {internal} {
    variable per_um
    return [expr {double($internal) / $per_um}]
}

# Sizes as menkar::sizes::read would accept them
proc menkar::area::check {sizes} {
    if {[catch {dict size $sizes}]} {
        error "sizes are not a Tcl dict"
    }
    foreach key {devices rows} {
        if {![dict exists $sizes $key]} {
            error "sizes have no $key"
        }
    }
    if {[catch {dict size [dict get $sizes devices]}]} {
        error "sizes: devices are not a dict"
    }
    dict for {name device} [dict get $sizes devices] {
        menkar::sizes::check_device sizes $name $device
    }
    menkar::sizes::check_rows sizes $sizes
    if {![dict exists $sizes straps]} {
        dict set sizes straps {}
    }
    return $sizes
}

# Width and height of one generated device cell
proc menkar::area::footprint {device} {
    variable footprints
    set type [dict get $device type]
    if {![dict exists $footprints $type]} {
        error "no footprint for device type $type"
    }
    set rule [dict get $footprints $type]
    set width [expr {[dict get $rule base] + [dict get $device nf] * ([internal [dict get $device l]] + [dict get $rule finger])}]
    set height [expr {[internal [dict get $device w]] + [dict get $rule rim]}]
    if {[dict exists $device gate_contacts] && [dict get $device gate_contacts] eq "top"} {
        incr height -[dict get $rule top_only]
    }
    return [list $width $height]
}

# Predicted bounding box in um, with rows from the top and each device's slot
proc menkar::area::predict {sizes} {
    variable device_gap
    variable channel_margin
    variable trunk_space
    variable strip_inset
    variable track_overhang

    set sizes [check $sizes]
    set devices [dict get $sizes devices]
    set straps [dict get $sizes straps]

    set power [menkar::draw::power $devices]

    # Channel nets of each row, and trunks for nets in more than one channel,
    # as the library finds them
    set placed [menkar::draw::nets [dict get $sizes rows] $devices $power $straps]
    set row_nets [dict get $placed rows]
    set left [dict get $placed left]
    set trunks {}
    dict for {net trunk} [dict get $placed trunks] {
        dict set trunks $net [um [lindex $trunk 1]]
    }

    # Rows from the top
    set breakdown {}
    set footprint_of {}
    set right 0
    set first {}
    set height 0
    foreach row [dict get $sizes rows] nets $row_nets {
        set x $left
        set row_height 0
        set row_right 0
        foreach name $row {
            set device [dict get $devices $name]
            lassign [footprint $device] device_width device_height
            set slot [menkar::draw::slot_width $device_width [dict get $device nets]]
            set device_left [expr {$x + ($slot - $device_width) / 2}]
            set row_right [expr {max($device_left + $device_width, $x + $slot - $strip_inset)}]
            if {$first eq {} || $device_left < $first} {
                set first $device_left
            }
            set row_height [expr {max($row_height, $device_height)}]
            dict set footprint_of $name [list [um $device_width] [um $device_height] [um $slot]]
            set x [expr {$x + $slot + $device_gap}]
        }
        set channel [menkar::draw::depth $nets $power]
        set right [expr {max($right, $row_right)}]
        incr height [expr {$row_height + $channel}]
        lappend breakdown [dict create devices $row width [um [expr {$row_right - $left}]] \
            height [um $row_height] channel [um $channel] tracks [llength $nets]]
    }

    # The last channel has no margin below its lowest track
    incr height -$channel_margin

    # Tracks of a trunk net reach past the first trunk to the left
    set edge [expr {[dict size $trunks] ? $trunk_space - $track_overhang : $first}]
    set width [um [expr {$right - $edge}]]
    set height [um $height]
    return [dict create width $width height $height area [expr {$width * $height}] \
        left [um [expr {$left - $edge}]] trunks $trunks rows $breakdown devices $footprint_of]
}

# Drawn bounding box in um of the top cell of a GDS file, read with KLayout
proc menkar::area::drawn_gds {path} {
    global env
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit("%d top cells" % len(tops))
box = tops[0].dbbox()
print(box.width(), box.height())
}
    if {[catch {exec $python -c $script $path 2>@1} output]} {
        error "the GDS $path cannot be read with KLayout: $output"
    }
    if {![regexp {^([0-9.]+) ([0-9.]+)$} [string trim $output] -> width height]} {
        error "the GDS $path gave no bounding box: $output"
    }
    return [list $width $height]
}

# Drawn bounding box in um of a saved Magic cell: its own paint and the boxes of its uses
proc menkar::area::drawn_mag {path} {
    variable per_um
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^magscale 1 2$} $text]} {
        error "the Magic cell $path is not at magscale 1 2"
    }

    set box {}
    set layer {}
    set transform {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d e f]} {
            set transform [list $a $b $c $d $e $f]
            continue
        }
        if {[regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$transform eq {}} {
                error "the Magic cell $path has a use box without a transform"
            }
            lassign $transform a b c d e f
            foreach {x y} [list $x1 $y1 $x2 $y2] {
                set box [grow $box [expr {$a * $x + $b * $y + $c}] [expr {$d * $x + $e * $y + $f}]]
            }
            set transform {}
            continue
        }
        if {$layer ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            set box [grow $box $x1 $y1]
            set box [grow $box $x2 $y2]
        }
    }
    if {$box eq {}} {
        error "the Magic cell $path has no paint"
    }
    lassign $box x1 y1 x2 y2
    return [list [um [expr {$x2 - $x1}]] [um [expr {$y2 - $y1}]]]
}

proc menkar::area::grow {box x y} {
    if {$box eq {}} {
        return [list $x $y $x $y]
    }
    lassign $box x1 y1 x2 y2
    return [list [expr {min($x1, $x)}] [expr {min($y1, $y)}] [expr {max($x2, $x)}] [expr {max($y2, $y)}]]
}

proc menkar::area::drawn {path} {
    if {![file readable $path]} {
        error "drawn cell $path cannot be read"
    }
    switch -- [string tolower [file extension $path]] {
        .gds {return [drawn_gds $path]}
        .mag {return [drawn_mag $path]}
        default {error "drawn cell $path is neither .gds nor .mag"}
    }
}

proc menkar::area::report {path options} {
    set drawn {}
    foreach {option value} $options {
        switch -- $option {
            --drawn {set drawn $value}
            default {error "unknown option $option"}
        }
    }
    set sizes [menkar::sizes::read $path]
    set result [predict $sizes]

    lappend lines "[dict get $sizes cell] from $path"
    lappend lines [format "%-4s %-8s %-9s %-10s %-11s %s" row devices width_um device_um channel_um tracks]
    set index 0
    foreach row [dict get $result rows] {
        incr index
        lappend lines [format "%-4d %-8d %-9.2f %-10.2f %-11.2f %d" $index \
            [llength [dict get $row devices]] [dict get $row width] [dict get $row height] \
            [dict get $row channel] [dict get $row tracks]]
    }
    lappend lines [format "trunks and gap left of the rows: %.2f um, %d trunks" \
        [dict get $result left] [dict size [dict get $result trunks]]]
    lappend lines [format "predicted_width_um = %.2f" [dict get $result width]]
    lappend lines [format "predicted_height_um = %.2f" [dict get $result height]]
    lappend lines [format "predicted_area_um2 = %.0f" [dict get $result area]]
    if {$drawn ne {}} {
        lassign [drawn $drawn] width height
        set area [expr {$width * $height}]
        lappend lines "drawn from $drawn"
        lappend lines [format "drawn_width_um = %.2f" $width]
        lappend lines [format "drawn_height_um = %.2f" $height]
        lappend lines [format "drawn_area_um2 = %.0f" $area]
        lappend lines [format "area_error_pct = %+.2f" [expr {100.0 * ([dict get $result area] - $area) / $area}]]
    }
    return [join $lines \n]
}
