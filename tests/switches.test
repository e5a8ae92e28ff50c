# menkar switches: the transmission gate tables, their run and the reading

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root menkar tables.tcl]
source [file join $root menkar switches.tcl]

set scratch [file join $root build tests switches]
file delete -force $scratch
file mkdir $scratch
set limits [file join $root signoff samplehold.limits.toml]
set corners [menkar::tables::table_set $limits]
set library [menkar::tables::kit_library sky130A]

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

# A copy of the built ss_cold table in a folder of its own, with the first
# line that matches pattern replaced
proc garbled_copy {name pattern replacement {corner ss_cold}} {
    set lines [split [read_text [menkar::switches::table_path $::built ss_cold]] \n]
    set index [lsearch -regexp $lines $pattern]
    if {$index < 0} {
        error "the built table has no line matching $pattern"
    }
    set lines [lreplace $lines $index $index {*}$replacement]
    set folder [file join $::scratch $name]
    write_text [menkar::switches::table_path $folder $corner] [join $lines \n]
    return $folder
}

# A made-up table at tt on five levels, with the given columns
proc synthetic {name values} {
    set columns [dict create gn_w {0 0 0 0 0} gp_w {0 0 0 0 0} qn_w {0 0 0 0 0} qp_w {0 0 0 0 0} \
        covn_w {0 0 0 0 0} covp_w {0 0 0 0 0}]
    set columns [dict merge $columns $values]
    set levels {0 0.5 1 1.5 2}
    set lines [list "# made up for tests/switches.test" "kit sky130A" "corner tt" \
        "section libs.tech/combined/sky130.lib.spice tt" "temp 27" "vdd 2" \
        "devices nfet_g5v0d10v5 pfet_g5v0d10v5" "width 1" "length 0.5" "levels $levels" \
        "columns $menkar::switches::columns" data]
    for {set i 0} {$i < 5} {incr i} {
        set row [lindex $levels $i]
        foreach column [lrange $menkar::switches::columns 1 end] {
            lappend row [lindex [dict get $columns $column] $i]
        }
        lappend lines $row
    }
    set folder [file join $::scratch $name]
    write_text [menkar::switches::table_path $folder tt] [join $lines \n]\n
    return [menkar::switches::load $folder tt]
}

# the deck

proc deck_of {corner} {
    return [menkar::switches::deck $corner [dict get $::corners $corner] $::library]
}

test deck-lib {the deck loads the corner's section of the combined library once} -body {
    set deck [deck_of ss_cold]
    list [regexp -all -line {^\.lib } $deck] [regexp -line -inline {^\.lib .*$} $deck] \
        [regexp -all -line {^\.temp -40$} $deck]
} -result [list 1 [list ".lib $library ss"] 1]

test deck-dc {the deck holds one dc sweep of the level from 0 to vdd in 50 mV steps} -body {
    set deck [deck_of ss_cold]
    list [regexp -all -line {^dc } $deck] [regexp -all -line {^dc vlevel 0 3.0 0.05$} $deck] \
        [regexp -all -line {^wrdata } $deck]
} -result {1 1 1}

test deck-threads {the deck runs ngspice on one thread} -body {
    regexp -all -line {^set num_threads=1$} [deck_of ss_cold]
} -result 1

foreach {corner vdd} {ss_cold 3.0 tt 3.3 ff_cold 3.6} {
    test deck-gates-$corner "the nfet gate and the pfet bulk sit at $vdd V at $corner, the pfet gate at 0" -body {
        set deck [deck_of $corner]
        list [regexp -all -line "^vgate gate 0 $vdd\$" $deck] [regexp -all -line "^vbulk bulk 0 $vdd\$" $deck] \
            [regexp -all -line {^xn0500 drain gate level 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5$} $deck] \
            [regexp -all -line {^xp0500 drain 0 level bulk sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5$} $deck] \
            [regexp -all -line {^vacross drain level 1e-3$} $deck]
    } -result {1 1 1 1 1}
}

test deck-vectors {the deck saves id, cgg, cgso, cgdo and vth of both devices by their full names} -body {
    set deck [deck_of ss_cold]
    regexp -line {^save (.*)$} $deck -> saved
    lmap vector $saved {regsub {^@m\.(x.)0500\.msky130_fd_pr__(.)fet_g5v0d10v5\[(\w+)\]$} $vector {\1 \2 \3}}
} -result {{xn n id} {xn n cgg} {xn n cgso} {xn n cgdo} {xn n vth} {xp p id} {xp p cgg} {xp p cgso} {xp p cgdo} {xp p vth}}

