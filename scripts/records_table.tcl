# Appends one section of model records, failures too, to doc/model-records.md

namespace eval records_table {
    variable columns {
        calibrated_code notch_before_pct notch_after_pct peak_sndr_db peak_level_dbfs sndr_m6_dbfs_db
        long_m6_sndr_db long_m6_h3_dbc long_peak_sndr_db long_peak_h3_dbc cpu_seconds
    }
    variable headings {
        Code {Notch before (%)} {Notch after (%)} {Peak SNDR (dB)} {Peak level (dBFS)} {SNDR at -6 dBFS (dB)}
        {Long SNDR at -6 dBFS (dB)} {Long 3rd at -6 dBFS (dBc)} {Long SNDR at peak (dB)} {Long 3rd at peak (dBc)}
        {CPU (s)}
    }
}

# Figures of a records summary, "name = value" a line; every column must be a number
proc records_table::summary {path} {
    variable columns
    if {[catch {open $path r} handle]} {
        error "no summary $path"
    }
    set text [read $handle]
    close $handle
    set found [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (.+)$} $line -> name value]} {
            error "garbled line in $path: $line"
        }
        dict set found $name $value
    }
    foreach name $columns {
        if {![dict exists $found $name]} {
            error "$path has no $name"
        }
        if {![string is double -strict [dict get $found $name]]} {
            error "$path: $name is not a number"
        }
    }
    return $found
}

# First line of an error, made safe for a table cell
proc records_table::first_line {text} {
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne ""} {
            return [string range [string map [list | / "[pwd]/" ""] $line] 0 199]
        }
    }
    return ""
}

proc records_table::read_file {path} {
    if {[catch {open $path r} handle]} {
        return ""
    }
    set text [read $handle]
    close $handle
    return $text
}

# Reason of a failed run: the script's own error, else the first failure in the sweep's log
proc records_table::reason {folder log} {
    set reason [records_table::first_line [records_table::read_file [file join $folder error.txt]]]
    if {$reason ne ""} {
        return $reason
    }
    foreach line [split [records_table::read_file $log] \n] {
        if {[regexp -nocase {error|failed|timed out|had not finished} $line]} {
            return [records_table::first_line $line]
        }
    }
    return "no output"
}

proc records_table::cell {name value} {
    if {$name in {calibrated_code peak_level_dbfs cpu_seconds}} {
        return [format %.0f $value]
    }
    return [format %.2f $value]
}

# One table row; a run without a readable summary is a failed row
proc records_table::row {name folder log} {
    variable columns
    if {[catch {records_table::summary [file join $folder summary.txt]} figures]} {
        set cells [list $name "failed, no result: [records_table::reason $folder $log]"]
        lappend cells {*}[lrepeat [expr {[llength $columns] - 1}] ""]
        return [list 0 "| [join $cells { | }] |"]
    }
    set cells [list $name]
    foreach column $columns {
        lappend cells [records_table::cell $column [dict get $figures $column]]
    }
    return [list 1 "| [join $cells { | }] |"]
}

proc records_table::section {heading first records log names} {
    variable headings
    set lines [list "" "## $heading" "" "| $first | [join $headings { | }] |" \
        "|[string repeat ---| [expr {[llength $headings] + 1}]]"]
    set failures 0
    foreach name $names {
        lassign [records_table::row $name [file join $records $name] $log] ok line
        lappend lines $line
        if {!$ok} {
            incr failures
        }
    }
    return [list $failures [join $lines \n]]
}

proc records_table::main {arguments} {
    if {[llength $arguments] < 6} {
        puts stderr "usage: records_table.tcl TABLE HEADING FIRST_COLUMN RECORDS LOG NAME..."
        exit 2
    }
    set names [lassign $arguments table heading first records log]
    lassign [records_table::section $heading $first $records $log $names] failures text
    set handle [open $table a]
    puts $handle $text
    close $handle
    puts "$table: [expr {[llength $names] - $failures}] of [llength $names] runs recorded, $failures failed"
    exit [expr {$failures > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    records_table::main $argv
}
