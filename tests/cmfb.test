# The CMFB sizing: the common-mode step recursion, the switch pick and the common-mode figures

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {sizes tables switches spec predict cmfb size cmnetwork} {
    source [file join $root menkar $part.tcl]
}
cd $root

set scratch [file join $root build tests cmfb]
file delete -force $scratch
file mkdir $scratch

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return 1
    }
    return "$value is not within $tolerance of $expected"
}

# A 50 mV step to 1 mV with ideal switches and an ideal loop, 10 MHz, 1.5 ns gaps
proc ideal {ratio} {
    return [dict create step 0.05 band 1e-3 cs 0.4e-12 ch [expr {$ratio * 0.4e-12}] period 1e-7 \
                phase 47e-9 gap 1.5e-9 share 0 charge 0 loop 0 hold 24 gain 1e12]
}

# recursion against the hand figures: z = CH/(CH + CS), 50 mV z^k after k shares

test shares-133 {CH/CS = 1.33 takes 7 shares and leaves 0.99 mV} -body {
    lassign [menkar::cmfb::shares 0.05 1e-3 1.33] count left
    list $count [format %.2f [expr {$left * 1e3}]]
} -result {7 0.99}

test shares-15 {CH/CS = 1.5 takes 8 shares} -body {
    lassign [menkar::cmfb::shares 0.05 1e-3 1.5] count left
    list $count [format %.2f [expr {$left * 1e3}]]
} -result {8 0.84}

test exact-133 {seven shares after a worst-timed step end just over 7 cycles, inside the row} -body {
    lassign [menkar::cmfb::exact_cycles [ideal 1.33]] cycles settled
    list [format %.2f $cycles] $settled
} -result {7.03 1}

test exact-15 {eight shares after a worst-timed step end just over 8 cycles, past the row} -body {
    lassign [menkar::cmfb::exact_cycles [ideal 1.5]] cycles settled
    list [format %.2f $cycles] [expr {$cycles > 8}]
} -result {8.03 1}

test exact-slow-charge {CS charged through 10 kohm on each side misses the band after seven shares at 1.33} -body {
    set timing [ideal 1.33]
    dict set timing charge [expr {2 * 10e3 * 0.4e-12}]
    expr {[lindex [menkar::cmfb::exact_cycles $timing] 0] > 8}
} -result 1

test averaged-optimistic {the averaged model takes fewer cycles than the exact recursion at every ratio} -body {
    set off {}
    foreach ratio {0.5 1 1.33 1.5 3 5} {
        set exact [lindex [menkar::cmfb::exact_cycles [ideal $ratio]] 0]
        if {[menkar::cmfb::averaged_cycles 0.05 1e-3 $ratio] >= $exact} {
            lappend off $ratio
        }
    }
    set off
} -result {}

test averaged-hand {the averaged model at 1.5 gives 1.5 ln 50 cycles} -body {
    format %.2f [menkar::cmfb::averaged_cycles 0.05 1e-3 1.5]
} -result 5.87

test largest-ratio {the cm_step row of 8 cycles allows CH/CS = 1.33, whose 7 shares leave the last cycle} -body {
    list [menkar::cmfb::largest_ratio 0.05 1e-3 8] [lindex [menkar::cmfb::shares 0.05 1e-3 1.34] 0]
} -result {1.33 8}

test exact-static-error {at 1.33 a loop gain of 1743 keeps the output 29 uV short, so the seventh share misses the band} -body {
    set timing [ideal 1.33]
    dict set timing gain 1743
    format %.2f [lindex [menkar::cmfb::exact_cycles $timing] 0]
} -result 8.03

test exact-gain-zero {a loop without gain fails} -body {
    set timing [ideal 1.33]
    dict set timing gain 0
    menkar::cmfb::exact_cycles $timing
} -returnCodes error -result {the exact recursion needs a positive period, phase, band, gain, CS and CH}

test exact-dead-loop {a loop far slower than the clock never settles and returns the run length} -body {
    set timing [ideal 1.33]
    dict set timing loop 1e-3
    lindex [menkar::cmfb::exact_cycles $timing] 1
} -result 0

test exact-missing-key {the recursion without a loop time constant fails} -body {
    menkar::cmfb::exact_cycles [dict remove [ideal 1.33] loop]
} -returnCodes error -result {the exact recursion needs loop}

test exact-garbled {a time constant that is not a number fails} -body {
    set timing [ideal 1.33]
    dict set timing share 3ns
    menkar::cmfb::exact_cycles $timing
} -returnCodes error -result {the exact recursion needs share as a number of zero or more, not '3ns'}

