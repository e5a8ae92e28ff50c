# menkar wiring: the wiring capacitance of one net in an extracted netlist

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root menkar wiring.tcl]
source [file join $root tests common.tcl]

set cases [file join $root tests cases wiring]
set scratch [file join $root build tests wiring]
file mkdir $scratch

# Runs the command as signoff does; returns {status stdout stderr}
proc wiring_run {path {net vcmfb}} {
    set errors [file join $::scratch stderr.txt]
    set status [catch {
        exec [info nameofexecutable] [file join $::root menkar menkar] wiring $path $net 2> $errors
    } output]
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    return [list $status [expr {$status ? "" : $output}] $message]
}

# the row's limit

test limit-over {10.01 fF on vcmfb prints a figure above the vcmfb_load row's max} -body {
    set max [spec_row vcmfb_load max]
    lassign [wiring_run [file join $cases over.spice]] status output
    set figure [dict get [figures $output] vcmfb_wiring_ff]
    list $status $figure [expr {$figure > $max}]
} -result {0 10.01 1}

test limit-under {9.99 fF on vcmfb prints a figure below the vcmfb_load row's max} -body {
    set max [spec_row vcmfb_load max]
    lassign [wiring_run [file join $cases under.spice]] status output
    set figure [dict get [figures $output] vcmfb_wiring_ff]
    list $status $figure [expr {$figure < $max}]
} -result {0 9.99 1}

test limit-row {the row judges the figure that the wiring bench prints} -body {
    list [spec_row vcmfb_load figure] [spec_row vcmfb_load unit] [spec_row vcmfb_load cell]
} -result {wiring.vcmfb_wiring_ff fF ota}

test one-figure {only the figure line has the form name = number} -body {
    lassign [wiring_run [file join $cases over.spice]] status output
    list [figures $output] [llength [split $output \n]]
} -result {{vcmfb_wiring_ff 10.01} 4}

# values

test suffixes {every scale suffix, the unit F and continuation lines are read} -body {
    lassign [wiring_run [file join $cases suffixes.spice]] status output
    list $status [split $output \n]
} -result {0 {{vcmfb to a 25 fF} {vcmfb to vss 20.5 fF} {vcmfb_wiring_ff = 45.5}}}

test values {single values are read as ngspice reads them} -body {
    lmap text {5.314e-17 1.2pF 1.2PF 3f 3F 3fF 2.5n 1u 1m 1k 2meg 2MEG 1mil .5 +1e+3 -2e-3} {
        format %.4g [menkar::wiring::value $text]
    }
} -result {5.314e-17 1.2e-12 1.2e-12 3e-15 3e-15 3e-15 2.5e-09 1e-06 0.001 1000 2e+06 2e+06 2.54e-05 0.5 1000 -0.002}

test values-garbled {values that are no number fail} -body {
    lmap text {1.2x3 1.2x abc 1e {} 1.2.3 1pFF 3-} {
        catch {menkar::wiring::value $text}
    }
} -result {1 1 1 1 1 1 1 1}

test digits {the figure keeps at least four significant digits} -body {
    set path [file join $scratch digits.spice]
    set channel [open $path w]
    puts $channel "Cw0 vcmfb vss 54.11036e-15"
    close $channel
    dict get [figures [lindex [wiring_run $path] 1]] vcmfb_wiring_ff
} -result 54.1104

# pieces of an rc net

test rc-pieces {pieces NET__1 and NET__label count, a piece-to-piece capacitor does not} -body {
    lassign [wiring_run [file join $cases rc.spice]] status output
    list $status [split $output \n]
} -result {0 {{vcmfb to vss 3.5 fF} {vcmfb to sinkn 3 fF} {vcmfb_wiring_ff = 6.5}}}

test rc-other-net {a net named as a piece of another counts its own pieces} -body {
    lassign [wiring_run [file join $cases rc.spice] sinkn] status output
    split $output \n
} -result {{sinkn to vss 50 fF} {sinkn to vcmfb 3 fF} {sinkn_wiring_ff = 53}}

test net-case {net names are matched without case, as SPICE does} -body {
    lindex [split [lindex [wiring_run [file join $cases order.spice] VCMFB] 1] \n] end
} -result {VCMFB_wiring_ff = 9.6}

# the breakdown

test order {the breakdown is sorted largest first, each net given in both orders} -body {
    lassign [wiring_run [file join $cases order.spice]] status output
    list $status [split $output \n]
} -result {0 {{vcmfb to sinkp 7 fF} {vcmfb to vss 2.5 fF} {vcmfb to vbn 0.1 fF} {vcmfb_wiring_ff = 9.6}}}

# missing and garbled input

