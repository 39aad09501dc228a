#!/usr/bin/env tclsh
# brdyn command entry: tclsh brdyn.tcl COMMAND [CELL], from the repository root.
set here [file dirname [file normalize [info script]]]
foreach part {brdyn views commands ngspice char constraints liberty verilog} {
    source [file join $here tcl $part.tcl]
}
exit [brdyn::main $argv]
