# Common-mode step through the CMFB capacitor network alone

package require tcltest 2.5
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root menkar cmnetwork.tcl]

set scratch [file join $root build tests cmnetwork]
file mkdir $scratch

# Samples every 1 ns of a level that starts moving delay after the step and
# approaches final exponentially
proc exponential {start final tau t_step delay t_last} {
    set samples {}
    set count [expr {round($t_last / 1e-9)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * 1e-9}]
        set x [expr {$t - $t_step - $delay}]
        if {$x <= 0} {
            lappend samples $t $start
        } else {
            lappend samples $t [expr {$final + ($start - $final) * exp(-$x / $tau)}]
        }
    }
    return $samples
}

# The samples with every level from time from on replaced by level, up to until
proc replace {samples from until level} {
    set result {}
    foreach {t v} $samples {
        if {$t >= $from - 1e-13 && $t <= $until + 1e-13} {
            set v $level
        }
        lappend result $t $v
    }
    return $result
}

proc counted {samples step} {
    lassign [menkar::cmnetwork::settle_cycles $samples 400e-9 100e-9 $step 1e-3 24] cycles settled
    list [format %.3f $cycles] $settled
}

proc wave_file {name text} {
    set path [file join $::scratch $name.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The step of 50 mV enters the 1 mV band after 100 ns + 50 ns * ln(50),
# which is 2.956 periods of 100 ns
set rising [exponential 1.65 1.70 50e-9 400e-9 100e-9 4400e-9]
set falling [exponential 1.70 1.65 50e-9 400e-9 100e-9 4400e-9]

# the counter

test settle-up {a rising exponential step enters the band at the known time} -body {
    counted $rising 0.05
} -result {2.956 1}

test settle-down {a falling exponential step enters the band at the known time} -body {
    counted $falling -0.05
} -result {2.956 1}

test settle-wrong-sign {a step counted in the wrong direction never settles} -body {
    counted $rising -0.05
} -result {40.000 0}

test settle-left-once {a level that leaves the band once just before the hold ends counts from its later entry} -body {
    # out from 26.9 to 26.95 periods, back in at 26.955 by interpolation
    set samples [exponential 1.65 1.70 50e-9 400e-9 100e-9 6400e-9]
    counted [replace $samples 3090e-9 3095e-9 1.702] 0.05
} -result {26.955 1}

test settle-hold-short {a stretch 0.06 period short of the hold is unsettled and returns the run} -body {
    counted [replace $rising 3090e-9 4400e-9 1.702] 0.05
} -result {40.000 0}

test settle-hold-long {a stretch 0.04 period past the hold settles} -body {
    counted [replace $rising 3100e-9 4400e-9 1.702] 0.05
} -result {2.956 1}

test settle-past-band {a level that ends 1% past the band is unsettled and returns the run} -body {
    counted [exponential 1.65 1.70101 50e-9 400e-9 100e-9 3400e-9] 0.05
} -result {30.000 0}

test settle-past-band-long {a run longer than the search returns the search, hold plus 40 periods} -body {
    counted [exponential 1.65 1.70101 50e-9 400e-9 100e-9 7400e-9] 0.05
} -result {64.000 0}

test settle-inside-edge {a level that ends 0.1% inside the band edge settles, entering at the lower edge} -body {
    # 100 ns + 50 ns * ln(50.999 / 1.999)
    lassign [counted [exponential 1.65 1.700999 50e-9 400e-9 100e-9 4400e-9] 0.05] cycles settled
    list $cycles $settled [format %.3f [expr {1 + 0.5 * log(50.999 / 1.999)}]]
} -result {2.620 1 2.620}

test settle-search-inside {an entry at 39.9 periods holds until 63.9, inside the search} -body {
    set samples [replace [exponential 1.65 1.65 1e-9 400e-9 0 7400e-9] 4390e-9 7400e-9 1.70]
    counted $samples 0.05
} -result {39.900 1}

test settle-search-past {an entry at 40.1 periods would hold until 64.1, past the search} -body {
    set samples [replace [exponential 1.65 1.65 1e-9 400e-9 0 7400e-9] 4410e-9 7400e-9 1.70]
    counted $samples 0.05
} -result {64.000 0}

test settle-empty {an empty sample list fails} -body {
    menkar::cmnetwork::settle_cycles {} 400e-9 100e-9 0.05 1e-3 24
} -returnCodes error -result {no samples}

test settle-odd {an odd sample list fails} -body {
    menkar::cmnetwork::settle_cycles {0 1.65 1e-9} 400e-9 100e-9 0.05 1e-3 24
} -returnCodes error -result {samples hold an odd count of values (3)}

test settle-not-number {a sample that is no number fails} -body {
    menkar::cmnetwork::settle_cycles {0 1.65 1e-9 1.6x} 400e-9 100e-9 0.05 1e-3 24
} -returnCodes error -result {sample value 4 '1.6x' is not a number}

test settle-not-rising {a time that goes back fails} -body {
    menkar::cmnetwork::settle_cycles {0 1.65 2e-9 1.65 1e-9 1.66} 400e-9 100e-9 0.05 1e-3 24
} -returnCodes error -result {sample 3 at 1e-9 s does not follow the one at 2e-9 s}

test settle-repeated-time {a repeated time fails} -body {
    menkar::cmnetwork::settle_cycles {0 1.65 1e-9 1.65 1e-9 1.66} 400e-9 100e-9 0.05 1e-3 24
} -returnCodes error -result {sample 3 at 1e-9 s does not follow the one at 1e-9 s}

test settle-late-start {samples that start after the step fail} -body {
    menkar::cmnetwork::settle_cycles {5e-7 1.65 6e-7 1.70} 400e-9 100e-9 0.05 1e-3 24
} -returnCodes error -result {the first sample at 5e-7 s follows the step at 400e-9 s}

# wave files

test wave-read {a wave file gives each column as a list of time and value} -body {
    set path [wave_file good " time            vcm             v(vcmfb)\n 0 1.65 1.0\n 1e-9 1.66 1.01\n"]
    menkar::cmnetwork::read_wave $path
} -result {vcm {0 1.65 1e-9 1.66} v(vcmfb) {0 1.0 1e-9 1.01}}

test wave-missing {a missing wave file fails} -body {
    menkar::cmnetwork::read_wave [file join $scratch absent.txt]
} -returnCodes error -match glob -result {wave file */absent.txt cannot be read}

test wave-garbled {a garbled value fails with its line number} -body {
    menkar::cmnetwork::read_wave [wave_file garbled "time vcm v(vcmfb)\n0 1.65 1.0\n1e-9 1.6x 1.0\n"]
} -returnCodes error -match glob -result {*/garbled.txt line 3: '1.6x' is not a number}

test wave-short {a line with a field missing fails with its line number} -body {
    menkar::cmnetwork::read_wave [wave_file short "time vcm v(vcmfb)\n0 1.65 1.0\n1e-9 1.0\n"]
} -returnCodes error -match glob -result {*/short.txt line 3: 2 fields, not 3}

test wave-no-header {a file without its header fails} -body {
    menkar::cmnetwork::read_wave [wave_file noheader "0 1.65 1.0\n1e-9 1.65 1.0\n"]
} -returnCodes error -match glob -result {*/noheader.txt line 1: not a header 'time NAME ...'}

test wave-empty {a header alone fails} -body {
    menkar::cmnetwork::read_wave [wave_file empty "time vcm v(vcmfb)\n"]
} -returnCodes error -match glob -result {*/empty.txt holds no samples}

# parameters

test params-unknown {an unknown parameter fails} -body {
    menkar::cmnetwork::run {gm 20e-3 nokit 1} [file join $scratch unknown]
} -returnCodes error -match glob -result {unknown parameter nokit; the deck knows cs, ch, *}

test params-not-number {a value with a SPICE suffix is not a number and fails} -body {
    menkar::cmnetwork::run {gm 20m} [file join $scratch suffix]
} -returnCodes error -result {parameter gm is '20m', not a number}

test params-not-dict {parameters that are not a dict fail} -body {
    menkar::cmnetwork::run {gm} [file join $scratch odd]
} -returnCodes error -result {parameters 'gm' are not a dict}

test deck-fails {a deck that ngspice refuses fails} -body {
    menkar::cmnetwork::run {fclk 0} [file join $scratch zero_clock]
} -returnCodes error -match glob -result {ngspice failed in *}

# A copy of the deck with some of its text replaced, run in place of the deck
proc altered_run {name replacements} {
    set channel [open $menkar::cmnetwork::deck]
    set text [read $channel]
    close $channel
    set path [file join $::scratch $name.sp]
    set channel [open $path w]
    puts -nonewline $channel [string map $replacements $text]
    close $channel

    set original $menkar::cmnetwork::deck
    set menkar::cmnetwork::deck $path
    set status [catch {menkar::cmnetwork::run {} [file join $::scratch $name]} result]
    set menkar::cmnetwork::deck $original
    return -code $status $result
}

test deck-no-wave {a run that writes no wave file fails} -body {
    altered_run no_wave {{wrdata cm.txt} {* wrdata cm.txt}}
} -returnCodes error -match glob -result {wave file */no_wave/cm.txt cannot be read}

test deck-error-line {an error line in the output fails even when ngspice exits 0} -body {
    altered_run error_line {{set num_threads=1} "set num_threads=1\necho \"Error: planted in the test\""}
} -returnCodes error -match glob -result {*/error_line/ngspice.out: Error: planted in the test}

test deck-short-wave {a wave file that ends before the run does fails} -body {
    altered_run short_wave {{tran $&tmax $&tstop} {tran $&tmax $&tdown}}
} -returnCodes error -match glob -result {*/short_wave/cm.txt ends at * s, short of * s}

test deck-no-period {an output that prints no period fails} -body {
    altered_run no_period {{echo "period} {echo "length}}
} -returnCodes error -match glob -result {*/no_period/ngspice.out prints no period}

# runs of the deck

# A gm of 20 mS puts the stand-in's loop near 0.2 ns, far inside the 47 ns
# phase, so the counts are those of the charge share alone
proc fast_run {name ch} {
    set result [menkar::cmnetwork::run [list gm 20e-3 cs 0.4e-12 ch $ch] [file join $::scratch $name]]
    puts [format "cmnetwork %s: CH/CS %.2f, up %.3f cycles, down %.3f cycles, levels %.4f and %.4f mV" \
        $name [expr {$ch / 0.4e-12}] [dict get $result up_cycles] [dict get $result down_cycles] \
        [dict get $result up_level_mv] [dict get $result down_level_mv]]
    return $result
}

proc within {result low high} {
    set found {}
    foreach side {up down} {
        set cycles [dict get $result ${side}_cycles]
        lappend found [dict get $result settled_$side] [expr {$cycles >= $low && $cycles <= $high}] \
            [expr {abs([dict get $result ${side}_level_mv]) < 0.05}]
    }
    return $found
}

foreach {name ch shares} {ratio_1.0 0.4e-12 6 ratio_1.5 0.6e-12 8 ratio_3.0 1.2e-12 14} {
    test deck-$name "CH/CS of [string range $name 6 end] takes $shares shares, up and down" -body {
        within [fast_run $name $ch] $shares [expr {$shares + 0.5}]
    } -result {1 1 1 1 1 1}
}

# After seven shares 0.99 mV is left, so a switch that leaves CS short of its
# level in phase 2 can add the eighth share
test deck-ratio_1.33 {CH/CS of 1.33 takes seven or eight shares, up and down} -body {
    within [fast_run ratio_1.33 0.532e-12] 7 8.5
} -result {1 1 1 1 1 1}

test deck-dead {a loop without gm never settles and returns the run, 44 cycles} -body {
    set result [menkar::cmnetwork::run {gm 0} [file join $scratch dead]]
    list [format %.3f [dict get $result up_cycles]] [dict get $result settled_up] \
        [format %.3f [dict get $result down_cycles]] [dict get $result settled_down]
} -result {44.000 0 44.000 0}

