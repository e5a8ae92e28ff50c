# menkar polarity: the vcmfb sweep, its figures and its refusals

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {sizes emit wiring swing tables switches spec predict cmfb size polarity} {
    source [file join $root menkar $part.tcl]
}

set cases [file join $root tests cases polarity]
set scratch [file join $root build tests polarity]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The planted fault goes through the command, which reads the spec on its
# own, so it is started first and runs beside the tests below.
set fault_copy [file join $scratch fault]
file mkdir $fault_copy
foreach folder {cells layout} {
    file copy [file join $root $folder] $fault_copy
}
exec patch -d $fault_copy -p1 -i [file join $root tests faults vcmfb_swapped.patch]
set fault_errors [file join $scratch fault_stderr.txt]
set fault_channel [open |[list [info nameofexecutable] [file join $root menkar menkar] polarity \
    [file join $fault_copy cells ota.spice] [file join $root specs samplehold.spec] \
    --corner tt --corner ss_hot --out [file join $scratch fault_runs] --jobs 1 2> $fault_errors] r]

# Runs the command; returns {status stdout stderr}
proc polarity_command {arguments} {
    set errors [file join $::scratch stderr.txt]
    set status [catch {
        exec [info nameofexecutable] [file join $::root menkar menkar] polarity {*}$arguments 2> $errors
    } output]
    return [list $status [expr {$status ? "" : $output}] [string trim [read_text $errors]]]
}

# A made-up result of one corner
proc made_up {slope replica} {
    return [dict create level 1.1 slope $slope vbias_cm 1.1 replica_mv $replica]
}

set cm_error_row {min -10 max 10}

# worst corners, no simulation

test worst-replica {the worst corner of the level less vbias_cm is the farthest from zero, in both orders} -body {
    list [dict get [menkar::polarity::worst [dict create tt [made_up -1800 1.2] ss_hot [made_up -1200 -4.6]]] replica_mv] \
        [dict get [menkar::polarity::worst [dict create ss_hot [made_up -1200 -4.6] tt [made_up -1800 1.2]]] replica_mv] \
        [dict get [menkar::polarity::worst [dict create tt [made_up -1800 4.6] ss_hot [made_up -1200 -1.2]]] replica_mv] \
        [dict get [menkar::polarity::worst [dict create ss_hot [made_up -1200 -1.2] tt [made_up -1800 4.6]]] replica_mv]
} -result {ss_hot ss_hot tt tt}

test worst-slope {the worst corner of the slope is the least in magnitude, in both orders} -body {
    list [dict get [menkar::polarity::worst [dict create tt [made_up -1800 1.2] ss_hot [made_up -1200 0.2]]] slope] \
        [dict get [menkar::polarity::worst [dict create ss_hot [made_up -1200 0.2] tt [made_up -1800 1.2]]] slope] \
        [dict get [menkar::polarity::worst [dict create tt [made_up 900 1.2] ss_hot [made_up -1200 0.2]]] slope] \
        [dict get [menkar::polarity::worst [dict create ss_hot [made_up -1200 0.2] tt [made_up 900 1.2]]] slope]
} -result {ss_hot ss_hot tt tt}

test worst-none {a corner with no level takes no part in the worst corner} -body {
    menkar::polarity::worst [dict create tt {level none low 0 high 0.8} ss_hot [made_up -1200 0.2]]
} -result {replica_mv ss_hot slope ss_hot}

# refusals at the limits, no simulation

test limits-slope {a slope of -49.99 is refused and -50.01 is not} -body {
    list [menkar::polarity::refusals tt [made_up -49.99 0] $cm_error_row 3.3 1.65] \
        [menkar::polarity::refusals tt [made_up -50.01 0] $cm_error_row 3.3 1.65]
} -result {{{refused: tt slope: |dVout,cm/dVcmfb| = 49.99 is under 50, so a 50 mV step would leave more than 1 mV}} {}}

test limits-cm-error {a level 10.01 mV or -10.01 mV from vbias_cm is refused, 9.99 and -9.99 mV are not} -body {
    lmap replica {10.01 -10.01 9.99 -9.99} {
        llength [menkar::polarity::refusals tt [made_up -1800 $replica] $cm_error_row 3.3 1.65]
    }
} -result {1 1 0 0}

test limits-all {every refusal of a corner is given, not only the first} -body {
    menkar::polarity::refusals ss_hot [made_up 20 15] $cm_error_row 3.0 1.65
} -result {{refused: ss_hot slope: dVout,cm/dVcmfb = 20.00 is positive, so the common-mode loop would be positive feedback} {refused: ss_hot slope: |dVout,cm/dVcmfb| = 20.00 is under 50, so a 50 mV step would leave more than 1 mV} {refused: ss_hot cm_error: vcmfb - vbias_cm = 15.00 mV at the centring level is outside the cm_error row (-10 to 10 mV)}}

