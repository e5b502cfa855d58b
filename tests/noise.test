# Tests of the noise integration over the channel
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts noise.tcl]
set cases [file join $here cases]

proc band {name} {
    noise::integrate [noise::read_density [file join $::cases $name]] 79e6 81e6
}

test noise-flat {a flat 100 nV/rtHz over 2 MHz integrates to 100 nV x sqrt(2e6)} -body {
    format %.6e [band noise_flat.txt]
} -result [format %.6e [expr {100e-9 * sqrt(2e6)}]]

test noise-flat-wide {a density beyond the band is cut at its edges} -body {
    format %.6e [band noise_flat_wide.txt]
} -result [format %.6e [expr {200e-9 * sqrt(2e6)}]]

test noise-ramp {a power density rising linearly integrates to its mean over the band} -body {
    set rows {}
    foreach f {79e6 80e6 81e6} s {1e-14 2e-14 3e-14} {
        lappend rows [list $f [expr {sqrt($s)}]]
    }
    format %.6e [noise::integrate $rows 79e6 81e6]
} -result [format %.6e [expr {sqrt(2e-14 * 2e6)}]]

test noise-descending {frequencies given in falling order fail} -body {
    band noise_descending.txt
} -returnCodes error -match glob -result {noise: frequencies do not rise at *}

test noise-garbled {a row without its density fails} -body {
    band noise_garbled.txt
} -returnCodes error -match glob -result {noise: *expected frequency and density in '8.0e+07'}

test noise-empty-file {an empty density file fails} -body {
    band noise_empty.txt
} -returnCodes error -match glob -result {noise: *holds 0 points}

test noise-absent {a missing density file fails} -body {
    band noise_absent.txt
} -returnCodes error -match glob -result {noise: no noise density in *}

test noise-empty-band {a density wholly outside the band fails} -body {
    band noise_outside.txt
} -returnCodes error -result {noise: 0 samples of the density lie inside 79e6 to 81e6 Hz}

test noise-half-band {a density that stops inside the band fails} -body {
    band noise_half_band.txt
} -returnCodes error -match glob -result {noise: the density spans * not the whole band *}

test noise-zero {a zero density fails} -body {
    band noise_zero.txt
} -returnCodes error -match glob -result {noise: density 0.0 at 8.0e+07 Hz is not a positive number}

test noise-reversed-band {a band whose end lies below its start fails} -body {
    noise::integrate {{79e6 1e-7} {81e6 1e-7}} 81e6 79e6
} -returnCodes error -match glob -result {noise: the band * is empty}

cleanupTests
