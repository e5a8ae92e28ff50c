# menkar clockgen: the non-overlapping clock generator, sized on simulations of its own schematic

namespace eval menkar::clockgen {
    variable ports {vdd vss clk phi1 phi1b phi1e phi1eb phi2 phi2b}

    # Switch instances in the block, by their names in the sizes file
    variable instances {
        cmfb_out 2 cmfb_top 2 cmfb_ref 2 cmfb_bias 2
        sample_in 2 sample_cm 2 feedback 2 short 1
    }

    # Lines of each clock, the nfet gate line first
    variable clocks {phase1 {phi1 phi1b} phase1e {phi1e phi1eb} phase2 {phi2 phi2b}}

    variable bench benches/clockgen.sp

    # Widths in um of the gate capacitor of each delay, tried in this order
    # of rising delay, and its length
    variable capacitor_widths {
        1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
        21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
    }
    variable capacitor_length 2

    # Each pass gate is this share of its pre-driver's width. As wide as the
    # pre-driver, it left the pfet gate lines 20 to 50 ps behind the nfet
    # gate lines at the edges that turn the switches off and about 0.12 ns
    # at those that turn them on (schematic, ff_cold). At half the width
    # they led by about 0.1 ns at the off edges, where the dummies need the
    # lines together, so the share sits between.
    variable pass_share 0.75

    # Every device is at least one finger of this width at this length, and
    # no finger of a driver is wider than widest
    variable least_width 1
    variable length 0.5
    variable widest 4

    # Figures of one corner run, as the bench prints them
    variable figures {
        clock_gap_ns clock_gap_wide_ns gap_to_hold_ns gap_to_track_ns
        phi1e_lead_ns skew_off_ns skew_on_ns idd_ma
    }
}

# Reading

# Gate load of each line in switch fingers, from the switches of an ota
# sizes file: {finger {w l} fingers {line {nfet N pfet N}}}. A switch's
# nfet gate is on its clock's first line and its pfet gate on the second,
# and its half-size dummy is clocked the other way round.
proc menkar::clockgen::loads {sizes_path} {
    variable instances
    variable clocks
    set sizes [menkar::sizes::read_dict $sizes_path "sizes file"]
    if {![dict exists $sizes cmfb switches]} {
        error "sizes file $sizes_path has no cmfb switches"
    }
    set switches [dict get $sizes cmfb switches]
    if {[catch {dict size $switches}]} {
        error "sizes file $sizes_path: cmfb switches is not a dict"
    }
    dict for {name switch} $switches {
        if {![dict exists $instances $name]} {
            error "sizes file $sizes_path: switch $name is not one of the block's ([join [dict keys $instances] {, }])"
        }
    }
    set loads {}
    set finger {}
    dict for {clock pair} $clocks {
        foreach line $pair {
            dict set loads $line {nfet 0 pfet 0}
        }
    }
    dict for {name count} $instances {
        if {![dict exists $switches $name]} {
            error "sizes file $sizes_path has no switch $name"
        }
        set switch [dict get $switches $name]
        if {[catch {dict size $switch}]} {
            error "sizes file $sizes_path: switch $name is not a dict"
        }
        foreach key {clock w l nf dummy_nf} {
            if {![dict exists $switch $key]} {
                error "sizes file $sizes_path: switch $name has no $key"
            }
        }
        set clock [dict get $switch clock]
        if {![dict exists $clocks $clock]} {
            error "sizes file $sizes_path: switch $name has clock '$clock', not one of [join [dict keys $clocks] {, }]"
        }
        foreach key {w l} {
            set value [dict get $switch $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "sizes file $sizes_path: switch $name has $key '$value', not a length in um"
            }
        }
        foreach key {nf dummy_nf} {
            set value [dict get $switch $key]
            if {![string is integer -strict $value] || $value < 1} {
                error "sizes file $sizes_path: switch $name has $key '$value', not a count of fingers"
            }
        }
        # the bench draws the load as fingers of one size
        set size [list [dict get $switch w] [dict get $switch l]]
        if {$finger eq {}} {
            set finger $size
        } elseif {$finger != $size} {
            error "sizes file $sizes_path: switch $name has fingers of w [lindex $size 0] and l [lindex $size 1], the others [lindex $finger 0] and [lindex $finger 1]"
        }
        lassign [dict get $clocks $clock] high low
        set main [expr {$count * [dict get $switch nf]}]
        set dummy [expr {$count * [dict get $switch dummy_nf]}]
        dict set loads $high nfet [expr {[dict get $loads $high nfet] + $main}]
        dict set loads $high pfet [expr {[dict get $loads $high pfet] + $dummy}]
        dict set loads $low pfet [expr {[dict get $loads $low pfet] + $main}]
        dict set loads $low nfet [expr {[dict get $loads $low nfet] + $dummy}]
    }
    return [dict create finger $finger fingers $loads]
}

