# menkar gainerror: extracted open-loop gain less the tool's prediction at the run's corner

namespace eval menkar::prediction {
    variable table build/size/samplehold.predict.txt
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc menkar::prediction::lines {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$what $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [split $text \n]
}

# The value of the one line "NAME = NUMBER" that a run log prints, by
# default the gain that the openloop deck's measure prints
proc menkar::prediction::extracted {path {name gain_db}} {
    variable number
    set found {}
    set index 0
    foreach line [lines $path "run log"] {
        incr index
        if {[regexp "^\\s*$name\\s*=\\s*(\\S*)" $line -> value]} {
            lappend found $index $value
        }
    }
    if {$found eq {}} {
        error "$path has no line '$name = number'"
    }
    if {[llength $found] > 2} {
        error "$path prints $name [expr {[llength $found] / 2}] times, on lines [join [dict keys $found] {, }]"
    }
    lassign $found index value
    if {![regexp $number $value]} {
        error "$path line $index: $name is not a number: $value"
    }
    return [expr {double($value)}]
}

# The value of a row, by default gain_db, at one corner of a table that
# menkar predict printed. The worst corner's value carries a trailing *,
# which is dropped.
proc menkar::prediction::predicted {path corner {row gain_db}} {
    variable number
    set corners {}
    set values {}
    set index 0
    foreach line [lines $path prediction] {
        incr index
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "figure"} {
            if {$corners ne {}} {
                error "$path line $index: a second header row"
            }
            set worst [lsearch -exact $fields worst]
            set corners [expr {$worst > 1 ? [lrange $fields 1 $worst-1] : {}}]
            if {$corners eq {} || [llength [lsort -unique $corners]] != [llength $corners]} {
                error "$path line $index: not a header 'figure CORNER ... worst meaning': [string trim $line]"
            }
            continue
        }
        if {$corners eq {} || [lindex $fields 0] ne $row} continue

        if {$values ne {}} {
            error "$path line $index: a second $row row"
        }
        if {[llength $fields] < [llength $corners] + 2} {
            error "$path line $index: the $row row holds fewer values than the [llength $corners] corners"
        }
        foreach name $corners text [lrange $fields 1 [llength $corners]] {
            set value [regsub {\*$} $text {}]
            if {![regexp $number $value]} {
                error "$path line $index: $row at $name is not a number: $text"
            }
            dict set values $name [expr {double($value)}]
        }
    }

    if {$corners eq {}} {
        error "$path has no header row 'figure CORNER ... worst meaning'"
    }
    if {$values eq {}} {
        error "$path has no $row row"
    }
    if {![dict exists $values $corner]} {
        error "corner $corner is not in the prediction $path, which holds [join $corners {, }]"
    }
    return [dict get $values $corner]
}

# The predicted table that a post reads (--predict FILE, or the default
# one) and the corner of the run in SIGNOFF_CORNER
proc menkar::prediction::source_corner {options default} {
    set source $default
    foreach {option value} $options {
        switch -- $option {
            --predict {set source $value}
            default {error "unknown option $option"}
        }
    }
    if {![info exists ::env(SIGNOFF_CORNER)] || [string trim $::env(SIGNOFF_CORNER)] eq ""} {
        error "SIGNOFF_CORNER is not set, so the corner of the run is unknown"
    }
    return [list $source [string trim $::env(SIGNOFF_CORNER)]]
}

# menkar gainerror RUNLOG [--predict FILE], at the corner in SIGNOFF_CORNER
proc menkar::prediction::report {log options} {
    variable table
    lassign [source_corner $options $table] source corner

    set measured [extracted $log]
    set expected [predicted $source $corner]
    set lines [list [format "gain_db %.3f extracted, %.3f predicted at %s in %s" \
        $measured $expected $corner $source]]
    lappend lines [format "gain_error_db = %.3f" [expr {$measured - $expected}]]
    return [join $lines \n]
}
