# Input-referred noise of the front end at the trimmed code, an estimate from .noise
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts trim.tcl]

namespace eval noise {
    # the channel, 2 MHz about 80 MHz
    variable from 79e6
    variable to 81e6
}

# Rows {frequency density} of an input-referred density in V/rtHz, as wrdata writes it
proc noise::read_density {path} {
    if {[catch {wrdata::read_rows $path {frequency density} 2 "noise density"} rows]} {
        error "noise: $rows"
    }
    return $rows
}

# rms voltage of a density over from .. to: the power density (the square of the density)
# integrated by the trapezoidal rule between the samples, each segment cut at the band's
# edges. Frequencies must rise, every density must be positive, the samples must span
# the band and at least two of them must lie inside it.
proc noise::integrate {rows from to} {
    if {$to <= $from} {
        error "noise: the band $from to $to Hz is empty"
    }
    set previous {}
    set inside 0
    set sum 0.0
    set slack [expr {1e-9 * $to}]
    foreach row $rows {
        lassign $row f density
        if {!($density > 0.0) || $density == Inf} {
            error "noise: density $density at $f Hz is not a positive number"
        }
        if {$f >= $from - $slack && $f <= $to + $slack} {
            incr inside
        }
        if {$previous ne {}} {
            lassign $previous fa da
            if {$f <= $fa} {
                error "noise: frequencies do not rise at $f Hz"
            }
            set low [expr {max($fa, $from)}]
            set high [expr {min($f, $to)}]
            if {$high > $low} {
                set sa [expr {$da * $da}]
                set sb [expr {$density * $density}]
                set slope [expr {($sb - $sa) / ($f - $fa)}]
                set s_low [expr {$sa + $slope * ($low - $fa)}]
                set s_high [expr {$sa + $slope * ($high - $fa)}]
                set sum [expr {$sum + 0.5 * ($s_low + $s_high) * ($high - $low)}]
            }
        }
        set previous $row
    }
    if {$inside < 2} {
        error "noise: $inside samples of the density lie inside $from to $to Hz"
    }
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$first > $from + $slack || $last < $to - $slack} {
        error "noise: the density spans $first to $last Hz, not the whole band $from to $to Hz"
    }
    return [expr {sqrt($sum)}]
}

# Density at the sample nearest f
proc noise::density_at {rows f} {
    set best {}
    foreach row $rows {
        if {$best eq {} || abs([lindex $row 0] - $f) < abs([lindex $best 0] - $f)} {
            set best $row
        }
    }
    return [lindex $best 1]
}

if {[info exists argv0] && [file tail $argv0] eq "noise.tcl"} {
    lassign [trim::bench_files noise] header netlist dir
    set prefix [trim::resonator_prefix $header $netlist]

    if {[catch {trim::code $prefix [file join $dir trim] "v(n2p,n2n)"} code]} {
        puts stderr "noise: $code"
        exit 1
    }

    # The loop shapes what enters at the sum_amp and the quantizer, so node 2 is taken as
    # the output and the input is referred to vsigp alone, which sees the whole
    # differential gain. KLU gives wrong .noise results, so this deck goes back to the
    # sparse solver. ngspice's integrated total (inoise_total) read 4.5 times below the
    # integral of its own input-referred density on this deck, so the density is written
    # out and integrated here.
    set density [file join $dir input_density.txt]
    file delete $density
    set lines [list $prefix ".options sparse" ".control" "set wr_singlescale" "set wr_vecnames=0"]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "alterparam bit$bit=[expr {($code >> $bit) & 1}]"
    }
    lappend lines "reset" \
        "noise v(n2p,n2n) vsigp lin 41 $noise::from $noise::to" \
        "setplot noise1" \
        "wrdata $density inoise_spectrum" \
        "rusage all" "quit" ".endc" ".end"

    set deck [file join $dir noise.sp]
    set log [file join $dir noise.log]
    if {[catch {trim::run_deck $deck [join $lines \n] $log} text]} {
        puts stderr "noise: $text"
        exit 1
    }
    if {[catch {
        set rows [noise::read_density $density]
        set vrms [noise::integrate $rows $noise::from $noise::to]
    } message]} {
        puts stderr $message
        exit 1
    }

    # full scale is 0.4 V differential peak
    puts "noise_code = $code"
    puts [format "input_density_80mhz_nv = %.2f" [expr {[noise::density_at $rows 80e6] * 1e9}]]
    puts [format "input_noise_uvrms = %.3f" [expr {$vrms * 1e6}]]
    puts [format "thermal_snr_full_scale_db = %.2f" [expr {20 * log10(0.4 / sqrt(2) / $vrms)}]]
}
