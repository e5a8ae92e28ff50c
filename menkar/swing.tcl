# menkar swing: output range and full-scale gain from the points of the swing bench

namespace eval menkar::swing {
    variable floor_db 60.0
    variable full_scale 1.0
}

# Points {output gain} from the lines "swing_point OUTPUT GAIN" of a run log
proc menkar::swing::points {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "run log $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set points {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match swing_point* [string trim $line]]} continue
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields - output gain
        if {[llength $fields] != 3
                || ![string is double -strict $output] || ![string is double -strict $gain]} {
            error "$path line $number: not a point 'swing_point OUTPUT GAIN': [string trim $line]"
        }
        lappend points [list [expr {double($output)}] [expr {double($gain)}]]
    }
    if {[llength $points] < 3} {
        error "$path holds [llength $points] swing points, too few for a range"
    }
    set points [lsort -real -index 0 $points]
    for {set i 1} {$i < [llength $points]} {incr i} {
        if {[lindex $points $i 0] == [lindex $points $i-1 0]} {
            error "$path has two points at an output of [lindex $points $i 0] V"
        }
    }
    return $points
}

# Gain at one output, linear between the two points around it
proc menkar::swing::gain_at {points output} {
    set low [lindex $points 0 0]
    set high [lindex $points end 0]
    if {$output < $low || $output > $high} {
        error "no point reaches $output V; the outputs run from $low to $high V"
    }
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points $i-1] x1 g1
        lassign [lindex $points $i] x2 g2
        if {$output <= $x2} {
            return [expr {$g1 + ($g2 - $g1) * ($output - $x1) / ($x2 - $x1)}]
        }
    }
}

# Output where the gain falls through the floor, walking out from the point
# nearest zero output. The sweep's end is returned when the gain never falls.
proc menkar::swing::edge {points start step} {
    variable floor_db
    set last [expr {$step > 0 ? [llength $points] - 1 : 0}]
    for {set i $start} {$i != $last} {incr i $step} {
        lassign [lindex $points $i] x1 g1
        lassign [lindex $points $i+$step] x2 g2
        if {$g2 < $floor_db} {
            return [list [expr {$x1 + ($x2 - $x1) * ($g1 - $floor_db) / ($g1 - $g2)}] 1]
        }
    }
    return [list [lindex $points $last 0] 0]
}

# Returns a dict: vpp_diff, gain_fs_db, low, high, and whether each edge was found
proc menkar::swing::measure {path} {
    variable floor_db
    variable full_scale
    set points [menkar::swing::points $path]

    set centre 0
    for {set i 1} {$i < [llength $points]} {incr i} {
        if {abs([lindex $points $i 0]) < abs([lindex $points $centre 0])} {
            set centre $i
        }
    }

    if {[lindex $points $centre 1] < $floor_db} {
        set low [lindex $points $centre 0]
        set high $low
        set found {1 1}
    } else {
        lassign [menkar::swing::edge $points $centre -1] low low_found
        lassign [menkar::swing::edge $points $centre 1] high high_found
        set found [list $low_found $high_found]
    }

    set gain_fs [expr {min([menkar::swing::gain_at $points -$full_scale],
        [menkar::swing::gain_at $points $full_scale])}]
    return [dict create vpp_diff [expr {$high - $low}] gain_fs_db $gain_fs \
        low $low high $high found $found]
}

proc menkar::swing::report {path} {
    variable floor_db
    set measured [menkar::swing::measure $path]
    set lines {}
    foreach side {low high} found [dict get $measured found] {
        set output [format %.4g [dict get $measured $side]]
        if {$found} {
            lappend lines "gain at $floor_db dB on the $side side at $output V"
        } else {
            lappend lines "gain above $floor_db dB up to the $side end of the sweep at $output V"
        }
    }
    lappend lines [format "vpp_diff = %.5g" [dict get $measured vpp_diff]]
    lappend lines [format "gain_fs_db = %.5g" [dict get $measured gain_fs_db]]
    return [join $lines \n]
}
