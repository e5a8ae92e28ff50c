# menkar wiring: the wiring capacitance of one net in an extracted netlist

# Values are read as ngspice reads them, so a lone F is femto and 1e-12F is 1e-27
namespace eval menkar::wiring {
    variable scales {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# With parasitics "rc" Magic splits a net into pieces such as NET__1 or
# NET__label6xn33, which count as the net
proc menkar::wiring::base {node} {
    regsub {__.*$} $node {} node
    return $node
}

proc menkar::wiring::on_net {node net} {
    return [expr {[string equal -nocase $node $net]
        || [string equal -nocase -length [string length ${net}__] $node ${net}__]}]
}

# One SPICE number in farads (or whatever the element's unit is)
proc menkar::wiring::value {text} {
    variable scales
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)([a-z]*)$} \
            $text -> number letters]} {
        error "'$text' is not a number"
    }
    set letters [string tolower $letters]
    set scale 1.0
    foreach {suffix factor} $scales {
        if {[string match $suffix* $letters]} {
            set scale $factor
            set letters [string range $letters [string length $suffix] end]
            break
        }
    }
    if {$letters ni {"" f}} {
        error "'$text' is not a number"
    }
    return [expr {double($number) * $scale}]
}

# The netlist's logical lines: {line_number text}, comments dropped and
# '+' continuation lines joined to the line they continue
proc menkar::wiring::lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "netlist $path cannot be read"
    }
    if {[catch {
        set channel [open $path]
        set text [read $channel]
        close $channel
    } problem]} {
        error "netlist $path cannot be read: $problem"
    }
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        # ngspice's inline comments: ';' and a '$' after a blank
        regsub {;.*$} $line {} line
        regsub {[ \t]\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        if {[string match {+*} $line]} {
            if {$result eq {}} {
                error "$path line $number: a continuation line with no line before it"
            }
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            continue
        }
        lappend result [list $number $line]
    }
    return $result
}

# Returns a dict: total (farads), to (other net -> farads), count (capacitors)
proc menkar::wiring::measure {path net} {
    if {$net eq ""} {
        error "no net named"
    }
    set seen 0
    set capacitors 0
    set count 0
    set total 0.0
    set to {}
    set names {}
    foreach entry [menkar::wiring::lines $path] {
        lassign $entry number line
        set fields [regexp -all -inline {\S+} $line]
        set first [string index $line 0]
        if {$first eq "."} {
            # only .subckt names nets; .ends, .model, .param and the rest do not
            if {[string equal -nocase [lindex $fields 0] .subckt]} {
                foreach node [lrange $fields 2 end] {
                    if {[string first = $node] >= 0} break
                    if {[menkar::wiring::on_net $node $net]} {set seen 1}
                }
            }
            continue
        }
        if {!$seen} {
            foreach node [lrange $fields 1 end] {
                if {[menkar::wiring::on_net $node $net]} {
                    set seen 1
                    break
                }
            }
        }
        if {$first ni {C c}} continue

        incr capacitors
        set name [lindex $fields 0]
        if {[llength $fields] < 4} {
            error "$path line $number: capacitor $name has too few fields\
                (needs a name, two nodes and a value): $line"
        }
        lassign $fields name a b text
        if {[catch {menkar::wiring::value $text} farads]} {
            error "$path line $number: capacitor $name has value '$text', not a number"
        }
        # a multiplier m=N among the parameters
        foreach parameter [lrange $fields 4 end] {
            if {[regexp -nocase {^m=(.*)$} $parameter -> times]} {
                if {[catch {menkar::wiring::value $times} times]} {
                    error "$path line $number: capacitor $name has '$parameter', not a number"
                }
                set farads [expr {$farads * $times}]
            }
        }
        set on_a [menkar::wiring::on_net $a $net]
        set on_b [menkar::wiring::on_net $b $net]
        if {$on_a == $on_b} continue
        # other nets are told apart without case, and printed as first seen
        set other [menkar::wiring::base [expr {$on_a ? $b : $a}]]
        set key [string tolower $other]
        if {![dict exists $names $key]} {
            dict set names $key $other
            dict set to $other 0.0
        }
        set other [dict get $names $key]
        dict set to $other [expr {[dict get $to $other] + $farads}]
        set total [expr {$total + $farads}]
        incr count
    }
    if {!$seen} {
        error "net $net appears nowhere in $path (not in its .subckt line nor in any element)"
    }
    if {$capacitors == 0} {
        error "netlist $path holds no capacitor; was it extracted with parasitics?"
    }
    if {$count == 0 || $total == 0.0} {
        error "net $net carries no capacitor in $path; a drawn net always has\
            wiring capacitance, so the netlist is wrong"
    }
    return [dict create total $total to $to count $count]
}

# Nets named in --parallel, which lie in parallel with a capacitor that the
# net senses through: a comma-separated list of names, none of them the net
proc menkar::wiring::parallel_nets {text net} {
    set names [split $text ,]
    if {$text eq "" || "" in $names} {
        error "--parallel '$text' is not a comma-separated list of nets"
    }
    foreach name $names {
        if {![regexp {^[^\s=]+$} $name]} {
            error "--parallel '$text' is not a comma-separated list of nets"
        }
        if {[string equal -nocase $name $net]} {
            error "--parallel names $net, the net measured"
        }
    }
    return $names
}

# The printed lines: one per other net, largest first, then the figure. With
# --parallel NETS the capacitance to those nets, which adds to the capacitor
# between them and the net rather than loading the net, is printed apart as
# NET_parallel_ff, and the rest as NET_load_ff.
proc menkar::wiring::report {path net {options {}}} {
    set parallel {}
    set given 0
    if {[llength $options] % 2} {
        error "option [lindex $options end] has no value"
    }
    foreach {option value} $options {
        switch -- $option {
            --parallel {
                set parallel [menkar::wiring::parallel_nets $value $net]
                set given 1
            }
            default {error "unknown option $option"}
        }
    }
    set measured [menkar::wiring::measure $path $net]
    set pairs {}
    dict for {other farads} [dict get $measured to] {
        lappend pairs [list $other $farads]
    }
    # lsort is stable: equal values stay in the order of their names
    set pairs [lsort -dictionary -index 0 $pairs]
    set pairs [lsort -real -decreasing -index 1 $pairs]
    set lines {}
    foreach pair $pairs {
        lassign $pair other farads
        lappend lines [format "%s to %s %.4g fF" $net $other [expr {$farads * 1e15}]]
    }
    lappend lines [format "%s_wiring_ff = %.6g" $net [expr {[dict get $measured total] * 1e15}]]
    if {$given} {
        set beside 0.0
        foreach name $parallel {
            set found 0
            dict for {other farads} [dict get $measured to] {
                if {[string equal -nocase $other $name]} {
                    set beside [expr {$beside + $farads}]
                    set found 1
                }
            }
            if {!$found} {
                error "net $name of --parallel carries no capacitor to $net in $path"
            }
        }
        lappend lines [format "%s_parallel_ff = %.6g" $net [expr {$beside * 1e15}]]
        lappend lines [format "%s_load_ff = %.6g" $net [expr {([dict get $measured total] - $beside) * 1e15}]]
    }
    return [join $lines \n]
}
