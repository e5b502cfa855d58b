# Appends one make spectrum run, failures too, to the table in doc/spectrum.md
lassign $argv output corner level table commit

proc figure {text name} {
    if {[regexp "(?:^|\[\\s,:\])${name}\\s*=\\s*(\[-+0-9.eE\]+)" $text -> value] && [string is double -strict $value]} {
        return $value
    }
    return ""
}

if {[llength $argv] != 5} {
    puts stderr "usage: spectrum_record.tcl OUTPUT CORNER LEVEL TABLE COMMIT"
    exit 2
}
if {[catch {open $output r} handle]} {
    puts stderr "spectrum_record.tcl: $handle"
    exit 1
}
set text [read $handle]
close $handle

set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

# The bench prints the bank code as model_code since it runs at the code of the model's
# calibration; outputs of the earlier bench, which ran at the trim's code, print trim_code.
set names {code in_band_sndr_db snr_without_harmonics_db harmonic3_dbc harmonic5_dbc signal_dbfs power_mw}
set values {}
set missing 0
foreach name $names {
    if {$name eq "code"} {
        set value [figure $text model_code]
        if {$value eq ""} {
            set value [figure $text trim_code]
        }
    } else {
        set value [figure $text $name]
    }
    if {$value eq ""} {
        set missing 1
        set value "-"
    }
    lappend values $value
}

if {$missing} {
    set reason "no result"
    foreach line [split $text \n] {
        if {[regexp -nocase {error|failed|time} $line]} {
            set reason [string trim [string map {| /} $line]]
        }
    }
    set status "failed: $reason"
} else {
    set status "ran"
}

# The row goes at the end of the runs table, whose header starts with "| Date |", so that
# sections after the table stay below it; a file without that table gets the row at its end.
set row "| $date | $commit | $corner | $level | [join $values { | }] | $status |"
set lines {}
if {[file exists $table]} {
    set handle [open $table r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
}
set header [lsearch -glob $lines {| Date |*}]
if {$header < 0} {
    lappend lines $row
} else {
    set last $header
    while {$last + 1 < [llength $lines] && [string match {|*} [lindex $lines [expr {$last + 1}]]]} {
        incr last
    }
    set lines [linsert $lines [expr {$last + 1}] $row]
}
set handle [open $table w]
puts $handle [join $lines \n]
close $handle
puts "recorded in $table: $status"
exit $missing
