# menkar tables: gm/ID tables of the thick-oxide devices, one ngspice process per corner

namespace eval menkar::tables {
    variable kit sky130A
    variable library libs.tech/combined/sky130.lib.spice

    # one finger of each device; ID/W, gds/W and the capacitances are per um of it
    variable devices {
        nfet_g5v0d10v5 {polarity n width 4}
        pfet_g5v0d10v5 {polarity p width 16}
    }

    # Both models are binned in L with these edges. The lengths hold every
    # edge and two or more points inside each bin, so that L is interpolated
    # inside one bin only.
    # Vds is stepped by 50 mV up to 0.5 V, because the sources and sinks sit
    # near their saturation edge, where a 100 mV step left 0.25% of ID/W.
    variable bin_edges {0.6 0.8 1 2 4 8}
    variable grid {
        lengths {0.5 0.55 0.6 0.7 0.8 0.9 1 1.25 1.5 1.75 2 2.5 3 3.5 4}
        vds {0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.6 0.7 0.8 1.0 1.2 1.6 2.0 2.6 3.0 3.6}
        vsb {0 0.2 0.4 0.6 0.8 1.0 1.5}
        vgs_step 0.05
        vgs_max 3.6
    }

    # the table set adds the crossings to the specification's corners
    variable crossings {
        ss_cold {process ss vdd 3.0 temp -40}
        ff_hot  {process ff vdd 3.0 temp 125}
    }

    variable columns {l vds vsb vgs id_w gm_id gds_w gm_gds gmb_id cgg_w cgd_w ft vth vdsat}
    variable logarithmic {id_w gds_w ft}
    # saved for every device, in the order that device_rows reads them
    variable parameters {id gm gds gmbs cgg cgso cgdo cgbo cgd vth vdsat}

    variable loaded [dict create]
}

# The tables [[NAME]] of TOML files as a list of dicts of their keys, each
# with the key lines holding the line number of every key
proc menkar::tables::toml_tables {files name} {
    set found {}
    foreach path $files {
        if {![file isfile $path]} {
            error "limits file $path does not exist"
        }
        set channel [open $path]
        set lines [split [read $channel] \n]
        close $channel
        set table {}
        set inside 0
        set number 0
        foreach line [concat $lines {{[end]}}] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string match {#*} $line]} continue
            if {[string match {\[*} $line]} {
                if {$inside} {
                    lappend found $table
                }
                set inside [expr {$line eq "\[\[$name\]\]"}]
                set table [dict create path $path lines {}]
                continue
            }
            if {!$inside} continue
            if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                error "$path line $number: not a key and value: $line"
            }
            dict set table $key [string trim [string trim $value] \"]
            dict set table lines $key $number
        }
    }
    return $found
}

# Corners {name {process vdd temp}} of the [[corner]] tables of a limits file
proc menkar::tables::spec_corners {path} {
    set corners {}
    foreach corner [toml_tables [list $path] corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a \[\[corner\]\] has no $key"
            }
        }
        foreach key {vdd temp} {
            set value [dict get $corner $key]
            if {![string is double -strict $value]} {
                error "$path line [dict get $corner lines $key]: $key is not a number: $key = $value"
            }
        }
        dict set corners [dict get $corner name] \
            [dict create process [dict get $corner process] vdd [dict get $corner vdd] temp [dict get $corner temp]]
    }
    if {[dict size $corners] == 0} {
        error "$path has no \[\[corner\]\] table"
    }
    return $corners
}

proc menkar::tables::table_set {limits} {
    variable crossings
    set corners [spec_corners $limits]
    dict for {name corner} $crossings {
        dict set corners $name $corner
    }
    return $corners
}

# The corners of the table set that names lists, or all of them when it is empty
proc menkar::tables::chosen_corners {limits names} {
    set corners [table_set $limits]
    if {$names eq {}} {
        return $corners
    }
    set chosen {}
    foreach name $names {
        if {![dict exists $corners $name]} {
            error "unknown corner $name; the table set holds [dict keys $corners]"
        }
        dict set chosen $name [dict get $corners $name]
    }
    return $chosen
}

proc menkar::tables::kit_library {kit} {
    variable library
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) $kit $library]
    if {![file isfile $path]} {
        error "no kit $kit under $env(PDK_ROOT): $path does not exist"
    }
    return $path
}

