# SIZES
# device  w (um)  l (um)  ng, as in br_dbuf_f1.spice
set sizes {
    pre  0.9  0.13 1
    keep 0.15 0.5  1
    a    0.96 0.13 1
    foot 1.92 0.13 2
    pout 2.24 0.13 2
    nout 0.15 0.13 1
}

# CIRCUIT
# device  row  source and drain nets in chain order  gate net
set circuit {
    a    n {X N1}   A
    foot n {N1 VSS} CLK
    nout n {VSS Y}  X
    pre  p {VDD X}  CLK
    keep p {X VDD}  Y
    pout p {VDD Y}  X
}

# PORTS
# as on the schematic's .subckt line
set ports {A CLK Y VDD VSS}

set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] tcl draw.tcl]
draw::main [file tail $here] $sizes $circuit $ports
quit -noprompt
