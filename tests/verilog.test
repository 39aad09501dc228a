source [file join [file dirname [file normalize [info script]]] common.tcl]

# Compiles the cell model with the testbench in a build folder and returns what the simulation printed.
proc simulate_model {name model} {
    global repository
    set folder [file join $repository build test verilog_$name]
    file delete -force $folder
    file mkdir $folder
    set binary [file join $folder tb]
    brdyn::run [file join $folder compile.log] [brdyn::tool iverilog] -o $binary \
        [file join $repository tests cases dand2_model_tb.v] $model
    brdyn::run [file join $folder run.log] [brdyn::tool vvp] $binary
    return [string trim [brdyn::read_file [file join $folder run.log]]]
}

test model-dand2 {br_dand2_f1's model evaluates, precharges and gives X for a fall in evaluate} -body {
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

cleanupTests