# L in nm: 0.5 -> 0500, 1.25 -> 1250
proc menkar::tables::length_tag {length} {
    return [format %04d [expr {round($length * 1000)}]]
}

proc menkar::tables::instance {device length} {
    variable devices
    set polarity [dict get $devices $device polarity]
    return x$polarity[length_tag $length]
}

proc menkar::tables::vector {device length parameter} {
    return "@m.[instance $device $length].msky130_fd_pr__$device\[$parameter\]"
}

proc menkar::tables::sweeps {grid} {
    set list {}
    foreach vds [dict get $grid vds] {
        foreach vsb [dict get $grid vsb] {
            lappend list [list $vds $vsb]
        }
    }
    return $list
}

# The deck of one corner. Every device shares the gate sweep vg. An nfet has
# its source at ground; a pfet has its source on g and its gate at ground, so
# the same sweep gives it the same |Vgs|, and its drain and bulk sources
# hang from g.
proc menkar::tables::deck {corner settings library grid} {
    variable devices
    variable parameters

    set lines {}
    lappend lines "* gm/ID tables, corner $corner"
    lappend lines ".lib $library [dict get $settings process]"
    lappend lines ".temp [dict get $settings temp]"
    lappend lines ""
    lappend lines "vg g 0 0"
    lappend lines "vdn dn 0 0"
    lappend lines "vbn bn 0 0"
    lappend lines "vdp dp g 0"
    lappend lines "vbp bp g 0"
    set vectors {}
    dict for {device traits} $devices {
        set width [dict get $traits width]
        foreach length [dict get $grid lengths] {
            set name [instance $device $length]
            if {[dict get $traits polarity] eq "n"} {
                lappend lines "$name dn g 0 bn sky130_fd_pr__$device w=$width l=$length"
            } else {
                lappend lines "$name dp 0 g bp sky130_fd_pr__$device w=$width l=$length"
            }
            foreach parameter $parameters {
                lappend vectors [vector $device $length $parameter]
            }
        }
    }

    lappend lines "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "set numdgt=7"
    lappend lines "save [join $vectors]"
    set step [dict get $grid vgs_step]
    set top [dict get $grid vgs_max]
    set index 0
    foreach sweep [sweeps $grid] {
        lassign $sweep vds vsb
        incr index
        lappend lines "alter vdn $vds" "alter vdp -$vds" "alter vbn -$vsb" "alter vbp $vsb"
        lappend lines "dc vg 0 $top $step"
        lappend lines "wrdata sweep$index.txt [join $vectors]"
        lappend lines "destroy all"
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Runs each {folder deck} in its folder, at most jobs at once, and returns
# {folder status} pairs. ngspice reads the .spiceinit beside the deck. When
# done is given, it is called with the folder and the status of each run as
# it ends, while the others go on.
proc menkar::tables::run_decks {runs jobs {done {}}} {
    variable ended
    set pending $runs
    set statuses {}
    set running 0
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $jobs && [llength $pending] > 0} {
            set pending [lassign $pending run]
            lassign $run folder deck
            set channel [open |[list sh -c "cd '$folder' && ngspice -b '$deck' > ngspice.out 2>&1; echo exit \$?"] r]
            fileevent $channel readable [list menkar::tables::finished $channel $folder]
            incr running
        }
        vwait menkar::tables::ended
        incr running -1
        lassign $ended folder status
        dict set statuses $folder $status
        if {$done ne {}} {
            {*}$done $folder $status
        }
    }
    return $statuses
}

proc menkar::tables::finished {channel folder} {
    variable ended
    set text [read $channel]
    if {![eof $channel]} {
        return
    }
    catch {close $channel}
    set status 1
    regexp {exit (\d+)} $text -> status
    set ended [list $folder $status]
}

proc menkar::tables::write_spiceinit {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa"
    puts $channel "set ng_nomodcheck"
    close $channel
}

