# menkar ron: on-resistance of the cmfb's gates from the cmfbron bench against the switch tables

namespace eval menkar::ron {
    variable defaults {--tables build/tables --sizes build/size/samplehold.sizes --spec specs/samplehold.spec}
    # column of the sweep and the level that each compared switch passes
    variable compared {
        cmfb_out {column r_out passes output}
        cmfb_ref {column r_ref passes vcm_ref}
    }
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# The sweep that the deck writes with wrdata: {names rows}, the swept level
# first
proc menkar::ron::read_sweep {path} {
    variable number
    if {![file isfile $path] || ![file readable $path]} {
        error "sweep $path cannot be read"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "v-sweep" || [llength $names] < 2} {
        error "$path line 1: not a header 'v-sweep NAME ...'"
    }
    set rows {}
    set index 1
    foreach line [lrange $lines 1 end] {
        incr index
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $index: [llength $fields] fields, not [llength $names]"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path line $index: '$field' is not a number"
            }
        }
        if {$rows ne {} && [lindex $fields 0] <= [lindex $rows end 0]} {
            error "$path line $index: the level [lindex $fields 0] does not rise"
        }
        lappend rows $fields
    }
    if {$rows eq {}} {
        error "$path holds no levels"
    }
    return [list $names $rows]
}

# The highest on-resistance of one column over the levels from low to high,
# which the sweep must reach at both ends: {level ohms}. The first of equal
# values is kept.
proc menkar::ron::highest {sweep column low high} {
    lassign $sweep names rows
    set index [lsearch -exact $names $column]
    if {$index < 1} {
        error "the sweep has no column $column"
    }
    set slack 1e-6
    if {[lindex $rows 0 0] > $low + $slack || [lindex $rows end 0] < $high - $slack} {
        error "the sweep from [lindex $rows 0 0] to [lindex $rows end 0] V does not reach $low to $high V"
    }
    set result {}
    foreach row $rows {
        set level [lindex $row 0]
        if {$level < $low - $slack || $level > $high + $slack} continue
        set ohms [lindex $row $index]
        if {$ohms <= 0} {
            error "$column is $ohms ohm at $level V, not an on-resistance"
        }
        if {$result eq {} || $ohms > [lindex $result 1]} {
            set result [list $level $ohms]
        }
    }
    return $result
}

# menkar ron SWEEP [--tables FOLDER] [--sizes FILE] [--spec FILE], at the
# corner in SIGNOFF_CORNER
proc menkar::ron::report {path options} {
    variable defaults
    variable compared
    set settings $defaults
    foreach {option value} $options {
        if {![dict exists $defaults $option]} {
            error "unknown option $option"
        }
        dict set settings $option $value
    }
    if {![info exists ::env(SIGNOFF_CORNER)] || [string trim $::env(SIGNOFF_CORNER)] eq ""} {
        error "SIGNOFF_CORNER is not set, so the corner of the run is unknown"
    }
    set corner [string trim $::env(SIGNOFF_CORNER)]

    set sweep [read_sweep $path]
    set sizes [menkar::sizes::read [dict get $settings --sizes]]
    set spec [menkar::sizes::read_dict [dict get $settings --spec] "spec file"]
    set table [menkar::switches::load [dict get $settings --tables] $corner]

    set lines {}
    dict for {name about} $compared {
        if {![dict exists $sizes cmfb switches $name nf]} {
            error "sizes file [dict get $settings --sizes] has no cmfb switch $name"
        }
        set fingers [dict get $sizes cmfb switches $name nf]
        set width [expr {$fingers * [dict get $table width]}]
        lassign [menkar::cmfb::range $spec {} [dict get $about passes]] low high
        lassign [highest $sweep [dict get $about column] $low $high] level ohms
        lassign [menkar::switches::worst $table $low $high $width $width] table_level table_ohms
        lappend lines [format "%s: highest %.1f ohm at %.2f V simulated, %.1f ohm at %.2f V from the switch table of %s, %d fingers a side, over %.2f to %.2f V" \
            $name $ohms $level $table_ohms $table_level $corner $fingers $low $high]
        lappend lines [format "ron_%s_ratio = %.4f" [string range $name 5 end] [expr {$ohms / $table_ohms}]]
    }
    return [join $lines \n]
}
