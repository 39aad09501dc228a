source [file join [file dirname [file normalize [info script]]] common.tcl]

# Compiles the cell model with the testbench in a build folder and returns what the simulation printed.
proc simulate_model {name model {testbench dand2_model_tb.v}} {
    global repository
    set folder [file join $repository build test verilog_$name]
    file delete -force $folder
    file mkdir $folder
    set binary [file join $folder tb]
    brdyn::run [file join $folder compile.log] [brdyn::tool iverilog] -o $binary -I [file join $repository tests cases] \
        [file join $repository tests cases $testbench] $model
    brdyn::run [file join $folder run.log] [brdyn::tool vvp] $binary
    return [string trim [brdyn::read_file [file join $folder run.log]]]
}

test model-dand2 {br_dand2_f1's model evaluates, precharges, and gives X for a fall in evaluate unless the other input is low} -body {
    simulate_model dand2 [file join $repository cells br_dand2_f1 br_dand2_f1.v]
} -match glob -result {PASS*}

test model-dand2-no-x {a plain AND model fails the same testbench} -setup {
    set plain [file join $repository build test plain_dand2.v]
    brdyn::write_file $plain [join {
        "module br_dand2_f1 (A, B, CLK, Y);"
        "  input A, B, CLK;"
        "  output Y;"
        "  assign Y = CLK & A & B;"
        "endmodule" ""} \n]
} -body {
    simulate_model plain $plain
} -match glob -result {FAIL A falls: Y = 0, expected x*FAIL B falls: Y = 0, expected x*}

test model-dand2-always-x {a model that gives X for every fall in evaluate fails where the other input is low} -setup {
    set strict [file join $repository build test strict_dand2.v]
    brdyn::write_file $strict [string map {{ && B !== 1'b0} {} { && A !== 1'b0} {}} \
        [brdyn::read_file [file join $repository cells br_dand2_f1 br_dand2_f1.v]]]
} -body {
    simulate_model strict_dand2 $strict
} -match glob -result {FAIL A falls, B low: Y = x, expected 0*}

test model-dbuf {br_dbuf_f1's model evaluates, precharges and gives X for a fall in evaluate} -body {
    simulate_model dbuf [file join $repository cells br_dbuf_f1 br_dbuf_f1.v] dbuf_model_tb.v
} -match glob -result {PASS*}

test model-dbuf-no-x {a plain AND of CLK and A fails the same testbench} -setup {
    set plain [file join $repository build test plain_dbuf.v]
    brdyn::write_file $plain [join {
        "module br_dbuf_f1 (A, CLK, Y);"
        "  input A, CLK;"
        "  output Y;"
        "  assign Y = CLK & A;"
        "endmodule" ""} \n]
} -body {
    simulate_model plain_dbuf $plain dbuf_model_tb.v
} -match glob -result {FAIL A falls: Y = 0, expected x*FAIL A rises again: Y = 1, expected x*}

test model-dor2 {br_dor2_f1's model evaluates, precharges, and gives X for a fall in evaluate unless the other input is high} -body {
    simulate_model dor2 [file join $repository cells br_dor2_f1 br_dor2_f1.v] dor2_model_tb.v
} -match glob -result {PASS*}

test model-dor2-no-x {a plain OR model fails the same testbench} -setup {
    set plain [file join $repository build test plain_dor2.v]
    brdyn::write_file $plain [join {
        "module br_dor2_f1 (A, B, CLK, Y);"
        "  input A, B, CLK;"
        "  output Y;"
        "  assign Y = CLK & (A | B);"
        "endmodule" ""} \n]
} -body {
    simulate_model plain_dor2 $plain dor2_model_tb.v
} -match glob -result {FAIL B falls: Y = 0, expected x*FAIL A falls: Y = 0, expected x*FAIL B rises after: Y = 1, expected x*}

test model-dor2-always-x {a model that gives X for every fall in evaluate fails where B still holds Y high} -setup {
    set strict [file join $repository build test strict_dor2.v]
    brdyn::write_file $strict [string map {{ && B !== 1'b1} {} { && A !== 1'b1} {}} \
        [brdyn::read_file [file join $repository cells br_dor2_f1 br_dor2_f1.v]]]
} -body {
    simulate_model strict_dor2 $strict dor2_model_tb.v
} -match glob -result {FAIL A falls, B high: Y = x, expected 1*}

cleanupTests