# Model loads of one ngspice run: each load of the circuit prints one "Circuit:" line
proc menkar::tables::model_loads {path} {
    if {![file isfile $path]} {
        error "ngspice output $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [regexp -all -line {^Circuit: } $text]
}

# A corner's run must load the models once, run every sweep at the corner's
# temperature and print no error
proc menkar::tables::check_run {out settings count} {
    set loads [model_loads $out]
    if {$loads != 1} {
        error "$out: $loads model loads, not exactly one"
    }
    set channel [open $out]
    set text [read $channel]
    close $channel
    set analyses [regexp -all -line -inline {^Doing analysis at TEMP = (\S+)} $text]
    if {[llength $analyses] != 2 * $count} {
        error "$out: [expr {[llength $analyses] / 2}] sweeps ran, not $count"
    }
    foreach {- temp} $analyses {
        if {abs($temp - [dict get $settings temp]) > 1e-6} {
            error "$out: a sweep ran at $temp C, not [dict get $settings temp] C"
        }
    }
    if {[regexp -line {^.*[Ee]rror.*$} $text line]} {
        error "$out: $line"
    }
}

# One wrdata file as {names rows}
proc menkar::tables::read_sweep {path count} {
    if {![file isfile $path]} {
        error "sweep file $path does not exist"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lindex $lines 0]
    set rows [lrange $lines 1 end]
    if {[llength $rows] != $count} {
        error "$path holds [llength $rows] points, not $count"
    }
    set number 1
    foreach row $rows {
        incr number
        if {[catch {llength $row} fields] || $fields != [llength $names]} {
            error "$path line $number: not [llength $names] fields"
        }
        # one sum in C checks that every field is a number
        if {[catch {::tcl::mathop::+ {*}$row}]} {
            error "$path line $number: a field is not a number"
        }
    }
    return [list $names $rows]
}

proc menkar::tables::header {device corner settings grid kit command} {
    variable devices
    variable library
    variable columns
    set lines {}
    lappend lines "# Generated by menkar tables (menkar/tables.tcl). Do not edit."
    lappend lines "# command: $command"
    lappend lines "kit $kit"
    lappend lines "device $device"
    lappend lines "corner $corner"
    lappend lines "section $library [dict get $settings process]"
    lappend lines "temp [dict get $settings temp]"
    lappend lines "vdd [dict get $settings vdd]"
    lappend lines "width [dict get $devices $device width]"
    lappend lines "lengths [dict get $grid lengths]"
    lappend lines "vds [dict get $grid vds]"
    lappend lines "vsb [dict get $grid vsb]"
    lappend lines "vgs [vgs_points $grid]"
    lappend lines "columns $columns"
    lappend lines "data"
    return [join $lines \n]
}

proc menkar::tables::vgs_points {grid} {
    set points {}
    set count [expr {round([dict get $grid vgs_max] / [dict get $grid vgs_step])}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend points [format %.6g [expr {$i * [dict get $grid vgs_step]}]]
    }
    return $points
}

# Table rows of one device from the sweeps of its corner. All values are
# magnitudes. Cgg and Cgd add the overlap capacitances, which BSIM4 reports
# apart from its intrinsic cgg and cgd.
proc menkar::tables::device_rows {device grid sweeps} {
    variable devices
    variable parameters
    set width [dict get $devices $device width]
    set pi [expr {acos(-1)}]
    set rows {}
    foreach length [dict get $grid lengths] {
        foreach sweep [dict get $grid vds] {
            foreach vsb [dict get $grid vsb] {
                lassign [dict get $sweeps [list $sweep $vsb]] names data
                set columns [list [lsearch -exact $names v-sweep]]
                foreach parameter $parameters {
                    set column [lsearch -exact $names [vector $device $length $parameter]]
                    if {$column < 0} {
                        error "the sweep at vds=$sweep vsb=$vsb has no [vector $device $length $parameter]"
                    }
                    lappend columns $column
                }
                foreach row $data {
                    lassign [lmap column $columns {lindex $row $column}] \
                        vgs id gm gds gmbs cgg cgso cgdo cgbo cgd vth vdsat
                    set id [expr {abs($id)}]
                    set gm [expr {abs($gm)}]
                    set gds [expr {abs($gds)}]
                    if {$id <= 0 || $gds <= 0} {
                        error "$device l=$length vds=$sweep vsb=$vsb vgs=$vgs: no current or no gds"
                    }
                    set total_gate [expr {$cgg + $cgso + $cgdo + $cgbo}]
                    set total_drain [expr {$cgdo - $cgd}]
                    lappend rows [format "%g %g %g %.4f %.6e %.6g %.6e %.6g %.6g %.6e %.6e %.6e %.6g %.6g" \
                        $length $sweep $vsb $vgs [expr {$id / $width}] [expr {$gm / $id}] \
                        [expr {$gds / $width}] [expr {$gm / $gds}] [expr {abs($gmbs) / $id}] \
                        [expr {$total_gate / $width}] [expr {$total_drain / $width}] \
                        [expr {$gm / (2 * $pi * $total_gate)}] [expr {abs($vth)}] [expr {abs($vdsat)}]]
                }
            }
        }
    }
    return $rows
}

# Reads the options that menkar tables and menkar switches share into
# options; any other option goes to the command prefix other, which
# returns the options with it set, or is refused when other is empty
proc menkar::tables::read_options {options arguments {other {}}} {
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        if {![string match --* $option]} {
            error "unexpected argument $option"
        }
        if {[llength $arguments] == 0} {
            error "option $option has no value"
        }
        set arguments [lassign $arguments value]
        switch -- $option {
            --out - --runs - --limits - --kit - --jobs {
                dict set options [string range $option 2 end] $value
            }
            --corner {
                dict lappend options corners $value
            }
            default {
                if {$other eq ""} {
                    error "unknown option $option"
                }
                set options [{*}$other $options $option $value]
            }
        }
    }
    if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 0} {
        error "--jobs: [dict get $options jobs] is not a count"
    }
    return $options
}

