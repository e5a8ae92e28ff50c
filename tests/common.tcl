# Helpers shared by the test files

# The figure a run prints, as signoff reads it: the lines "name = number"
proc figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# A key of one [[spec]] row of the signoff configuration or its limits file
proc spec_row {name key} {
    set text ""
    foreach file {samplehold.toml samplehold.limits.toml} {
        set channel [open [file join $::root signoff $file]]
        append text [read $channel] \n
        close $channel
    }
    set rows {}
    set row {}
    set table {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$table eq {[[spec]]}} {lappend rows $row}
            set table $line
            set row {}
        } elseif {[regexp {^(\w+)\s*=\s*(.*?)\s*$} $line -> k v]} {
            dict set row $k [string trim $v \"]
        }
    }
    if {$table eq {[[spec]]}} {lappend rows $row}
    foreach row $rows {
        if {[dict exists $row name] && [dict get $row name] eq $name} {
            return [dict get $row $key]
        }
    }
    error "the signoff configuration has no spec row $name"
}
