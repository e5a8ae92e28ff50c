# menkar tables: the gm/ID tables, their runs and the lookup

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root menkar tables.tcl]
source [file join $root tests common.tcl]

set cases [file join $root tests cases tables]
set fixture [file join $root tests fixtures tables]
set built [file join $root build tables]
set scratch [file join $root build tests tables]
file delete -force $scratch
file mkdir $scratch
set limits [file join $root signoff samplehold.limits.toml]

proc fixture_lookup {device quantity args} {
    return [menkar::tables::lookup $device tt $quantity -folder $::fixture {*}$args]
}

# A copy of the fixture in which one line is replaced
proc garbled_copy {name device pattern replacement} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir [file join $folder tt]
    foreach file [glob [file join $::fixture tt *.table]] {
        file copy $file [file join $folder tt]
    }
    set path [file join $folder tt $device.table]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    set index [lsearch -regexp $lines $pattern]
    if {$index < 0} {
        error "the fixture has no line matching $pattern"
    }
    set lines [lreplace $lines $index $index {*}$replacement]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $folder
}

# A table of made-up values on a small grid, with gm/ID against Vgs given
# and Cgd/W from a formula of l, vds, vsb and v (Vgs)
proc synthetic_table {name gm_ids {formula 3e-16}} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder tt]
    set vgs {}
    for {set i 0} {$i < [llength $gm_ids]} {incr i} {
        lappend vgs [expr {0.25 * $i}]
    }
    set lines [list "# made up for tests/tables.test" "kit sky130A" "device nfet_g5v0d10v5" \
        "corner tt" "section libs.tech/combined/sky130.lib.spice tt" "temp 27" "vdd 3.3" \
        "width 4" "lengths 1 2" "vds 0.5 1" "vsb 0 0.5" "vgs $vgs" \
        "columns $menkar::tables::columns" data]
    foreach l {1 2} {
        foreach vds {0.5 1} {
            foreach vsb {0 0.5} {
                foreach v $vgs gm_id $gm_ids {
                    set cgd [expr $formula]
                    lappend lines "$l $vds $vsb $v 1e-6 $gm_id 1e-8 100 2 2e-15 $cgd 1e9 0.8 0.1"
                }
            }
        }
    }
    set channel [open [file join $folder tt nfet_g5v0d10v5.table] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

proc between {value a b} {
    return [expr {$value > min($a, $b) && $value < max($a, $b)}]
}

# interpolation

test between-vgs {a Vgs between grid points gives an ID/W between its neighbours} -body {
    set low [fixture_lookup nfet_g5v0d10v5 id_w -l 1 -vds 0.4 -vsb 0 -vgs 1.0]
    set high [fixture_lookup nfet_g5v0d10v5 id_w -l 1 -vds 0.4 -vsb 0 -vgs 1.1]
    set middle [fixture_lookup nfet_g5v0d10v5 id_w -l 1 -vds 0.4 -vsb 0 -vgs 1.05]
    list [expr {$high > $low}] [between $middle $low $high]
} -result {1 1}

test between-length {an L between grid points gives a gm/gds between its neighbours} -body {
    set short [fixture_lookup pfet_g5v0d10v5 gm_gds -l 1 -vds 0.8 -vsb 0 -vgs 1.4]
    set long [fixture_lookup pfet_g5v0d10v5 gm_gds -l 2 -vds 0.8 -vsb 0 -vgs 1.4]
    set middle [fixture_lookup pfet_g5v0d10v5 gm_gds -l 1.5 -vds 0.8 -vsb 0 -vgs 1.4]
    list [expr {$long > $short}] [between $middle $short $long]
} -result {1 1}

test between-vds {a Vds between grid points gives a gds between its neighbours} -body {
    set low [fixture_lookup nfet_g5v0d10v5 gds_w -l 0.5 -vds 0.4 -vsb 0 -vgs 1.2]
    set high [fixture_lookup nfet_g5v0d10v5 gds_w -l 0.5 -vds 0.8 -vsb 0 -vgs 1.2]
    between [fixture_lookup nfet_g5v0d10v5 gds_w -l 0.5 -vds 0.6 -vsb 0 -vgs 1.2] $low $high
} -result 1

test between-vsb {a Vsb between grid points gives a Vth between its neighbours} -body {
    set low [fixture_lookup nfet_g5v0d10v5 vth -l 1 -vds 0.8 -vsb 0 -vgs 1.2]
    set high [fixture_lookup nfet_g5v0d10v5 vth -l 1 -vds 0.8 -vsb 0.4 -vgs 1.2]
    set middle [fixture_lookup nfet_g5v0d10v5 vth -l 1 -vds 0.8 -vsb 0.2 -vgs 1.2]
    list [expr {$high > $low}] [between $middle $low $high]
} -result {1 1}

test on-grid {a grid point returns the table's own row} -body {
    set channel [open [file join $fixture tt nfet_g5v0d10v5.table]]
    set text [read $channel]
    close $channel
    regexp -line {^1 0.8 0.4 1.2000 (\S+) (\S+)} $text -> id_w gm_id
    list [expr {[fixture_lookup nfet_g5v0d10v5 id_w -l 1 -vds 0.8 -vsb 0.4 -vgs 1.2] == $id_w}] \
        [expr {[fixture_lookup nfet_g5v0d10v5 gm_id -l 1 -vds 0.8 -vsb 0.4 -vgs 1.2] == $gm_id}]
} -result {1 1}

test gm-id-round-trip {the Vgs found for a gm/ID gives that gm/ID back} -body {
    set vgs [fixture_lookup pfet_g5v0d10v5 vgs -l 1 -vds 0.8 -vsb 0.2 -gm_id 12]
    set back [fixture_lookup pfet_g5v0d10v5 gm_id -l 1 -vds 0.8 -vsb 0.2 -vgs $vgs]
    expr {abs($back - 12) < 1e-6}
} -result 1

test gm-id-falls {a higher gm/ID sits at a lower Vgs and a lower ID/W} -body {
    set weak [fixture_lookup nfet_g5v0d10v5 id_w -l 1 -vds 0.8 -vsb 0 -gm_id 15]
    set strong [fixture_lookup nfet_g5v0d10v5 id_w -l 1 -vds 0.8 -vsb 0 -gm_id 8]
    expr {$strong > $weak}
} -result 1

test lookup-command {menkar lookup prints the quantity with six digits} -body {
    exec [info nameofexecutable] [file join $root menkar menkar] lookup nfet_g5v0d10v5 tt id_w \
        -folder $fixture -l 1 -vds 0.8 -vsb 0.4 -vgs 1.2
} -result 4.22615e-06

test lookup-command-refused {menkar lookup outside the table exits 1 with the reason} -body {
    set status [catch {
        exec [info nameofexecutable] [file join $root menkar menkar] lookup nfet_g5v0d10v5 tt id_w \
            -folder $fixture -l 1 -vds 0.8 -vsb 0.4 -vgs 2.0 2>@1
    } output]
    list $status $output
} -match glob -result {1 {menkar lookup: Vgs = 2.0 is outside the table (0 to 1.8) in *}}

test cubic-vgs {a cubic in Vgs is interpolated exactly between grid points} -body {
    set folder [synthetic_table cubic {20 16 12 8 4} {$v * $v * $v - $v}]
    format %.9f [menkar::tables::lookup nfet_g5v0d10v5 tt cgd_w -folder $folder -l 1 -vds 0.5 -vsb 0 -vgs 0.6]
} -result -0.384000000

test inverse-length {a quantity that follows 1/L is interpolated exactly inside a bin} -body {
    set folder [synthetic_table inverse {20 16 12 8 4} {1.0 / $l}]
    format %.9f [menkar::tables::lookup nfet_g5v0d10v5 tt cgd_w -folder $folder -l 1.5 -vds 0.5 -vsb 0 -vgs 0.5]
} -result 0.666666667

test linear-vds {a quantity linear in Vds is interpolated exactly on a grid of two} -body {
    set folder [synthetic_table linear {20 16 12 8 4} {2.0 * $vds + $vsb}]
    format %.9f [menkar::tables::lookup nfet_g5v0d10v5 tt cgd_w -folder $folder -l 1 -vds 0.7 -vsb 0.2 -vgs 0.5]
} -result 1.600000000

test length-bin-empty {an L in a model bin that holds no grid length is refused} -body {
    fixture_lookup nfet_g5v0d10v5 id_w -l 0.75 -vds 0.8 -vsb 0 -vgs 1.2
} -returnCodes error -match glob -result {L = 0.75: the table has no length in the model's bin 0.6 to 0.8 um, in *}

# points just outside the table

foreach {name option value} {
    vgs-above -vgs 1.8001
    vgs-below -vgs -0.0001
    length-short -l 0.499
    length-long -l 2.001
    vds-low -vds 0.3999
    vds-high -vds 0.8001
    vsb-negative -vsb -0.0001
    vsb-high -vsb 0.4001
} {
    test outside-$name "$option $value, just outside the fixture, is refused" -body {
        set point [dict create -l 1 -vds 0.8 -vsb 0 -vgs 1.2]
        dict set point $option $value
        fixture_lookup nfet_g5v0d10v5 id_w {*}$point
    } -returnCodes error -match glob -result "* = $value is outside the table *"
}

test outside-gm-id-high {a gm/ID above the curve's peak is refused} -body {
    set peak 0
    for {set v 0} {$v <= 1.8} {set v [expr {$v + 0.1}]} {
        set peak [expr {max($peak, [fixture_lookup nfet_g5v0d10v5 gm_id -l 1 -vds 0.8 -vsb 0 -vgs [format %.1f $v]])}]
    }
    fixture_lookup nfet_g5v0d10v5 vgs -l 1 -vds 0.8 -vsb 0 -gm_id [expr {$peak * 1.001}]
} -returnCodes error -match glob -result {gm/ID = * is outside the table *}

test outside-gm-id-low {a gm/ID below the curve's end is refused} -body {
    set lowest [fixture_lookup nfet_g5v0d10v5 gm_id -l 1 -vds 0.8 -vsb 0 -vgs 1.8]
    fixture_lookup nfet_g5v0d10v5 vgs -l 1 -vds 0.8 -vsb 0 -gm_id [expr {$lowest * 0.999}]
} -returnCodes error -match glob -result {gm/ID = * is outside the table *}

# the peak of gm/ID, wherever it lies

test peak-first {a curve that only falls is inverted from its first point} -body {
    set folder [synthetic_table falling {20 16 12 8 4}]
    format %.6f [menkar::tables::lookup nfet_g5v0d10v5 tt vgs -folder $folder -l 1 -vds 0.5 -vsb 0 -gm_id 14]
} -result 0.375000

test peak-middle {a curve that rises to its peak is inverted on its falling side} -body {
    set folder [synthetic_table rising {10 16 20 12 4}]
    menkar::tables::lookup nfet_g5v0d10v5 tt vgs -folder $folder -l 1 -vds 0.5 -vsb 0 -gm_id 14
} -match glob -result {0.6*}

test peak-tie {a curve with two equal peaks is inverted past the first} -body {
    set folder [synthetic_table tied {10 18 18 12 4}]
    set vgs [menkar::tables::lookup nfet_g5v0d10v5 tt vgs -folder $folder -l 1 -vds 0.5 -vsb 0 -gm_id 14]
    expr {$vgs > 0.5 && $vgs < 0.75}
} -result 1

# refusals

test unknown-device {a device that the tables do not hold is refused} -body {
    fixture_lookup nfet_01v8 id_w -l 1 -vds 0.8 -vsb 0 -vgs 1.2
} -returnCodes error -result {unknown device nfet_01v8; the tables hold nfet_g5v0d10v5 pfet_g5v0d10v5}

test unknown-corner {a corner without tables is refused} -body {
    menkar::tables::lookup nfet_g5v0d10v5 sf id_w -folder $fixture -l 1 -vds 0.8 -vsb 0 -vgs 1.2
} -returnCodes error -match glob -result {no tables for corner sf in *}

test unknown-quantity {a quantity that the tables do not hold is refused} -body {
    fixture_lookup nfet_g5v0d10v5 gm_w -l 1 -vds 0.8 -vsb 0 -vgs 1.2
} -returnCodes error -match glob -result {unknown quantity gm_w;*}

test lookup-nokit {a lookup for the kit nokit is refused} -body {
    fixture_lookup nfet_g5v0d10v5 id_w -kit nokit -l 1 -vds 0.8 -vsb 0 -vgs 1.2
} -returnCodes error -match glob -result {* are of kit sky130A, not nokit}

test tables-nokit {menkar tables for the kit nokit is refused before any run} -body {
    set status [catch {
        exec [info nameofexecutable] [file join $root menkar menkar] tables --kit nokit \
            --out [file join $scratch nokit] 2>@1
    } output]
    list $status [string match "*no kit nokit under *" $output] [file exists [file join $scratch nokit]]
} -result {1 1 0}

test missing-table {a corner folder without the device's table is refused} -body {
    set folder [file join $scratch missing]
    file mkdir [file join $folder tt]
    file copy -force [file join $fixture tt nfet_g5v0d10v5.table] [file join $folder tt]
    menkar::tables::lookup pfet_g5v0d10v5 tt id_w -folder $folder -l 1 -vds 0.8 -vsb 0 -vgs 1.2
} -returnCodes error -match glob -result {table */missing/tt/pfet_g5v0d10v5.table does not exist}

# A copy of the fixture's nfet table whose header names another device,
# another corner or both
proc header_copy {name device corner} {
    set folder [garbled_copy $name nfet_g5v0d10v5 {^device } [list "device $device"]]
    set path [file join $folder tt nfet_g5v0d10v5.table]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -line {^corner .*$} $text "corner $corner"]
    close $channel
    return $folder
}

test header-other-both {a table whose header names another device and another corner is refused} -body {
    set folder [header_copy other_both pfet_g5v0d10v5 ss_hot]
    menkar::tables::lookup nfet_g5v0d10v5 tt id_w -folder $folder -l 1 -vds 0.8 -vsb 0 -vgs 1.2
} -returnCodes error -match glob -result {*nfet_g5v0d10v5.table: holds pfet_g5v0d10v5 at ss_hot}

test header-other-device {a pfet table saved under the nfet's name is refused} -body {
    set folder [file join $scratch other_device]
    file delete -force $folder
    file mkdir [file join $folder tt]
    file copy [file join $fixture tt pfet_g5v0d10v5.table] [file join $folder tt nfet_g5v0d10v5.table]
    menkar::tables::lookup nfet_g5v0d10v5 tt id_w -folder $folder -l 1 -vds 0.8 -vsb 0 -vgs 1.2
} -returnCodes error -match glob -result {*nfet_g5v0d10v5.table: holds pfet_g5v0d10v5 at tt}

test header-other-corner {a table whose header names another corner is refused} -body {
    set folder [header_copy other_corner nfet_g5v0d10v5 ff_cold]
    menkar::tables::lookup nfet_g5v0d10v5 tt id_w -folder $folder -l 1 -vds 0.8 -vsb 0 -vgs 1.2
} -returnCodes error -match glob -result {*nfet_g5v0d10v5.table: holds nfet_g5v0d10v5 at ff_cold}

test garbled-number {a row with a word for a number is refused} -body {
    set folder [garbled_copy word nfet_g5v0d10v5 {^1 0.8 0 1.2000 } [list "1 0.8 0 1.2000 abc 1 1 1 1 1 1 1 1 1"]]
    menkar::tables::lookup nfet_g5v0d10v5 tt id_w -folder $folder -l 1 -vds 0.8 -vsb 0 -vgs 1.2
} -returnCodes error -match glob -result {*nfet_g5v0d10v5.table line *: abc is not a number}

test garbled-short {a row with a field missing is refused} -body {
    set folder [garbled_copy short pfet_g5v0d10v5 {^2 0.4 0.4 0.5000 } [list "2 0.4 0.4 0.5000 1e-9 20"]]
    menkar::tables::lookup pfet_g5v0d10v5 tt id_w -folder $folder -l 1 -vds 0.8 -vsb 0 -vgs 1.2
} -returnCodes error -match glob -result {*pfet_g5v0d10v5.table line *: not a row of 14 numbers}

test garbled-dropped {a table with its last row missing is refused} -body {
    set folder [garbled_copy dropped nfet_g5v0d10v5 {^2 0.8 0.4 1.8000 } {}]
    menkar::tables::lookup nfet_g5v0d10v5 tt id_w -folder $folder -l 1 -vds 0.8 -vsb 0 -vgs 1.2
} -returnCodes error -match glob -result {*nfet_g5v0d10v5.table holds 227 rows, not 228}

test garbled-order {a row out of its place in the grid is refused with its line} -body {
    set folder [garbled_copy order nfet_g5v0d10v5 {^0.5 0.4 0 0.1000 } [list "0.5 0.4 0 0.2000 1e-9 20 1e-10 10 1 1e-15 1e-16 1e9 0.8 0.1"]]
    menkar::tables::lookup nfet_g5v0d10v5 tt id_w -folder $folder -l 1 -vds 0.8 -vsb 0 -vgs 1.2
} -returnCodes error -match glob -result {*nfet_g5v0d10v5.table line 17: the row is at 0.5 0.4 0 0.2000, not at 0.5 0.4 0 0.1}

test garbled-header {a table without its temperature line is refused} -body {
    set folder [garbled_copy header nfet_g5v0d10v5 {^temp } {}]
    menkar::tables::lookup nfet_g5v0d10v5 tt id_w -folder $folder -l 1 -vds 0.8 -vsb 0 -vgs 1.2
} -returnCodes error -match glob -result {*: the header has no temp line}

test garbled-grid {a grid line that does not rise is refused} -body {
    set folder [garbled_copy grid nfet_g5v0d10v5 {^lengths } [list "lengths 0.5 2 1"]]
    menkar::tables::lookup nfet_g5v0d10v5 tt id_w -folder $folder -l 1 -vds 0.8 -vsb 0 -vgs 1.2
} -returnCodes error -match glob -result {*: the lengths line is not a rising list of numbers}

test lookup-no-bias {a lookup without Vgs or gm/ID is refused} -body {
    fixture_lookup nfet_g5v0d10v5 id_w -l 1 -vds 0.8 -vsb 0
} -returnCodes error -result {lookup needs exactly one of -vgs and -gm_id}

test lookup-garbled-value {a lookup with a word for a voltage is refused} -body {
    fixture_lookup nfet_g5v0d10v5 id_w -l 1 -vds high -vsb 0 -vgs 1.2
} -returnCodes error -result {-vds high is not a number}

# corners of the table set

test corners-spec {the table set reads the specification's three corners and adds the crossings} -body {
    set corners [menkar::tables::table_set $limits]
    lmap name [dict keys $corners] {
        list $name {*}[dict values [dict get $corners $name]]
    }
} -result {{tt tt 3.3 27} {ss_hot ss 3.0 125} {ff_cold ff 3.6 -40} {ss_cold ss 3.0 -40} {ff_hot ff 3.0 125}}

test corners-missing {a limits file that does not exist is refused} -body {
    menkar::tables::spec_corners [file join $scratch none.toml]
} -returnCodes error -match glob -result {limits file * does not exist}

test corners-garbled {a corner whose temperature is a word is refused} -body {
    set path [file join $scratch garbled.toml]
    set channel [open $path w]
    puts $channel "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = warm"
    close $channel
    menkar::tables::spec_corners $path
} -returnCodes error -match glob -result {*line 5: temp is not a number: temp = warm}

test corners-incomplete {a corner without a process is refused} -body {
    set path [file join $scratch incomplete.toml]
    set channel [open $path w]
    puts $channel "\[\[corner\]\]\nname = \"tt\"\nvdd = 3.3\ntemp = 27\n\n\[\[spec\]\]\nname = \"gain\""
    close $channel
    menkar::tables::spec_corners $path
} -returnCodes error -match glob -result {*has no process}

test corners-no-key {a line in a corner that is no key and value is refused with its line} -body {
    set path [file join $scratch nokey.toml]
    set channel [open $path w]
    puts $channel "\[\[corner\]\]\nname = \"tt\"\nprocess tt\nvdd = 3.3\ntemp = 27"
    close $channel
    menkar::tables::spec_corners $path
} -returnCodes error -match glob -result {*line 3: not a key and value: process tt}

test options-unknown {an unknown option of menkar tables is refused} -body {
    menkar::tables::options {--corners tt}
} -returnCodes error -result {unknown option --corners}

test options-one-length {a grid of one length is refused} -body {
    menkar::tables::options {--lengths 1}
} -returnCodes error -result {--lengths needs two values or more}

test options-close-lengths {two lengths less than 1 nm apart are refused} -body {
    menkar::tables::options {--lengths {1 1.0004}}
} -returnCodes error -result {--lengths: two lengths are less than 1 nm apart}

test options-no-value {an option without its value is refused} -body {
    menkar::tables::options {--out}
} -returnCodes error -result {option --out has no value}

# model loads

test loads-one {an output with one circuit load counts one} -body {
    menkar::tables::model_loads [file join $cases one_load.txt]
} -result 1

test loads-two {an output that loads the circuit twice counts two and fails the run check} -body {
    list [menkar::tables::model_loads [file join $cases two_loads.txt]] \
        [catch {menkar::tables::check_run [file join $cases two_loads.txt] {temp 27} 2} message] $message
} -match glob -result {2 1 {*: 2 model loads, not exactly one}}

test loads-none {an output without a circuit fails the run check} -body {
    menkar::tables::check_run [file join $cases no_load.txt] {temp 27} 2
} -returnCodes error -match glob -result {*: 0 model loads, not exactly one}

test loads-missing {a missing output fails} -body {
    menkar::tables::model_loads [file join $cases none.txt]
} -returnCodes error -match glob -result {ngspice output * does not exist}

test run-check-passes {one load and two sweeps at 27 C pass the run check} -body {
    menkar::tables::check_run [file join $cases one_load.txt] {temp 27} 2
} -result {}

test run-wrong-temperature {a sweep at another temperature fails the run check} -body {
    menkar::tables::check_run [file join $cases wrong_temp.txt] {temp 27} 2
} -returnCodes error -match glob -result {*: a sweep ran at 125.000000 C, not 27 C}

test run-sweep-short {a run with a sweep missing fails the run check} -body {
    menkar::tables::check_run [file join $cases one_sweep.txt] {temp 27} 2
} -returnCodes error -match glob -result {*: 1 sweeps ran, not 2}

test run-error-line {an error line in the output fails the run check} -body {
    menkar::tables::check_run [file join $cases error_line.txt] {temp 27} 2
} -returnCodes error -match glob -result {*: Error: vector * not found}

# the tables that make built: one model load per corner

set corners [menkar::tables::table_set $limits]
dict for {corner settings} $corners {
    test built-loads-$corner "the tables of $corner come from one ngspice run with one model load" -body {
        set folder [file join $built runs $corner]
        set channel [open [file join $folder deck.sp]]
        set deck [read $channel]
        close $channel
        list [regexp -all -line {^\.lib } $deck] \
            [menkar::tables::model_loads [file join $folder ngspice.out]] \
            [llength [glob -nocomplain -directory [file join $built $corner] *_g5v0d10v5.table]]
    } -result {1 1 2}
}

# second simulation: one device alone at a table point

# Operating point for ID, gm, gds and the capacitances, then an AC run for
# the gate capacitance from the gate current at 1 MHz and for the frequency
# where the current gain with the drain held falls through 1
proc check_deck {device corner settings library vgs length vds vsb width} {
    set model sky130_fd_pr__$device
    if {[string match n* $device]} {
        set sources "vg g 0 dc $vgs ac 1\nvd d 0 dc $vds\nvb b 0 dc [expr {-$vsb}]"
    } else {
        set sources "vg g 0 dc [expr {-$vgs}] ac 1\nvd d 0 dc [expr {-$vds}]\nvb b 0 dc $vsb"
    }
    set m "@m.xdut.m$model"
    set parameters {}
    foreach name {id gm gds cgg cgso cgdo cgbo} {
        lappend parameters "$m\[$name\]"
    }
    return "* one $device at corner $corner
.lib $library [dict get $settings process]
.temp [dict get $settings temp]
$sources
xdut d g 0 b $model w=$width l=$length
.control
set num_threads=1
op
print [join $parameters]
ac dec 40 1e6 1e11
let gain = mag(i(vd)) / mag(i(vg))
meas ac unity when gain=1
print mag(i(vg))\[0\]
.endc
.end
"
}

set point {length 1 vds 0.7 vsb 0.3 gm_id 10}
set library [menkar::tables::kit_library sky130A]
set runs {}
set expected {}
if {[file isdirectory $built]} {
    dict for {corner settings} $corners {
        foreach device [dict keys $menkar::tables::devices] {
            set folder [file join $scratch check $corner-$device]
            file mkdir $folder
            set width [dict get $menkar::tables::devices $device width]
            set bias [list -folder $built -l [dict get $point length] -vds [dict get $point vds] \
                -vsb [dict get $point vsb]]
            if {[catch {
                set vgs [menkar::tables::lookup $device $corner vgs {*}$bias -gm_id [dict get $point gm_id]]
                set table [dict create width $width]
                foreach quantity {id_w gm_id gds_w cgg_w ft} {
                    dict set table $quantity [menkar::tables::lookup $device $corner $quantity {*}$bias -vgs $vgs]
                }
            } problem]} {
                dict set expected $folder [list error $problem]
                continue
            }
            menkar::tables::write_spiceinit $folder
            set channel [open [file join $folder check.sp] w]
            puts $channel [check_deck $device $corner $settings $library $vgs \
                [dict get $point length] [dict get $point vds] [dict get $point vsb] $width]
            close $channel
            lappend runs [list $folder check.sp]
            dict set expected $folder $table
        }
    }
    set statuses [menkar::tables::run_decks $runs 2]
}

# Relative deviations of the table from the lone device, in percent
proc deviations {folder} {
    set table [dict get $::expected $folder]
    if {[dict exists $table error]} {
        error "lookup: [dict get $table error]"
    }
    if {[dict get $::statuses $folder] != 0} {
        error "ngspice failed in $folder"
    }
    set channel [open [file join $folder ngspice.out]]
    set text [read $channel]
    close $channel
    foreach name {id gm gds cgg cgso cgdo cgbo} {
        if {![regexp "\\\[$name\\\] = (\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "[file join $folder ngspice.out] prints no $name"
        }
        set op($name) [expr {abs($value)}]
    }
    if {![regexp {mag\(i\(vg\)\)\[0\] = (\S+)} $text -> gate]
            || ![regexp {unity\s+=\s+(\S+)} $text -> unity]} {
        error "[file join $folder ngspice.out] prints no gate current or no unity-gain frequency"
    }
    set width [dict get $table width]
    set total [expr {$op(cgg) + $op(cgso) + $op(cgdo) + $op(cgbo)}]
    set pi [expr {acos(-1)}]
    set lone [dict create \
        gm_id [expr {$op(gm) / $op(id)}] \
        id_w [expr {$op(id) / $width}] \
        gds_w [expr {$op(gds) / $width}] \
        ft [expr {$op(gm) / (2 * $pi * $total)}] \
        cgg_w [expr {$gate / (2 * $pi * 1e6) / $width}]]
    set result {}
    dict for {quantity value} $lone {
        lappend result $quantity [format %.3f [expr {100 * ([dict get $table $quantity] / $value - 1)}]]
    }
    lappend result ft_unity_gain [format %.3f [expr {100 * ([dict get $table ft] / $unity - 1)}]]
    return $result
}

# gm/ID, ID/W and gds within 1%, fT within 5%, and Cgg, overlaps included,
# within 1% of the gate current's capacitance. The unity current-gain
# frequency is printed only, because the table's fT is gm/(2 pi Cgg) by
# convention and sits about 7% below it.
set tolerance {gm_id 1 id_w 1 gds_w 1 ft 5 cgg_w 1}
dict for {corner settings} $corners {
    foreach device [dict keys $menkar::tables::devices] {
        test second-$corner-$device "the $device table at $corner agrees with a lone device" -body {
            set folder [file join $scratch check $corner-$device]
            if {![dict exists $expected $folder]} {
                error "no tables under $built"
            }
            set misses {}
            set found [deviations $folder]
            puts "second simulation $corner $device, table against lone device in %: $found"
            dict for {quantity deviation} $found {
                if {[dict exists $tolerance $quantity] && abs($deviation) > [dict get $tolerance $quantity]} {
                    lappend misses "$quantity $deviation%"
                }
            }
            set misses
        } -result {}
    }
}