# One option of the grid of menkar tables
proc menkar::tables::grid_option {options option value} {
    switch -- $option {
        --lengths - --vds - --vsb {
            foreach number $value {
                if {![string is double -strict $number] || $number < 0
                        || ($option eq "--lengths" && $number == 0)} {
                    error "$option: $number is not a length or voltage"
                }
            }
            dict set options [string range $option 2 end] [lsort -real -unique $value]
        }
        --vgs-step - --vgs-max {
            if {![string is double -strict $value] || $value <= 0} {
                error "$option: $value is not a positive voltage"
            }
            dict set options [string map {- _} [string range $option 2 end]] $value
        }
        default {
            error "unknown option $option"
        }
    }
    return $options
}

# Options of menkar tables, with their defaults
proc menkar::tables::options {arguments} {
    variable grid
    variable kit
    set options [dict create out build/tables runs "" limits signoff/samplehold.limits.toml \
        corners {} kit $kit jobs 0]
    set options [dict merge $options $grid]
    set options [read_options $options $arguments menkar::tables::grid_option]
    if {[dict get $options runs] eq ""} {
        dict set options runs [file join [dict get $options out] runs]
    }
    foreach key {lengths vds vsb} {
        if {[llength [dict get $options $key]] < 2} {
            error "--$key needs two values or more"
        }
    }
    set tags [lmap length [dict get $options lengths] {length_tag $length}]
    if {[llength [lsort -unique $tags]] != [llength $tags]} {
        error "--lengths: two lengths are less than 1 nm apart"
    }
    return $options
}