# The clockgen section of a spec file, the limits that the sizing holds and
# the corners of the table set
proc menkar::clockgen::inputs {spec_path} {
    set spec [menkar::sizes::read_dict $spec_path "spec file"]
    foreach key {kit tables corners devices supply temperature limits clock cmfb clockgen} {
        if {![dict exists $spec $key]} {
            error "$spec_path: the spec has no $key"
        }
    }
    dict set spec path $spec_path
    set section [dict get $spec clockgen]
    if {[catch {dict size $section}]} {
        error "$spec_path: clockgen is not a dict"
    }
    foreach {key high} {route 1e-11 wiring 1e-11 edge 1e-8 margin 1e-8 current 1e-2} {
        if {![dict exists $section $key]} {
            error "$spec_path: clockgen has no $key"
        }
        menkar::spec::number $spec_path clockgen.$key [dict get $section $key] 0 $high
    }
    menkar::spec::number $spec_path clock [dict get $spec clock] 0 1e10
    if {![dict exists $spec cmfb gap]} {
        error "$spec_path: cmfb has no gap"
    }
    menkar::spec::number $spec_path cmfb.gap [dict get $spec cmfb gap] 0 1e-6

    set limits [dict create \
        widest_ns [expr {[dict get $spec cmfb gap] * 1e9}] \
        current_ma [expr {[dict get $section current] * 1e3}] \
        margin_ns [expr {[dict get $section margin] * 1e9}]]
    set rows [menkar::spec::limit_rows [dict get $spec limits]]
    foreach {row key} {clock_gap gap_ns clock_early lead_ns} {
        if {![dict exists $rows $row min]} {
            error "$spec_path: no row $row with a min in [join [dict get $spec limits] {, }]"
        }
        dict set limits $key [menkar::spec::number $spec_path $row.min [dict get $rows $row min] 0]
    }

    set corners {}
    foreach corner [dict get $spec corners] {
        dict set corners $corner [menkar::spec::table_corner $spec $corner]
    }
    return [dict create spec $spec section $section limits $limits corners $corners]
}

# Sizing

proc menkar::clockgen::round_up {value step} {
    return [expr {$step * ceil($value / $step - 1e-9)}]
}

# A device of a total width in um as whole fingers no wider than widest
proc menkar::clockgen::fingers {type nets width {device_length ""}} {
    variable least_width
    variable widest
    variable length
    if {$device_length eq ""} {
        set device_length $length
    }
    set width [expr {max(double($width), double($least_width))}]
    set count [expr {int(ceil($width / double($widest) - 1e-9))}]
    set finger [round_up [expr {$width / $count}] 0.01]
    return [dict create type $type nets $nets w [format %g $finger] l [format %g $device_length] nf $count]
}

# Table figures of one corner: the drive current per um at Vgs = vdd and
# Vds = vdd/2, and the gate capacitance per um when on, of a switch finger
# (gate) and of a device of the cell (own_gate)
proc menkar::clockgen::corner_figures {spec corner settings finger_length} {
    variable length
    set folder [dict get $spec tables]
    set vdd [dict get $settings vdd]
    set figures [dict create vdd $vdd]
    foreach type {nfet pfet} {
        set device [dict get $spec devices $type]
        dict set figures $type drive [menkar::tables::lookup $device $corner id_w -folder $folder \
            -l $length -vds [expr {$vdd / 2.0}] -vsb 0 -vgs $vdd]
        dict set figures $type gate [menkar::tables::lookup $device $corner cgg_w -folder $folder \
            -l $finger_length -vds 0.1 -vsb 0 -vgs $vdd]
        dict set figures $type own_gate [menkar::tables::lookup $device $corner cgg_w -folder $folder \
            -l $length -vds 0.1 -vsb 0 -vgs $vdd]
    }
    return $figures
}