test exact-phases-overlap {phases that do not fit in the period fail} -body {
    set timing [ideal 1.33]
    dict set timing phase 60e-9
    menkar::cmfb::exact_cycles $timing
} -returnCodes error -result {two phases and their gaps do not fit in the period}

# the worst corner of on-resistance

test pick-order {the highest on-resistance is picked in both orders} -body {
    list [menkar::cmfb::pick {ss_cold {1.75 25245} tt {1.7 13000}}] \
         [menkar::cmfb::pick {tt {1.7 13000} ss_cold {1.75 25245}}]
} -result {{ss_cold 1.75 25245} {ss_cold 1.75 25245}}

test pick-tie {of equal on-resistances the first corner is kept} -body {
    list [menkar::cmfb::pick {tt {1.7 20000} ss_hot {0.9 20000}}] \
         [menkar::cmfb::pick {ss_hot {0.9 20000} tt {1.7 20000}}]
} -result {{tt 1.7 20000} {ss_hot 0.9 20000}}

test pick-garbled {a corner without a level and an on-resistance fails} -body {
    menkar::cmfb::pick {tt 13000}
} -returnCodes error -result {corner tt has '13000', not a level and an on-resistance}

# switch tables and spec errors

proc case_tables {name edit} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::root build tables tt] [file join $folder tt]
    set path [file join $folder tt switch.table]
    switch -- $edit {
        remove {file delete $path}
        garble {
            set channel [open $path]
            set text [read $channel]
            close $channel
            set lines [split $text \n]
            set index [expr {[lsearch -exact $lines data] + 5}]
            lset lines $index [string map {e-04 e-O4} [lindex $lines $index]]
            set channel [open $path w]
            puts -nonewline $channel [join $lines \n]
            close $channel
        }
    }
    return $folder
}

proc case_spec {name replacements} {
    set channel [open [file join $::root tests cases size tt.spec]]
    set text [read $channel]
    close $channel
    set path [file join $::scratch $name.spec]
    set channel [open $path w]
    puts -nonewline $channel [string map $replacements $text]
    close $channel
    return $path
}

test switch-table-missing {a spec whose tables have no switch table fails} -body {
    set folder [case_tables missing remove]
    menkar::spec::read [case_spec missing [list {tables build/tables} "tables $folder"]]
} -returnCodes error -match glob -result {switch table */missing/tt/switch.table does not exist}

test switch-table-garbled {a garbled line in the switch table fails with its line} -body {
    set folder [case_tables garbled garble]
    menkar::spec::read [case_spec garbled [list {tables build/tables} "tables $folder"]]
} -returnCodes error -match glob -result {*/garbled/tt/switch.table line *: *e-O4 is not a number}

test switch-table-nokit {switch tables of sky130A are refused for the kit nokit} -body {
    menkar::switches::load build/tables tt nokit
} -returnCodes error -result {the switch tables in build/tables are of kit sky130A, not nokit}

test spec-no-clock {a spec without a clock fails} -body {
    menkar::spec::read [case_spec noclock {{clock 1e7} {}}]
} -returnCodes error -match glob -result {*noclock.spec: the spec has no clock}

test spec-cmfb-hold {a spec that still gives CH as an input fails} -body {
    menkar::spec::read [case_spec holdch [list "    switch 1000" "    switch 1000\n    cmfb_hold 0.36e-12"]]
} -returnCodes error -match glob -result {*: hold.cmfb_hold is no input; CH comes from the CMFB sizing}

test spec-no-step {a spec without the common-mode step fails} -body {
    menkar::spec::read [case_spec nostep {{step 0.05} {}}]
} -returnCodes error -match glob -result {*: cmfb has no step}

test spec-capacitors {the project's spec starts from CS a fifth of the load and the whole units nearest under CH/CS = 1.33} -body {
    set spec [menkar::spec::read specs/samplehold.spec]
    list [dict get $spec cmfb_capacitors] [dict get $spec hold cmfb_hold]
} -result {{cs 3.995e-13 ch 5.136e-13 ratio 1.286 unit {side 5.18 c 5.707e-14} units {cs 7 ch 9}} 5.136e-13}

# whole MIM units