proc menkar::tables::processors {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

# menkar tables: runs every corner and writes its tables; returns the paths written
proc menkar::tables::build {arguments command} {
    variable devices
    set options [options $arguments]
    set library [kit_library [dict get $options kit]]
    set corners [chosen_corners [dict get $options limits] [dict get $options corners]]
    set grid [dict filter $options key lengths vds vsb vgs_step vgs_max]

    set runs {}
    dict for {corner settings} $corners {
        set folder [file join [dict get $options runs] $corner]
        file delete -force $folder
        file mkdir $folder
        foreach device [dict keys $devices] {
            file delete [file join [dict get $options out] $corner $device.table]
        }
        write_spiceinit $folder
        set channel [open [file join $folder deck.sp] w]
        puts -nonewline $channel [deck $corner $settings $library $grid]
        close $channel
        lappend runs [list $folder deck.sp]
    }
    set jobs [dict get $options jobs]
    if {$jobs == 0} {
        set jobs [processors]
    }
    variable written {}
    run_decks $runs $jobs [list menkar::tables::convert $options $corners $grid $command]
    return $written
}

# Tables of one corner from its finished run
proc menkar::tables::convert {options corners grid command folder status} {
    variable devices
    variable written
    set corner [file tail $folder]
    set settings [dict get $corners $corner]
    if {$status != 0} {
        error "ngspice failed at corner $corner; see [file join $folder ngspice.out]"
    }
    check_run [file join $folder ngspice.out] $settings [llength [sweeps $grid]]
    set points [llength [vgs_points $grid]]
    set sweeps {}
    set index 0
    foreach sweep [sweeps $grid] {
        incr index
        dict set sweeps $sweep [read_sweep [file join $folder sweep$index.txt] $points]
    }
    file mkdir [file join [dict get $options out] $corner]
    dict for {device traits} $devices {
        set path [file join [dict get $options out] $corner $device.table]
        set channel [open $path w]
        puts $channel [header $device $corner $settings $grid [dict get $options kit] $command]
        puts $channel [join [device_rows $device $grid $sweeps] \n]
        close $channel
        lappend written $path
    }
}

# Reading

# Reads a table file of menkar tables or menkar switches: the key lines up
# to the data line, which must hold every key of keys and the columns line,
# then rows of numbers. Returns {header rows}, each row {line_number values}.
proc menkar::tables::read_table_file {path what keys columns} {
    if {![file isfile $path]} {
        error "$what $path does not exist"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set header [dict create path $path]
    set number 0
    set data_line 0
    foreach line $lines {
        incr number
        if {[string match {#*} $line] || [string trim $line] eq ""} continue
        if {[catch {lindex $line 0} key]} {
            error "$path line $number: not a key and its values: $line"
        }
        if {$key eq "data"} {
            set data_line $number
            break
        }
        dict set header $key [lrange $line 1 end]
    }
    foreach key [concat $keys columns] {
        if {![dict exists $header $key]} {
            error "$path: the header has no $key line"
        }
    }
    if {!$data_line} {
        error "$path: no data line"
    }
    if {[dict get $header columns] ne $columns} {
        error "$path: columns [dict get $header columns] are not [join $columns]"
    }

    set rows {}
    foreach line [lrange $lines $data_line end] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} fields] || $fields != [llength $columns]} {
            error "$path line $number: not a row of [llength $columns] numbers"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path line $number: $value is not a number"
            }
        }
        lappend rows [list $number $line]
    }
    return [list $header $rows]
}

# Refuses a header line that is not a rising list of numbers
proc menkar::tables::check_rising {header key} {
    set previous ""
    foreach value [dict get $header $key] {
        if {![string is double -strict $value] || ($previous ne "" && $value <= $previous)} {
            error "[dict get $header path]: the $key line is not a rising list of numbers"
        }
        set previous $value
    }
}

proc menkar::tables::load {folder device corner} {
    variable loaded
    variable columns
    variable devices
    set path [file join $folder $corner $device.table]
    if {[dict exists $loaded $path]} {
        return [dict get $loaded $path]
    }
    if {![dict exists $devices $device]} {
        error "unknown device $device; the tables hold [dict keys $devices]"
    }
    if {![file isdirectory [file join $folder $corner]]} {
        error "no tables for corner $corner in $folder"
    }
    lassign [read_table_file $path table {kit device corner section temp vdd width lengths vds vsb vgs} \
        $columns] table data
    if {[dict get $table device] ne $device || [dict get $table corner] ne $corner} {
        error "$path: holds [dict get $table device] at [dict get $table corner]"
    }
    foreach key {lengths vds vsb vgs} {
        check_rising $table $key
    }

    set expected [expr {[llength [dict get $table lengths]] * [llength [dict get $table vds]]
                        * [llength [dict get $table vsb]] * [llength [dict get $table vgs]]}]
    # rows run through vgs fastest, then vsb, vds and l
    set points {}
    foreach l [dict get $table lengths] {
        foreach d [dict get $table vds] {
            foreach s [dict get $table vsb] {
                foreach v [dict get $table vgs] {
                    lappend points [list $l $d $s $v]
                }
            }
        }
    }
    set values [dict create]
    set rows 0
    foreach row $data {
        lassign $row number line
        if {$rows < $expected} {
            set point [lindex $points $rows]
            foreach value [lrange $line 0 3] coordinate $point {
                if {abs($value - $coordinate) > 1e-6} {
                    error "$path line $number: the row is at [lrange $line 0 3], not at $point"
                }
            }
        }
        foreach name $columns value $line {
            dict lappend values $name $value
        }
        incr rows
    }
    if {$rows != $expected} {
        error "$path holds $rows rows, not $expected"
    }
    dict set table values $values
    dict set loaded $path $table
    return $table
}