# the deck

set spec [menkar::spec::read [file join $root specs samplehold.spec]]
set library [menkar::tables::kit_library [dict get $spec kit]]
set tt [dict get $spec corner_set tt]
dict set tt process tt

test cm-error-row {the limits above are those of the spec's cm_error row} -body {
    list [expr {[dict get $spec figures cm_error min] == [dict get $cm_error_row min]}] \
        [expr {[dict get $spec figures cm_error max] == [dict get $cm_error_row max]}]
} -result {1 1}

test deck-lines {the deck loads the tt section once, runs on one thread and holds three dc sweeps of vcmfb} -body {
    set deck [menkar::polarity::deck tt $tt $library /a/ota.spice $menkar::polarity::ports 1.65 2e-05]
    list [regexp -all -line -inline {^\.lib .*$} $deck] [regexp -all -line {^\.include /a/ota.spice$} $deck] \
        [regexp -all -line {^set num_threads=1$} $deck] [regexp -all -line -inline {^dc .*$} $deck] \
        [regexp -all -line -inline {^(?:vref|ib|vcmfb) .*$} $deck]
} -result [list [list ".lib $library tt"] 1 1 {{dc vcmfb 0 3.3 0.05} {dc vcmfb $low $high 0.001} {dc vcmfb $low $high 1e-05}} \
    {{vref vcm_ref 0 1.65} {ib ibias 0 2e-05} {vcmfb vcmfb 0 0}}]

test deck-ports {the ota is connected by its port names, in the order of its subcircuit line} -body {
    set path [file join $scratch reordered.spice]
    write_text $path ".SUBCKT ota vss vdd vinn vinp\n+ voutn voutp ibias vbias_cm vcmfb\n.ends\n"
    set order [menkar::polarity::netlist_ports $path]
    set deck [menkar::polarity::deck tt $tt $library $path $order 1.65 2e-05]
    regexp -line -inline {^xota .*$} $deck
} -result {{xota vss vdd vinn vinp voutn voutp ibias vbias_cm vcmfb ota}}

test deck-no-ota {a netlist without subcircuit ota fails} -body {
    set path [file join $scratch other.spice]
    write_text $path ".subckt cmfb vdd vss\n.ends\n"
    menkar::polarity::netlist_ports $path
} -returnCodes error -match glob -result {*/other.spice holds no subcircuit ota}

test deck-port-missing {an ota without port vbias_cm fails} -body {
    set path [file join $scratch three.spice]
    write_text $path ".subckt ota vdd vss vinp vinn voutp voutn vcmfb ibias\n.ends\n"
    menkar::polarity::netlist_ports $path
} -returnCodes error -match glob -result {subcircuit ota in */three.spice has ports vdd vss vinp vinn voutp voutn vcmfb ibias, not vdd vss vinp vinn voutp voutn vcmfb vbias_cm ibias}

test coarse-off-step {a supply that is no whole number of 50 mV steps is refused} -body {
    menkar::polarity::coarse_points 3.33
} -returnCodes error -result {vdd 3.33 is not a whole number of 0.05 V steps}

# missing input

test missing-netlist {a missing netlist fails before any run} -body {
    polarity_command [list [file join $scratch absent.spice] [file join $root specs samplehold.spec] --out $scratch]
} -match glob -result {1 {} {menkar polarity: netlist */absent.spice does not exist}}

test unknown-corner {a corner outside the table set fails} -body {
    menkar::polarity::run [file join $root cells ota.spice] $spec [dict create corners nocorner out $scratch]
} -returnCodes error -result {unknown corner nocorner; the table set holds tt ss_hot ff_cold ss_cold ff_hot}

# The cases at tt, and the openloop bench at tt, run together two at a time

# hand.spice is the hand-drawn ota of specs/ota.sizes, the one that
# split_sinks splits, as menkar emit wrote it when it was the released cell
set case_names {positive slope_under cm_error_past no_level split_sinks hand}
set runs {}
foreach name $case_names {
    set folder [file join $scratch cases $name]
    file mkdir $folder
    menkar::tables::write_spiceinit $folder
    set netlist [file join $cases $name.spice]
    write_text [file join $folder deck.sp] [menkar::polarity::deck tt $tt $library $netlist \
        [menkar::polarity::netlist_ports $netlist] [dict get $spec ota common_mode] [dict get $spec ota ibias]]
    lappend runs [list $folder deck.sp]
}

