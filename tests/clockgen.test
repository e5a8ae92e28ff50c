# menkar clockgen: the gate load, the stage widths, the parser of a run, the
# rules and worst corners, and the search of the delay capacitor

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {sizes emit tables switches spec predict clockgen} {
    source [file join $root menkar $part.tcl]
}

set scratch [file join $root build tests clockgen]
file delete -force $scratch
file mkdir $scratch

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Switches of a sizes file, one line each
set switches {
    cmfb_out {clock phase1 passes output w 1 l 0.5 nf 6 dummy_nf 3}
    cmfb_top {clock phase1 passes vcmfb w 1 l 0.5 nf 2 dummy_nf 1}
    cmfb_ref {clock phase2 passes vcm_ref w 1 l 0.5 nf 6 dummy_nf 3}
    cmfb_bias {clock phase2 passes vbias_cm w 1 l 0.5 nf 2 dummy_nf 1}
    sample_in {clock phase1 passes input w 1 l 0.5 nf 26 dummy_nf 13}
    sample_cm {clock phase1e passes vcm_ref w 1 l 0.5 nf 26 dummy_nf 13}
    feedback {clock phase2 passes output w 1 l 0.5 nf 26 dummy_nf 13}
    short {clock phase1 passes output w 1 l 0.5 nf 26 dummy_nf 13}
}

proc sizes_file {name switches} {
    set path [file join $::scratch $name.sizes]
    set lines [list "cell ota" "cmfb \{" "    cs 4e-13" "    switches \{"]
    foreach {switch values} $switches {
        lappend lines "        $switch [list $values]"
    }
    lappend lines "    \}" "\}"
    write_text $path [join $lines \n]\n
    return $path
}

proc loads_of {switches} {
    dict get [menkar::clockgen::loads [sizes_file loads $switches]] fingers
}

# gate load

test loads-sums {each line sums its clock's switches, two of each and one short, with the dummies the other way} -body {
    set loads [loads_of $switches]
    lmap line {phi1 phi1b phi1e phi1eb phi2 phi2b} {
        list [dict get $loads $line nfet] [dict get $loads $line pfet]
    }
} -result {{94 47} {47 94} {52 26} {26 52} {68 34} {34 68}}

test loads-resized {a switch of one more finger adds two fingers to its lines} -body {
    set changed [dict replace $switches feedback [dict replace [dict get $switches feedback] nf 27]]
    set loads [loads_of $changed]
    list [dict get $loads phi2 nfet] [dict get $loads phi2b pfet]
} -result {70 70}

test loads-missing-switch {a sizes file without one of the block's switches is refused} -body {
    loads_of [dict remove $switches short]
} -returnCodes error -match glob -result {*has no switch short}

