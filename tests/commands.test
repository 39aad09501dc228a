source [file join [file dirname [file normalize [info script]]] common.tcl]

# ENTRY

test command-unknown {a command not built yet is refused as unknown} -body {
    brdyn_in $repository share br_dand2_f1
} -match glob -result {2 {*unknown command 'share'*}}

test command-none {no command gives the usage} -body {
    brdyn_in $repository
} -match glob -result {2 {usage:*}}

# LIBRARY LIST

test library-cells {the cells come from the configuration's [library] list} -setup {
    set copy [scratch library_cells]
    file copy -force [file join $repository tests cases two_cells.toml] \
        [file join $copy signoff brdyn.toml]
    set saved $brdyn::root
    set brdyn::root $copy
} -body {
    brdyn::library_cells
} -cleanup {
    set brdyn::root $saved
} -result {br_hsinv_1 br_dand2_f1}

test library-no-cells {a configuration without a cells list is refused} -setup {
    set copy [scratch no_cells]
    file copy -force [file join $repository tests cases no_cells.toml] \
        [file join $copy signoff brdyn.toml]
} -body {
    brdyn_in $copy views br_hsinv_1
} -match glob -result {1 {*has no cells list*}}

# CHECK

test check-unknown-cell {check refuses a cell the library does not list} -body {
    brdyn_in $repository check nokit_inv_1
} -match glob -result {1 {*unknown cell 'nokit_inv_1'*}}

test check-one-cell {the check configuration lists one cell and keeps only its own table} -setup {
    set copy [scratch check_config]
    file copy -force [file join $repository tests cases two_cells.toml] \
        [file join $copy signoff brdyn.toml]
    set saved $brdyn::root
    set brdyn::root $copy
} -body {
    set text [brdyn::cell_config br_hsinv_1]
    list [regexp -all {cells = \["br_hsinv_1"\]} $text] [regexp -all {br_dand2_f1} $text] \
        [regexp -all {levels} $text] [regexp -all {\[\[rebuilt\]\]} $text] \
        [regexp -all {\[\[cell\]\]} $text] [regexp -all {precharge} $text]
} -cleanup {
    set brdyn::root $saved
} -result {1 0 1 1 1 0}

test check-other-order {the kept cell may come first or last} -setup {
    set copy [scratch check_order]
    file copy -force [file join $repository tests cases two_cells.toml] \
        [file join $copy signoff brdyn.toml]
    set saved $brdyn::root
    set brdyn::root $copy
} -body {
    set text [brdyn::cell_config br_dand2_f1]
    list [regexp -all {cells = \["br_dand2_f1"\]} $text] [regexp -all {br_hsinv_1} $text] \
        [regexp -all {precharge} $text] [regexp -all {levels} $text]
} -cleanup {
    set brdyn::root $saved
} -result {1 0 1 0}

test check-good-cell {check prints signoff's drc and lvs for the cell and exits 0} -setup {
    set copy [scratch check_good]
    brdyn_in $copy views br_hsinv_1
} -body {
    lassign [brdyn_in $copy check br_hsinv_1] status output
    list $status [regexp -line {^PASS\s+drc\s} $output] [regexp -line {^PASS\s+lvs\s} $output] \
        [regexp -line {^SIGNOFF PARTIAL} $output]
} -result {0 1 1 1}

test check-mismatch {check exits 1 when lvs fails} -setup {
    set copy [scratch check_mismatch]
    brdyn_in $copy views br_hsinv_1
    file copy -force [file join $repository tests cases wide_nmos.spice] \
        [file join $copy cells br_hsinv_1 br_hsinv_1.spice]
} -body {
    lassign [brdyn_in $copy check br_hsinv_1] status output
    list $status [regexp -line {^FAIL\s+lvs\s} $output] \
        [regexp {signoff did not pass drc and lvs for br_hsinv_1} $output]
} -result {1 1 1}

# ALL

test all-names-failure {all fails and names the cell whose views failed} -setup {
    set copy [scratch all_failure]
    file copy -force [file join $repository tests cases garbled.mag] \
        [file join $copy cells br_hsinv_1 br_hsinv_1.mag]
} -body {
    brdyn_in $copy all
} -match glob -result {1 {*format error*views failed for br_hsinv_1*}}

# PUBLISH