# Capacitance by corner of gate widths {nfet W pfet W} plus a fixed part
proc menkar::clockgen::capacitance {tables widths extra {which own_gate}} {
    set result {}
    dict for {corner figures} $tables {
        dict set result $corner [expr {$extra + [dict get $widths nfet] * [dict get $figures nfet $which]
            + [dict get $widths pfet] * [dict get $figures pfet $which]}]
    }
    return $result
}

# Widths {nfet W pfet W} in um that swing a capacitance by corner from 10%
# to 90% of the supply in the edge time at the worst corner, with that
# corner: {widths corner}. The current at half the supply stands for the
# mean current over the swing.
proc menkar::clockgen::edge_widths {tables capacitances edge} {
    set result {}
    foreach type {nfet pfet} {
        set widths {}
        dict for {corner figures} $tables {
            dict set widths $corner [expr {0.8 * [dict get $figures vdd] * [dict get $capacitances $corner]
                / ($edge * [dict get $figures $type drive])}]
        }
        set corner [menkar::predict::worst $widths high]
        dict set result $type [dict get $widths $corner]
    }
    return [list $result $corner]
}

# Ratio of pfet to nfet width for equal drive, the largest over the corners
proc menkar::clockgen::ratio {tables} {
    set ratios {}
    dict for {corner figures} $tables {
        dict set ratios $corner [expr {[dict get $figures nfet drive] / [dict get $figures pfet drive]}]
    }
    return [dict get $ratios [menkar::predict::worst $ratios high]]
}

# Widths {nfet W pfet W} of a stage that drives the gates of widths (a
# list of {nfet W pfet W}) and a fixed capacitance, for the edge time
proc menkar::clockgen::stage {tables gates fixed edge} {
    set total {nfet 0 pfet 0}
    foreach widths $gates {
        foreach type {nfet pfet} {
            dict set total $type [expr {[dict get $total $type] + [dict get $widths $type]}]
        }
    }
    return [lindex [edge_widths $tables [capacitance $tables $total $fixed] $edge] 0]
}

proc menkar::clockgen::scaled {widths nfet pfet} {
    return [dict create nfet [expr {$nfet * [dict get $widths nfet]}] pfet [expr {$pfet * [dict get $widths pfet]}]]
}

# Widths of every stage: {stages text}. Each stage is sized for the same
# edge into its load at the worst corner, its load being the gates that it
# drives and the wiring allowed on a net inside the cell, or the switch
# gates and the route on a line. The pre-driver of a clock drives the driver
# of its pfet gate line, and its drive stage the pre-driver and, through the
# pass gate, the driver of its nfet gate line. The delay inverter is the
# least inverter and is left out.
proc menkar::clockgen::stages {tables loads route wiring edge} {
    variable clocks
    variable least_width
    set finger_width [lindex [dict get $loads finger] 0]
    set stages {}
    set text {}
    dict for {clock pair} $clocks {
        foreach line $pair {
            set gates {}
            foreach type {nfet pfet} {
                dict set gates $type [expr {$finger_width * [dict get $loads fingers $line $type]}]
            }
            set load [capacitance $tables $gates $route gate]
            lassign [edge_widths $tables $load $edge] widths corner
            dict set stages $line $widths
            lappend text [format "%-7s %6.1f fF, driver nfet %5.2f um pfet %5.2f um (%s)" $line \
                [expr {[dict get $load $corner] * 1e15}] [dict get $widths nfet] [dict get $widths pfet] $corner]
        }
        lassign $pair high low
        set pre [stage $tables [list [dict get $stages $low]] $wiring $edge]
        set drive [stage $tables [list [dict get $stages $high] $pre] $wiring $edge]
        dict set stages $clock [dict create pre $pre drive $drive]
    }

    # NOR pair, second delay inverters and input inverter. A NOR input is a
    # single nfet and a pfet of twice the NOR's pfet width, and a NAND input
    # a pfet and an nfet of twice the NAND's nfet width.
    set delay [dict create nfet $least_width pfet [expr {$least_width * [ratio $tables]}]]
    set nor [stage $tables [list $delay] $wiring $edge]
    dict set stages nor $nor
    set nor_input [scaled $nor 1 2]
    set early_input [scaled [dict get $stages phase1e drive] 2 1]
    dict set stages late1 [stage $tables [list $nor_input [dict get $stages phase1 drive] $early_input] $wiring $edge]
    dict set stages late2 [stage $tables [list $nor_input [dict get $stages phase2 drive]] $wiring $edge]
    dict set stages input [stage $tables [list $nor_input] $wiring $edge]
    return [list $stages $text]
}

