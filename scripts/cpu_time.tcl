# CPU time of every bench run, from the ngspice logs under a sign-off output folder
set top [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff"}]

proc logs_below {folder} {
    set found [glob -nocomplain -types f -directory $folder *.log]
    foreach child [glob -nocomplain -types d -directory $folder *] {
        lappend found {*}[logs_below $child]
    }
    return $found
}

# every ngspice run ends its log with its elapsed time; runs are single-threaded
set totals [dict create]
set runs [dict create]
foreach path [logs_below $top] {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set seconds 0.0
    foreach {match value} [regexp -all -inline -line {^Total elapsed time \(seconds\) = +(\S+)} $text] {
        set seconds [expr {$seconds + $value}]
    }
    if {$seconds == 0.0} continue

    # build/signoff/CONFIG/spec/BENCH/CORNER/..., one run a corner or sample
    set parts [file split [string range $path [string length $top] end]]
    set index [lsearch $parts spec]
    if {$index >= 0} {
        set bench [lindex $parts $index+1]
        set run [lindex $parts $index+2]
    } else {
        set bench [lindex $parts 1]
        set run [lindex $parts 2]
    }
    set key [list $bench $run]
    if {[dict exists $runs {*}$key]} {
        set seconds [expr {$seconds + [dict get $runs {*}$key]}]
    }
    dict set runs {*}$key $seconds
}

if {[dict size $runs] == 0} {
    puts stderr "cpu_time.tcl: no ngspice log under $top"
    exit 1
}
set sum 0.0
puts [format "%-16s %5s %12s %16s %s" bench runs cpu_minutes slowest_minutes slowest_run]
foreach bench [lsort [dict keys $runs]] {
    set total 0.0
    set slowest {}
    dict for {run seconds} [dict get $runs $bench] {
        set total [expr {$total + $seconds}]
        if {$slowest eq {} || $seconds > [lindex $slowest 1]} {
            set slowest [list $run $seconds]
        }
    }
    set sum [expr {$sum + $total / 60.0}]
    puts [format "%-16s %5d %12.2f %16.2f %s" $bench [dict size [dict get $runs $bench]] \
        [expr {$total / 60.0}] [expr {[lindex $slowest 1] / 60.0}] [lindex $slowest 0]]
}
puts [format "%-16s %5s %12.2f" total "" $sum]
