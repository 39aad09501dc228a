source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository tcl liberty.tcl]

set netlist [file join $repository block eqsel_r1.v]
set committed_verilog [file join $repository verilog brdyn.v]
set committed_liberty [file join $repository lib brdyn_ss_1p08V_125C.lib]
set kit_folder {$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell}

# CLOCK AND VECTORS
set half_period 20.0            ;# ns, each phase of CLK
set read_delay 1.0              ;# ns after CLK falls: outputs read, next inputs applied
set seed 7

# WORST PATHS
# A stage is a cell, the timing types it takes and the tables whose largest entry it adds; read stands
# for the read delay. Each phase must be longer than every path listed for it. The largest entries sit
# at the slowest input slew and the largest load of the tables, well beyond what the block sees, and
# Liberty points below zero count as zero.
set phase_paths {
    evaluate {
        {
            {br_dbuf_f1 rising_edge cell_rise}
            {br_dand2_f1 combinational cell_rise}
            {br_dor2_f1 combinational cell_rise}
            {br_dand2_f1 combinational cell_rise}
            {br_dand2_f1 combinational cell_rise}
            {br_dand2_f1 combinational cell_rise}
            {sg13g2_inv_1 combinational cell_fall}
            {br_hsinv_1 combinational cell_rise}
            {br_dand2_f1 combinational cell_rise}
            {br_dor2_f1 combinational cell_rise}
            {sg13g2_dlhq_1 setup_falling {rise_constraint fall_constraint}}
        }
        {{br_dbuf_f1 min_pulse_width rise_constraint}}
        {{br_dand2_f1 min_pulse_width rise_constraint}}
        {{br_dor2_f1 min_pulse_width rise_constraint}}
        {{sg13g2_dlhq_1 min_pulse_width rise_constraint}}
    }
    precharge {
        {
            {br_dand2_f1 falling_edge cell_fall}
            {sg13g2_inv_1 combinational cell_rise}
            {br_hsinv_1 combinational cell_fall}
        }
        {
            read
            {sg13g2_dllrq_1 {combinational falling_edge} {cell_rise cell_fall}}
            {br_hsinv_1 combinational {cell_rise cell_fall}}
            {br_dbuf_f1 setup_rising {rise_constraint fall_constraint}}
        }
        {
            read
            {sg13g2_dllrq_1 setup_rising {rise_constraint fall_constraint}}
        }
        {{br_dbuf_f1 min_pulse_width fall_constraint}}
        {{br_dand2_f1 min_pulse_width fall_constraint}}
        {{br_dor2_f1 min_pulse_width fall_constraint}}
        {{sg13g2_dllrq_1 min_pulse_width fall_constraint}}
    }
}

# The largest entry of the named tables over every timing group of a cell with one of the timing types.
proc worst_entry {liberty cell types tables} {
    set worst {}
    foreach pin [brdyn::liberty_groups [brdyn::liberty_cell $liberty $cell] pin] {
        foreach timing [brdyn::liberty_groups [lindex $pin 1] timing] {
            set body [lindex $timing 1]
            set attributes [brdyn::liberty_attributes $body]
            set type combinational
            if {[dict exists $attributes timing_type]} {
                set type [dict get $attributes timing_type]
            }
            if {$type ni $types} {
                continue
            }
            foreach statement [brdyn::liberty_statements $body] {
                lassign $statement kind name arguments inner
                if {$kind ne "group" || $name ni $tables} {
                    continue
                }
                foreach part [brdyn::liberty_statements $inner] {
                    lassign $part part_kind part_name values
                    if {$part_kind ne "complex" || $part_name ne "values"} {
                        continue
                    }
                    foreach row [brdyn::liberty_rows $values "Liberty $cell $type $name values"] {
                        foreach value $row {
                            if {$worst eq "" || $value > $worst} {
                                set worst $value
                            }
                        }
                    }
                }
            }
        }
    }
    if {$worst eq ""} {
        brdyn::fail "Liberty cell $cell has no [join $tables { or }] in [join $types { or }]"
    }
    return $worst
}

