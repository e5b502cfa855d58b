# tcltest: tclsh tests/model_records.test
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_records.tcl]
source [file join $root scripts records_table.tcl]
set dir [makeDirectory model_records_cases]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# figures of sndr.py
test sndr-figures {SNDR, SNR and third harmonic are read by name} -body {
    records::sndr_figures "tone_mhz = 80.19531\nin_band_sndr_db = 46.17\nsnr_without_harmonics_db = 46.22\nharmonic3_dbc = -56.39\nharmonic3_mhz = 79.4141\n"
} -result {46.17 46.22 -56.39}

test sndr-figures-missing {an output without the third harmonic fails} -body {
    records::sndr_figures "in_band_sndr_db = 46.17\nsnr_without_harmonics_db = 46.22\n"
} -returnCodes error -result {sndr.py printed no harmonic3_dbc}

test sndr-figures-garbled {a figure that is not a number fails} -body {
    records::sndr_figures "in_band_sndr_db = nan?\nsnr_without_harmonics_db = 46.22\nharmonic3_dbc = -56.39\n"
} -returnCodes error -result {sndr.py printed no in_band_sndr_db}

# linearity.txt
test linearity-read {rows are read back as written, comments skipped} -body {
    records::write_linearity $dir/linearity.txt {{-8 45.07 45.88 -51.00} {-6 46.17 46.22 -56.39}}
    records::read_linearity $dir/linearity.txt
} -result {{-8 45.07 45.88 -51.00} {-6 46.17 46.22 -56.39}}

test linearity-short-row {a row with three values fails} -body {
    records::read_linearity [write_file $dir/short.txt "-6 46.17 46.22 -56.39\n-4 50.68 51.02\n"]
} -returnCodes error -match glob -result {garbled line in *: -4 50.68 51.02}

test linearity-word {a word in place of a number fails} -body {
    records::read_linearity [write_file $dir/word.txt "-6 46.17 high -56.39\n"]
} -returnCodes error -match glob -result {garbled line in *}

test linearity-empty {a file with no levels fails} -body {
    records::read_linearity [write_file $dir/empty.txt "# level_dbfs sndr_db\n"]
} -returnCodes error -match glob -result {no levels in *}

test linearity-missing {a missing file fails} -body {
    records::read_linearity $dir/none.txt
} -returnCodes error -match glob -result {cannot read *}

# peak of the sweep
test peak-rising {the best level is found when it comes last} -body {
    records::peak {{-6 46.17} {-4 50.68} {-2 54.04}}
} -result {-2 54.04}

test peak-falling {the best level is found when it comes first} -body {
    records::peak {{-2 54.04} {-4 50.68} {-6 46.17}}
} -result {-2 54.04}

test peak-negative {negative SNDRs are compared by value, not magnitude} -body {
    list [records::peak {{-60 -19.79} {-40 10.71}}] [records::peak {{-40 10.71} {-60 -19.79}}]
} -result {{-40 10.71} {-40 10.71}}

test peak-equal {of equal SNDRs the first level is kept} -body {
    records::peak {{-60 -19.79} {-58 -19.79}}
} -result {-60 -19.79}

test peak-empty {no levels is an error} -body {
    records::peak {}
} -returnCodes error -result {peak of no levels}

test peak-garbled {a row without a number fails} -body {
    records::peak {{-6 46.17} {-4 none}}
} -returnCodes error -match glob -result {peak: row*}

# calibration steps
test steps-read {code steps become cycle-code pairs} -body {
    records::steps {{code_step = 1838 8} {code_step = 2990 12}}
} -result {{1838 8} {2990 12}}

test steps-garbled {a step without a code fails} -body {
    records::steps {{code_step = 1838}}
} -returnCodes error -result {garbled code step 'code_step = 1838'}

test steps-range {a code above 31 fails} -body {
    records::steps {{code_step = 1838 32}}
} -returnCodes error -match glob -result {garbled code step*}

test steps-none {a calibration without steps fails} -body {
    records::steps {}
} -returnCodes error -result {the calibration printed no code steps}

# records folder of a run folder
test folder-names {corner and sample folders} -body {
    list [records::name build/records_runs/tt/spec/records/ss_hot] [records::name /x/spec/records/tt_sample_12]
} -result {ss_hot tt_sample12}

# summary of a run and its table row
set figures "corner = tt\ncommit = 06bcbe3\ncalibrated_code = 12\nnotch_before_pct = -4.2294\nnotch_after_pct = 2.4974\npeak_sndr_db = 54.0400\npeak_level_dbfs = -2\nsndr_m6_dbfs_db = 46.1700\nlong_m6_sndr_db = 47.2000\nlong_m6_h3_dbc = -63.0300\nlong_peak_sndr_db = 53.6100\nlong_peak_h3_dbc = -66.5300\ncpu_seconds = 434.33\n"

test table-row {a whole summary makes a row} -body {
    file mkdir $dir/tt
    write_file $dir/tt/summary.txt $figures
    records_table::row tt $dir/tt $dir/none.log
} -result {1 {| tt | 12 | -4.23 | 2.50 | 54.04 | -2 | 46.17 | 47.20 | -63.03 | 53.61 | -66.53 | 434 |}}

test table-missing-figure {a summary without a column is a failed row} -body {
    file mkdir $dir/cut
    write_file $dir/cut/summary.txt [string map {"peak_sndr_db = 54.0400\n" ""} $figures]
    lindex [records_table::row cut $dir/cut $dir/none.log] 0
} -result 0

test table-garbled-figure {a column that is not a number fails the summary} -body {
    write_file $dir/garbled.txt [string map {"= 54.0400" "= high"} $figures]
    records_table::summary $dir/garbled.txt
} -returnCodes error -match glob -result {*peak_sndr_db is not a number}

test table-failed {a run with an error file is a failed row with its first line} -body {
    file mkdir $dir/ss_cold
    write_file $dir/ss_cold/error.txt "\ncharacterize: ngspice failed on codes.sp | exit 1\nmore\n"
    records_table::row ss_cold $dir/ss_cold $dir/none.log
} -result {0 {| ss_cold | failed, no result: characterize: ngspice failed on codes.sp / exit 1 |  |  |  |  |  |  |  |  |  |  |}}

test table-no-folder {a run that left nothing takes the sweep log's failure} -body {
    set log [write_file $dir/sweep.log "records ff_hot: the command of bench records timed out\n"]
    lindex [records_table::row ff_hot $dir/ff_hot $log] 1
} -result {| ff_hot | failed, no result: records ff_hot: the command of bench records timed out |  |  |  |  |  |  |  |  |  |  |}

test table-section {a section counts its failed rows} -body {
    lassign [records_table::section "Corners" Corner $dir $dir/none.log {tt ss_cold}] failures text
    list $failures [llength [split $text \n]]
} -result {1 7}

cleanupTests