# openloop with the tt models and the released schematic netlist, the
# parameters that signoff would give it set by hand
set openloop [file join $scratch openloop]
file mkdir $openloop
menkar::tables::write_spiceinit $openloop
set bench [split [read_text [file join $root benches openloop.sp]] \n]
write_text [file join $openloop deck.sp] [join [concat [lrange $bench 0 0] \
    [list ".lib $library tt" ".temp [dict get $tt temp]" ".param vdd=[dict get $tt vdd] cload=[dict get $spec load]" \
        ".include [file join $root cells ota.spice]"] \
    [lrange $bench 1 end]] \n]
lappend runs [list $openloop deck.sp]

set case_statuses [menkar::tables::run_decks $runs 2]

proc case_refusals {name} {
    set folder [file join $::scratch cases $name]
    if {[dict get $::case_statuses $folder] != 0} {
        error "ngspice failed on case $name"
    }
    set result [menkar::polarity::measure $folder $::tt [dict get $::spec ota common_mode]]
    return [list $result [menkar::polarity::refusals tt $result [dict get $::spec figures cm_error] 3.3 1.65]]
}

test case-positive {vcmfb on an nfet that mirrors into the PMOS sources gives a positive slope, refused} -body {
    lassign [case_refusals positive] result refusals
    list [expr {[dict get $result slope] > 50}] [regexp -all {refused: tt slope: dVout,cm/dVcmfb = [0-9.]+ is positive} $refusals] \
        [llength $refusals]
} -result {1 1 1}

test case-slope-under {sink gates on an ideal divider give a slope just under 50, refused} -body {
    lassign [case_refusals slope_under] result refusals
    set slope [dict get $result slope]
    list [expr {$slope > -50 && $slope < -45}] [regexp -all {refused: tt slope: \|dVout,cm/dVcmfb\| = 4[5-9]\.[0-9][0-9] is under 50} $refusals] \
        [llength $refusals]
} -result {1 1 1}

test case-cm-error-past {a -9 mV source in the replica output puts the level 10.2 mV above vbias_cm, refused} -body {
    lassign [case_refusals cm_error_past] result refusals
    set replica [dict get $result replica_mv]
    list [expr {$replica > 10 && $replica < 10.5}] [regexp -all {refused: tt cm_error: vcmfb - vbias_cm = 10\.[0-4][0-9] mV} $refusals] \
        [llength $refusals]
} -result {1 1 1}

test case-no-level {PMOS sources cut off leave no level that centres the outputs, refused} -body {
    lassign [case_refusals no_level] result refusals
    list [dict get $result level] [regexp -all {refused: tt level: no vcmfb level from 0 to 3.3 V puts the output common mode at 1.65 V} $refusals] \
        [llength $refusals]
} -result {none 1 1}

test unknown-model {a netlist with a model that the kit does not have fails with the ngspice run} -body {
    menkar::polarity::run [file join $cases unknown_model.spice] $spec [dict create corners tt out [file join $scratch unknown]]
} -returnCodes error -match glob -result {ngspice failed at corner tt: Error: unknown subckt: xota.xn1 *; see */unknown/tt/ngspice.out}

# the released ota at every corner of the table set

set released [file join $scratch released]
set released_status [catch {menkar::polarity::run [file join $root cells ota.spice] $spec [dict create out $released jobs 2]} released_result]

test released {the released ota passes at every corner of the table set} -body {
    lassign $released_result results refusals
    list $released_status [dict keys $results] $refusals
} -result {0 {tt ss_hot ff_cold ss_cold ff_hot} {}}

test released-table {the table gives a row for every corner and the two worst corners} -body {
    set text [menkar::polarity::table [lindex $released_result 0]]
    puts "released ota:\n$text"
    set lines [split $text \n]
    list [llength $lines] [lindex $lines 0 0] [lmap line [lrange $lines 1 5] {lindex $line 0}] \
        [string match {worst replica_mv (farthest from 0): *} [lindex $lines 6]] \
        [string match {worst |slope| (least): *} [lindex $lines 7]]
} -result {8 corner {tt ss_hot ff_cold ss_cold ff_hot} 1 1}

test case-split-sinks {with a third of each sink on vcmfb and the rest on vbias_cm the ota passes, and its slope falls by about 3} -body {
    lassign [case_refusals split_sinks] result refusals
    lassign [case_refusals hand] hand
    set ratio [expr {[dict get $result slope] / [dict get $hand slope]}]
    set replica [dict get $result replica_mv]
    puts [format "split sinks tt: slope %.1f, %.3f of the whole sinks' slope, vcmfb - vbias_cm %.3f mV" \
        [dict get $result slope] $ratio $replica]
    list $refusals [expr {$ratio > 0.25 && $ratio < 0.45}] [expr {$replica > 2.5 && $replica < 5}]
} -result {{} 1 1}

