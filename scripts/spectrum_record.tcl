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

set names {trim_code in_band_sndr_db snr_without_harmonics_db harmonic3_dbc harmonic5_dbc signal_dbfs power_mw}
set values {}
set missing 0
foreach name $names {
    set value [figure $text $name]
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

set handle [open $table a]
puts $handle "| $date | $commit | $corner | $level | [join $values { | }] | $status |"
close $handle
puts "recorded in $table: $status"
exit $missing