# Interpolation weights {index weight ...} of a value on a rising grid, from
# the two grid points around it (linear) or from four (cubic Lagrange, three
# or two where the grid is that short). A value outside the grid is refused.
proc menkar::tables::weights {grid value name path order} {
    set count [llength $grid]
    set low [lindex $grid 0]
    set high [lindex $grid end]
    set margin [expr {1e-9 * ($high - $low)}]
    if {$value < $low - $margin || $value > $high + $margin} {
        error "$name = $value is outside the table ($low to $high) in $path"
    }
    for {set i 0} {$i < $count} {incr i} {
        if {abs($value - [lindex $grid $i]) <= $margin} {
            return [list $i 1.0]
        }
    }
    for {set i 0} {$i < $count - 2} {incr i} {
        if {$value < [lindex $grid $i+1]} break
    }
    if {$order eq "linear" || $count == 2} {
        set first $i
        set last [expr {$i + 1}]
    } else {
        set first [expr {max(0, min($i - 1, $count - 4))}]
        set last [expr {min($count - 1, $first + 3)}]
    }
    set result {}
    for {set j $first} {$j <= $last} {incr j} {
        set weight 1.0
        for {set k $first} {$k <= $last} {incr k} {
            if {$k == $j} continue
            set weight [expr {$weight * ($value - [lindex $grid $k])
                              / ([lindex $grid $j] - [lindex $grid $k])}]
        }
        lappend result $j $weight
    }
    return $result
}

# Weighted sum of table values, taken over logarithms for the quantities
# that grow exponentially with Vgs
proc menkar::tables::combine {quantity values pairs} {
    variable logarithmic
    if {[llength $pairs] == 2 && [lindex $pairs 1] == 1.0} {
        return [lindex $values [lindex $pairs 0]]
    }
    set logarithm [expr {$quantity in $logarithmic}]
    if {$logarithm} {
        foreach {index weight} $pairs {
            if {[lindex $values $index] <= 0} {
                set logarithm 0
                break
            }
        }
    }
    set sum 0.0
    foreach {index weight} $pairs {
        set value [lindex $values $index]
        set sum [expr {$sum + $weight * ($logarithm ? log($value) : $value)}]
    }
    return [expr {$logarithm ? exp($sum) : $sum}]
}

# Weights in L, cubic in 1/L through the grid lengths of the bin that holds L
# (quadratic or linear where the bin has fewer). The model's parameters
# follow 1/L inside a bin, and jump at its edges.
proc menkar::tables::length_weights {lengths length path} {
    variable bin_edges
    set shortest [lindex $lengths 0]
    set longest [lindex $lengths end]
    set margin [expr {1e-9 * ($longest - $shortest)}]
    if {$length < $shortest - $margin || $length > $longest + $margin} {
        error "L = $length is outside the table ($shortest to $longest) in $path"
    }
    set low 0
    set high inf
    foreach edge $bin_edges {
        if {$edge <= $length + $margin} {
            set low $edge
        }
    }
    foreach edge [lreverse $bin_edges] {
        if {$edge > $length + $margin} {
            set high $edge
        }
    }
    if {abs($length - $low) <= $margin} {
        set high $low
    }
    set nodes {}
    for {set i 0} {$i < [llength $lengths]} {incr i} {
        set value [lindex $lengths $i]
        if {$value >= $low - $margin && $value <= $high + $margin} {
            lappend nodes $i
        }
    }
    if {[llength $nodes] == 0} {
        error "L = $length: the table has no length in the model's bin $low to $high um, in $path"
    }
    if {[llength $nodes] == 1} {
        if {abs([lindex $lengths [lindex $nodes 0]] - $length) > $margin} {
            error "L = $length: the table has one length only in the model's bin $low to $high um, in $path"
        }
        return [list [lindex $nodes 0] 1.0]
    }
    set inverse [lmap i [lreverse $nodes] {expr {1.0 / [lindex $lengths $i]}}]
    set result {}
    foreach {index weight} [weights $inverse [expr {1.0 / $length}] 1/L $path cubic] {
        lappend result [lindex $nodes end-$index] $weight
    }
    return $result
}