# Each phase against its longest path at ss, taken from our Liberty and the kit's.
proc check_phases {} {
    global committed_liberty kit_folder phase_paths half_period read_delay
    set ours [brdyn::read_file $committed_liberty]
    set kit [brdyn::read_file [brdyn::pdk_file "$kit_folder/lib/sg13g2_stdcell_slow_1p08V_125C.lib"]]
    set results {}
    dict for {phase paths} $phase_paths {
        set longest 0.0
        foreach path $paths {
            set total 0.0
            foreach stage $path {
                if {$stage eq "read"} {
                    set total [expr {$total + $read_delay}]
                    continue
                }
                lassign $stage cell types tables
                set liberty [expr {[string match sg13g2_* $cell] ? $kit : $ours}]
                set total [expr {$total + max(0.0, [worst_entry $liberty $cell $types $tables])}]
            }
            set longest [expr {max($longest, $total)}]
        }
        if {$longest < $half_period} {
            lappend results "$phase ok"
        } else {
            lappend results [format "%s path %.3f ns, phase %.3f ns" $phase $longest $half_period]
        }
    }
    return $results
}

# Compiles the testbench with a netlist, the committed models and the kit's Verilog, and returns the
# simulation's verdict lines.
proc simulate_block {name design} {
    global repository committed_verilog kit_folder half_period read_delay seed
    set folder [file join $repository build test block_$name]
    file delete -force $folder
    file mkdir $folder
    set binary [file join $folder tb]
    set kit [list [brdyn::pdk_file "$kit_folder/verilog/sg13g2_stdcell.v"] \
        [brdyn::pdk_file "$kit_folder/verilog/sg13g2_udp.v"]]
    brdyn::run [file join $folder compile.log] [brdyn::tool iverilog] -gspecify -s eqsel_r1_tb -o $binary \
        [file join $repository tests cases eqsel_r1_tb.v] $design $committed_verilog {*}$kit
    brdyn::run [file join $folder run.log] [brdyn::tool vvp] $binary \
        +half=$half_period +read=$read_delay +seed=$seed
    set output [split [brdyn::read_file [file join $folder run.log]] \n]
    return [lsearch -all -inline -regexp $output {^(vectors|PASS|FAIL)}]
}

# A copy of the netlist with one whole line changed, under build/test.
proc altered_netlist {name from to} {
    global repository netlist
    set lines [split [brdyn::read_file $netlist] \n]
    set found [lsearch -all -exact $lines $from]
    if {[llength $found] != 1} {
        error "eqsel_r1.v holds '$from' [llength $found] times"
    }
    set copy [file join $repository build test block_$name eqsel_r1.v]
    brdyn::write_file $copy [join [lreplace $lines $found $found $to] \n]
    return $copy
}

# CLOCK

test block-eqsel-phases {each phase of the test clock is longer than the worst path at ss} -body {
    check_phases
} -result {{evaluate ok} {precharge ok}}

# GATE LEVEL

test block-eqsel-function {eqsel_r1 gives (a == b) ? p : q, eq and done over every vector} -body {
    simulate_block function $netlist
} -result {{vectors 152} PASS}

# Bit 4's a > b term reads the wrong rail of b, so bit 4 reads as unequal whenever b is high there.
test block-eqsel-wrong-rail {a netlist with one wrong wire fails} -body {
    set copy [altered_netlist wrong_rail \
        {  br_dand2_f1 above4 (.A(a_h[4]), .B(b_l[4]), .CLK(CLK), .Y(a_above[4]));} \
        {  br_dand2_f1 above4 (.A(a_h[4]), .B(b_h[4]), .CLK(CLK), .Y(a_above[4]));}]
    lindex [simulate_block wrong_rail_run $copy] end
} -match glob -result {FAIL * of 152 vectors wrong}

cleanupTests
