#!/usr/bin/env tclsh
# Results table for the README and the datasheet, from a sign-off run's values.csv
#
# usage: tclsh doc/results.tcl VALUES_CSV [md|rst]
# VALUES_CSV is spec/values.csv of a run, for example build/signoff/romvik/spec/values.csv;
# the bench folders beside it must still hold each bench's tt deck.
package require csv

set corners {tt ss_cold ff_hot ss_hot ff_cold}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh doc/results.tcl VALUES_CSV \[md|rst\]"
    exit 2
}
set values_path [lindex $argv 0]
set format [expr {[llength $argv] == 2 ? [lindex $argv 1] : "md"}]
if {$format ni {md rst}} {
    puts stderr "results: unknown format $format"
    exit 2
}

# rows and limits from the configuration
proc read_specs {path} {
    global specs order
    set handle [open $path]
    set inside 0
    set current {}
    foreach line [concat [split [read $handle] "\n"] {{[end]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside && [dict exists $current name]} {
                set name [dict get $current name]
                dict set specs $name $current
                if {$name ni $order} {
                    lappend order $name
                }
            }
            set inside [expr {$line eq {[[spec]]}}]
            set current {}
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            dict set current $key [string trim $value "\""]
        }
    }
    close $handle
}

set specs [dict create]
set order {}
foreach path {signoff/romvik.limits.toml signoff/romvik.toml} {
    if {![file exists $path]} {
        puts stderr "results: $path is missing"
        exit 1
    }
    read_specs $path
}

# figures of the run
if {![file exists $values_path]} {
    puts stderr "results: $values_path is missing"
    exit 1
}
set handle [open $values_path]
set header [::csv::split [gets $handle]]
if {$header ne {row where value unit netlist}} {
    puts stderr "results: unexpected header in $values_path: $header"
    exit 1
}
set figures [dict create]
set netlists [dict create]
set count 0
while {[gets $handle line] >= 0} {
    if {[string trim $line] eq ""} continue
    set fields [::csv::split $line]
    if {[llength $fields] != 5} {
        puts stderr "results: unparsed line in $values_path: $line"
        exit 1
    }
    lassign $fields row where value unit netlist
    if {![string is double -strict $value]} {
        puts stderr "results: value of $row at $where is not a number: $value"
        exit 1
    }
    set corner [lindex [split $where " ,"] 0]
    if {$corner ni $corners} {
        puts stderr "results: unknown corner in $where"
        exit 1
    }
    # several samples at one corner: keep the worst against the limit
    set spec [expr {[dict exists $specs $row] ? [dict get $specs $row] : {}}]
    set key [list $row $corner]
    if {[dict exists $figures $key]} {
        set old [dict get $figures $key]
        if {[dict exists $spec min] && ![dict exists $spec max]} {
            set value [expr {min($old, $value)}]
        } else {
            set value [expr {max($old, $value)}]
        }
    }
    dict set figures $key $value
    dict lappend netlists $row $netlist
    incr count
}
close $handle
if {$count == 0} {
    puts stderr "results: $values_path holds no figures"
    exit 1
}

proc limit_text {spec} {
    set unit [expr {[dict exists $spec unit] && [dict get $spec unit] ne "" ? " [dict get $spec unit]" : ""}]
    if {[dict exists $spec min] && [dict exists $spec max]} {
        return "[dict get $spec min] to [dict get $spec max]$unit"
    } elseif {[dict exists $spec min]} {
        return "at least [dict get $spec min]$unit"
    } elseif {[dict exists $spec max]} {
        return "at most [dict get $spec max]$unit"
    }
    return ""
}

proc meets {spec value} {
    if {[dict exists $spec min] && $value < [dict get $spec min]} { return 0 }
    if {[dict exists $spec max] && $value > [dict get $spec max]} { return 0 }
    return 1
}

proc number {value} {
    set magnitude [expr {abs($value)}]
    if {$magnitude >= 100} { return [format %.1f $value] }
    if {$magnitude >= 1} { return [format %.2f $value] }
    if {$magnitude >= 0.01} { return [format %.3f $value] }
    return [format %.2g $value]
}

# A bench that holds both drawn and undrawn cells is reported as schematic in values.csv;
# its deck's cells.spice at tt says which leaves were simulated from their extraction.
proc extracted_cells {bench} {
    global values_path
    set path [file join [file dirname $values_path] $bench tt cells.spice]
    if {![file exists $path]} {
        puts stderr "results: $path is missing, so the netlist of bench $bench is not known"
        exit 1
    }
    set handle [open $path]
    set drawn {}
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^\* romvik_(\w+), extracted by Magic} $line -> cell]} {
            lappend drawn $cell
        }
    }
    close $handle
    return $drawn
}

# one line a row
set lines {}
foreach row $order {
    set spec [dict get $specs $row]
    if {![dict exists $netlists $row]} continue
    set cells {}
    set missed 0
    foreach corner $corners {
        if {[dict exists $figures [list $row $corner]]} {
            set value [dict get $figures [list $row $corner]]
            lappend cells [number $value]
            if {![meets $spec $value]} { incr missed }
        } else {
            lappend cells ""
        }
    }
    set bench [lindex [split [dict get $spec figure] .] 0]
    set sources [lsort -unique [dict get $netlists $row]]
    switch -- $bench {
        seq {
            set sources [list "logic simulation (Icarus), model at tt"]
        }
        flow {
            set sources [list "routed layout of the stock OpenROAD flow"]
        }
        default {
            set drawn [extracted_cells $bench]
            if {$sources eq {schematic} && [llength $drawn]} {
                set sources [list "extracted [join $drawn {, }]; rest schematic"]
            }
            if {$bench eq "model"} {
                set sources [list "model; its parameters and the transistors' detect from [join $sources {, }]"]
            }
        }
    }
    set status [expr {$missed ? "missed" : "met"}]
    if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
        append status " (stretch)"
    }
    set name $row
    if {[dict exists $spec samples]} {
        set statistic [expr {[dict exists $spec statistic] ? "[dict get $spec statistic], " : "worst, "}]
        append name " ($statistic[dict get $spec samples] samples)"
    }
    lappend lines [list $name [dict get $spec figure] [limit_text $spec] {*}$cells $status [join $sources ", "]]
}

set titles [list row figure limit {*}$corners status source]
if {$format eq "md"} {
    puts "| [join $titles { | }] |"
    puts "|[string repeat {---|} [llength $titles]]"
    foreach line $lines {
        puts "| [join $line { | }] |"
    }
} else {
    puts ".. list-table::"
    puts "   :header-rows: 1"
    puts ""
    foreach line [linsert $lines 0 $titles] {
        set first 1
        foreach cell $line {
            puts [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
}