# One quantity against the Vgs grid, interpolated in L, Vds and Vsb
proc menkar::tables::curve {table quantity length vds vsb} {
    set path [dict get $table path]
    set nv [llength [dict get $table vgs]]
    set ns [llength [dict get $table vsb]]
    set nd [llength [dict get $table vds]]
    set by_length [length_weights [dict get $table lengths] $length $path]
    set by_vds [weights [dict get $table vds] $vds Vds $path cubic]
    set by_vsb [weights [dict get $table vsb] $vsb Vsb $path cubic]
    set pairs {}
    foreach {l lw} $by_length {
        foreach {d dw} $by_vds {
            foreach {s sw} $by_vsb {
                lappend pairs [expr {(($l * $nd + $d) * $ns + $s) * $nv}] [expr {$lw * $dw * $sw}]
            }
        }
    }
    set values [dict get $table values $quantity]
    set curve {}
    for {set v 0} {$v < $nv} {incr v} {
        set shifted {}
        foreach {base weight} $pairs {
            lappend shifted [expr {$base + $v}] $weight
        }
        lappend curve [combine $quantity $values $shifted]
    }
    return $curve
}

proc menkar::tables::at_vgs {table quantity curve vgs} {
    set pairs [weights [dict get $table vgs] $vgs Vgs [dict get $table path] cubic]
    return [combine $quantity $curve $pairs]
}

# Vgs at a gm/ID, on the falling side of the gm/ID curve past its peak. The
# grid interval is found first, then Vgs is bisected on the cubic curve.
proc menkar::tables::vgs_at_gm_id {table gm_id length vds vsb} {
    set curve [curve $table gm_id $length $vds $vsb]
    set grid [dict get $table vgs]
    set peak 0
    for {set i 1} {$i < [llength $curve]} {incr i} {
        if {[lindex $curve $i] > [lindex $curve $peak]} {
            set peak $i
        }
    }
    set highest [lindex $curve $peak]
    set lowest [lindex $curve end]
    set where [format "L = %g, Vds = %g, Vsb = %g in %s" $length $vds $vsb [dict get $table path]]
    if {$gm_id > $highest || $gm_id < $lowest} {
        error [format "gm/ID = %g is outside the table (%.4g to %.4g) at %s" \
            $gm_id $lowest $highest $where]
    }
    for {set i $peak} {$i < [llength $curve] - 1} {incr i} {
        if {$gm_id <= [lindex $curve $i] && $gm_id >= [lindex $curve $i+1]} break
    }
    if {$i == [llength $curve] - 1} {
        error "gm/ID = $gm_id is not reached past the peak of the curve at $where"
    }
    set low [lindex $grid $i]
    set high [lindex $grid $i+1]
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[at_vgs $table gm_id $curve $middle] > $gm_id} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Any table quantity of a device at a corner, given L, Vds, Vsb and either
# Vgs or gm/ID, in the manner of the gm/ID starter kit's lookup.
# Voltages are magnitudes, so a pfet takes positive Vgs, Vds and Vsb.
proc menkar::tables::lookup {device corner quantity args} {
    variable columns
    variable kit
    set options [dict create -folder build/tables -kit $kit]
    foreach {option value} $args {
        if {$option ni {-folder -kit -l -vds -vsb -vgs -gm_id}} {
            error "unknown option $option"
        }
        if {$option ni {-folder -kit} && ![string is double -strict $value]} {
            error "$option $value is not a number"
        }
        dict set options $option $value
    }
    if {[llength $args] % 2} {
        error "option [lindex $args end] has no value"
    }
    foreach option {-l -vds -vsb} {
        if {![dict exists $options $option]} {
            error "lookup needs $option"
        }
    }
    if {[dict exists $options -vgs] == [dict exists $options -gm_id]} {
        error "lookup needs exactly one of -vgs and -gm_id"
    }
    set known [lrange $columns 4 end]
    if {$quantity ni $known && $quantity ne "vgs"} {
        error "unknown quantity $quantity; the tables hold [join $known {, }] and vgs"
    }

    set table [load [dict get $options -folder] $device $corner]
    if {[dict get $table kit] ne [dict get $options -kit]} {
        error "the tables in [dict get $options -folder] are of kit [dict get $table kit], not [dict get $options -kit]"
    }
    set length [dict get $options -l]
    set vds [dict get $options -vds]
    set vsb [dict get $options -vsb]
    if {[dict exists $options -vgs]} {
        set vgs [dict get $options -vgs]
        weights [dict get $table vgs] $vgs Vgs [dict get $table path] linear
    } else {
        set vgs [vgs_at_gm_id $table [dict get $options -gm_id] $length $vds $vsb]
    }
    if {$quantity eq "vgs"} {
        return $vgs
    }
    return [at_vgs $table $quantity [curve $table $quantity $length $vds $vsb] $vgs]
}