test unit-capacitance-ngspice {a square unit against an ngspice AC run of the kit's cap_mim_m3_1 at tt, within 0.2%} -body {
    set folder [file join $scratch mim]
    file mkdir $folder
    set deck [file join $folder mim.sp]
    set channel [open $deck w]
    puts $channel "* one MIM unit of each side"
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice tt"
    set sides {2 6.16 10 30}
    foreach side $sides index {1 2 3 4} {
        puts $channel "xc$index n$index 0 sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
        puts $channel "v$index n$index 0 dc 0 ac 1"
    }
    puts $channel ".control\nset num_threads=1\nac lin 1 1e6 1e6"
    foreach index {1 2 3 4} {
        puts $channel "print -imag(i(v$index))/(2*pi*1e6)"
    }
    puts $channel ".endc\n.end"
    close $channel
    set output [exec ngspice -b $deck 2>@1]
    set off {}
    set values [lmap {- value} [regexp -all -inline -line {^-imag\S*\s*=\s*([-+0-9.eE]+)\s*$} $output] {set value}]
    if {[llength $values] != 4} {
        error "ngspice printed [llength $values] capacitances, not 4:\n$output"
    }
    foreach side $sides value $values {
        set tool [menkar::cmfb::unit_capacitance $side]
        if {abs($tool - $value) > 2e-3 * $value} {
            lappend off "$side um: tool $tool, ngspice $value"
        }
    }
    set off
} -result {}

test unit-side-least {a unit just over the kit's least side of 2 um is drawn at 2 um} -body {
    menkar::cmfb::unit_side [expr {[menkar::cmfb::unit_capacitance 2.0] * 1.0001}]
} -result 2.00

