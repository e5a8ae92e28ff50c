# Reading a sizes file

namespace eval menkar::sizes {}

# A Tcl dict file whose whole-line comments start with #
proc menkar::sizes::read_dict {path what} {
    if {![file readable $path]} {
        error "$what $path cannot be read"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set body {}
    foreach line [split $text \n] {
        if {[string match {#*} [string trim $line]]} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        error "$what $path is not a Tcl dict"
    }
    return $body
}

proc menkar::sizes::read {path} {
    set body [read_dict $path "sizes file"]
    foreach key {cell ports devices rows} {
        if {![dict exists $body $key]} {
            error "sizes file $path has no $key"
        }
    }
    dict for {name device} [dict get $body devices] {
        menkar::sizes::check_device $path $name $device
    }
    menkar::sizes::check_rows $path $body
    if {![dict exists $body straps]} {
        dict set body straps {}
    }
    menkar::sizes::check_straps $path $body
    return $body
}

proc menkar::sizes::check_device {path name device} {
    if {[catch {dict size $device}]} {
        error "$path: device $name is not a dict"
    }
    foreach key {type nets w l nf} {
        if {![dict exists $device $key]} {
            error "$path: device $name has no $key"
        }
    }
    set type [dict get $device type]
    if {$type ni {nfet pfet}} {
        error "$path: device $name has unknown type $type"
    }
    if {[llength [dict get $device nets]] != 4} {
        error "$path: device $name needs four nets (drain gate source bulk)"
    }
    foreach key {w l} minimum {0.42 0.5} {
        set value [dict get $device $key]
        if {![string is double -strict $value]} {
            error "$path: device $name has $key '$value', not a number"
        }
        if {$value < $minimum} {
            error "$path: device $name has $key $value, under the kit's $minimum um"
        }
    }
    if {[dict exists $device gate_contacts] && [dict get $device gate_contacts] ni {top both}} {
        error "$path: device $name has gate_contacts '[dict get $device gate_contacts]', not top or both"
    }
    set fingers [dict get $device nf]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "$path: device $name has nf '$fingers', not a whole number of fingers"
    }
}

proc menkar::sizes::check_rows {path body} {
    set placed {}
    foreach row [dict get $body rows] {
        foreach name $row {
            if {![dict exists [dict get $body devices] $name]} {
                error "$path: row names $name, which is no device"
            }
            if {$name in $placed} {
                error "$path: $name is placed twice"
            }
            lappend placed $name
        }
    }
    foreach name [dict keys [dict get $body devices]] {
        if {$name ni $placed} {
            error "$path: device $name is in no row"
        }
    }
}

# A strap net is a gate net only, and its devices are neighbours in one row
proc menkar::sizes::check_straps {path body} {
    set devices [dict get $body devices]
    foreach net [dict get $body straps] {
        set members {}
        dict for {name device} $devices {
            set nets [dict get $device nets]
            if {$net ni $nets} continue
            if {[lsearch -all $nets $net] ne {1}} {
                error "$path: strap net $net is not only the gate of $name"
            }
            lappend members $name
        }
        if {$members eq {}} {
            error "$path: strap net $net is on no device"
        }
        set found 0
        foreach row [dict get $body rows] {
            set places [lmap name $members {lsearch $row $name}]
            if {-1 in $places} {
                if {[llength [lsearch -all -not $places -1]] > 0} {
                    error "$path: the devices on strap net $net are not all in one row"
                }
                continue
            }
            set places [lsort -integer $places]
            if {[lindex $places end] - [lindex $places 0] != [llength $places] - 1} {
                error "$path: the devices on strap net $net are not neighbours in their row"
            }
            set found 1
        }
        if {!$found} {
            error "$path: the devices on strap net $net are not all in one row"
        }
    }
}

# The cell, ports, devices and rows of a sizes file, written to an open channel
proc menkar::sizes::write_cell {channel sizes} {
    foreach key {cell ports} {
        puts $channel "$key [list [dict get $sizes $key]]"
    }
    puts $channel "devices \{"
    dict for {name device} [dict get $sizes devices] {
        puts $channel "    $name [list $device]"
    }
    puts $channel "\}"
    puts $channel "rows \{"
    foreach row [dict get $sizes rows] {
        puts $channel "    [list $row]"
    }
    puts $channel "\}"
}