test openloop-replica {the level less vbias_cm at tt is within 0.2 mV of replica_mv of the openloop bench} -body {
    if {[dict get $case_statuses $openloop] != 0} {
        error "ngspice failed on openloop"
    }
    set out [file join $openloop ngspice.out]
    menkar::tables::check_run $out $tt 2
    if {![regexp -line {^replica_mv = (\S+)$} [read_text $out] -> bench]} {
        error "$out prints no replica_mv"
    }
    set sweep [dict get [lindex $released_result 0] tt replica_mv]
    puts [format "second simulation tt: vcmfb - vbias_cm %.4f mV from the sweep, replica_mv %.4f mV from openloop" $sweep $bench]
    expr {abs($sweep - $bench) < 0.2}
} -result 1

# garbled runs, from copies of the released run at tt

proc garbled_run {name file edit} {
    set folder [file join $::scratch garbled $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy [file join $::released tt] $folder
    set path [file join $folder $file]
    write_text $path [apply [list text $edit] [read_text $path]]
    menkar::polarity::measure $folder $::tt 1.65
}

test garbled-field {a sweep line with a field that is no number fails} -body {
    garbled_run field fine.txt {
        set lines [split $text \n]
        lset lines 1 [lreplace [lindex $lines 1] 1 1 1.6x]
        join $lines \n
    }
} -returnCodes error -match glob -result {*/fine.txt line 2: a field is not a number}

test garbled-short {a sweep line with a field missing fails} -body {
    garbled_run short medium.txt {
        set lines [split $text \n]
        lset lines 1 [lrange [lindex $lines 1] 0 end-1]
        join $lines \n
    }
} -returnCodes error -match glob -result {*/medium.txt line 2: not 4 fields}

test garbled-points {a sweep that lost its last point fails} -body {
    garbled_run points coarse.txt {
        join [lrange [split [string trim $text] \n] 0 end-1] \n
    }
} -returnCodes error -match glob -result {*/coarse.txt holds 66 points, not 67}

test garbled-error-line {an error line in the ngspice output fails} -body {
    garbled_run error ngspice.out {return "$text\nError: no such vector vbias_cm\n"}
} -returnCodes error -match glob -result {*/ngspice.out: Error: no such vector vbias_cm}

test garbled-two-loads {a second model load fails} -body {
    garbled_run loads ngspice.out {return "$text\nCircuit: * common-mode polarity of ota, corner tt\n"}
} -returnCodes error -match glob -result {*/ngspice.out: 2 model loads, not exactly one}

test garbled-no-load {an output without its Circuit line fails} -body {
    garbled_run circuit ngspice.out {regsub -line {^Circuit: .*$} $text ""}
} -returnCodes error -match glob -result {*/ngspice.out: 0 model loads, not exactly one}

# the planted fault, through the command

test fault-vcmfb-swapped {the netlist with vcmfb on the PMOS sources is refused on cm_error at tt and ss_hot} -body {
    set output [read $fault_channel]
    set status [catch {close $fault_channel}]
    puts "fault vcmfb_swapped:\n$output\n[read_text $fault_errors]"
    list $status [lmap line [split [string trim [read_text $fault_errors]] \n] {regsub {= \S+ mV} $line {= X mV}}]
} -result {1 {{refused: tt cm_error: vcmfb - vbias_cm = X mV at the centring level is outside the cm_error row (-10 to 10 mV)} {refused: ss_hot cm_error: vcmfb - vbias_cm = X mV at the centring level is outside the cm_error row (-10 to 10 mV)}}}

test fault-patch-lines {the patch moves exactly the four gates, in the netlist and the layout script} -body {
    set netlist [read_text [file join $fault_copy cells ota.spice]]
    set layout [read_text [file join $fault_copy layout ota.tcl]]
    list [regexp -all -line {^xp[12] fold[np] vcmfb vdd vdd } $netlist] [regexp -all -line {^xn[56] sink[np] vbias_cm vss vss } $netlist] \
        [regexp -all {vcmfb} $netlist] [regexp -all -line {^\s+xp[12]\s+\{type pfet nets \{fold[np] vcmfb vdd vdd\}} $layout] \
        [regexp -all -line {^\s+xn[56]\s+\{type nfet nets \{sink[np] vbias_cm vss vss\}} $layout]
} -result {2 2 3 2 2}

