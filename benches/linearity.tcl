# Linearity of romvik_cdac from the readings of benches/cdac.sp

namespace eval linearity {
    variable bits 9
    variable full 511
}

# readings file: one "name = volts" line each for vreset and v<code>
proc linearity::read_readings {path} {
    variable bits
    variable full
    if {![file isfile $path]} {
        error "no readings file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set wanted [list vreset v0 v$full]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend wanted v[expr {1 << $bit}]
    }
    set readings [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path:$number: cannot read \"$line\""
        }
        if {$name ni $wanted} {
            error "$path:$number: unknown reading $name"
        }
        if {[dict exists $readings $name]} {
            error "$path:$number: $name is given twice"
        }
        # strict double, and finite (NaN and Inf fail the comparison)
        if {![string is double -strict $value] || !($value > -1e30 && $value < 1e30)} {
            error "$path:$number: $name is not a number: \"$value\""
        }
        dict set readings $name [expr {double($value)}]
    }
    foreach name $wanted {
        if {![dict exists $readings $name]} {
            error "$path: reading $name is missing"
        }
    }
    return $readings
}

# Bit weights w_i = V(2^i) - V(0) and LSB = (V(511) - V(0)) / 511. The DNL
# of the step into code c, whose lowest set bit is k, is
# (w_k - sum of w_i for i < k) / LSB - 1. The INL of c is the sum of
# w_i / LSB - 2^i over its set bits, less the end-point line through 0 and 511.
# Returns a dict with lists dnl and inl indexed by code (dnl at 0 is 0).
proc linearity::analyse {readings} {
    variable bits
    variable full
    set floor [dict get $readings v0]
    set top [dict get $readings v$full]
    set lsb [expr {($top - $floor) / $full}]
    if {!($lsb > 0)} {
        error "LSB is not positive: V(0) = $floor V, V($full) = $top V"
    }

    set weights {}
    set errors {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set weight [expr {[dict get $readings v[expr {1 << $bit}]] - $floor}]
        lappend weights $weight
        lappend errors [expr {$weight / $lsb - (1 << $bit)}]
    }

    set raw_full 0.0
    foreach bit_error $errors {
        set raw_full [expr {$raw_full + $bit_error}]
    }

    set dnl [list 0.0]
    set inl [list 0.0]
    for {set code 1} {$code <= $full} {incr code} {
        set low 0
        while {!($code & (1 << $low))} {
            incr low
        }
        set below 0.0
        for {set bit 0} {$bit < $low} {incr bit} {
            set below [expr {$below + [lindex $weights $bit]}]
        }
        lappend dnl [expr {([lindex $weights $low] - $below) / $lsb - 1}]

        set raw 0.0
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {$code & (1 << $bit)} {
                set raw [expr {$raw + [lindex $errors $bit]}]
            }
        }
        lappend inl [expr {$raw - $raw_full * $code / double($full)}]
    }

    return [dict create lsb $lsb floor $floor top $top \
        vref [dict get $readings vreset] dnl $dnl inl $inl \
        dnl_lsb [worst $dnl] inl_lsb [worst $inl]]
}

proc linearity::worst {values} {
    set largest 0.0
    foreach value $values {
        if {abs($value) > $largest} {
            set largest [expr {abs($value)}]
        }
    }
    return $largest
}

proc linearity::main {argv} {
    global env
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh benches/linearity.tcl ?readings.txt?"
        exit 2
    }
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) readings.txt]
    } else {
        puts stderr "linearity: no readings file given and SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {analyse [read_readings $path]} result]} {
        puts stderr "linearity: $result"
        exit 1
    }
    puts [format "dnl_lsb = %.4f" [dict get $result dnl_lsb]]
    puts [format "inl_lsb = %.4f" [dict get $result inl_lsb]]
    puts [format "floor_mv = %.3f" [expr {[dict get $result floor] * 1e3}]]
    puts [format "top_v = %.5f" [dict get $result top]]
    puts [format "lsb_mv = %.5f" [expr {[dict get $result lsb] * 1e3}]]
    puts [format "vref_v = %.5f" [dict get $result vref]]
}

# run as a script, or sourced by a test for the procedures alone
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    linearity::main $argv
}
