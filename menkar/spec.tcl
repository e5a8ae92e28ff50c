# Spec files: the design inputs of a block, with its figures from the limits files

namespace eval menkar::spec {
    # rows that the OTA sizing holds, with the sense of their limit
    variable rows {
        gain           {figure openloop.gain_db  bound min unit dB}
        phase_margin   {figure loop.pm_deg       bound min unit deg}
        settling       {figure hold.settle_ns    bound max unit ns}
        supply_current {figure hold.idd_ma       bound max unit mA}
        fullscale_gain {figure swing.gain_fs_db  bound min unit dB}
        cm_step        {figure cmstep.settle_cycles bound max unit cycles}
        cm_error       {figure hold.cm_error_mv  bound {min max} unit mV}
        vcmfb_ripple   {figure hold.ripple_mv    bound max unit mV}
        vcmfb_load     {figure wiring.vcmfb_wiring_ff bound max unit fF}
    }

    variable required {
        block kit tables corners devices supply temperature load clock ota
        hold cmfb parasitics
    }
    variable ota_keys {
        ibias common_mode full_scale accuracy settling_share slew_share
        other_current fold_ratio saturation_margin tolerance pm_tolerance bias_length gm_id lengths
    }
    variable roles {input source pcascode ncascode sink}
}

proc menkar::spec::number {path name value {low -inf} {high inf}} {
    if {![string is double -strict $value]} {
        error "$path: $name is '$value', not a number"
    }
    if {$value <= $low || $value > $high} {
        error "$path: $name = $value is out of its range ($low to $high)"
    }
    return $value
}

proc menkar::spec::read {path} {
    variable required
    variable ota_keys
    variable roles
    variable rows
    set spec [menkar::sizes::read_dict $path "spec file"]
    foreach key $required {
        if {![dict exists $spec $key]} {
            error "$path: the spec has no $key"
        }
    }
    if {[dict exists $spec limits] == [dict exists $spec rows]} {
        error "$path: the spec needs exactly one of limits (files) and rows (inline figures)"
    }
    dict set spec path $path

    # design inputs
    number $path load [dict get $spec load] 0 1e-9
    number $path clock [dict get $spec clock] 0 1e10
    foreach key {supply temperature} {
        set range [dict get $spec $key]
        if {[llength $range] != 2} {
            error "$path: $key needs a low and a high value"
        }
        foreach value $range {
            number $path $key $value
        }
        if {[lindex $range 0] > [lindex $range 1]} {
            error "$path: the $key range $range falls"
        }
    }
    set ota [dict get $spec ota]
    if {[catch {dict size $ota}]} {
        error "$path: ota is not a dict"
    }
    foreach key $ota_keys {
        if {![dict exists $ota $key]} {
            error "$path: ota has no $key"
        }
    }
    foreach key {ibias full_scale accuracy settling_share slew_share fold_ratio saturation_margin tolerance pm_tolerance bias_length} {
        number $path ota.$key [dict get $ota $key] 0
    }
    number $path ota.common_mode [dict get $ota common_mode] 0 [lindex [dict get $spec supply] 0]
    number $path ota.other_current [dict get $ota other_current] -1e-12
    foreach key {settling_share slew_share accuracy} {
        number $path ota.$key [dict get $ota $key] 0 1
    }
    if {[dict get $ota fold_ratio] <= 1} {
        error "$path: ota.fold_ratio = [dict get $ota fold_ratio] must exceed 1, so the cascodes keep current while the pair slews"
    }
    foreach role $roles {
        if {![dict exists $ota gm_id $role]} {
            error "$path: ota.gm_id has no $role"
        }
        number $path ota.gm_id.$role [dict get $ota gm_id $role] 1 40
    }
    set previous 0
    foreach length [dict get $ota lengths] {
        number $path ota.lengths $length 0
        if {$length <= $previous} {
            error "$path: ota.lengths is not a rising list"
        }
        set previous $length
    }
    foreach key {sampling switch} {
        if {![dict exists $spec hold $key]} {
            error "$path: hold has no $key"
        }
        number $path hold.$key [dict get $spec hold $key] 0
    }
    if {[dict exists $spec hold cmfb_hold]} {
        error "$path: hold.cmfb_hold is no input; CH comes from the CMFB sizing"
    }
    foreach {key high} {step 1 band 1 gap 1e-6 hold_cycles 1000} {
        if {![dict exists $spec cmfb $key]} {
            error "$path: cmfb has no $key"
        }
        number $path cmfb.$key [dict get $spec cmfb $key] 0 $high
    }
    if {[dict get $spec cmfb band] >= [dict get $spec cmfb step]} {
        error "$path: cmfb.band must be less than cmfb.step"
    }
    foreach {group keys} {junction {nfet pfet} wiring {fold output sink input} vcmfb {gate strap route}} {
        foreach key $keys {
            if {![dict exists $spec parasitics $group $key]} {
                error "$path: parasitics.$group has no $key"
            }
            number $path parasitics.$group.$key [dict get $spec parasitics $group $key] -1e-12
        }
    }
    foreach {type device} [dict get $spec devices] {
        if {$type ni {nfet pfet}} {
            error "$path: devices names type $type, not nfet or pfet"
        }
    }
    foreach type {nfet pfet} {
        if {![dict exists $spec devices $type]} {
            error "$path: devices has no $type"
        }
    }

    # figures, from the limits files or inline
    if {[dict exists $spec limits]} {
        set found [limit_rows [dict get $spec limits]]
        set limit_corners [corner_params [dict get $spec limits]]
    } else {
        set found [dict get $spec rows]
        set limit_corners {}
    }
    set figures {}
    dict for {name row} $rows {
        if {![dict exists $found $name]} {
            error "$path: no row $name in [expr {[dict exists $spec limits] ? [dict get $spec limits] : {the inline rows}}]"
        }
        foreach bound [dict get $row bound] {
            if {![dict exists $found $name $bound]} {
                error "$path: row $name has no $bound"
            }
            dict set figures $name $bound [number $path $name.$bound [dict get $found $name $bound]]
        }
        dict set figures $name unit [dict get $row unit]
    }
    dict set spec figures $figures

    # the corners of the tables, against the ranges and the limits' corners
    set corners {}
    foreach corner [dict get $spec corners] {
        dict set corners $corner [table_corner $spec $corner]
    }
    dict for {name params} $limit_corners {
        if {![dict exists $corners $name]} {
            error "$path: corner $name of the limits is not in the spec's corners"
        }
        foreach {key value} {cload load fclk clock} {
            if {[dict exists $params $key] && abs([dict get $params $key] - [dict get $spec $value]) > 1e-6 * [dict get $spec $value]} {
                error "$path: $value [dict get $spec $value] differs from $key [dict get $params $key] of corner $name in the limits"
            }
        }
    }
    dict set spec corner_set $corners

    # CS and CH, which the ota takes into its hold-phase load
    set capacitors [menkar::cmfb::capacitors $spec]
    dict set spec cmfb_capacitors $capacitors
    dict set spec hold cmfb_hold [dict get $capacitors ch]
    return $spec
}