test publish-built-views {publish copies the built LEF, Liberty and Verilog and nothing else} -setup {
    set copy [scratch publish]
    file delete -force [file join $copy build]
    brdyn::write_file [file join $copy build lef br_hsinv_1.lef] "built lef\n"
    brdyn::write_file [file join $copy build lib brdyn_tt_1p20V_25C.lib] "built lib\n"
    brdyn::write_file [file join $copy build verilog brdyn.v] "built verilog\n"
    brdyn::write_file [file join $copy build gds br_hsinv_1.gds] "built gds\n"
} -body {
    lassign [brdyn_in $copy publish] status output
    list $status \
        [brdyn::read_file [file join $copy lef br_hsinv_1.lef]] \
        [brdyn::read_file [file join $copy lib brdyn_tt_1p20V_25C.lib]] \
        [brdyn::read_file [file join $copy verilog brdyn.v]] \
        [llength [glob -nocomplain -directory $copy *.gds [file join * *.gds]]]
} -result [list 0 "built lef\n" "built lib\n" "built verilog\n" 0]

test publish-nothing {publish with nothing built fails} -setup {
    set copy [scratch publish_nothing]
    file delete -force [file join $copy build]
} -body {
    brdyn_in $copy publish
} -match glob -result {1 {*nothing built to publish*}}

test publish-not-in-ci {CI never runs publish, so the rebuilt check compares committed views with fresh ones} -body {
    set text [brdyn::read_file [file join $repository .ci run]]
    regexp {brdyn\.tcl\s+publish} $text
} -result 0

# TEST RUNNER

test runner-broken-file {a test file that stops before its totals counts as a failure} -setup {
    set copy [scratch runner]
    file delete {*}[glob [file join $copy tests *.test]] [file join $copy tests known_misses]
    brdyn::write_file [file join $copy tests broken.test] "error {deliberate stop}\n"
} -body {
    brdyn_in $copy test
} -match glob -result {1 {*printed no totals*0 passed, 1 failed*}}

test runner-totals {the runner adds up passes and failures over files} -setup {
    set copy [scratch runner_totals]
    file delete {*}[glob [file join $copy tests *.test]] [file join $copy tests known_misses]
    brdyn::write_file [file join $copy tests a.test] [join {
        {package require tcltest}
        {namespace import ::tcltest::*}
        {test a-1 {} -body {expr 1} -result 1}
        {test a-2 {} -body {expr 1} -result 2}
        {cleanupTests} {}} \n]
    brdyn::write_file [file join $copy tests b.test] [join {
        {package require tcltest}
        {namespace import ::tcltest::*}
        {test b-1 {} -body {expr 1} -result 1}
        {cleanupTests} {}} \n]
} -body {
    lassign [brdyn_in $copy test] status output
    list $status [regexp -inline -line {^\d+ passed, \d+ failed.*$} $output]
} -result {1 {{2 passed, 1 failed, 0 skipped, 0 known misses}}}

# One test file with a passing test a-1 and a failing test a-2, and the known misses given.
proc runner_copy {name misses} {
    set copy [scratch $name]
    file delete {*}[glob [file join $copy tests *.test]] [file join $copy tests known_misses]
    brdyn::write_file [file join $copy tests a.test] [join {
        {package require tcltest}
        {namespace import ::tcltest::*}
        {test a-1 {} -body {expr 1} -result 1}
        {test a-2 {} -body {expr 1} -result 2}
        {cleanupTests} {}} \n]
    brdyn::write_file [file join $copy tests known_misses] $misses
    return $copy
}

proc runner_end {copy} {
    lassign [brdyn_in $copy test] status output
    return [list $status [regexp -all -inline -line {^(?:known miss .*|\d+ passed, .*)$} $output]]
}

test runner-known-miss {a failing test listed as a known miss is counted apart and passes the run} -body {
    runner_end [runner_copy runner_known "# open\na-2   the fix is not built\n"]
} -result {0 {{known miss a-2: the fix is not built} {1 passed, 0 failed, 0 skipped, 1 known misses}}}

test runner-known-miss-passes {a listed test that passes fails the run, so the list cannot go stale} -body {
    runner_end [runner_copy runner_stale "a-2 open\na-1 fixed long ago\n"]
} -match glob -result {1 {*known miss a-1 did not fail; take it off tests/known_misses*1 passed, 1 failed, 0 skipped, 1 known misses*}}

test runner-known-miss-no-reason {a listed test without a reason is refused} -body {
    brdyn_in [runner_copy runner_reasonless "a-2\n"] test
} -match glob -result {1 {*tests/known_misses: 'a-2' has no reason*}}

cleanupTests
