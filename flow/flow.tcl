# Stock ORFS flow of the calibration logic at the slow and fast corners
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here reports.tcl]

set corners {slow fast}
set cores 2

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# CPU time of every finished child, which the kernel adds up through each waiting parent
proc children_cpu_seconds {} {
    set handle [open /proc/self/stat r]
    set stat [read $handle]
    close $handle
    set fields [string range $stat [expr {[string last ")" $stat] + 2}] end]
    lassign [lrange $fields 13 14] user system
    return [expr {double($user + $system) / [exec getconf CLK_TCK]}]
}

if {[info exists env(FLOW_HOME)]} {
    set flow_home $env(FLOW_HOME)
} else {
    set flow_home /opt/orfs/flow
}
if {![file isfile [file join $flow_home Makefile]]} {
    fail "no ORFS flow under $flow_home"
}

# The run folder is rebuilt every time, so that no report of an earlier run is read.
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
set orfs [file join $work orfs]
set log [file join $work flow.log]
file delete -force $orfs $log
file mkdir $orfs

# run
# make starts in the run folder, because the final report leaves files where it starts.
cd $work
set command [list make -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $here config.mk] FLOW_HOME=$flow_home WORK_HOME=$orfs \
    NUM_CORES=$cores finish drc]
set start [clock milliseconds]
set status [catch {exec {*}$command >& $log} message]
set elapsed [expr {([clock milliseconds] - $start) / 1000.0}]
set cpu [children_cpu_seconds]

puts [format "flow: %.0f s elapsed on %d cores, log in %s" $elapsed $cores $log]
puts [format "cpu_seconds = %.0f" $cpu]
if {$status} {
    set handle [open $log r]
    set lines [split [read $handle] \n]
    close $handle
    puts stderr [join [lrange $lines end-30 end] \n]
    fail "make failed: $message"
}

# figures
set reports [file join $orfs reports ihp-sg13g2 calibration base]
set logs [file join $orfs logs ihp-sg13g2 calibration base]
if {[catch {
    set slack [corner_slack [file join $reports 6_corner_slack.rpt] $corners]
    set setup [worst_slack $slack setup]
    set hold [worst_slack $slack hold]
    set route [route_violations [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]]
    set drc [drc_count [file join $reports 6_drc_count.rpt]]
} message]} {
    fail $message
}

foreach corner $corners {
    puts [format "corner %s: setup slack %.4f ns, hold slack %.4f ns" $corner \
        [dict get $slack $corner setup] [dict get $slack $corner hold]]
}
puts "detailed-route violations $route, DRC errors $drc"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "violations = [expr {$route + $drc}]"