# The devices and rows of the cell. An input inverter and a cross-coupled
# NOR pair give phase 1 (late1) and phase 2 (late2), with a delay in each
# feedback path: an inverter that charges a gate capacitor, and a second
# inverter. Each clock has an active-low drive node, from which the nfet
# gate line is driven through a pass gate and an inverter and the pfet gate
# line through two inverters, so that both lines are two stages from it.
# The early phase's drive node is a NAND of clk and late1, so it follows
# phase 1 on and falls at the falling edge of clk, ahead of the NOR.
proc menkar::clockgen::design {stages ratio capacitor} {
    variable least_width
    variable capacitor_length
    variable pass_share
    set devices {}

    set buffer [dict get $stages input]
    set nor [dict get $stages nor]
    dict set devices xclkp [fingers pfet {clkb clk vdd vdd} [dict get $buffer pfet]]
    dict set devices xclkn [fingers nfet {clkb clk vss vss} [dict get $buffer nfet]]
    foreach side {1 2} input {clkb clk} other {late2 late1} clock {phase1 phase2} {
        set late [dict get $stages late$side]
        set drive [dict get $stages $clock drive]
        dict set devices xnor${side}pa [fingers pfet [list nor${side}s $input vdd vdd] [expr {2 * [dict get $nor pfet]}]]
        dict set devices xnor${side}pb [fingers pfet [list nor$side $other nor${side}s vdd] [expr {2 * [dict get $nor pfet]}]]
        dict set devices xnor${side}na [fingers nfet [list nor$side $input vss vss] [dict get $nor nfet]]
        dict set devices xnor${side}nb [fingers nfet [list nor$side $other vss vss] [dict get $nor nfet]]
        dict set devices xdelay${side}p [fingers pfet [list mid$side nor$side vdd vdd] [expr {$least_width * $ratio}]]
        dict set devices xdelay${side}n [fingers nfet [list mid$side nor$side vss vss] $least_width]
        dict set devices xcap$side [fingers nfet [list vss mid$side vss vss] $capacitor $capacitor_length]
        dict set devices xlate${side}p [fingers pfet [list late$side mid$side vdd vdd] [dict get $late pfet]]
        dict set devices xlate${side}n [fingers nfet [list late$side mid$side vss vss] [dict get $late nfet]]
        dict set devices xdrive${side}p [fingers pfet [list drive$side late$side vdd vdd] [dict get $drive pfet]]
        dict set devices xdrive${side}n [fingers nfet [list drive$side late$side vss vss] [dict get $drive nfet]]
    }
    set early [dict get $stages phase1e drive]
    dict set devices xearlypa [fingers pfet {drive1e clk vdd vdd} [dict get $early pfet]]
    dict set devices xearlypb [fingers pfet {drive1e late1 vdd vdd} [dict get $early pfet]]
    dict set devices xearlyna [fingers nfet {drive1e late1 early1s vss} [expr {2 * [dict get $early nfet]}]]
    dict set devices xearlynb [fingers nfet {early1s clk vss vss} [expr {2 * [dict get $early nfet]}]]

    foreach clock {phase1 phase1e phase2} tag {1 1e 2} {
        set pre [dict get $stages $clock pre]
        set high [dict get $stages phi$tag]
        set low [dict get $stages phi${tag}b]
        dict set devices xpass${tag}n [fingers nfet [list pass$tag vdd drive$tag vss] [expr {$pass_share * [dict get $pre nfet]}]]
        dict set devices xpass${tag}p [fingers pfet [list pass$tag vss drive$tag vdd] [expr {$pass_share * [dict get $pre pfet]}]]
        dict set devices xpre${tag}p [fingers pfet [list pre$tag drive$tag vdd vdd] [dict get $pre pfet]]
        dict set devices xpre${tag}n [fingers nfet [list pre$tag drive$tag vss vss] [dict get $pre nfet]]
        dict set devices xphi${tag}p [fingers pfet [list phi$tag pass$tag vdd vdd] [dict get $high pfet]]
        dict set devices xphi${tag}n [fingers nfet [list phi$tag pass$tag vss vss] [dict get $high nfet]]
        dict set devices xphi${tag}bp [fingers pfet [list phi${tag}b pre$tag vdd vdd] [dict get $low pfet]]
        dict set devices xphi${tag}bn [fingers nfet [list phi${tag}b pre$tag vss vss] [dict get $low nfet]]
    }

    # The channels and trunks take most of the area. Each clock's drive
    # stage, pass gate, pre-driver and drivers share a row, so that the
    # nodes between them have no trunk and the pass and pre-driver nodes of
    # a clock carry the same wiring.
    set rows {
        {xclkp xclkn xnor1pa xnor1pb xnor1na xnor1nb xdelay1p xdelay1n xcap1 xlate1p xlate1n}
        {xnor2pa xnor2pb xnor2na xnor2nb xdelay2p xdelay2n xcap2 xlate2p xlate2n}
        {xdrive1p xdrive1n xpass1n xpass1p xpre1p xpre1n xphi1p xphi1n xphi1bp xphi1bn}
        {xearlypa xearlypb xearlyna xearlynb xpass1en xpass1ep xpre1ep xpre1en xphi1ep xphi1en xphi1ebp xphi1ebn}
        {xdrive2p xdrive2n xpass2n xpass2p xpre2p xpre2n xphi2p xphi2n xphi2bp xphi2bn}
    }
    return [dict create devices $devices rows [lmap row $rows {list {*}$row}]]
}

