# Tests of the report reading in flow/reports.tcl
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow reports.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

# corner slack
test slack-known {every corner's slack is read as written} -body {
    corner_slack [case flow_slack.rpt] {slow fast}
} -result {slow {setup 0.2035 hold 0.2703} fast {setup 0.5968 hold 0.1137}}

test slack-worst-first {setup worst at slow and hold worst at fast} -body {
    set slack [corner_slack [case flow_slack.rpt] {slow fast}]
    list [worst_slack $slack setup] [worst_slack $slack hold]
} -result {0.2035 0.1137}

test slack-worst-second {setup worst at fast and hold worst at slow, a negative setup slack} -body {
    set slack [corner_slack [case flow_slack_swapped.rpt] {slow fast}]
    list [worst_slack $slack setup] [worst_slack $slack hold]
} -result {-0.0310 0.0420}

test slack-garbled {an error line in the report fails} -body {
    corner_slack [case flow_slack_garbled.rpt] {slow fast}
} -returnCodes error -match glob -result {*unparsed line*}

test slack-one-corner {a report without the fast corner fails} -body {
    corner_slack [case flow_slack_one_corner.rpt] {slow fast}
} -returnCodes error -match glob -result {*no setup slack at corner fast}

test slack-unconstrained {an infinite slack fails} -body {
    corner_slack [case flow_slack_unconstrained.rpt] {slow fast}
} -returnCodes error -match glob -result {*no constrained path}

test slack-missing {a missing report fails} -body {
    corner_slack [case no_such_report.rpt] {slow fast}
} -returnCodes error -match glob -result {no slack report*}

test slack-unknown-corner {a corner that was not asked for fails} -body {
    corner_slack [case flow_slack.rpt] {slow typical}
} -returnCodes error -match glob -result {*corner fast is not one of*}

# detailed-route violations
test route-two {two listed violations agree with the log's last pass} -body {
    route_violations [case route_drc_two.rpt] [case route_two.log]
} -result 2

test route-none {an empty report and a last pass of zero read zero} -body {
    route_violations [case route_drc_empty.rpt] [case route_none.log]
} -result 0

test route-disagree {a report and a log that disagree fail} -body {
    route_violations [case route_drc_empty.rpt] [case route_two.log]
} -returnCodes error -match glob -result {*lists 0 violations but*ends with 2}

test route-no-count {a log without a count fails} -body {
    route_violations [case route_drc_empty.rpt] [case route_cut_short.log]
} -returnCodes error -match glob -result {*no count of violations}

test route-missing {a missing report fails} -body {
    route_violations [case no_such_report.rpt] [case route_none.log]
} -returnCodes error -match glob -result {no detailed-route report*}

# DRC count
test drc-zero {a count of zero} -body {
    drc_count [case drc_count_zero.rpt]
} -result 0

test drc-three {a count of three} -body {
    drc_count [case drc_count_three.rpt]
} -result 3

test drc-garbled {a message in place of the count fails} -body {
    drc_count [case drc_count_garbled.rpt]
} -returnCodes error -match glob -result {*does not hold a single count}

test drc-empty {an empty count fails} -body {
    drc_count [case route_drc_empty.rpt]
} -returnCodes error -match glob -result {*does not hold a single count}

test drc-missing {a missing count fails} -body {
    drc_count [case no_such_report.rpt]
} -returnCodes error -match glob -result {no DRC count*}

cleanupTests
