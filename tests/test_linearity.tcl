# Tests of benches/linearity.tcl, run with tclsh tests/test_linearity.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches linearity.tcl]
set cases [file join $root tests cases linearity]
source $script

set passed 0
set failed 0

proc check {name ok {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name $detail"
    }
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# runs the script as signoff does, returning {status figures output}
proc run_script {args} {
    global script
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

proc expect_figures {name path expected} {
    if {$path eq ""} {
        lassign [run_script] status figures output
    } else {
        lassign [run_script $path] status figures output
    }
    check "$name exits 0" [expr {$status == 0}] $output
    dict for {figure value} $expected {
        set ok [expr {[dict exists $figures $figure] && [near [dict get $figures $figure] $value 1e-4]}]
        check "$name $figure" $ok "expected $value, got: $output"
    }
}

proc expect_failure {name pattern args} {
    lassign [run_script {*}$args] status figures output
    check "$name exits non-zero" [expr {$status > 0}] $output
    check "$name says why" [string match $pattern $output] $output
    check "$name prints no figure" [expr {[dict size $figures] == 0}] $output
}

# transfer of every code from the bit readings, then DNL and INL straight
# from the voltages, as a check on the bit-wise sums of the script
proc brute_force {readings} {
    set floor [dict get $readings v0]
    set lsb [expr {([dict get $readings v511] - $floor) / 511.0}]
    set levels {}
    for {set code 0} {$code < 512} {incr code} {
        set level $floor
        for {set bit 0} {$bit < 9} {incr bit} {
            if {$code & (1 << $bit)} {
                set level [expr {$level + [dict get $readings v[expr {1 << $bit}]] - $floor}]
            }
        }
        lappend levels $level
    }
    set dnl [list 0.0]
    set raw {}
    for {set code 0} {$code < 512} {incr code} {
        if {$code > 0} {
            lappend dnl [expr {([lindex $levels $code] - [lindex $levels $code-1]) / $lsb - 1}]
        }
        lappend raw [expr {([lindex $levels $code] - $floor) / $lsb - $code}]
    }
    set inl {}
    for {set code 0} {$code < 512} {incr code} {
        lappend inl [expr {[lindex $raw $code] - [lindex $raw 511] * $code / 511.0}]
    }
    return [list $dnl $inl]
}

proc largest_difference {first second} {
    set largest 0.0
    foreach a $first b $second {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return $largest
}

# every code against the brute force
foreach case {ideal bit5_heavy bit3_light mixed} {
    set result [linearity::analyse [linearity::read_readings [file join $cases $case.txt]]]
    lassign [brute_force [linearity::read_readings [file join $cases $case.txt]]] dnl inl
    check "$case: 512 DNL values" [expr {[llength [dict get $result dnl]] == 512}]
    check "$case: 512 INL values" [expr {[llength [dict get $result inl]] == 512}]
    check "$case: DNL of every code" [expr {[largest_difference [dict get $result dnl] $dnl] < 1e-9}]
    check "$case: INL of every code" [expr {[largest_difference [dict get $result inl] $inl] < 1e-9}]
    check "$case: INL ends at 0" [expr {abs([lindex [dict get $result inl] 511]) < 1e-9}]
}

# ideal array
expect_figures ideal [file join $cases ideal.txt] {
    dnl_lsb 0 inl_lsb 0 floor_mv 44.0 top_v 1.3726 lsb_mv 2.6 vref_v 1.4
}

# bit 5 one unit heavy, so the LSB is 512/511 units. The step into 32 is two
# units (DNL +0.9961) and every step into a code whose lowest set bit is 6 or
# more is none (DNL -1). INL is 33 x 511/512 - 32 = +0.9355 at 32 and -0.9355
# at 479.
expect_figures bit5_heavy [file join $cases bit5_heavy.txt] {dnl_lsb 1.0 inl_lsb 0.935547}
set result [linearity::analyse [linearity::read_readings [file join $cases bit5_heavy.txt]]]
check "bit5_heavy: DNL into 32" [near [lindex [dict get $result dnl] 32] 0.996094 1e-6]
check "bit5_heavy: DNL into 64" [near [lindex [dict get $result dnl] 64] -1.0 1e-6]
check "bit5_heavy: DNL into 1" [near [lindex [dict get $result dnl] 1] -0.001953 1e-6]
check "bit5_heavy: INL of 32" [near [lindex [dict get $result inl] 32] 0.935547 1e-6]
check "bit5_heavy: INL of 479" [near [lindex [dict get $result inl] 479] -0.935547 1e-6]

# bit 3 one unit light, so the LSB is 510/511 units. The step into 8 is none
# (DNL -1) and steps into codes whose lowest set bit is 4 or more are two
# units (DNL 2 x 511/510 - 1 = +1.0039), the larger one this time.
expect_figures bit3_light [file join $cases bit3_light.txt] {dnl_lsb 1.003922 inl_lsb 0.986275}
set result [linearity::analyse [linearity::read_readings [file join $cases bit3_light.txt]]]
check "bit3_light: DNL into 8" [near [lindex [dict get $result dnl] 8] -1.0 1e-6]
check "bit3_light: DNL into 16" [near [lindex [dict get $result dnl] 16] 1.003922 1e-6]
check "bit3_light: INL of 8" [near [lindex [dict get $result inl] 8] -0.986275 1e-6]

# the run folder that signoff names
set env(SIGNOFF_DIR) [file join $cases run]
expect_figures "SIGNOFF_DIR" {} {dnl_lsb 0 inl_lsb 0}
unset env(SIGNOFF_DIR)
expect_failure "no SIGNOFF_DIR" "*SIGNOFF_DIR*"

# bad input
expect_failure "missing file" "*no readings file*" [file join $cases absent.txt]
expect_failure "garbled line" "*v8 is not a number*" [file join $cases garbled.txt]
expect_failure "truncated line" "*cannot read*" [file join $cases truncated.txt]
expect_failure "missing reading" "*v16 is missing*" [file join $cases missing_reading.txt]
expect_failure "flat array" "*LSB is not positive*" [file join $cases flat.txt]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