# The sizes of one design
proc menkar::clockgen::sizes {stages ratio capacitor} {
    variable ports
    set design [design $stages $ratio $capacitor]
    return [dict create cell clockgen ports $ports devices [dict get $design devices] \
        rows [dict get $design rows] straps {}]
}

# Simulation

# Values of the bench's load parameters for a set of loads and a route
proc menkar::clockgen::parameters {loads route} {
    lassign [dict get $loads finger] width length
    set values [dict create finger_w $width finger_l $length route [format %gf [expr {$route * 1e15}]]]
    dict for {line load} [dict get $loads fingers] {
        foreach type {nfet pfet} {
            dict set values ${line}_$type [dict get $load $type]
        }
    }
    return $values
}

# The .param values of a bench's text
proc menkar::clockgen::bench_parameters {text} {
    set values {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> body]} continue
        foreach {all name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $body] {
            dict set values $name $value
        }
    }
    return $values
}

# The bench with its load parameters set, each of which it must hold
proc menkar::clockgen::bench_body {text values} {
    set found [bench_parameters $text]
    dict for {name value} $values {
        if {![dict exists $found $name]} {
            error "the bench has no parameter $name"
        }
    }
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.param\s} $line]} {
            dict for {name value} $values {
                regsub "(\\m$name\\s*=\\s*)\\S+" $line "\\1$value" line
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# The deck of one corner: the bench under the corner's models, temperature,
# supply and clock, with the netlist included and its title line dropped,
# as signoff runs it
proc menkar::clockgen::deck {corner settings library netlist clock body} {
    set lines {}
    lappend lines "* clockgen at $corner"
    lappend lines ".lib $library [lindex [dict get $settings section] end]"
    lappend lines ".temp [dict get $settings temp]"
    lappend lines ".param vdd=[dict get $settings vdd] fclk=$clock"
    lappend lines ".include $netlist"
    lappend lines {*}[lrange [split $body \n] 1 end]
    return [join $lines \n]\n
}

# Figures of one finished run, from its lines "name = number"
proc menkar::clockgen::measure {path} {
    variable figures
    if {![file isfile $path]} {
        error "ngspice output $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(\m[Ee]rror\M|failed).*$} $text line]} {
        error "$path: [string trim $line]"
    }
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $figures} {
            if {![string is double -strict $value]} {
                error "$path: $name is '$value', not a number"
            }
            dict set found $name $value
        }
    }
    foreach name $figures {
        if {![dict exists $found $name]} {
            error "$path: the run printed no $name"
        }
    }
    return $found
}