test loads-unknown-switch {a switch the block does not have is refused} -body {
    loads_of [dict merge $switches {spare {clock phase1 w 1 l 0.5 nf 2 dummy_nf 1}}]
} -returnCodes error -match glob -result {*switch spare is not one of the block's*}

test loads-garbled-fingers {a finger count that is no whole number is refused} -body {
    loads_of [dict replace $switches cmfb_top [dict replace [dict get $switches cmfb_top] nf 2.5]]
} -returnCodes error -match glob -result {*switch cmfb_top has nf '2.5', not a count of fingers}

test loads-garbled-clock {a clock that is not a phase is refused} -body {
    loads_of [dict replace $switches cmfb_top [dict replace [dict get $switches cmfb_top] clock phase3]]
} -returnCodes error -match glob -result {*switch cmfb_top has clock 'phase3'*}

test loads-mixed-fingers {switches of two finger sizes are refused, since the bench draws one} -body {
    loads_of [dict replace $switches short [dict replace [dict get $switches short] w 2]]
} -returnCodes error -match glob -result {*switch * has fingers of w *}

test loads-missing-file {a sizes file that does not exist is refused} -body {
    menkar::clockgen::loads [file join $scratch none.sizes]
} -returnCodes error -match glob -result {*cannot be read}

test loads-garbled-file {a sizes file that is no dict is refused} -body {
    write_text [file join $scratch garbled.sizes] "cell ota\ncmfb \{\n"
    menkar::clockgen::loads [file join $scratch garbled.sizes]
} -returnCodes error -match glob -result {*is not a Tcl dict}

# the bench against the sizes

test bench-load-equals-sizes {the load of benches/clockgen.sp is the gate load of build/size/samplehold.sizes and the spec's route} -body {
    set loads [menkar::clockgen::loads [file join $root build size samplehold.sizes]]
    set spec [menkar::sizes::read_dict [file join $root specs samplehold.spec] "spec file"]
    set wanted [menkar::clockgen::parameters $loads [dict get $spec clockgen route]]
    set bench [menkar::clockgen::bench_parameters [read_text [file join $root benches clockgen.sp]]]
    set differ {}
    dict for {name value} $wanted {
        if {![dict exists $bench $name]} {
            lappend differ "$name missing"
        } elseif {[dict get $bench $name] ne $value} {
            lappend differ "$name [dict get $bench $name] against $value"
        }
    }
    set differ
} -result {}

test bench-body-sets {the sizing's loads replace the bench's values} -body {
    set text ".param finger_w=1 route=100f\n.param phi1_nfet=94 phi1_pfet=47\nx1 a b c"
    menkar::clockgen::bench_body $text {route 80f phi1_nfet 96}
} -result ".param finger_w=1 route=80f\n.param phi1_nfet=96 phi1_pfet=47\nx1 a b c"

test bench-body-missing {a bench without a load parameter is refused} -body {
    menkar::clockgen::bench_body ".param finger_w=1\n" {route 80f}
} -returnCodes error -result {the bench has no parameter route}

test bench-body-garbled {a load parameter without a value is refused} -body {
    menkar::clockgen::bench_body ".param finger_w=1 route=\n" {route 80f}
} -returnCodes error -result {the bench has no parameter route}

# stage widths

# Table figures of two corners, the second slower by the factor given
proc two_corners {first second slower} {
    set fast {vdd 3.6 nfet {drive 4e-4 gate 1.5e-15 own_gate 1.5e-15} pfet {drive 1.6e-4 gate 1.4e-15 own_gate 1.4e-15}}
    set slow $fast
    dict set slow vdd 3.0
    foreach type {nfet pfet} {
        dict set slow $type drive [expr {[dict get $fast $type drive] / $slower}]
    }
    return [dict create $first $fast $second $slow]
}

test edge-widths-worst-both-orders {the widths come from the slower corner, in either order} -body {
    set capacitance {fast 1e-13 slow 1e-13}
    set a [menkar::clockgen::edge_widths [two_corners fast slow 2.0] $capacitance 4e-10]
    set b [menkar::clockgen::edge_widths [dict create slow [dict get [two_corners fast slow 2.0] slow] \
        fast [dict get [two_corners fast slow 2.0] fast]] $capacitance 4e-10]
    list [lindex $a 1] [lindex $b 1] [format %.3f [dict get [lindex $a 0] nfet]] [format %.3f [dict get [lindex $b 0] nfet]]
} -result {slow slow 3.000 3.000}

test edge-widths-hand {a driver for 100 fF at 3 V and 0.2 mA/um in 0.4 ns is 3 um} -body {
    format %.4f [dict get [lindex [menkar::clockgen::edge_widths \
        {c {vdd 3.0 nfet {drive 2e-4} pfet {drive 1e-4}}} {c 1e-13} 4e-10] 0] nfet]
} -result 3.0000

test fingers-split {a width over the widest finger is split into equal whole fingers} -body {
    list [menkar::clockgen::fingers nfet {a b vss vss} 9.4] [menkar::clockgen::fingers pfet {a b vdd vdd} 0.3]
} -result {{type nfet nets {a b vss vss} w 3.14 l 0.5 nf 3} {type pfet nets {a b vdd vdd} w 1 l 0.5 nf 1}}

# A design whose every stage has the same widths
proc made_up_sizes {} {
    set widths {nfet 2 pfet 4}
    set stages [dict create input $widths nor $widths late1 $widths late2 $widths]
    foreach line {phi1 phi1b phi1e phi1eb phi2 phi2b} {
        dict set stages $line $widths
    }
    foreach clock {phase1 phase1e phase2} {
        dict set stages $clock [dict create pre $widths drive $widths]
    }
    set sizes [menkar::clockgen::sizes $stages 2.5 10]
    dict set sizes design {}
    return $sizes
}

test design-ports {every device of a design is in one row, and its nets hold every port} -body {
    set sizes [made_up_sizes]
    set path [file join $scratch design.sizes]
    menkar::clockgen::write $sizes $path test
    set read [menkar::sizes::read $path]
    set nets {}
    dict for {name device} [dict get $read devices] {
        lappend nets {*}[dict get $device nets]
    }
    list [dict size [dict get $read devices]] [lmap port [dict get $read ports] {expr {$port in $nets}}]
} -result {52 {1 1 1 1 1 1 1 1 1}}

test trial-wiring {a trial carries the wiring on every inner net and on no port, and the emitted cell carries none} -body {
    set sizes [made_up_sizes]
    set trial [menkar::clockgen::trial_netlist $sizes 3e-14]
    set wired [lsort [lmap {- net} [regexp -all -inline -line {^cwiring_\S+ (\S+) vss 3e-14$} $trial] {set net}]]
    set inner {}
    dict for {name device} [dict get $sizes devices] {
        foreach net [dict get $device nets] {
            if {$net ni [dict get $sizes ports] && $net ni $inner} {
                lappend inner $net
            }
        }
    }
    list [expr {$wired eq [lsort $inner]}] [llength $wired] \
        [regexp -line {^c} [menkar::emit::spice $sizes test]] [string match "*\n.ends\n" $trial]
} -result {1 19 0 1}

# parser of one run

set printed {
clock_gap_ns = 4.785000e-01
clock_gap_wide_ns = 6.026000e-01
gap_to_hold_ns = 6.026000e-01
gap_to_track_ns = 4.785000e-01
phi1e_lead_ns = 4.097000e-01
skew_off_ns = 1.430000e-02
skew_on_ns = 1.180000e-01
idd_ma = 7.674808e-02
}

proc run_output {name text} {
    set path [file join $::scratch $name ngspice.out]
    write_text $path $text
    return $path
}

test measure-reads {the figures of a run are read} -body {
    set found [menkar::clockgen::measure [run_output good $printed]]
    list [dict get $found clock_gap_ns] [dict get $found idd_ma] [dict size $found]
} -result {4.785000e-01 7.674808e-02 8}

test measure-missing-figure {a run that printed no lead is refused} -body {
    menkar::clockgen::measure [run_output missing [regsub -line {^phi1e_lead_ns.*$} $printed ""]]
} -returnCodes error -match glob -result {*the run printed no phi1e_lead_ns}

test measure-garbled-figure {a figure that is no number is refused} -body {
    menkar::clockgen::measure [run_output garbled [string map {"idd_ma = 7.674808e-02" "idd_ma = 7.67e-0x"} $printed]]
} -returnCodes error -match glob -result {*idd_ma is '7.67e-0x', not a number}

test measure-failed {a failed measure is refused} -body {
    menkar::clockgen::measure [run_output failed "meas tran phi2_on failed!\n$printed"]
} -returnCodes error -match glob -result {*failed*}

test measure-error-line {an error line is refused} -body {
    menkar::clockgen::measure [run_output error "Error: no such vector phi3\n$printed"]
} -returnCodes error -match glob -result {*Error: no such vector phi3}

test measure-no-file {a run without output is refused} -body {
    menkar::clockgen::measure [file join $scratch nothing ngspice.out]
} -returnCodes error -match glob -result {*does not exist}

# rules and worst corners

set limits {gap_ns 0.3 lead_ns 0.3 widest_ns 1.5 current_ma 0.15 margin_ns 0.1}

proc corner {gap wide lead idd} {
    return [dict create clock_gap_ns $gap clock_gap_wide_ns $wide phi1e_lead_ns $lead idd_ma $idd]
}

proc verdict {results} {
    set verdict [menkar::clockgen::judge $results $::limits]
    return [list [dict get $verdict broken] [dict get $verdict worst]]
}

test judge-just-met {every figure just inside its target holds} -body {
    lindex [verdict [dict create tt [corner 0.4 1.5 0.4 0.15]]] 0
} -result {}

test judge-gap-just-missed {a least gap just under the row plus the margin breaks clock_gap} -body {
    lindex [verdict [dict create tt [corner 0.3999 1.0 0.5 0.1]]] 0
} -result clock_gap

test judge-wide-just-missed {a widest gap just over 1.5 ns breaks clock_gap_wide} -body {
    lindex [verdict [dict create tt [corner 0.5 1.5001 0.5 0.1]]] 0
} -result clock_gap_wide

test judge-lead-just-missed {a lead just under the row plus the margin breaks clock_early} -body {
    lindex [verdict [dict create tt [corner 0.5 1.0 0.3999 0.1]]] 0
} -result clock_early

test judge-current-just-missed {a current just over the budget breaks current} -body {
    lindex [verdict [dict create tt [corner 0.5 1.0 0.5 0.1501]]] 0
} -result current

test judge-worst-one-order {least gap and lead from the fast corner, widest gap and current from the slow one} -body {
    lindex [verdict [dict create ff_cold [corner 0.45 0.6 0.42 0.09] ss_hot [corner 0.81 0.9 1.2 0.08]]] 1
} -result {clock_gap_ns {ff_cold 0.45} clock_gap_wide_ns {ss_hot 0.9} phi1e_lead_ns {ff_cold 0.42} idd_ma {ff_cold 0.09}}

test judge-worst-other-order {the same corners are picked with the corners the other way round} -body {
    lindex [verdict [dict create ss_hot [corner 0.81 0.9 1.2 0.08] ff_cold [corner 0.45 0.6 0.42 0.09]]] 1
} -result {clock_gap_ns {ff_cold 0.45} clock_gap_wide_ns {ss_hot 0.9} phi1e_lead_ns {ff_cold 0.42} idd_ma {ff_cold 0.09}}

test judge-garbled {a figure that is no number is refused} -body {
    verdict [dict create tt [corner 0.5 1.0 0.5 abc]]
} -returnCodes error -match glob -result {*not a number}

test judge-missing {a corner without a figure is refused} -body {
    verdict [dict create tt [dict remove [corner 0.5 1.0 0.5 0.1] phi1e_lead_ns]]
} -returnCodes error -result {corner tt has no phi1e_lead_ns}

test judge-no-corner {no corner to judge is refused} -body {
    verdict {}
} -returnCodes error -result {no corner to judge}

# search of the delay capacitor

# Figures as straight lines in the width, the fast corner lower
proc lines {width {current 0.08}} {
    set results {}
    foreach name {ff_cold ss_hot} scale {1.0 1.9} {
        dict set results $name [corner [expr {$scale * (0.03 * $width - 0.1)}] \
            [expr {$scale * (0.04 * $width)}] [expr {$scale * (0.025 * $width)}] $current]
    }
    return $results
}

proc counted {width} {
    lappend ::asked $width
    return [lines $width]
}

test search-least {the search finds the narrowest width that holds every rule, as trying each one does} -body {
    set ::asked {}
    set widths {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}
    set found [lindex [menkar::clockgen::search $widths $limits counted] 0]
    set first {}
    foreach width $widths {
        if {[dict get [menkar::clockgen::judge [lines $width] $limits] broken] eq {}} {
            set first $width
            break
        }
    }
    list $found $first [expr {[llength $::asked] < [llength $widths]}]
} -result {17 17 1}

test search-just-met {a lead target that the line reaches exactly at 16 um takes 16 um} -body {
    set just [dict merge $limits {lead_ns 0.4 margin_ns 0 gap_ns 0.3}]
    lindex [menkar::clockgen::search {1 2 4 8 12 14 15 16 17 18 20} $just lines] 0
} -result 16

test search-just-missed {a lead target just past the line at 16 um takes the next width} -body {
    set just [dict merge $limits {lead_ns 0.4001 margin_ns 0 gap_ns 0.3}]
    lindex [menkar::clockgen::search {1 2 4 8 12 14 15 16 17 18 20} $just lines] 0
} -result 17

test search-out-of-reach {a least gap that the widest capacitor misses is refused with the best figure} -body {
    menkar::clockgen::search {1 2 3 4 5} $limits lines
} -returnCodes error -match glob -result "refused: clock_gap      broken least gap (ns) 0.050 at ff_cold, at least 0.400*with a delay capacitor of 5 um"

test search-widest-broken {where the narrowest width that holds the least gap breaks the widest gap, the search refuses} -body {
    set tight [dict merge $limits {widest_ns 1.0}]
    menkar::clockgen::search {1 2 4 8 12 16 17 18 20} $tight lines
} -returnCodes error -match glob -result "refused: clock_gap_wide broken widest gap (ns) 1.292 at ss_hot, at most 1.000*"

test search-current-broken {a current over the budget is refused} -body {
    menkar::clockgen::search {1 17 20} $limits [list apply {{width} {lines $width 0.2}}]
} -returnCodes error -match glob -result "refused: current*supply current (mA) 0.200*"

test search-no-width {an empty list of widths is refused} -body {
    menkar::clockgen::search {} $limits lines
} -returnCodes error -result {no capacitor width to try}

# spec inputs, refused before any table is read

proc spec_with {name change} {
    set text [read_text [file join $::root specs samplehold.spec]]
    set path [file join $::scratch $name.spec]
    write_text $path [{*}$change $text]
    return $path
}

test inputs-missing-section {a spec without a clockgen section is refused} -body {
    set path [spec_with missing {apply {{text} {
        regsub {\nclockgen \{.*?\n\}\n} $text "\n"
    }}}]
    menkar::clockgen::inputs $path
} -returnCodes error -match glob -result {*the spec has no clockgen}

test inputs-garbled-route {a route that is no number is refused} -body {
    set path [spec_with garbled {apply {{text} {
        regsub {route 100e-15} $text {route 100fF}
    }}}]
    menkar::clockgen::inputs $path
} -returnCodes error -match glob -result {*clockgen.route is '100fF', not a number}

test options-garbled {an unknown option and a count that is none are refused} -body {
    list [catch {menkar::clockgen::options {--corner tt}} one] $one \
        [catch {menkar::clockgen::options {--jobs two}} two] $two
} -result {1 {unknown option --corner} 1 {--jobs: two is not a count}}