# The process, supply and temperature of a corner, from the header of its nfet table
proc menkar::spec::table_corner {spec corner} {
    set path [dict get $spec path]
    set device [dict get $spec devices nfet]
    set table [menkar::tables::load [dict get $spec tables] $device $corner]
    if {[dict get $table kit] ne [dict get $spec kit]} {
        error "$path: the tables in [dict get $spec tables] are of kit [dict get $table kit], not [dict get $spec kit]"
    }
    set vdd [dict get $table vdd]
    set temp [dict get $table temp]
    foreach {key value} [list supply $vdd temperature $temp] {
        lassign [dict get $spec $key] low high
        if {$value < $low - 1e-9 || $value > $high + 1e-9} {
            error "$path: corner $corner has $key $value, outside the spec's range $low to $high"
        }
    }
    menkar::tables::load [dict get $spec tables] [dict get $spec devices pfet] $corner
    set switches [menkar::switches::load [dict get $spec tables] $corner [dict get $spec kit]]
    if {abs([dict get $switches vdd] - $vdd) > 1e-9 || abs([dict get $switches temp] - $temp) > 1e-9} {
        error "$path: the switch table of corner $corner is at [dict get $switches vdd] V and [dict get $switches temp] C, its gm/ID tables at $vdd V and $temp C"
    }
    return [dict create vdd $vdd temp $temp section [dict get $table section]]
}

# The [[spec]] rows of the limits files, by name, with their min and max
proc menkar::spec::limit_rows {files} {
    set rows {}
    foreach table [menkar::tables::toml_tables $files spec] {
        if {![dict exists $table name]} continue
        set name [dict get $table name]
        set row {}
        foreach key {min max} {
            if {[dict exists $table $key]} {
                dict set row $key [dict get $table $key]
            }
        }
        dict set rows $name $row
    }
    return $rows
}

# cload and fclk of every [[corner]] of the limits files
proc menkar::spec::corner_params {files} {
    set corners {}
    foreach table [menkar::tables::toml_tables $files corner] {
        set name [dict get $table name]
        set params {}
        if {[dict exists $table params]} {
            foreach {all key value} [regexp -all -inline {(\w+)\s*=\s*([-+0-9.eE]+)} [dict get $table params]] {
                dict set params $key $value
            }
        }
        dict set corners $name $params
    }
    return $corners
}
