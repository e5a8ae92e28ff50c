# Cycles of a common-mode step through the CMFB capacitor network alone (benches/cmnetwork.sp)

namespace eval menkar::cmnetwork {
    variable deck [file join [file dirname [file dirname [file normalize [info script]]]] benches cmnetwork.sp]
    variable band 1e-3
    variable hold 24
    variable search 40
}

# Parameter names and defaults from the .param lines ahead of the include
proc menkar::cmnetwork::defaults {} {
    variable deck
    if {![file isfile $deck]} {
        error "deck $deck does not exist"
    }
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel

    set defaults {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+params\.sp\s*$} $line]} {
            return $defaults
        }
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} continue
        foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $assignments] {
            dict set defaults $name $value
        }
    }
    error "deck $deck does not include params.sp"
}

# Checks a flat list {t v t v ...} for a step at t_step
proc menkar::cmnetwork::check_samples {samples t_step} {
    if {[catch {llength $samples} count]} {
        error "samples are not a list"
    }
    if {$count == 0} {
        error "no samples"
    }
    if {$count % 2} {
        error "samples hold an odd count of values ($count)"
    }
    set index 0
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "sample value [expr {$index + 1}] '$value' is not a number"
        }
        incr index
    }
    set last {}
    set number 0
    foreach {t v} $samples {
        incr number
        if {$last ne {} && $t <= $last} {
            error "sample $number at $t s does not follow the one at $last s"
        }
        set last $t
    }
    if {[lindex $samples 0] > $t_step} {
        error "the first sample at [lindex $samples 0] s follows the step at $t_step s"
    }
}

# Cycles from a step at t_step until the samples enter centre +- band and stay
# for hold periods, where centre is the last level at or before the step plus
# step. Returns {cycles settled}. When no stretch lasts hold periods, the
# length of the searched run is returned with settled 0.
proc menkar::cmnetwork::settle_cycles {samples t_step period step band hold} {
    variable search
    foreach name {t_step period step band hold} {
        if {![string is double -strict [set $name]]} {
            error "$name '[set $name]' is not a number"
        }
    }
    foreach name {period band hold} {
        if {[set $name] <= 0} {
            error "$name must be positive, not [set $name]"
        }
    }
    check_samples $samples $t_step

    foreach {t v} $samples {
        if {$t > $t_step} break
        set before_t $t
        set before_v $v
    }
    set centre [expr {$before_v + $step}]
    set low [expr {$centre - $band}]
    set high [expr {$centre + $band}]
    set need [expr {$hold * $period}]
    set t_end [expr {min($t_step + ($hold + $search) * $period, [lindex $samples end-1])}]

    # entry times are interpolated on the band edge that was crossed
    set start {}
    if {$before_v >= $low && $before_v <= $high} {
        set start $t_step
    }
    set previous_t $before_t
    set previous_v $before_v
    foreach {t v} $samples {
        if {$t <= $t_step} continue
        if {$t > $t_end} break
        if {$v >= $low && $v <= $high} {
            if {$start eq {}} {
                set edge [expr {$previous_v > $high ? $high : $low}]
                set start [expr {$previous_t + ($t - $previous_t) * ($edge - $previous_v) / ($v - $previous_v)}]
                set start [expr {max($start, $t_step)}]
            }
            if {$t - $start >= $need} {
                return [list [expr {($start - $t_step) / $period}] 1]
            }
        } else {
            set start {}
        }
        set previous_t $t
        set previous_v $v
    }
    return [list [expr {($t_end - $t_step) / $period}] 0]
}

# A wrdata file with one time column and a header line, as a dict from each
# other column's name to its flat list {t v t v ...}
proc menkar::cmnetwork::read_wave {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "wave file $path cannot be read"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        error "$path line 1: not a header 'time NAME ...'"
    }
    set columns [lrange $names 1 end]
    set waves {}
    foreach name $columns {
        dict set waves $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $number: [llength $fields] fields, not [llength $names]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        set t [lindex $fields 0]
        foreach name $columns value [lrange $fields 1 end] {
            dict lappend waves $name $t $value
        }
    }
    if {$number == 1} {
        error "$path holds no samples"
    }
    return $waves
}

# Value of the last sample at or before t
proc menkar::cmnetwork::level_at {samples t} {
    set level {}
    foreach {time value} $samples {
        if {$time > $t} break
        set level $value
    }
    if {$level eq {}} {
        error "no sample at or before $t s"
    }
    return $level
}

proc menkar::cmnetwork::write_params {path params} {
    set known [defaults]
    if {[catch {dict size $params}]} {
        error "parameters '$params' are not a dict"
    }
    set channel [open $path w]
    dict for {name value} $params {
        if {![dict exists $known $name]} {
            close $channel
            error "unknown parameter $name; the deck knows [join [dict keys $known] {, }]"
        }
        if {![string is double -strict $value]} {
            close $channel
            error "parameter $name is '$value', not a number"
        }
        puts $channel ".param $name=$value"
    }
    close $channel
}

# Runs the deck in folder with params over its defaults and counts both steps
proc menkar::cmnetwork::run {params folder} {
    variable deck
    variable band
    variable hold

    file mkdir $folder
    file delete [file join $folder cm.txt] [file join $folder ngspice.out]
    write_params [file join $folder params.sp] $params
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa"
    puts $channel "set ng_nomodcheck"
    close $channel
    file copy -force $deck [file join $folder cmnetwork.sp]

    set out [file join $folder ngspice.out]
    set status [catch {
        exec sh -c {cd "$1" && exec ngspice -b cmnetwork.sp > ngspice.out 2>&1} sh $folder
    } problem]
    if {$status} {
        set tail {}
        if {[file isfile $out]} {
            set channel [open $out]
            set tail [join [lrange [split [string trim [read $channel]] \n] end-5 end] \n]
            close $channel
        }
        error "ngspice failed in $folder: $problem\n$tail"
    }
    if {![file isfile $out]} {
        error "ngspice output $out does not exist"
    }
    set channel [open $out]
    set text [read $channel]
    close $channel
    if {[regexp -nocase -line {^.*error.*$} $text line]} {
        error "$out: $line"
    }
    foreach name {period step t_up t_down t_stop} {
        if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            error "$out prints no $name"
        }
        set $name $value
    }

    set waves [read_wave [file join $folder cm.txt]]
    if {![dict exists $waves vcm]} {
        error "[file join $folder cm.txt] holds no column vcm"
    }
    set samples [dict get $waves vcm]
    if {[lindex $samples end-1] < $t_stop * (1 - 1e-6)} {
        error "[file join $folder cm.txt] ends at [lindex $samples end-1] s, short of $t_stop s"
    }

    # up step, counted up to the down step
    set up_samples {}
    foreach {t v} $samples {
        if {$t > $t_down} break
        lappend up_samples $t $v
    }
    lassign [settle_cycles $up_samples $t_up $period $step $band $hold] up_cycles settled_up
    lassign [settle_cycles $samples $t_down $period [expr {-$step}] $band $hold] down_cycles settled_down

    # the up hold window ends where the down step begins
    set before_up [level_at $samples $t_up]
    set before_down [level_at $samples $t_down]
    set end [lindex $samples end]
    return [dict create \
        up_cycles $up_cycles down_cycles $down_cycles \
        up_level_mv [expr {($before_down - $before_up - $step) * 1e3}] \
        down_level_mv [expr {($end - $before_down + $step) * 1e3}] \
        settled_up $settled_up settled_down $settled_down]
}
