# Figures from the reports of the calibration logic's flow

proc read_text {path what} {
    if {![file isfile $path]} {
        error "no $what ($path)"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc read_time {value context} {
    if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
        error "unreadable slack '$value' $context"
    }
    if {abs($value) > 1000.0} {
        error "slack $value $context, no constrained path"
    }
    return $value
}

# Worst setup and hold slack of each corner, from the report that corner_report.tcl writes:
# a line "corner NAME" followed by "worst slack max X" and "worst slack min X" in ns
proc corner_slack {path corners} {
    set text [read_text $path "slack report"]
    set slack [dict create]
    set corner ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^corner (\S+)$} $line -> name]} {
            if {[lsearch -exact $corners $name] < 0} {
                error "$path line $number: corner $name is not one of $corners"
            }
            if {[dict exists $slack $name]} {
                error "$path line $number: corner $name appears twice"
            }
            set corner $name
            dict set slack $name {}
        } elseif {[regexp {^worst slack (max|min) (\S+)$} $line -> kind value]} {
            if {$corner eq ""} {
                error "$path line $number: slack before any corner"
            }
            set check [expr {$kind eq "max" ? "setup" : "hold"}]
            if {[dict exists $slack $corner $check]} {
                error "$path line $number: a second $check slack at $corner"
            }
            dict set slack $corner $check [read_time $value "at $path line $number"]
        } else {
            error "$path line $number: unparsed line '$line'"
        }
    }
    foreach name $corners {
        foreach check {setup hold} {
            if {![dict exists $slack $name $check]} {
                error "$path: no $check slack at corner $name"
            }
        }
    }
    return $slack
}

# the smallest slack of one check over every corner
proc worst_slack {slack check} {
    set worst ""
    dict for {corner checks} $slack {
        set value [dict get $checks $check]
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "no corner holds a $check slack"
    }
    return $worst
}

# Violations left by the detailed router. Its report lists each one under a line
# "violation type: ...", and its log ends each pass with "Number of violations = N".
# The two must agree, so a report of an unknown form fails instead of reading zero.
proc route_violations {report log} {
    set listed [regexp -all -line {^\s*violation type:} [read_text $report "detailed-route report"]]
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.?\s*$} \
        [read_text $log "detailed-route log"]]
    if {[llength $counts] == 0} {
        error "$log gives no count of violations"
    }
    set last [lindex $counts end]
    if {$last != $listed} {
        error "$report lists $listed violations but $log ends with $last"
    }
    return $listed
}

# Errors of the KLayout DRC, which the flow counts into a file of one number
proc drc_count {path} {
    set lines {}
    foreach line [split [read_text $path "DRC count"] \n] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    if {[llength $lines] != 1 || ![string is digit -strict [lindex $lines 0]]} {
        error "$path does not hold a single count"
    }
    return [lindex $lines 0]
}
