#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
foreach part {brdyn views commands ngspice char constraints liberty verilog lef route block sta block_sta} {
    source [file join $here tcl $part.tcl]
}
exit [brdyn::main $argv]