test unit-side-under {a unit just under the kit's least side is refused} -body {
    menkar::cmfb::unit_side [expr {[menkar::cmfb::unit_capacitance 2.0] * 0.999}]
} -returnCodes error -match glob -result {*needs a side of 1.99 um, outside the kit's 2 to 30 um}

test unit-side-most {the kit's largest unit is drawn, one just past it is refused} -body {
    list [menkar::cmfb::unit_side [expr {[menkar::cmfb::unit_capacitance 30.0] * 1.0001}]] \
        [catch {menkar::cmfb::unit_side [expr {[menkar::cmfb::unit_capacitance 30.01] * 1.0001}]}]
} -result {30.00 1}

test unit-side-floor {the side is floored to the grid, so a unit never holds more than asked} -body {
    set side [menkar::cmfb::unit_side 80e-15]
    list $side [expr {[menkar::cmfb::unit_capacitance $side] <= 80e-15}] \
        [expr {[menkar::cmfb::unit_capacitance [expr {$side + 0.01}]] > 80e-15}]
} -result {6.16 1 1}

test whole-units-samplehold {under CH/CS = 1.24, 6 units over 5 (1.2) come nearest} -body {
    set found [menkar::cmfb::whole_units 0.4e-12 1.24]
    list [dict get $found units] [dict get $found ratio] [dict get $found unit side]
} -result {{cs 5 ch 6} 1.2 6.16}

test whole-units-at-ceiling {a ceiling equal to a whole ratio keeps it, one just under goes lower} -body {
    list [dict get [menkar::cmfb::whole_units 0.4e-12 1.2] ratio] \
        [dict get [menkar::cmfb::whole_units 0.4e-12 1.1999] ratio]
} -result {1.2 1.167}

test whole-units-tie {of equal ratios the fewest units are taken} -body {
    dict get [menkar::cmfb::whole_units 0.4e-12 1.0] units
} -result {cs 4 ch 4}

test whole-units-order {the nearest ratio is found whatever the order of the counts} -body {
    set kept $menkar::cmfb::cs_units
    set found {}
    foreach order [list {4 5 6 7 8} {8 7 6 5 4}] {
        set menkar::cmfb::cs_units $order
        lappend found [dict get [menkar::cmfb::whole_units 0.4e-12 1.33] units]
    }
    set menkar::cmfb::cs_units $kept
    set found
} -result {{cs 7 ch 9} {cs 7 ch 9}}

test whole-units-under-one {a ceiling under one CH unit over eight CS units is refused} -body {
    menkar::cmfb::whole_units 0.4e-12 0.12
} -returnCodes error -match glob -result {no whole count of CH units*}

test whole-units-garbled {a ceiling that is not a number is refused} -body {
    menkar::cmfb::whole_units 0.4e-12 1.2x
} -returnCodes error -match glob -result {*not '1.2x'}

test whole-units-cs-within {CS in whole units is never over the load rule's CS} -body {
    set off {}
    foreach most {0.1e-12 0.4e-12 0.8e-12} {
        foreach ceiling {0.5 1.2 1.33 3} {
            set found [menkar::cmfb::whole_units $most $ceiling]
            if {[dict get $found cs] > $most || abs([dict get $found cs] - [dict get $found units cs] * [dict get $found unit c]) > 1e-3 * [dict get $found cs]} {
                lappend off "$most $ceiling"
            }
        }
    }
    set off
} -result {}

test whole-ratios {the whole ratios under 0.3 come highest first, without repeats} -body {
    menkar::cmfb::whole_ratios 0.3
} -result {0.2857 0.25 0.2 0.1667 0.1429 0.125}

# the hand-drawn ota with the CMFB sized from the spec

# CH/CS = 1.31, the ratio that the sizing of the project's spec keeps
set hand_spec [menkar::spec::read specs/samplehold.spec]
set hand_design [dict create cs 4e-13 ch [expr {1.31 * 4e-13}] ratio 1.31]
dict set hand_spec hold cmfb_hold [dict get $hand_design ch]
set hand_sizes [menkar::sizes::read specs/ota.sizes]
set hand_results {}
foreach corner {tt ss_cold} {
    dict set hand_results $corner [menkar::predict::corner $hand_spec $hand_sizes $corner 0]
}
dict set hand_design switches [menkar::cmfb::size_switches $hand_spec $hand_results $hand_design 0.05]
set hand_results [menkar::cmfb::figures $hand_spec $hand_results $hand_design]

test hand-cg {Cg of the hand-drawn sinks at tt is within 10% of vcmfb_ac on the schematic (215.40 fF)} -body {
    near [dict get $hand_results tt figures cg_pf] 0.2154 0.0215
} -result 1

test hand-sense {the sense share is 2CH/(2CH + Cg + wiring)} -body {
    set figures [dict get $hand_results tt figures]
    set ch [dict get $hand_design ch]
    near [dict get $figures sense_share] \
        [expr {2 * $ch / (2 * $ch + ([dict get $figures cg_pf] + [dict get $figures vcmfb_wiring_ff] * 1e-3) * 1e-12)}] 1e-9
} -result 1

test hand-corrections {the first-order correction is CS/CH and the exact one CS/(CS + CH) of 50 mV} -body {
    set figures [dict get $hand_results tt figures]
    list [format %.2f [dict get $figures cm_first_mv]] [format %.2f [dict get $figures cm_exact_mv]]
} -result {38.17 21.65}

test hand-cm-loop {the common-mode loop against a hand calculation: f_u = sense gm5 / (2 pi C_out), and 90 deg less the sink pole's lag} -body {
    set result [dict get $hand_results tt]
    set figures [dict get $result figures]
    set sense [dict get $figures sense_share]
    set output [expr {[dict get $result network output] - [dict get $hand_design ch] * $sense}]
    set hand [expr {$sense * [dict get $result point n5 gm] / (2 * acos(-1) * $output) / 1e6}]
    set lag [expr {atan([dict get $figures cm_ugf_mhz] / [dict get $figures sink_pole_mhz]) * 180 / acos(-1)}]
    list [near [dict get $figures cm_ugf_mhz] $hand [expr {0.15 * $hand}]] \
         [near [dict get $figures cm_pm_deg] [expr {90 - $lag}] 3]
} -result {1 1}

test hand-switch-corner {the mid-supply switches take their size from ss_cold} -body {
    list [dict get $hand_design switches cmfb_out corner] [dict get $hand_design switches feedback corner]
} -result {ss_cold ss_cold}

test hand-switch-rule {each CMFB switch is within its target and the next smaller even count is not} -body {
    set off {}
    dict for {name switch} [dict get $hand_design switches] {
        set ron [dict get $switch ron]
        set smaller [expr {$ron * [dict get $switch nf] / ([dict get $switch nf] - 2.0)}]
        if {[dict get $switch nf] > 2 && ($ron > [dict get $switch target] || $smaller <= [dict get $switch target])} {
            lappend off $name
        }
    }
    set off
} -result {}

# second simulation: benches/cmnetwork.sp with the capacitors, the sized
# switches and a stand-in for the hand-drawn ota at tt

test network-against-exact {the deck's cycles lie within half a cycle of the exact recursion, and the averaged model is optimistic} -body {
    set params [menkar::cmfb::network_params $hand_spec tt [dict get $hand_results tt] $hand_design]
    set run [menkar::cmnetwork::run $params [file join $scratch network]]
    set exact [dict get $hand_results tt figures cm_exact_cycles]
    set averaged [dict get $hand_results tt figures cm_avg_cycles]
    puts [format "cmnetwork at tt: up %.3f, down %.3f cycles; exact %.3f, averaged %.3f" \
              [dict get $run up_cycles] [dict get $run down_cycles] $exact $averaged]
    list [near [dict get $run up_cycles] $exact 0.5] [near [dict get $run down_cycles] $exact 0.5] \
        [expr {$averaged < [dict get $run up_cycles]}] [dict get $run settled_up] [dict get $run settled_down]
} -result {1 1 1 1 1}
