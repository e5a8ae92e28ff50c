# menkar polarity: the sign, slope and level of the common-mode control of an ota netlist

namespace eval menkar::polarity {
    variable ports {vdd vss vinp vinn voutp voutn vcmfb vbias_cm ibias}

    # Near its level the output common mode moves by about 1000 times what
    # vcmfb does, so it crosses vcm_ref within a few mV of a 3 V sweep and
    # no uniform sweep of a sensible length resolves it. We narrow the sweep
    # twice in the same ngspice run, each time to the step of the last sweep
    # that holds the crossing, and take the level and the slope from the
    # last one, where a step moves the outputs by 20 mV or so. Every sweep
    # has a fixed count of points, so a run takes the same time at every
    # corner.
    variable stages {
        coarse {step 0.05}
        medium {step 0.001 points 51}
        fine   {step 1e-05 points 101}
    }

    # a 50 mV step must settle to 1 mV
    variable least_slope 50
}

# The ports of subcircuit ota in a netlist, in their order
proc menkar::polarity::netlist_ports {netlist} {
    variable ports
    if {![file isfile $netlist]} {
        error "netlist $netlist does not exist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel

    # continuation lines joined
    regsub -all {\n\+} $text " " text
    set found {}
    foreach line [split $text \n] {
        if {[string tolower [lrange $line 0 1]] eq ".subckt ota"} {
            set found [string tolower [lrange $line 2 end]]
            break
        }
    }
    if {$found eq {}} {
        error "$netlist holds no subcircuit ota"
    }
    set found [lsearch -all -inline -not -glob $found *=*]
    if {[lsort $found] ne [lsort $ports]} {
        error "subcircuit ota in $netlist has ports $found, not [join $ports]"
    }
    return $found
}

# Coarse sweep points: 0 to the corner's supply
proc menkar::polarity::coarse_points {vdd} {
    variable stages
    set step [dict get $stages coarse step]
    set count [expr {$vdd / $step}]
    if {abs($count - round($count)) > 1e-6} {
        error "vdd $vdd is not a whole number of $step V steps"
    }
    return [expr {round($count) + 1}]
}

# Control lines that set low and high to the step of the last sweep in
# which the output common mode crosses vcm_ref, the first such step from
# below. When no step crosses, low stays where it was, so that the next
# sweep still runs its fixed count of points. Each analysis starts a new
# plot, so low and high are kept as variables, not vectors.
proc menkar::polarity::bracket {vcm step} {
    return [list \
        "let low = \$low" \
        "let above = pos((v(voutp) + v(voutn))/2 - $vcm)" \
        "let index = 0" \
        "let found = -1" \
        "while index < length(above) - 1" \
        "  if above\[index\] ne above\[index + 1\]" \
        "    let found = index" \
        "    break" \
        "  end" \
        "  let index = index + 1" \
        "end" \
        "if found ge 0" \
        "  let low = low + found * $step" \
        "end" \
        "let high = low + $step" \
        "set low = \"\$&low\"" \
        "set high = \"\$&high\""]
}

# The deck of one corner
proc menkar::polarity::deck {corner settings library netlist order vcm ibias} {
    variable stages
    set vdd [dict get $settings vdd]
    set saved {v(voutp) v(voutn) v(vbias_cm)}

    set lines {}
    lappend lines "* common-mode polarity of ota, corner $corner"
    lappend lines ".lib $library [dict get $settings process]"
    lappend lines ".temp [dict get $settings temp]"
    lappend lines ".include $netlist"
    lappend lines ""
    lappend lines "vdd vdd 0 $vdd"
    lappend lines "vss vss 0 0"
    lappend lines "vref vcm_ref 0 $vcm"
    lappend lines "ib ibias 0 $ibias"
    lappend lines "vcmfb vcmfb 0 0"
    lappend lines ""
    lappend lines "* inputs at vcm_ref, differential output held at zero"
    lappend lines "einp vinp vcm_ref voutn voutp 0.5"
    lappend lines "einn vinn vcm_ref voutp voutn 0.5"
    lappend lines "xota $order ota"

    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "set numdgt=8"
    lappend lines "save [join $saved]"
    set coarse [dict get $stages coarse step]
    lappend lines "dc vcmfb 0 $vdd $coarse"
    lappend lines "wrdata coarse.txt [join $saved]"
    lappend lines "set low = 0"
    set previous $coarse
    foreach stage {medium fine} {
        lappend lines {*}[bracket $vcm $previous]
        lappend lines "dc vcmfb \$low \$high [dict get $stages $stage step]"
        lappend lines "wrdata $stage.txt [join $saved]"
        set previous [dict get $stages $stage step]
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Rows {vcmfb vout_cm vbias_cm} of one sweep file
proc menkar::polarity::read_stage {path count} {
    lassign [menkar::tables::read_sweep $path $count] names data
    set columns {}
    foreach name {v-sweep v(voutp) v(voutn) v(vbias_cm)} {
        set column [lsearch -exact $names $name]
        if {$column < 0} {
            error "$path has no column $name"
        }
        lappend columns $column
    }
    set rows {}
    foreach row $data {
        lassign [lmap column $columns {lindex $row $column}] vcmfb voutp voutn vbias
        lappend rows [list $vcmfb [expr {($voutp + $voutn) / 2.0}] $vbias]
    }
    return $rows
}

# Index of the first row after which the output common mode crosses vcm,
# as the deck's bracket finds it, or -1
proc menkar::polarity::crossing {rows vcm} {
    for {set i 0} {$i < [llength $rows] - 1} {incr i} {
        set here [expr {[lindex $rows $i 1] > $vcm}]
        set next [expr {[lindex $rows $i+1 1] > $vcm}]
        if {$here != $next} {
            return $i
        }
    }
    return -1
}

# The figures of one finished corner run: the vcmfb level that centres the
# outputs, the slope and vbias_cm there and the level less vbias_cm, or
# level none with the range of the output common mode
proc menkar::polarity::measure {folder settings vcm} {
    variable stages
    set out [file join $folder ngspice.out]
    menkar::tables::check_run $out $settings 3
    set coarse [read_stage [file join $folder coarse.txt] [coarse_points [dict get $settings vdd]]]
    set index [crossing $coarse $vcm]
    if {$index < 0} {
        set levels [lmap row $coarse {lindex $row 1}]
        return [dict create level none low [tcl::mathfunc::min {*}$levels] high [tcl::mathfunc::max {*}$levels]]
    }

    # each narrower sweep must span the step that the one before found
    set rows $coarse
    foreach stage {medium fine} {
        set low [lindex $rows $index 0]
        set high [lindex $rows $index+1 0]
        set rows [read_stage [file join $folder $stage.txt] [dict get $stages $stage points]]
        if {abs([lindex $rows 0 0] - $low) > 1e-7 || abs([lindex $rows end 0] - $high) > 1e-7} {
            error "$folder: the $stage sweep runs from [lindex $rows 0 0] to [lindex $rows end 0] V, not over the step $low to $high V that holds the crossing"
        }
        set index [crossing $rows $vcm]
        if {$index < 0} {
            error "$folder: the $stage sweep from $low to $high V does not cross $vcm V, though the sweep before it does"
        }
    }

    lassign [lindex $rows $index] x0 y0 b0
    lassign [lindex $rows $index+1] x1 y1 b1
    set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
    set fraction [expr {($vcm - $y0) / ($y1 - $y0)}]
    set level [expr {$x0 + $fraction * ($x1 - $x0)}]
    set vbias [expr {$b0 + $fraction * ($b1 - $b0)}]
    return [dict create level $level slope $slope vbias_cm $vbias replica_mv [expr {1000 * ($level - $vbias)}]]
}

# Refusals of one corner's figures against the slope and the cm_error row
proc menkar::polarity::refusals {corner result row vdd vcm} {
    variable least_slope
    if {[dict get $result level] eq "none"} {
        return [list [format "refused: %s level: no vcmfb level from 0 to %g V puts the output common mode at %g V; it stays between %.3f and %.3f V" \
            $corner $vdd $vcm [dict get $result low] [dict get $result high]]]
    }
    set found {}
    set slope [dict get $result slope]
    if {$slope > 0} {
        lappend found [format "refused: %s slope: dVout,cm/dVcmfb = %.2f is positive, so the common-mode loop would be positive feedback" \
            $corner $slope]
    }
    if {abs($slope) < $least_slope} {
        lappend found [format "refused: %s slope: |dVout,cm/dVcmfb| = %.2f is under %g, so a 50 mV step would leave more than 1 mV" \
            $corner [expr {abs($slope)}] $least_slope]
    }
    set replica [dict get $result replica_mv]
    if {$replica < [dict get $row min] || $replica > [dict get $row max]} {
        lappend found [format "refused: %s cm_error: vcmfb - vbias_cm = %.2f mV at the centring level is outside the cm_error row (%g to %g mV)" \
            $corner $replica [dict get $row min] [dict get $row max]]
    }
    return $found
}

# Worst corners {replica_mv CORNER slope CORNER} over the corners that have a level
proc menkar::polarity::worst {results} {
    set replicas {}
    set slopes {}
    dict for {corner result} $results {
        if {[dict get $result level] eq "none"} continue
        dict set replicas $corner [dict get $result replica_mv]
        dict set slopes $corner [expr {abs([dict get $result slope])}]
    }
    if {[dict size $replicas] == 0} {
        return {replica_mv none slope none}
    }
    return [list replica_mv [menkar::predict::worst $replicas far] slope [menkar::predict::worst $slopes low]]
}

proc menkar::polarity::table {results} {
    set lines [list [format "%-8s %10s %10s %10s %10s" corner level_v vbias_cm_v replica_mv slope]]
    dict for {corner result} $results {
        if {[dict get $result level] eq "none"} {
            lappend lines [format "%-8s %10s %10s %10s %10s" $corner none - - -]
        } else {
            lappend lines [format "%-8s %10.6f %10.6f %10.3f %10.1f" $corner [dict get $result level] \
                [dict get $result vbias_cm] [dict get $result replica_mv] [dict get $result slope]]
        }
    }
    set worst [worst $results]
    set corner [dict get $worst replica_mv]
    if {$corner eq "none"} {
        lappend lines "worst corner: none, no corner has a level"
    } else {
        lappend lines [format "worst replica_mv (farthest from 0): %s, %.3f mV" $corner [dict get $results $corner replica_mv]]
        set corner [dict get $worst slope]
        lappend lines [format "worst |slope| (least): %s, %.1f" $corner [expr {abs([dict get $results $corner slope])}]]
    }
    return [join $lines \n]
}

proc menkar::polarity::options {arguments} {
    set options [dict create corners {} out build/polarity jobs 0]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {[llength $arguments] == 0} {
            error "option $option has no value"
        }
        set arguments [lassign $arguments value]
        switch -- $option {
            --corner {dict lappend options corners $value}
            --out {dict set options out $value}
            --jobs {
                if {![string is integer -strict $value] || $value < 0} {
                    error "--jobs: $value is not a count"
                }
                dict set options jobs $value
            }
            default {error "unknown option $option"}
        }
    }
    return $options
}

# menkar polarity: returns {text refusals}
proc menkar::polarity::command {netlist spec_path arguments} {
    set options [options $arguments]

    # a bad netlist fails before the spec's tables are read
    netlist_ports $netlist
    set spec [menkar::spec::read $spec_path]
    lassign [run $netlist $spec $options] results refused
    return [list [table $results] $refused]
}

# Runs every corner and returns {results refusals}, the results by corner
proc menkar::polarity::run {netlist spec options} {
    set options [dict merge {corners {} out build/polarity jobs 0} $options]
    set netlist [file normalize $netlist]
    set order [netlist_ports $netlist]
    set library [menkar::tables::kit_library [dict get $spec kit]]
    set vcm [dict get $spec ota common_mode]
    set ibias [dict get $spec ota ibias]
    set row [dict get $spec figures cm_error]

    set table_set [dict get $spec corner_set]
    set names [dict get $options corners]
    if {$names eq {}} {
        set names [dict keys $table_set]
    }
    set corners {}
    foreach name $names {
        if {![dict exists $table_set $name]} {
            error "unknown corner $name; the table set holds [dict keys $table_set]"
        }
        set settings [dict get $table_set $name]
        dict set settings process [lindex [dict get $settings section] end]
        coarse_points [dict get $settings vdd]
        dict set corners $name $settings
    }

    set runs {}
    dict for {corner settings} $corners {
        set folder [file normalize [file join [dict get $options out] $corner]]
        file delete -force $folder
        file mkdir $folder
        menkar::tables::write_spiceinit $folder
        set channel [open [file join $folder deck.sp] w]
        puts -nonewline $channel [deck $corner $settings $library $netlist $order $vcm $ibias]
        close $channel
        lappend runs [list $folder deck.sp]
    }
    set jobs [dict get $options jobs]
    if {$jobs == 0} {
        set jobs [menkar::tables::processors]
    }
    set statuses [menkar::tables::run_decks $runs $jobs]

    set results {}
    set refused {}
    dict for {corner settings} $corners {
        set folder [file normalize [file join [dict get $options out] $corner]]
        if {[dict get $statuses $folder] != 0} {
            set out [file join $folder ngspice.out]
            set line ""
            if {![catch {open $out} channel]} {
                regexp -line {^.*[Ee]rror.*$} [read $channel] line
                close $channel
            }
            error "ngspice failed at corner $corner: [string trim $line]; see $out"
        }
        set result [measure $folder $settings $vcm]
        dict set results $corner $result
        lappend refused {*}[refusals $corner $result $row [dict get $settings vdd] $vcm]
    }
    return [list $results $refused]
}
