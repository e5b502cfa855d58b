# Tests of scripts/rtl_reset.tcl with stand-ins for iverilog and vvp
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts rtl_reset.tcl]
set tools [makeDirectory fake_tools]
set work [makeDirectory rtl_reset_work]

# stand-ins that print the text and exit with the status that each test sets
foreach tool {iverilog vvp} {
    set path [file join $tools $tool]
    set handle [open $path w]
    puts $handle "#!/bin/sh"
    puts $handle "\[ -n \"\$FAKE_[string toupper $tool]_TEXT\" \] && printf '%s\\n' \"\$FAKE_[string toupper $tool]_TEXT\""
    puts $handle "exit \${FAKE_[string toupper $tool]_STATUS:-0}"
    close $handle
    file attributes $path -permissions 0755
}

# The stand-ins go first on the PATH of the script alone, through env, and the
# environment is put back afterwards.
proc run {iverilog_status vvp_status vvp_text} {
    global env script tools work
    set path $env(PATH)
    set signoff_dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    set env(PATH) "$tools:$path"
    set env(SIGNOFF_DIR) $work
    set env(FAKE_IVERILOG_STATUS) $iverilog_status
    set env(FAKE_IVERILOG_TEXT) ""
    set env(FAKE_VVP_STATUS) $vvp_status
    set env(FAKE_VVP_TEXT) $vvp_text
    set status [catch {exec tclsh $script 2>@1} output]
    set env(PATH) $path
    if {$signoff_dir ne ""} {
        set env(SIGNOFF_DIR) $signoff_dir
    } else {
        unset env(SIGNOFF_DIR)
    }
    foreach name {FAKE_IVERILOG_STATUS FAKE_IVERILOG_TEXT FAKE_VVP_STATUS FAKE_VVP_TEXT} {
        unset env($name)
    }
    return [list $status [regexp -all -inline -line {^unknown_outputs = .*$} $output]]
}

set clean "rtl_reset summary: 0 unknown of 12 output bits over 32 cycles"
set three "rtl_reset summary: 3 unknown of 12 output bits over 32 cycles"

test reset-clean {a clean summary gives zero} -body {
    run 0 0 $clean
} -result {0 {{unknown_outputs = 0}}}

test reset-three {three unknown bits are counted} -body {
    run 0 0 "code 1x000 tone 10\n$three"
} -result {0 {{unknown_outputs = 3}}}

test reset-vvp-fails {a failed simulation prints no figure} -body {
    run 0 1 $clean
} -result {1 {}}

test reset-iverilog-fails {a failed compilation prints no figure} -body {
    run 1 0 $clean
} -result {1 {}}

test reset-no-summary {a simulation without its summary prints no figure} -body {
    run 0 0 "code 10000 tone 00"
} -result {1 {}}

test reset-two-summaries {two summaries print no figure} -body {
    run 0 0 "$clean\n$three"
} -result {1 {}}

test reset-wrong-width {a summary over the wrong number of bits prints no figure} -body {
    run 0 0 "rtl_reset summary: 0 unknown of 10 output bits over 32 cycles"
} -result {1 {}}

cleanupTests