test missing-file {a missing netlist fails} -body {
    wiring_run [file join $scratch absent.spice]
} -match glob -result {1 {} {menkar wiring: netlist */absent.spice cannot be read}}

test absent-net {a net that is nowhere in the netlist fails} -body {
    wiring_run [file join $cases order.spice] vnone
} -match glob -result {1 {} {menkar wiring: net vnone appears nowhere in */order.spice*}}

test garbled-value {a capacitor value 1.2x3 fails} -body {
    wiring_run [file join $cases garbled_value.spice]
} -match glob -result {1 {} {menkar wiring: */garbled_value.spice line 3: capacitor Cw0 has value '1.2x3', not a number}}

test garbled-node {a capacitor with a node missing fails} -body {
    wiring_run [file join $cases garbled_node.spice]
} -match glob -result {1 {} {menkar wiring: */garbled_node.spice line 4: capacitor Cw1 has too few fields*}}

test no-capacitor {a netlist with no capacitor fails} -body {
    wiring_run [file join $cases nocap.spice]
} -match glob -result {1 {} {menkar wiring: netlist */nocap.spice holds no capacitor*}}

test bare-net {a net with no capacitor fails} -body {
    wiring_run [file join $cases bare_net.spice]
} -match glob -result {1 {} {menkar wiring: net vcmfb carries no capacitor in */bare_net.spice*}}

test usage {a wrong number of arguments prints the usage and exits 2} -body {
    set status [catch {exec [info nameofexecutable] [file join $root menkar menkar] wiring only_one 2>@1} output]
    list $status [lindex $::errorCode 0] [lindex $::errorCode 2] [lindex [split $output \n] 0]
} -result {1 CHILDSTATUS 2 {usage: menkar emit SIZES [FOLDER]}}

# capacitance in parallel with the sense capacitor, printed apart

proc wiring_options {path args} {
    set errors [file join $::scratch stderr.txt]
    set status [catch {
        exec [info nameofexecutable] [file join $::root menkar menkar] wiring $path vcmfb {*}$args 2> $errors
    } output]
    set channel [open $errors]
    set message [string trim [read $channel]]
    close $channel
    return [list $status [expr {$status ? "" : $output}] $message]
}

test parallel-split {the capacitance to the outputs is printed apart from the load, rc pieces counted} -body {
    lassign [wiring_options [file join $cases parallel.spice] --parallel voutp,voutn] status output
    list $status [figures $output]
} -result {0 {vcmfb_wiring_ff 22.75 vcmfb_parallel_ff 20 vcmfb_load_ff 2.75}}

test parallel-past {a net named just past an output, voutpx, stays in the load} -body {
    lassign [wiring_options [file join $cases parallel.spice] --parallel voutp] status output
    list $status [figures $output]
} -result {0 {vcmfb_wiring_ff 22.75 vcmfb_parallel_ff 10 vcmfb_load_ff 12.75}}

test parallel-case {the nets of --parallel are matched without case} -body {
    lassign [wiring_options [file join $cases parallel.spice] --parallel VOUTP,Voutn] status output
    dict get [figures $output] vcmfb_load_ff
} -result 2.75

test parallel-none {without --parallel only the wiring figure is printed} -body {
    lassign [wiring_options [file join $cases parallel.spice]] status output
    list $status [dict keys [figures $output]]
} -result {0 vcmfb_wiring_ff}

test parallel-absent {a net of --parallel with no capacitor to the net fails} -body {
    wiring_options [file join $cases parallel.spice] --parallel voutp,vnone
} -match glob -result {1 {} {menkar wiring: net vnone of --parallel carries no capacitor to vcmfb in */parallel.spice}}

test parallel-empty-name {a list with an empty name fails} -body {
    wiring_options [file join $cases parallel.spice] --parallel voutp,,voutn
} -result {1 {} {menkar wiring: --parallel 'voutp,,voutn' is not a comma-separated list of nets}}

test parallel-no-value {--parallel with no value fails} -body {
    wiring_options [file join $cases parallel.spice] --parallel
} -result {1 {} {menkar wiring: option --parallel has no value}}

test parallel-self {--parallel naming the measured net fails} -body {
    wiring_options [file join $cases parallel.spice] --parallel voutp,VCMFB
} -result {1 {} {menkar wiring: --parallel names vcmfb, the net measured}}

test parallel-unknown {an unknown option fails} -body {
    wiring_options [file join $cases parallel.spice] --beside voutp
} -result {1 {} {menkar wiring: unknown option --beside}}

test parallel-missing-file {a missing netlist with --parallel fails} -body {
    wiring_options [file join $scratch absent.spice] --parallel voutp,voutn
} -match glob -result {1 {} {menkar wiring: netlist */absent.spice cannot be read}}