test levels-off-step {a supply that is no whole number of level steps is refused} -body {
    menkar::switches::levels {vdd 3.01}
} -returnCodes error -result {vdd 3.01 is not a whole number of 0.05 V level steps}

# a real run of ss_cold

set built [file join $scratch tables]
set runs [file join $scratch runs]
set run_status [catch {
    exec [info nameofexecutable] [file join $root menkar menkar] switches --corner ss_cold \
        --out $built --runs $runs --limits $limits --jobs 1 2>@1
} run_output]

test run-ss-cold {menkar switches writes the ss_cold table from one ngspice run with one model load} -body {
    list $run_status $run_output [regexp -all -line {^\.lib } [read_text [file join $runs ss_cold deck.sp]]] \
        [menkar::tables::model_loads [file join $runs ss_cold ngspice.out]] [glob -tails -directory $built *]
} -result [list 0 "wrote [file join $built ss_cold switch.table]" 1 1 ss_cold]

test run-header {the table's header gives the generator, the corner and the level grid} -body {
    set lines [split [read_text [menkar::switches::table_path $built ss_cold]] \n]
    set table [menkar::switches::load $built ss_cold]
    list [lindex $lines 0] [string match {# command: tclsh menkar/menkar switches --corner ss_cold *} [lindex $lines 1]] \
        [dict get $table corner] [dict get $table section] [dict get $table temp] [dict get $table vdd] \
        [dict get $table width] [dict get $table length] [llength [dict get $table levels]] \
        [lindex [dict get $table levels] 33] [llength [dict get $table values gn_w]]
} -result [list "# Generated by menkar switches (menkar/switches.tcl). Do not edit." 1 ss_cold \
    {libs.tech/combined/sky130.lib.spice ss} -40 3.0 1 0.5 61 1.65 61]

test run-conduction {the nfet conducts at the bottom and the pfet at the top of the levels} -body {
    set table [menkar::switches::load $built ss_cold]
    set gn [dict get $table values gn_w]
    set gp [dict get $table values gp_w]
    list [expr {[lindex $gn 0] > 1e3 * [lindex $gp 0]}] [expr {[lindex $gp end] > 1e3 * [lindex $gn end]}] \
        [expr {[lindex [dict get $table values qn_w] end] == 0}] [expr {[lindex [dict get $table values qp_w] 0] == 0}]
} -result {1 1 1 1}

# the run check

# A copy of the ss_cold run with one file replaced, converted into a table
proc convert_copy {name file text {settings {}}} {
    set folder [file join $::scratch $name ss_cold]
    file mkdir $folder
    foreach part {ngspice.out levels.txt} {
        file copy -force [file join $::runs ss_cold $part] $folder
    }
    if {$file ne ""} {
        write_text [file join $folder $file] $text
    }
    set corners [dict create ss_cold [dict merge [dict get $::corners ss_cold] $settings]]
    menkar::switches::convert [dict create out [file join $::scratch $name out] kit sky130A] $corners test $folder 0
}

test check-copy {an unchanged copy of the run converts} -body {
    convert_copy copy "" ""
    file exists [menkar::switches::table_path [file join $scratch copy out] ss_cold]
} -result 1

test check-row-missing {a sweep with its last level missing is refused} -body {
    set lines [split [string trim [read_text [file join $runs ss_cold levels.txt]]] \n]
    convert_copy short levels.txt [join [lrange $lines 0 end-1] \n]\n
} -returnCodes error -match glob -result {*levels.txt holds 60 points, not 61}

test check-row-garbled {a sweep with a word for a number is refused with its line} -body {
    set lines [split [string trim [read_text [file join $runs ss_cold levels.txt]]] \n]
    set row [lindex $lines 5]
    lset lines 5 [lreplace $row 2 2 nan?]
    convert_copy garbled levels.txt [join $lines \n]\n
} -returnCodes error -match glob -result {*levels.txt line 6: a field is not a number}

test check-two-loads {a run that loads the models twice is refused} -body {
    set text [read_text [file join $runs ss_cold ngspice.out]]
    convert_copy loads ngspice.out "$text\nCircuit: * transmission gate on-resistance, corner ss_cold\n"
} -returnCodes error -match glob -result {*ngspice.out: 2 model loads, not exactly one}

test check-temperature {a run at another temperature than the corner's is refused} -body {
    convert_copy temperature "" "" {temp 27}
} -returnCodes error -match glob -result {*ngspice.out: a sweep ran at -40.000000 C, not 27 C}

test check-error-line {a run whose output holds an error line is refused} -body {
    set text [read_text [file join $runs ss_cold ngspice.out]]
    convert_copy error ngspice.out "$text\nError: no such vector\n"
} -returnCodes error -match glob -result {*ngspice.out: Error: no such vector}

test check-failed {a run that exits with an error is refused} -body {
    menkar::switches::convert [dict create out [file join $scratch failed] kit sky130A] $corners test \
        [file join $runs ss_cold] 1
} -returnCodes error -match glob -result {ngspice failed at corner ss_cold; see *ngspice.out}

# refusals of the command

test command-nokit {menkar switches for the kit nokit is refused before any run} -body {
    set status [catch {
        exec [info nameofexecutable] [file join $root menkar menkar] switches --kit nokit \
            --out [file join $scratch nokit] --limits $limits 2>@1
    } output]
    list $status [string match "menkar switches: no kit nokit under *" $output] [file exists [file join $scratch nokit]]
} -result {1 1 0}

test command-corner {an unknown corner is refused before any run} -body {
    menkar::switches::build [list --corner sf --out [file join $scratch sf] --limits $limits] test
} -returnCodes error -result {unknown corner sf; the table set holds tt ss_hot ff_cold ss_cold ff_hot}

test options-grid {a grid option of menkar tables is refused} -body {
    menkar::switches::options {--lengths {1 2}}
} -returnCodes error -result {unknown option --lengths}

test options-no-value {an option without its value is refused} -body {
    menkar::switches::options {--corner}
} -returnCodes error -result {option --corner has no value}

test options-jobs {a job count that is no count is refused} -body {
    menkar::switches::options {--jobs two}
} -returnCodes error -result {--jobs: two is not a count}

test options-runs {the runs default to a folder of their own beside those of the gm/ID tables} -body {
    dict get [menkar::switches::options {--out somewhere}] runs
} -result [file join somewhere runs switches]

# reading

test missing-folder {a folder without tables is refused} -body {
    menkar::switches::load [file join $scratch none] ss_cold
} -returnCodes error -result "switch table [file join $scratch none ss_cold switch.table] does not exist"

test missing-corner {a corner folder that does not exist is refused} -body {
    menkar::switches::load $built tt
} -returnCodes error -result "switch table [file join $built tt switch.table] does not exist"

test missing-table {a corner folder without the switch table is refused} -body {
    file mkdir [file join $scratch empty ss_cold]
    menkar::switches::load [file join $scratch empty] ss_cold
} -returnCodes error -result "switch table [file join $scratch empty ss_cold switch.table] does not exist"

test garbled-number {a row with a word for a number is refused with its line} -body {
    set table [menkar::switches::load $built ss_cold]
    set row [lindex [split [read_text [dict get $table path]] \n] 46]
    set folder [garbled_copy word {^1.65 } [list [lreplace $row 3 3 abc]]]
    menkar::switches::load $folder ss_cold
} -returnCodes error -result "[file join $scratch word ss_cold switch.table] line 47: abc is not a number"

test garbled-short {a row with a field missing is refused with its line} -body {
    set folder [garbled_copy short {^1.65 } [list "1.65 1e-5 1e-5 1e-15 1e-15 3e-16"]]
    menkar::switches::load $folder ss_cold
} -returnCodes error -match glob -result {*switch.table line 47: not a row of 7 numbers}

test garbled-place {a row off its level is refused with its line} -body {
    set folder [garbled_copy place {^1.65 } [list "1.6 1e-5 1e-5 1e-15 1e-15 3e-16 2e-16"]]
    menkar::switches::load $folder ss_cold
} -returnCodes error -match glob -result {*switch.table line 47: the row is at level 1.6, not at 1.65}

test garbled-dropped {a table with its last row missing is refused} -body {
    set folder [garbled_copy dropped {^3 } {}]
    menkar::switches::load $folder ss_cold
} -returnCodes error -match glob -result {*switch.table holds 60 rows, not 61}

test garbled-header {a header without its vdd line is refused} -body {
    set folder [garbled_copy header {^vdd } {}]
    menkar::switches::load $folder ss_cold
} -returnCodes error -match glob -result {*switch.table: the header has no vdd line}

test garbled-columns {a header with other columns is refused} -body {
    set folder [garbled_copy columns {^columns } [list "columns level gn_w gp_w qn_w qp_w cgdn_w cgdp_w"]]
    menkar::switches::load $folder ss_cold
} -returnCodes error -match glob -result {*switch.table: columns level gn_w gp_w qn_w qp_w cgdn_w cgdp_w are not level gn_w gp_w qn_w qp_w covn_w covp_w}

test garbled-levels {a levels line that does not rise is refused} -body {
    set folder [garbled_copy levels {^levels } [list "levels 0 0.1 0.05 0.15"]]
    menkar::switches::load $folder ss_cold
} -returnCodes error -match glob -result {*switch.table: the levels line is not a rising list of numbers}

test garbled-one-level {a levels line of one level is refused} -body {
    set folder [garbled_copy one-level {^levels } [list "levels 0"]]
    menkar::switches::load $folder ss_cold
} -returnCodes error -match glob -result {*switch.table: the levels line holds fewer than two levels}

test other-corner {a table whose header names another corner is refused} -body {
    set folder [garbled_copy other {^corner } [list "corner ss_cold"] tt]
    menkar::switches::load $folder tt
} -returnCodes error -match glob -result {*other/tt/switch.table: holds corner ss_cold, not tt}

test load-nokit {a load for the kit nokit is refused} -body {
    menkar::switches::load $built ss_cold nokit
} -returnCodes error -result "the switch tables in $built are of kit sky130A, not nokit"

test load-cached {a second load returns the table that the first read} -body {
    set first [menkar::switches::load $built ss_cold]
    expr {[menkar::switches::load $built ss_cold sky130A] eq $first}
} -result 1

# on-resistance, charge and overlap

# The row of the built table at a level, as a dict of its columns
proc built_row {level} {
    set text [read_text [menkar::switches::table_path $::built ss_cold]]
    if {![regexp -line "^[string map {. \\.} $level] (.*)\$" $text -> fields]} {
        error "the built table has no row at $level"
    }
    set row {}
    foreach name [lrange $menkar::switches::columns 1 end] value $fields {
        dict set row $name $value
    }
    return $row
}

test ron-on-grid {ron at a grid level is 1/(gn_w WN + gp_w WP) of that row} -body {
    set row [built_row 1.65]
    set table [menkar::switches::load $built ss_cold]
    list [expr {[menkar::switches::ron $table 1.65 2 3]
                == 1.0 / ([dict get $row gn_w] * 2 + [dict get $row gp_w] * 3)}] \
        [expr {[menkar::switches::ron $table 1.65 3 2]
                == 1.0 / ([dict get $row gn_w] * 3 + [dict get $row gp_w] * 2)}]
} -result {1 1}

test ron-between {between grid levels the conductance is the mean of its neighbours'} -body {
    set table [menkar::switches::load $built ss_cold]
    set low [expr {1.0 / [menkar::switches::ron $table 1.65 1 1]}]
    set high [expr {1.0 / [menkar::switches::ron $table 1.7 1 1]}]
    set middle [expr {1.0 / [menkar::switches::ron $table 1.675 1 1]}]
    expr {abs($middle / (0.5 * ($low + $high)) - 1) < 1e-12}
} -result 1

test ron-ends {the ends of the table are inside it} -body {
    set table [menkar::switches::load $built ss_cold]
    list [expr {[menkar::switches::ron $table 0 1 1] > 0}] [expr {[menkar::switches::ron $table 3.0 1 1] > 0}]
} -result {1 1}

test ron-above {a level just above the table is refused} -body {
    menkar::switches::ron [menkar::switches::load $built ss_cold] 3.0001 1 1
} -returnCodes error -result "level = 3.0001 is outside the table (0 to 3) in [file join $built ss_cold switch.table]"

test ron-below {a level just below the table is refused} -body {
    menkar::switches::ron [menkar::switches::load $built ss_cold] -0.0001 1 1
} -returnCodes error -result "level = -0.0001 is outside the table (0 to 3) in [file join $built ss_cold switch.table]"

test ron-word {a level that is a word is refused} -body {
    menkar::switches::ron [menkar::switches::load $built ss_cold] mid 1 1
} -returnCodes error -result {level mid is not a number}

test ron-negative-width {a width just below zero is refused} -body {
    menkar::switches::ron [menkar::switches::load $built ss_cold] 1.65 10 -1e-6
} -returnCodes error -result {WP = -1e-6 is not a width in um}

test ron-no-width {a gate without either device is refused} -body {
    menkar::switches::ron [menkar::switches::load $built ss_cold] 1.65 0 0
} -returnCodes error -result {a gate needs a width of nfet or of pfet}

test ron-off {a gate that does not conduct is refused} -body {
    menkar::switches::ron [synthetic off {}] 1 1 1
} -returnCodes error -match glob -result {the gate does not conduct at level 1 in *}

test charge-on-grid {the charge at a grid level is the row's per-um charge times the widths} -body {
    set row [built_row 1.65]
    lassign [menkar::switches::charge [menkar::switches::load $built ss_cold] 1.65 2 3] qn qp
    list [expr {$qn == [dict get $row qn_w] * 2}] [expr {$qp == [dict get $row qp_w] * 3}] \
        [expr {$qn > 0 && $qp > 0}]
} -result {1 1 1}

test overlap-built {the overlap is the largest of the column times the width} -body {
    set table [menkar::switches::load $built ss_cold]
    lassign [menkar::switches::overlap $table 2 3] cn cp
    list [expr {$cn == [tcl::mathfunc::max {*}[dict get $table values covn_w]] * 2}] \
        [expr {$cp == [tcl::mathfunc::max {*}[dict get $table values covp_w]] * 3}]
} -result {1 1}

test overlap-orders {the largest overlap is found wherever it lies} -body {
    set rising [synthetic overlap-early {covn_w {1e-16 3e-16 2e-16 2e-16 2e-16} covp_w {2e-16 2e-16 2e-16 4e-16 1e-16}}]
    set falling [synthetic overlap-late {covn_w {2e-16 2e-16 2e-16 3e-16 1e-16} covp_w {1e-16 4e-16 2e-16 2e-16 2e-16}}]
    list [menkar::switches::overlap $rising 1 1] [menkar::switches::overlap $falling 1 1]
} -result {{3e-16 4e-16} {3e-16 4e-16}}

# the worst level

test worst-first {the deeper of two dips is found when it comes first} -body {
    menkar::switches::worst [synthetic dips-first {gn_w {4 1 3 2 4}}] 0 2 1 1
} -result {0.5 1.0}

test worst-second {the deeper of two dips is found when it comes second} -body {
    menkar::switches::worst [synthetic dips-second {gn_w {4 2 3 1 4}}] 0 2 1 1
} -result {1.5 1.0}

test worst-tie {of two equal dips the first is kept} -body {
    menkar::switches::worst [synthetic dips-tie {gn_w {2 1 3 1 4} gp_w {2 0 0 0 0}}] 0 2 1 1
} -result {0.5 1.0}

test worst-range-end {an end of the range between grid levels can be the worst} -body {
    menkar::switches::worst [synthetic dips-end {gn_w {4 1 3 2 4}}] 0.75 1.25 1 1
} -result {0.75 0.5}

test worst-widths {the worst level follows the widths} -body {
    set table [synthetic widths {gn_w {1 1 2 3 4} gp_w {4 3 2 1 1}}]
    list [menkar::switches::worst $table 0 2 1 0] [menkar::switches::worst $table 0 2 0 1]
} -result {{0 1.0} {1.5 1.0}}

test worst-outside {a range that leaves the table is refused} -body {
    menkar::switches::worst [synthetic dips-outside {gn_w {4 1 3 2 4}}] 0 2.0001 1 1
} -returnCodes error -match glob -result {level = 2.0001 is outside the table (0 to 2) in *}

test worst-falling-range {a range that does not rise is refused} -body {
    menkar::switches::worst [synthetic dips-falling {gn_w {4 1 3 2 4}}] 1.5 1 1 1
} -returnCodes error -result {the levels 1.5 to 1 do not rise}

# the tables that make built: one model load per corner

dict for {corner settings} $corners {
    test built-$corner "the switch table of $corner comes from one ngspice run with one model load" -body {
        set folder [file join $root build tables runs switches $corner]
        set table [menkar::switches::load [file join $root build tables] $corner]
        list [regexp -all -line {^\.lib } [read_text [file join $folder deck.sp]]] \
            [menkar::tables::model_loads [file join $folder ngspice.out]] \
            [dict get $table vdd] [llength [dict get $table levels]]
    } -result [list 1 1 [dict get $settings vdd] [expr {round([dict get $settings vdd] / 0.05) + 1}]]
}

# second simulation: the gate alone at ss_cold, passing 1.65 V and 1.7 V
# with 1 mV across, drawn as ten repeated 1 um fingers of each device and as
# two single 10 um devices

proc gate_deck {settings instances} {
    set lines [list "* transmission gate at ss_cold, second simulation" \
        ".lib $::library [dict get $settings process]" ".temp [dict get $settings temp]" "" \
        "vlevel level 0 1.65" "vacross drain level 1e-3" "vgate gate 0 [dict get $settings vdd]" \
        "vbulk bulk 0 [dict get $settings vdd]"]
    lappend lines {*}$instances
    lappend lines "" ".control" "set num_threads=1" "op" "let resistance = 1e-3 / abs(i(vacross))" \
        "print resistance" "alter vlevel 1.7" "op" "let resistance = 1e-3 / abs(i(vacross))" \
        "print resistance" ".endc" ".end"
    return [join $lines \n]\n
}

set settings [dict get $corners ss_cold]
set fingers {}
for {set i 1} {$i <= 10} {incr i} {
    lappend fingers "xn$i drain gate level 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5"
}
for {set i 1} {$i <= 10} {incr i} {
    lappend fingers "xp$i drain 0 level bulk sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5"
}
set wide [list "xn drain gate level 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5" \
    "xp drain 0 level bulk sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5"]
set second {}
foreach {name instances} [list fingers $fingers wide $wide] {
    set folder [file join $scratch second $name]
    file mkdir $folder
    menkar::tables::write_spiceinit $folder
    write_text [file join $folder gate.sp] [gate_deck $settings $instances]
    lappend second [list $folder gate.sp]
}
set second_status [menkar::tables::run_decks $second 2]

# The two resistances {1.65 V, 1.7 V} of one second-simulation run
proc measured {name} {
    set folder [file join $::scratch second $name]
    if {[dict get $::second_status $folder] != 0} {
        error "ngspice failed in $folder"
    }
    set out [file join $folder ngspice.out]
    menkar::tables::check_run $out $::settings 2
    set values [regexp -all -inline -line {^resistance = (\S+)$} [read_text $out]]
    if {[llength $values] != 4} {
        error "$out prints [expr {[llength $values] / 2}] resistances, not 2"
    }
    set result {}
    foreach {- value} $values {
        if {![string is double -strict $value] || $value <= 0} {
            error "$out: resistance = $value is not a resistance"
        }
        lappend result $value
    }
    return $result
}

test second-fingers {ten 1 um fingers of each device agree with ron of the table within 2%} -body {
    set table [menkar::switches::load $built ss_cold]
    set misses {}
    foreach level {1.65 1.7} resistance [measured fingers] {
        set expected [menkar::switches::ron $table $level 10 10]
        set deviation [expr {100 * ($expected / $resistance - 1)}]
        puts [format "second simulation ss_cold %s V, 10/10 gate: table %.1f ohm, ten 1 um fingers %.1f ohm, table off by %+.3f%%" \
            $level $expected $resistance $deviation]
        if {abs($deviation) > 2} {
            lappend misses [format "%s V %+.3f%%" $level $deviation]
        }
    }
    set misses
} -result {}

# The models are binned in W as well, so single 10 um devices are reported
# beside the table and not judged
test second-wide {two single 10 um devices give a resistance at each level} -body {
    set table [menkar::switches::load $built ss_cold]
    foreach level {1.65 1.7} resistance [measured wide] {
        set expected [menkar::switches::ron $table $level 10 10]
        puts [format "second simulation ss_cold %s V, 10/10 gate: table %.1f ohm, two 10 um devices %.1f ohm, table above them by %+.2f%%" \
            $level $expected $resistance [expr {100 * ($expected / $resistance - 1)}]]
    }
    llength [measured wide]
} -result 2