# The schematic of a trial, with the wiring allowed on each net inside the
# cell drawn as a capacitor to vss. Only the trial carries these capacitors,
# never the emitted cell.
proc menkar::clockgen::trial_netlist {sizes wiring} {
    set nets {}
    dict for {name device} [dict get $sizes devices] {
        foreach net [dict get $device nets] {
            if {$net ni [dict get $sizes ports] && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    set lines [split [string trimright [menkar::emit::spice $sizes "a trial of menkar clockgen"]] \n]
    set wires [lmap net $nets {format "cwiring_%s %s vss %g" $net $net $wiring}]
    return [join [concat [lrange $lines 0 end-1] $wires [lrange $lines end end]] \n]\n
}

# Runs the schematic of one design at every corner: {corner figures}
proc menkar::clockgen::simulate {inputs sizes body folder jobs} {
    set spec [dict get $inputs spec]
    set library [menkar::tables::kit_library [dict get $spec kit]]
    file delete -force $folder
    file mkdir $folder
    set netlist [file normalize [file join $folder clockgen.spice]]
    menkar::emit::write $netlist [trial_netlist $sizes [dict get $inputs section wiring]]
    set runs {}
    dict for {corner settings} [dict get $inputs corners] {
        set run [file normalize [file join $folder $corner]]
        file mkdir $run
        menkar::tables::write_spiceinit $run
        menkar::emit::write [file join $run deck.sp] \
            [deck $corner $settings $library $netlist [dict get $spec clock] $body]
        lappend runs [list $run deck.sp]
    }
    set statuses [menkar::tables::run_decks $runs $jobs]
    set results {}
    foreach run $runs {
        set run [lindex $run 0]
        set out [file join $run ngspice.out]
        if {[dict get $statuses $run] != 0} {
            error "ngspice failed at corner [file tail $run]; see $out"
        }
        dict set results [file tail $run] [measure $out]
    }
    return $results
}

# Judging

# The rules of the sizing: {rule figure sense limit words}
proc menkar::clockgen::rules {limits} {
    set margin [dict get $limits margin_ns]
    return [list \
        clock_gap clock_gap_ns low [expr {[dict get $limits gap_ns] + $margin}] "least gap (ns)" \
        clock_gap_wide clock_gap_wide_ns high [dict get $limits widest_ns] "widest gap (ns)" \
        clock_early phi1e_lead_ns low [expr {[dict get $limits lead_ns] + $margin}] "phi1e lead (ns)" \
        current idd_ma high [dict get $limits current_ma] "supply current (mA)"]
}

# The worst corner and value of each rule's figure over the corners, and
# the rules broken: {worst {figure {corner value}} broken {rule ...} lines}
proc menkar::clockgen::judge {results limits} {
    if {[dict size $results] == 0} {
        error "no corner to judge"
    }
    set worst {}
    set broken {}
    set lines {}
    foreach {rule figure sense limit words} [rules $limits] {
        set values {}
        dict for {corner figures} $results {
            if {![dict exists $figures $figure]} {
                error "corner $corner has no $figure"
            }
            dict set values $corner [dict get $figures $figure]
        }
        set corner [menkar::predict::worst $values $sense]
        set value [dict get $values $corner]
        dict set worst $figure [list $corner $value]
        set held [expr {$sense eq "low" ? $value >= $limit : $value <= $limit}]
        if {!$held} {
            lappend broken $rule
        }
        lappend lines [format "%-14s %-6s %s %.3f at %s, %s %.3f" $rule [expr {$held ? "held" : "broken"}] \
            $words $value $corner [expr {$sense eq "low" ? "at least" : "at most"}] $limit]
    }
    return [dict create worst $worst broken $broken lines $lines]
}

# Search

# The narrowest delay capacitor of the list (rising widths in um) whose
# design holds every rule: {width results verdict trials}, or the refusal
# as an error. The gaps and the lead grow with the capacitor, so the
# narrowest one that holds the least gap and the lead also has the
# narrowest widest gap and the least current, and where it breaks either,
# no capacitor holds every rule. try returns the figures of every corner
# for a width. The search keeps a pair of widths around the answer and
# tries next where a straight line between them reaches the targets.
proc menkar::clockgen::search {widths limits try} {
    if {[llength $widths] == 0} {
        error "no capacitor width to try"
    }
    set trials {}
    set low [expr {[llength $widths] - 1}]
    set verdict [trial $widths $low $limits $try trials]
    if {![floor_held $verdict]} {
        error [refusal [lindex $widths $low] $verdict]
    }
    set high $low
    set low 0
    if {$high > 0} {
        set verdict [trial $widths $low $limits $try trials]
    }
    if {[floor_held $verdict]} {
        set high $low
    } else {
        while {$high - $low > 1} {
            set next [aim $widths $low $high $limits $trials]
            if {[floor_held [trial $widths $next $limits $try trials]]} {
                set high $next
            } else {
                set low $next
            }
        }
    }
    set width [lindex $widths $high]
    lassign [dict get $trials $width] results verdict
    if {[dict get $verdict broken] ne {}} {
        error [refusal $width $verdict]
    }
    return [list $width $results $verdict $trials]
}

proc menkar::clockgen::trial {widths index limits try trials_name} {
    upvar 1 $trials_name trials
    set width [lindex $widths $index]
    set results [{*}$try $width]
    set verdict [judge $results $limits]
    dict set trials $width [list $results $verdict]
    return $verdict
}

# The least gap and the lead, which the capacitor raises, are held
proc menkar::clockgen::floor_held {verdict} {
    set broken [dict get $verdict broken]
    return [expr {"clock_gap" ni $broken && "clock_early" ni $broken}]
}

# The index strictly between low and high where a straight line through
# the worst figures at both reaches the target of every floor rule
proc menkar::clockgen::aim {widths low high limits trials} {
    set w0 [lindex $widths $low]
    set w1 [lindex $widths $high]
    set needed $w0
    foreach {rule figure sense limit words} [rules $limits] {
        if {$sense ne "low"} continue
        set v0 [lindex [dict get [lindex [dict get $trials $w0] 1] worst $figure] 1]
        set v1 [lindex [dict get [lindex [dict get $trials $w1] 1] worst $figure] 1]
        if {$v0 >= $limit} continue
        if {$v1 <= $v0} {
            set needed $w1
        } else {
            set needed [expr {max($needed, $w0 + ($limit - $v0) * ($w1 - $w0) / ($v1 - $v0))}]
        }
    }
    set index $high
    for {set i [expr {$low + 1}]} {$i < $high} {incr i} {
        if {[lindex $widths $i] >= $needed - 1e-9} {
            set index $i
            break
        }
    }
    return [expr {min(max($index, $low + 1), $high - 1)}]
}

proc menkar::clockgen::refusal {width verdict} {
    set lines {}
    foreach line [dict get $verdict lines] {
        if {[lindex $line 1] eq "broken"} {
            lappend lines "refused: $line"
        }
    }
    lappend lines [format "best figures reached with a delay capacitor of %g um" $width]
    return [join $lines \n]
}

# Output

proc menkar::clockgen::table_text {results} {
    variable figures
    set lines [list [format "%-8s %8s %8s %8s %8s %8s %8s %8s %8s" corner \
        least widest to_hold to_track lead skew_off skew_on idd_ma]]
    dict for {corner values} $results {
        lappend lines [format "%-8s %8.3f %8.3f %8.3f %8.3f %8.3f %8.3f %8.3f %8.4f" $corner \
            {*}[lmap name $figures {dict get $values $name}]]
    }
    return [join $lines \n]
}

proc menkar::clockgen::write {sizes path source} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# Generated by menkar clockgen (menkar/clockgen.tcl) from $source. Do not edit."
    menkar::sizes::write_cell $channel $sizes
    puts $channel "design [list [dict get $sizes design]]"
    close $channel
}

proc menkar::clockgen::options {arguments} {
    set options [dict create out build/size/clockgen.sizes runs build/clockgen jobs 0]
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    foreach {option value} $arguments {
        switch -- $option {
            --out - --runs {dict set options [string range $option 2 end] $value}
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

# menkar clockgen SPEC SIZES [--out FILE] [--runs FOLDER] [--jobs N]
proc menkar::clockgen::command {spec_path sizes_path arguments} {
    variable bench
    variable capacitor_widths
    set options [options $arguments]
    set out [dict get $options out]
    file delete $out
    set loads [loads $sizes_path]
    set inputs [inputs $spec_path]
    set spec [dict get $inputs spec]
    set section [dict get $inputs section]
    if {![file isfile $bench]} {
        error "bench $bench does not exist"
    }
    set channel [open $bench]
    set text [read $channel]
    close $channel
    set body [bench_body $text [parameters $loads [dict get $section route]]]

    lassign [dict get $loads finger] finger_width finger_length
    set lines [list [format "gate load in fingers of %g/%g um, and %.0f fF of route on each line" \
        $finger_width $finger_length [expr {[dict get $section route] * 1e15}]]]
    dict for {line load} [dict get $loads fingers] {
        lappend lines [format "  %-7s nfet %4d  pfet %4d" $line [dict get $load nfet] [dict get $load pfet]]
    }
    set tables {}
    dict for {corner settings} [dict get $inputs corners] {
        dict set tables $corner [corner_figures $spec $corner $settings $finger_length]
    }
    lassign [stages $tables $loads [dict get $section route] [dict get $section wiring] [dict get $section edge]] stages text
    lappend lines [format "drivers for a %.2f ns edge at the worst corner:" [expr {[dict get $section edge] * 1e9}]]
    foreach line $text {
        lappend lines "  $line"
    }
    set ratio [ratio $tables]

    set jobs [dict get $options jobs]
    if {$jobs == 0} {
        set jobs [menkar::tables::processors]
    }
    set try [list apply {{inputs stages ratio body runs jobs width} {
        set sizes [menkar::clockgen::sizes $stages $ratio $width]
        return [menkar::clockgen::simulate $inputs $sizes $body [file join $runs w$width] $jobs]
    }} $inputs $stages $ratio $body [dict get $options runs] $jobs]

    if {[catch {search $capacitor_widths [dict get $inputs limits] $try} found]} {
        return -code error [join [concat $lines [list $found]] \n]
    }
    lassign $found width results verdict trials
    lappend lines "delay capacitor trials:"
    foreach tried [lsort -real [dict keys $trials]] {
        set worst [dict get [lindex [dict get $trials $tried] 1] worst]
        lappend lines [format "  %5g um: least gap %.3f ns (%s), widest %.3f ns (%s), lead %.3f ns (%s)" $tried \
            {*}[lreverse [dict get $worst clock_gap_ns]] {*}[lreverse [dict get $worst clock_gap_wide_ns]] \
            {*}[lreverse [dict get $worst phi1e_lead_ns]]]
    }
    set sizes [sizes $stages $ratio $width]
    dict set sizes design [dict create capacitor $width ratio [format %.3f $ratio] \
        edge [dict get $section edge] route [dict get $section route]]
    write $sizes $out "$spec_path and $sizes_path"
    lappend lines "predicted on the schematic (ns, mA):" [table_text $results]
    lappend lines {*}[dict get $verdict lines] "wrote $out"
    return [join $lines \n]
}
