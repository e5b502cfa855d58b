# Reading signoff sim runs for the sweep records

namespace eval sweep {}

# Figures that a bench printed as "name = number", one a line. A line of any
# other form, a missing file or a file with no figure is an error.
proc sweep::figures {path} {
    if {![file readable $path]} {
        error "no figures in $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set figures [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value] ||
                ![string is double -strict $value]} {
            error "$path: unexpected line '$line'"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "$path holds no figures"
    }
    return $figures
}

# One figure of a dict, or an error that names the run
proc sweep::figure {figures name where} {
    if {![dict exists $figures $name]} {
        error "$where printed no $name"
    }
    return [dict get $figures $name]
}

# Per-corner lines of signoff sim: "BENCH CORNER: name=value, name=value".
# Returns a dict corner -> dict of figures. Lines of other forms are left alone.
proc sweep::summary {text bench} {
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp "^[string map {. \\.} $bench] (\\S+): (.*)$" $line -> corner list]} continue
        set figures [dict create]
        foreach item [split $list ,] {
            set item [string trim $item]
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $item -> name value] ||
                    ![string is double -strict $value]} {
                error "$bench $corner: unexpected figure '$item'"
            }
            dict set figures $name $value
        }
        dict set result $corner $figures
    }
    return $result
}

# Verdict lines of signoff sim, one a row over all the runs of the bench:
# "row NAME, STATUS: TEXT". Returns a list of {row status text}, in the order printed.
proc sweep::verdicts {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> row status value]} {
            lappend result [list $row $status $value]
        }
    }
    return $result
}

# Entry of a dict list {value figures} whose figure is the smallest
proc sweep::least {points name} {
    if {[llength $points] == 0} {
        error "no points to compare"
    }
    set best {}
    foreach point $points {
        lassign $point value figures
        set figure [dict get $figures $name]
        if {$best eq {} || $figure < [lindex $best 1]} {
            set best [list $value $figure]
        }
    }
    return $best
}

# Key of a dict key -> list of figures whose least figure is the greatest,
# returned with that least figure
proc sweep::best_worst {candidates} {
    if {[dict size $candidates] == 0} {
        error "no candidates to compare"
    }
    set best {}
    dict for {key figures} $candidates {
        if {[llength $figures] == 0} {
            error "candidate $key has no figures"
        }
        set worst [tcl::mathfunc::min {*}$figures]
        if {$best eq {} || $worst > [lindex $best 1]} {
            set best [list $key $worst]
        }
    }
    return $best
}

# Markdown table from a header list and rows of cells
proc sweep::table {header rows} {
    set lines [list "| [join $header { | }] |"]
    lappend lines "|[string repeat {---|} [llength $header]]"
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "row '$row' has [llength $row] cells for [llength $header] columns"
        }
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# Writes a record under doc/, says so, and exits 1 when any run gave no result
proc sweep::finish {path lines name failures what} {
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    puts "$name: wrote $path, $failures $what"
    exit [expr {$failures > 0}]
}
