namespace eval brdyn {
    # CELLS
    # kind static: one input, inverting. kind footed: a clocked domino gate whose data arcs and
    # constraint benches take the other data inputs at the levels where the pin alone decides Y, found
    # from the function (side_states). evaluate lists the inputs held high for the clock arcs and the
    # high phase, the slowest state that discharges X.
    variable char_cells {
        br_hsinv_1  {kind static function "!A" inputs {A} output Y}
        br_dbuf_f1  {kind footed function "CLK&A" clock CLK data {A} evaluate {A} output Y}
        br_dand2_f1 {kind footed function "CLK&A&B" clock CLK data {A B} evaluate {A B} output Y}
        br_dor2_f1  {kind footed function "CLK&(A|B)" clock CLK data {A B} evaluate {A} output Y}
    }

    # GRID
    # Five slews and five loads spread geometrically over the kit's range for sg13g2_and2_1, so that
    # the points crowd where the tables bend, at small slews and loads.
    variable grid_size 5
    variable kit_grid_cell sg13g2_and2_1
    variable kit_lib_folder {$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib}
    variable kit_process_names {tt typ ss slow ff fast}

    # THRESHOLDS, % of VDD
    variable delay_pct 50
    variable slew_low_pct 20
    variable slew_high_pct 80

    # WINDOWS
    # The output must end an event within 5% of its rail; the window is sized from a probe at the
    # largest load, scaled by load, and widened by window_margin.
    variable settle_pct 5
    variable window_base 0.3e-9
    variable window_margin 1.5
    variable probe_window 40e-9
    variable step_most 20e-12

    # clock edge of the data arcs, 20-80% in ns
    variable data_clock_slew 0.05

    # A domino cell's X is held high by the keeper alone when CLK is high and the pull-down is off, so
    # the operating point has a metastable solution beside the held one. Each deck starts the search
    # from X precharged.
    variable dynamic_node X

    # pin capacitance is taken at this grid point (slew index, load index)
    variable capacitance_point {2 0}

    # the Verilog's specify delays come from this corner
    variable verilog_corner tt

    # DATASHEET
    # figures at this grid point (slew index, load index), each delay beside a kit arc read from the
    # kit's Liberty at the same slew and load
    variable report_point {2 2}
    variable kit_arcs {
        br_hsinv_1 {
            static cell_rise "A to Y rising"                  {sg13g2_inv_1 Y A cell_rise}
            static cell_fall "A to Y falling"                 {sg13g2_inv_1 Y A cell_fall}
        }
        br_dbuf_f1 {
            clock cell_rise  "evaluate, CLK rising"           {sg13g2_buf_1 X A cell_rise}
            clock cell_fall  "precharge, CLK falling"         {sg13g2_buf_1 X A cell_fall}
            data:A cell_rise "A rising in evaluate"           {sg13g2_buf_1 X A cell_rise}
        }
        br_dor2_f1 {
            clock cell_rise  "evaluate, CLK rising"           {sg13g2_or2_1 X A cell_rise}
            clock cell_fall  "precharge, CLK falling"         {sg13g2_or2_1 X A cell_fall}
            data:A cell_rise "A rising in evaluate"           {sg13g2_or2_1 X A cell_rise}
            data:B cell_rise "B rising in evaluate"           {sg13g2_or2_1 X B cell_rise}
        }
        br_dand2_f1 {
            clock cell_rise  "evaluate, CLK rising"           {sg13g2_and2_1 X A cell_rise}
            clock cell_fall  "precharge, CLK falling"         {sg13g2_and2_1 X A cell_fall}
            data:A cell_rise "A rising in evaluate"           {sg13g2_and2_1 X A cell_rise}
            data:B cell_rise "B rising in evaluate"           {sg13g2_and2_1 X B cell_rise}
        }
    }
}

# CORNER NAMES

# Voltage and temperature as the kit names its Liberty files (1p20V_25C).
proc brdyn::condition_tag {corner} {
    set numbers [corner $corner]
    set vdd [string map {. p} [format %.2f [dict get $numbers vdd]]]
    set temp [dict get $numbers temp]
    return ${vdd}V_[expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]C
}

proc brdyn::corner_tag {corner} {
    return ${corner}_[condition_tag $corner]
}

proc brdyn::library_file {corner} {
    return [path build lib brdyn_[corner_tag $corner].lib]
}

proc brdyn::char_cell {cell} {
    variable char_cells
    known_cell $cell
    if {![dict exists $char_cells $cell]} {
        fail "char has no arcs defined for $cell"
    }
    return [dict get $char_cells $cell]
}

# FUNCTION

# The value, 0 or 1, of a Liberty function (names, !, &, |, parentheses) with each name at its level in
# levels.
proc brdyn::function_value {function levels} {
    set text ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|\s+|.} $function] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $levels $token]} {
                fail "function '$function' names $token, which has no level"
            }
            append text [expr {[dict get $levels $token] ? 1 : 0}]
        } elseif {$token in {& | ! ( )} || [string is space $token]} {
            append text [string map {& && | ||} $token]
        } else {
            fail "function '$function' holds '$token', which char does not read"
        }
    }
    if {[catch {expr $text} value]} {
        fail "function '$function' does not parse"
    }
    return [expr {$value ? 1 : 0}]
}

# Every state of the other data inputs in which pin alone decides Y while CLK is high, as dicts other ->
# 0 or 1, the states with the fewest inputs high first. A pin that decides Y in no state is an error.
proc brdyn::side_states {info pin} {
    set others [lsearch -all -inline -exact -not [dict get $info data] $pin]
    set states {}
    for {set code 0} {$code < (1 << [llength $others])} {incr code} {
        set levels [dict create [dict get $info clock] 1]
        set index 0
        foreach other $others {
            dict set levels $other [expr {($code >> $index) & 1}]
            incr index
        }
        set function [dict get $info function]
        if {[function_value $function [dict merge $levels [list $pin 1]]]
                && ![function_value $function [dict merge $levels [list $pin 0]]]} {
            set state [dict remove $levels [dict get $info clock]]
            lappend states [list [tcl::mathop::+ 0 {*}[dict values $state]] $state]
        }
    }
    if {[llength $states] == 0} {
        fail "$pin decides Y of '[dict get $info function]' in no state of the other inputs"
    }
    return [lmap entry [lsort -integer -index 0 $states] {lindex $entry 1}]
}

# KIT GRID

proc brdyn::kit_library {corner} {
    variable kit_lib_folder
    variable kit_process_names
    set numbers [corner $corner]
    set process [dict get $numbers process]
    if {![dict exists $kit_process_names $process]} {
        fail "no kit Liberty for process $process"
    }
    set name sg13g2_stdcell_[dict get $kit_process_names $process]_[condition_tag $corner].lib
    return [pdk_file $kit_lib_folder/$name]
}

# Slews (ns) and loads (pF) of the cell_rise table of the kit cell's first arc.
proc brdyn::kit_index {corner cell} {
    set text [read_file [kit_library $corner]]
    foreach arc [liberty_arcs $text $cell] {
        if {"cell_rise" ni [dict get $arc tables]} {
            continue
        }
        set table [liberty_table $text $cell [dict get $arc pin] [dict get $arc related] \
            [dict get $arc timing_type] cell_rise]
        return [list [dict get $table index_1] [dict get $table index_2]]
    }
    fail "the kit's $cell has no cell_rise table at $corner"
}

# Constraint tables take the grid's fastest and slowest slew.
proc brdyn::constraint_slews {grid} {
    return [list [lindex $grid 0 0] [lindex $grid 0 end]]
}

proc brdyn::spread {least most count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set value [expr {$least * pow($most / $least, double($i) / ($count - 1))}]
        lappend values [format %.4g $value]
    }
    return $values
}

# Our grid for a corner: {slews loads}, in ns and pF.
proc brdyn::char_grid {corner} {
    variable grid_size
    variable kit_grid_cell
    lassign [kit_index $corner $kit_grid_cell] slews loads
    set slews [lsort -real $slews]
    set loads [lsort -real $loads]
    if {[lindex $slews 0] <= 0 || [lindex $loads 0] <= 0} {
        fail "the kit's $kit_grid_cell index at $corner starts at zero or below"
    }
    return [list [spread [lindex $slews 0] [lindex $slews end] $grid_size] \
        [spread [lindex $loads 0] [lindex $loads end] $grid_size]]
}

# SOURCES

# An input as a PWL of three edges: level v0, then an edge at t1 of full ramp r1 to v1, at t2 of r2 to
# v2 and at t3 of r3 to v3. A steady source keeps its level through edges at 1, 2 and 3 ns; a pulse
# keeps its last level through a third edge a second after its second.
proc brdyn::steady {level} {
    return [dict create v0 $level v1 $level v2 $level v3 $level t1 1e-9 r1 1e-12 t2 2e-9 r2 1e-12 \
        t3 3e-9 r3 1e-12]
}

proc brdyn::pulse {from to t1 r1 t2 r2} {
    return [dict create v0 $from v1 $to v2 $from v3 $from t1 $t1 r1 $r1 t2 $t2 r2 $r2 \
        t3 [expr {$t2 + $r2 + 1.0}] r3 1e-12]
}

# A straight ramp whose 20-80% time is the slew, as the Liberty header states.
proc brdyn::ramp {slew_ns} {
    variable slew_low_pct
    variable slew_high_pct
    return [expr {$slew_ns * 1e-9 * 100.0 / ($slew_high_pct - $slew_low_pct)}]
}

proc brdyn::source_params {pin source} {
    set node [string tolower $pin]
    return [lmap key {v0 v1 v2 v3 t1 r1 t2 r2 t3 r3} {
        format "${node}_$key=%.6g" [dict get $source $key]
    }]
}

# MEASURES

proc brdyn::level {vdd pct} {
    return [format %.6g [expr {$vdd * $pct / 100.0}]]
}

# Delay and 20-80% transition of an output edge caused by an input edge that starts at from.
proc brdyn::edge_measures {vdd name input in_edge out_edge from} {
    variable delay_pct
    variable slew_low_pct
    variable slew_high_pct
    set half [level $vdd $delay_pct]
    set first [level $vdd [expr {$out_edge eq "rise" ? $slew_low_pct : $slew_high_pct}]]
    set second [level $vdd [expr {$out_edge eq "rise" ? $slew_high_pct : $slew_low_pct}]]
    set td [format %.6g $from]
    return [list \
        "meas tran d_$name trig v($input) val=$half td=$td $in_edge=1 targ v(y) val=$half td=$td $out_edge=1" \
        "meas tran s_$name trig v(y) val=$first td=$td $out_edge=1 targ v(y) val=$second td=$td $out_edge=1"]
}

# Charge drawn from a source over a window, in coulomb as ngspice integrates it.
proc brdyn::charge_measure {name source from to} {
    return [format "meas tran %s integ i(%s) from=%.6g to=%.6g" $name $source $from $to]
}

proc brdyn::end_measure {name at} {
    return [format "meas tran %s find v(y) at=%.6g" $name $at]
}

# WINDOWS

# Length of an output event after its input edge starts: the ramp, a base and the probe's settling
# time scaled to the load.
proc brdyn::window {ramp load settle cmax} {
    variable window_base
    variable window_margin
    return [expr {$ramp + $window_base + $window_margin * $settle * $load / $cmax}]
}

# Largest step: a tenth of the fastest output edge the point can have. No input ramp gives Y a faster
# edge than the probe's fastest input does into the same load, taken as 0.4 of the probe's settling time
# scaled to the load and never under 10 ps. The ramp sets no bound of its own, because the foot and the
# high-skew inverter have gain: br_dand2_f1's Y still rises in 50 ps behind a 4.2 ns CLK ramp, and a
# 20 ps step read that edge as 53 ps.
proc brdyn::largest_step {load cmax settles} {
    variable step_most
    set fastest [tcl::mathfunc::min {*}[lmap settle $settles {
        expr {max(0.4 * $settle * $load / $cmax, 10e-12)}
    }]]
    return [expr {min($step_most, $fastest / 10.0)}]
}

# POINTS
# A point is a dict: name, sources (pin -> PWL), load (F), stop, step, measures.

proc brdyn::point_inputs {info} {
    if {[dict get $info kind] eq "static"} {
        return [dict get $info inputs]
    }
    return [concat [dict get $info data] [list [dict get $info clock]]]
}

# Data inputs of a footed cell at their evaluate state: the evaluate inputs high, the rest low.
proc brdyn::evaluate_sources {info vdd} {
    set sources [dict create]
    foreach pin [dict get $info data] {
        dict set sources $pin [steady [expr {$pin in [dict get $info evaluate] ? $vdd : 0}]]
    }
    return $sources
}

# Clock arcs of a footed cell: CLK rises with the evaluate inputs high and the rest low, and falls once
# Y has risen.
proc brdyn::clock_point {info vdd name slew load settle} {
    set clock [dict get $info clock]
    set ramp [ramp $slew]
    set t1 50e-12
    set rise_window [window $ramp $load [dict get $settle rise] [dict get $settle cmax]]
    set fall_window [window $ramp $load [dict get $settle fall] [dict get $settle cmax]]
    set t2 [expr {$t1 + $rise_window}]
    set stop [expr {$t2 + $fall_window}]
    set sources [evaluate_sources $info $vdd]
    dict set sources $clock [pulse 0 $vdd $t1 $ramp $t2 $ramp]
    set node [string tolower $clock]
    set measures [concat \
        [edge_measures $vdd rise $node rise rise $t1] \
        [edge_measures $vdd fall $node fall fall $t2] \
        [list [charge_measure e_rise vdd $t1 $t2] [charge_measure e_fall vdd $t2 $stop] \
            [charge_measure q_rise v$node $t1 $t2] [charge_measure q_fall v$node $t2 $stop] \
            [end_measure y_rise $t2] [end_measure y_fall $stop]]]
    return [dict create name $name sources $sources load $load stop $stop \
        step [largest_step $load [dict get $settle cmax] [dict values [dict filter $settle key rise fall]]] \
        measures $measures windows [list rise [expr {$t2 - $t1}] fall [expr {$stop - $t2}]]]
}

# A data arc of a footed cell: CLK is already high, the pin rises with the other inputs at their side
# level (the first of side_states), CLK falls once Y has risen, and the pin falls again once precharge
# is over.
proc brdyn::data_point {info vdd pin name slew load settle} {
    variable data_clock_slew
    set clock [dict get $info clock]
    set ramp [ramp $slew]
    set clock_ramp [ramp $data_clock_slew]
    set cmax [dict get $settle cmax]
    set clock_rise 50e-12
    set t1 [expr {$clock_rise + $clock_ramp + 100e-12}]
    set rise_window [window $ramp $load [dict get $settle rise] $cmax]
    set clock_fall [expr {$t1 + $rise_window}]
    set t2 [expr {$clock_fall + [window $clock_ramp $load [dict get $settle fall] $cmax]}]
    set stop [expr {$t2 + $ramp + 100e-12}]
    set sources [dict create $clock [pulse 0 $vdd $clock_rise $clock_ramp $clock_fall $clock_ramp]]
    dict for {other level} [lindex [side_states $info $pin] 0] {
        dict set sources $other [steady [expr {$level ? $vdd : 0}]]
    }
    dict set sources $pin [pulse 0 $vdd $t1 $ramp $t2 $ramp]
    set node [string tolower $pin]
    set measures [concat \
        [edge_measures $vdd rise $node rise rise $t1] \
        [list [charge_measure e_rise vdd $t1 $clock_fall] \
            [charge_measure q_rise v$node $t1 $clock_fall] [charge_measure q_fall v$node $t2 $stop] \
            [end_measure y_rise $clock_fall]]]
    return [dict create name $name sources $sources load $load stop $stop \
        step [largest_step $load $cmax [list [dict get $settle rise]]] measures $measures \
        windows [list rise [expr {$clock_fall - $t1}]]]
}

# An inverting static cell: the input rises (Y falls), then falls once Y has settled (Y rises).
proc brdyn::static_point {info vdd name slew load settle} {
    set pin [lindex [dict get $info inputs] 0]
    set ramp [ramp $slew]
    set cmax [dict get $settle cmax]
    set t1 50e-12
    set fall_window [window $ramp $load [dict get $settle fall] $cmax]
    set rise_window [window $ramp $load [dict get $settle rise] $cmax]
    set t2 [expr {$t1 + $fall_window}]
    set stop [expr {$t2 + $rise_window}]
    set node [string tolower $pin]
    set measures [concat \
        [edge_measures $vdd fall $node rise fall $t1] \
        [edge_measures $vdd rise $node fall rise $t2] \
        [list [charge_measure e_fall vdd $t1 $t2] [charge_measure e_rise vdd $t2 $stop] \
            [charge_measure q_rise v$node $t1 $t2] [charge_measure q_fall v$node $t2 $stop] \
            [end_measure y_fall $t2] [end_measure y_rise $stop]]]
    return [dict create name $name sources [dict create $pin [pulse 0 $vdd $t1 $ramp $t2 $ramp]] \
        load $load stop $stop step [largest_step $load $cmax [dict values [dict filter $settle key rise fall]]] \
        measures $measures windows [list fall $fall_window rise $rise_window]]
}

# The probe: the fastest edge into the largest load (F) with long windows, to time how long Y takes
# to settle within settle_pct of its rail after each edge.
proc brdyn::probe_point {info vdd slew load} {
    variable probe_window
    variable settle_pct
    set long [dict create rise $probe_window fall $probe_window cmax $load]
    if {[dict get $info kind] eq "static"} {
        set point [static_point $info $vdd probe $slew $load $long]
        set input [string tolower [lindex [dict get $info inputs] 0]]
        set causes {rise fall fall rise}
    } else {
        set point [clock_point $info $vdd probe $slew $load $long]
        set input [string tolower [dict get $info clock]]
        set causes {rise rise fall fall}
    }
    set half [level $vdd 50]
    set measures {}
    foreach {out in_edge} $causes {
        set target [level $vdd [expr {$out eq "rise" ? 100 - $settle_pct : $settle_pct}]]
        lappend measures "meas tran settle_$out trig v($input) val=$half $in_edge=1 targ v(y) val=$target $out=1"
    }
    dict set point measures $measures
    dict set point step 20e-12
    return $point
}

# Leakage states: every input combination, as the DC levels of the sources.
proc brdyn::leakage_states {info} {
    set pins [point_inputs $info]
    set states {}
    for {set code 0} {$code < (1 << [llength $pins])} {incr code} {
        set state {}
        set bit [llength $pins]
        foreach pin $pins {
            incr bit -1
            dict set state $pin [expr {($code >> $bit) & 1}]
        }
        lappend states $state
    }
    return $states
}

proc brdyn::state_name {state} {
    return [join [lmap {pin value} $state {expr {$value ? $pin : "!$pin"}}] &]
}

# DECK

proc brdyn::subckt_ports {netlist cell} {
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" [read_file $netlist] -> ports]} {
        fail "[relative $netlist] has no .subckt $cell"
    }
    return $ports
}

proc brdyn::char_deck {cell info netlist vdd} {
    set nodes [lmap port [subckt_ports $netlist $cell] {
        switch -- $port {
            VDD {string cat vdd}
            VSS {string cat 0}
            default {string tolower $port}
        }
    }]
    set lines [list "char $cell" ".include corner.inc" ".include [list $netlist]" ""]
    lappend lines "* SOURCES, three edges each; every point sets them with alterparam"
    lappend lines ".param cload=1f"
    foreach pin [point_inputs $info] {
        set node [string tolower $pin]
        lappend lines ".param [join [source_params $pin [steady 0]] { }]"
        lappend lines [format "V%s %s 0 PWL(0 {%s_v0} {%s_t1} {%s_v0} {%s_t1+%s_r1} {%s_v1} {%s_t2} {%s_v1} {%s_t2+%s_r2} {%s_v2} {%s_t3} {%s_v2} {%s_t3+%s_r3} {%s_v3})" \
            $node $node {*}[lrepeat 16 $node]]
    }
    lappend lines "VDD vdd 0 {vdd}" "" "* CELL" "XDUT [join $nodes { }] $cell" "CL y 0 {cload}"
    if {[dict get $info kind] eq "footed"} {
        variable dynamic_node
        lappend lines [format ".nodeset v(xdut.%s)=%g" [string tolower $dynamic_node] $vdd]
    }
    lappend lines ""
    return $lines
}

proc brdyn::point_control {point} {
    set lines [list "echo \"== point [dict get $point name]\""]
    foreach pin [dict keys [dict get $point sources]] {
        foreach param [source_params $pin [dict get $point sources $pin]] {
            lappend lines "alterparam $param"
        }
    }
    lappend lines [format "alterparam cload=%.6g" [dict get $point load]] reset

    # a step past the stop, so that the last window's end can be found
    set step [dict get $point step]
    lappend lines [format "tran %.4g %.6g 0 %.4g" [expr {min(1e-12, $step)}] \
        [expr {[dict get $point stop] + $step}] $step]
    return [concat $lines [dict get $point measures]]
}

# Leakage power of a state from every source, the inputs' gate current included, in W.
proc brdyn::state_control {info state name vdd} {
    set lines [list "echo \"== point $name\""]
    set terms [list "vdd#branch * $vdd"]
    foreach pin [point_inputs $info] {
        set node [string tolower $pin]
        set level [expr {[dict get $state $pin] ? $vdd : 0}]
        lappend lines "alterparam ${node}_v0=$level"
        if {$level != 0} {
            lappend terms "v$node#branch * $level"
        }
    }
    lappend lines reset op "let leak = -1 * ([join $terms { + }])" "print leak"
    return $lines
}

# RUN

# Runs NAME.sp in the folder, so that ngspice logs to NAME.log, and returns the measured blocks.
proc brdyn::run_deck {folder name deck} {
    set file [file join $folder $name.sp]
    write_file $file [join [concat $deck [list ".end"]] \n]\n
    return [measure_blocks [ngspice $folder $file]]
}

proc brdyn::control {lines} {
    return [concat [list .control "set num_threads=1"] $lines [list .endc]]
}

# A measured value, which must be there and be a number.
proc brdyn::figure {blocks point name where} {
    if {![dict exists $blocks $point]} {
        fail "no result for point $point in $where"
    }
    set value [measured [dict get $blocks $point] $name $where]
    if {$value eq "failed"} {
        fail "measure $name of point $point failed in $where"
    }
    return $value
}

# Settling times of Y at the largest load, from the probe deck.
proc brdyn::probe {folder cell info netlist vdd slew load} {
    set point [probe_point $info $vdd $slew $load]
    set deck [concat [char_deck $cell $info $netlist $vdd] [control [point_control $point]]]
    return [probe_settle [run_deck $folder probe $deck] $load [relative [file join $folder probe.log]]]
}

proc brdyn::probe_settle {blocks load where} {
    set settle [dict create cmax $load]
    foreach edge {rise fall} {
        dict set settle $edge [figure $blocks probe settle_$edge $where]
    }
    return $settle
}

# The points of every arc of a cell over the grid.
proc brdyn::char_points {info vdd grid settle} {
    lassign $grid slews loads
    set points {}
    foreach arc [arc_names $info] {
        set i 0
        foreach slew $slews {
            set j 0
            foreach load $loads {
                set name $arc/$i/$j
                set farad [expr {$load * 1e-12}]
                switch -glob -- $arc {
                    static {lappend points [static_point $info $vdd $name $slew $farad $settle]}
                    clock {lappend points [clock_point $info $vdd $name $slew $farad $settle]}
                    data:* {
                        lappend points [data_point $info $vdd [string range $arc 5 end] $name $slew $farad $settle]
                    }
                }
                incr j
            }
            incr i
        }
    }
    return $points
}

proc brdyn::arc_names {info} {
    if {[dict get $info kind] eq "static"} {
        return static
    }
    return [concat clock [lmap pin [dict get $info data] {string cat data:$pin}]]
}

# RESULTS

proc brdyn::lef_area {cell} {
    set lef [path build lef $cell.lef]
    if {![file readable $lef]} {
        fail "no LEF build/lef/$cell.lef (run views $cell first)"
    }
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [read_file $lef] -> width height]
            || ![is_number $width] || ![is_number $height]} {
        fail "build/lef/$cell.lef has no readable SIZE"
    }
    return [format %.4f [expr {$width * $height}]]
}

# Y must end each event within settle_pct of its rail, or the window was too short for the point.
proc brdyn::check_settled {blocks point vdd where} {
    variable settle_pct
    foreach {name rail} {y_rise 1 y_fall 0} {
        if {![dict exists $blocks [dict get $point name] $name]} {
            continue
        }
        set value [figure $blocks [dict get $point name] $name $where]
        if {abs($value - $rail * $vdd) > $vdd * $settle_pct / 100.0} {
            fail "Y ends at $value V, not within $settle_pct% of [expr {$rail ? {VDD} : {VSS}}], in the\
                    [string map {y_ {}} $name] window of point [dict get $point name] ($where)"
        }
    }
}

# Tables of one corner: arc -> quantity -> rows (slew) of columns (load), in ns and pJ; pin
# capacitances in pF; leakage by state in pW.
proc brdyn::char_results {info vdd grid points states blocks where} {
    variable capacitance_point
    lassign $grid slews loads
    set leakages [dict create]
    set index 0
    foreach state $states {
        set watts [figure $blocks leak/$index leak $where]
        dict set leakages [state_name $state] [expr {$watts * 1e12}]
        incr index
    }
    set leak_mean [expr {[tcl::mathop::+ {*}[dict values $leakages]] / [dict size $leakages] * 1e-12}]

    set tables [dict create]
    set capacitance [dict create]
    foreach point $points {
        set name [dict get $point name]
        lassign [split $name /] arc i j
        check_settled $blocks $point $vdd $where
        set load [dict get $point load]
        foreach edge {rise fall} {
            if {![dict exists $point windows $edge]} {
                continue
            }
            set delay [figure $blocks $name d_$edge $where]
            set slew [figure $blocks $name s_$edge $where]
            set charge [figure $blocks $name e_$edge $where]
            set energy [expr {-$charge * $vdd - $leak_mean * [dict get $point windows $edge]}]
            if {$edge eq "rise"} {
                set energy [expr {$energy - $load * $vdd * $vdd}]
            }
            dict lappend tables [list $arc cell_$edge $i] [expr {$delay * 1e9}]
            dict lappend tables [list $arc ${edge}_transition $i] [expr {$slew * 1e9}]
            dict lappend tables [list $arc ${edge}_power $i] [expr {$energy * 1e12}]
        }
        if {"$i $j" eq $capacitance_point} {
            set pin [point_pin $arc $info]
            foreach edge {rise fall} {
                set charge [figure $blocks $name q_$edge $where]
                dict set capacitance $pin $edge [expr {abs($charge) / $vdd * 1e12}]
            }
        }
    }

    # rows by slew, in order
    set shaped [dict create]
    foreach key [lsort -index 2 -integer [dict keys $tables]] {
        lassign $key arc quantity i
        dict update shaped $arc quantities {
            dict lappend quantities $quantity [dict get $tables $key]
        }
    }
    return [dict create tables $shaped capacitance $capacitance leakage $leakages]
}

proc brdyn::point_pin {arc info} {
    switch -glob -- $arc {
        static {return [lindex [dict get $info inputs] 0]}
        clock {return [dict get $info clock]}
        data:* {return [string range $arc 5 end]}
    }
}

# LIBERTY

proc brdyn::number_list {values} {
    return [join [lmap value $values {format %.5g $value}] ", "]
}

proc brdyn::table_lines {indent name template grid rows} {
    lassign $grid slews loads
    set pad [string repeat " " $indent]
    set lines [list "$pad$name ($template) \{" \
        "$pad  index_1 (\"[number_list $slews]\");" \
        "$pad  index_2 (\"[number_list $loads]\");" \
        "$pad  values ( \\"]
    set last [expr {[llength $rows] - 1}]
    set index 0
    foreach row $rows {
        lappend lines "$pad    \"[number_list $row]\"[expr {$index < $last ? ", \\" : " \\"}]"
        incr index
    }
    lappend lines "$pad  );" "$pad\}"
    return $lines
}

proc brdyn::pin_lines {pin capacitance clock {timing {}}} {
    set rise [dict get $capacitance $pin rise]
    set fall [dict get $capacitance $pin fall]
    set lines [list "    pin ($pin) \{" "      direction : input;"]
    if {$clock} {
        lappend lines "      clock : true;"
    }
    lappend lines [format "      capacitance : %.5g;" [expr {($rise + $fall) / 2.0}]] \
        [format "      rise_capacitance : %.5g;" $rise] [format "      fall_capacitance : %.5g;" $fall] \
        {*}$timing "    \}"
    return $lines
}

# Constraint tables: data slew by CLK slew, or CLK slew alone for the widths.
proc brdyn::constraint_table_lines {name slews rows} {
    set lines [list "        $name ([expr {[llength $rows] == 1 ? "width_2" : "constraint_2x2"}]) \{" \
        "          index_1 (\"[number_list $slews]\");"]
    if {[llength $rows] > 1} {
        lappend lines "          index_2 (\"[number_list $slews]\");"
    }
    set values [lmap row $rows {string cat \" [number_list $row] \"}]
    lappend lines "          values ([join $values {, }]);" "        \}"
    return $lines
}

# The constraint groups of a data pin, or the width group of CLK.
proc brdyn::constraint_lines {info constraints pin} {
    set slews [dict get $info constraint_slews]
    set clock [dict get $info clock]
    set lines {}
    if {$pin eq $clock} {
        lappend lines "      timing () \{" "        related_pin : \"$clock\";" "        timing_type : min_pulse_width;"
        foreach {kind table} {width_high rise_constraint width_low fall_constraint} {
            lappend lines {*}[constraint_table_lines $table $slews [constraint_rows $constraints $kind $clock]]
        }
        return [lappend lines "      \}"]
    }
    foreach {kind table} {setup_rising fall_constraint hold_falling fall_constraint setup_falling rise_constraint} {
        lappend lines "      timing () \{" "        related_pin : \"$clock\";" "        timing_type : $kind;" \
            {*}[constraint_table_lines $table $slews [constraint_rows $constraints $kind $pin]] "      \}"
    }
    return $lines
}

# One timing group, and its tables of the arc in the given order.
proc brdyn::timing_lines {related attributes tables grid quantities} {
    set lines [list "      timing () \{" "        related_pin : \"$related\";"]
    foreach {key value} $attributes {
        lappend lines "        $key : $value;"
    }
    foreach quantity $quantities {
        lappend lines {*}[table_lines 8 $quantity delay_5x5 $grid [dict get $tables $quantity]]
    }
    lappend lines "      \}"
    return $lines
}

proc brdyn::power_lines {related tables grid quantities} {
    set lines [list "      internal_power () \{" "        related_pin : \"$related\";"]
    foreach quantity $quantities {
        lappend lines {*}[table_lines 8 $quantity energy_5x5 $grid [dict get $tables $quantity]]
    }
    lappend lines "      \}"
    return $lines
}

proc brdyn::cell_group {cell info grid results} {
    set tables [dict get $results tables]
    set capacitance [dict get $results capacitance]
    set leakages [dict get $results leakage]
    set mean [expr {[tcl::mathop::+ {*}[dict values $leakages]] / [dict size $leakages]}]
    set lines [list "  cell ($cell) \{" "    area : [lef_area $cell];" \
        [format "    cell_leakage_power : %.5g;" $mean]]
    dict for {state value} $leakages {
        lappend lines "    leakage_power () \{" [format "      value : %.5g;" $value] \
            "      when : \"$state\";" "    \}"
    }

    set output [dict get $info output]
    if {[dict get $info kind] eq "static"} {
        set pin [lindex [dict get $info inputs] 0]
        lappend lines {*}[pin_lines $pin $capacitance 0]
        set arc [dict get $tables static]
        set timing [timing_lines $pin {timing_sense negative_unate timing_type combinational} $arc $grid \
            {cell_rise rise_transition cell_fall fall_transition}]
        set power [power_lines $pin $arc $grid {rise_power fall_power}]
    } else {
        set clock [dict get $info clock]
        set constraints [dict get $results constraints]
        foreach pin [dict get $info data] {
            lappend lines {*}[pin_lines $pin $capacitance 0 [constraint_lines $info $constraints $pin]]
        }
        lappend lines {*}[pin_lines $clock $capacitance 1 [constraint_lines $info $constraints $clock]]
        set arc [dict get $tables clock]
        set timing [concat \
            [timing_lines $clock {timing_type rising_edge} $arc $grid {cell_rise rise_transition}] \
            [timing_lines $clock {timing_type falling_edge} $arc $grid {cell_fall fall_transition}]]
        set power [power_lines $clock $arc $grid {rise_power fall_power}]
        foreach pin [dict get $info data] {
            set arc [dict get $tables data:$pin]
            lappend timing {*}[timing_lines $pin {timing_sense positive_unate timing_type combinational} \
                $arc $grid {cell_rise rise_transition}]
            lappend power {*}[power_lines $pin $arc $grid {rise_power}]
        }
    }
    lassign $grid slews loads
    lappend lines "    pin ($output) \{" "      direction : output;" \
        "      function : \"[dict get $info function]\";" \
        "      max_capacitance : [lindex $loads end];" {*}$timing {*}$power "    \}" "  \}"
    return [join $lines \n]\n
}

proc brdyn::library_header {corner grid} {
    variable delay_pct
    variable slew_low_pct
    variable slew_high_pct
    set numbers [corner $corner]
    set tag [corner_tag $corner]
    lassign $grid slews loads
    set lines [list "library (brdyn_$tag) \{" \
        "  /* Generated by tclsh brdyn.tcl char from the netlists of signoff extract. */" \
        "  /* Inputs are driven by a straight ramp from rail to rail whose 20-80% time is the slew. */" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  current_unit : \"1uA\";" \
        "  capacitive_load_unit (1,pf);" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  default_cell_leakage_power : 0;" \
        "  default_max_transition : [lindex $slews end];"]
    foreach edge {rise fall} {
        lappend lines "  input_threshold_pct_$edge : $delay_pct;" "  output_threshold_pct_$edge : $delay_pct;" \
            "  slew_lower_threshold_pct_$edge : $slew_low_pct;" "  slew_upper_threshold_pct_$edge : $slew_high_pct;"
    }
    lappend lines "  slew_derate_from_library : 1;" \
        "  nom_process : 1;" \
        "  nom_temperature : [dict get $numbers temp];" \
        "  nom_voltage : [dict get $numbers vdd];" \
        "  operating_conditions ($tag) \{" \
        "    process : 1;" \
        "    temperature : [dict get $numbers temp];" \
        "    voltage : [dict get $numbers vdd];" \
        "  \}" \
        "  default_operating_conditions : $tag;"
    foreach {group name} {lu_table_template delay_5x5 power_lut_template energy_5x5} {
        set first [expr {$group eq "lu_table_template" ? "input_net_transition" : "input_transition_time"}]
        lappend lines "  $group ($name) \{" "    variable_1 : $first;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 (\"[number_list $slews]\");" \
            "    index_2 (\"[number_list $loads]\");" "  \}"
    }
    set ends [number_list [constraint_slews $grid]]
    lappend lines "  lu_table_template (constraint_2x2) \{" "    variable_1 : constrained_pin_transition;" \
        "    variable_2 : related_pin_transition;" "    index_1 (\"$ends\");" "    index_2 (\"$ends\");" "  \}" \
        "  lu_table_template (width_2) \{" "    variable_1 : constrained_pin_transition;" \
        "    index_1 (\"$ends\");" "  \}"
    return [join $lines \n]\n
}

# DATASHEET REPORT

# The cell's figures at the report point, with the kit's delay at the same slew and load.
proc brdyn::char_report {cell corner grid results} {
    variable report_point
    variable kit_arcs
    lassign $report_point i j
    lassign $grid slews loads
    set slew [lindex $slews $i]
    set load [lindex $loads $j]
    set tables [dict get $results tables]
    set kit [read_file [kit_library $corner]]
    set lines [list "$cell at $corner, input slew $slew ns, load $load pF" \
        [format "%-28s %9s %9s   %s" arc ps "kit ps" "kit arc"]]
    foreach {arc quantity label reference} [dict get $kit_arcs $cell] {
        set ours [expr {[lindex [dict get $tables $arc $quantity] $i $j] * 1000}]
        lassign $reference kit_cell pin related table
        set entry [liberty_table $kit $kit_cell $pin $related "" $table]
        set theirs [expr {[liberty_interpolate $entry $slew $load "$kit_cell $related $table"] * 1000}]
        lappend lines [format "%-28s %9.1f %9.1f   %s %s to %s %s" $label $ours $theirs $kit_cell $related $pin \
            [string map {cell_ {}} $table]]
    }
    foreach {arc quantities} $tables {
        foreach quantity {rise_power fall_power} {
            if {[dict exists $quantities $quantity]} {
                lappend lines [format "energy %-21s %9.2f fJ" "$arc $quantity" \
                    [expr {[lindex [dict get $quantities $quantity] $i $j] * 1000}]]
            }
        }
    }
    dict for {pin edges} [dict get $results capacitance] {
        lappend lines [format "capacitance %-16s %9.2f fF rising, %.2f fF falling" $pin \
            [expr {[dict get $edges rise] * 1000}] [expr {[dict get $edges fall] * 1000}]]
    }
    set constraints [dict get $results constraints]
    if {[dict size $constraints] > 0} {
        lassign [constraint_slews $grid] fast slow
        lappend lines "constraint, ps, at data by CLK slew $fast/$fast $fast/$slow $slow/$fast $slow/$slow ns (widths: CLK slew $fast $slow ns)"
        dict for {kind pins} $constraints {
            dict for {pin rows} $pins {
                set values [lmap value [concat {*}[constraint_rows $constraints $kind $pin]] {format %7.1f [expr {$value * 1000}]}]
                lappend lines [format "constraint %-17s %s" "$kind $pin" [join $values " "]]
            }
        }
    }
    set leakages [dict get $results leakage]
    set states [lsort -real -stride 2 -index 1 $leakages]
    lappend lines [format "leakage %-20s %9.1f pW mean, %.1f (%s) to %.1f (%s)" "" \
        [expr {[tcl::mathop::+ {*}[dict values $leakages]] / [dict size $leakages]}] \
        [lindex $states 1] [lindex $states 0] [lindex $states end] [lindex $states end-1]]
    return [join $lines \n]\n
}

# CHAR

proc brdyn::char_folder {cell corner} {
    return [path build char $cell $corner]
}

# One cell at one corner in one ngspice session, after the probe; writes the cell's Liberty group
# and its count of transients and seconds into the run folder.
proc brdyn::char_corner {cell corner} {
    set info [char_cell $cell]
    set netlist [path build extracted $cell.spice]
    if {![file readable $netlist]} {
        fail "no extracted netlist build/extracted/$cell.spice (run views $cell first)"
    }
    tool ngspice
    set numbers [corner $corner]
    set vdd [dict get $numbers vdd]
    set grid [char_grid $corner]
    lassign $grid slews loads
    set folder [fresh_folder char $cell $corner]
    spice_folder $folder $corner
    set start [clock milliseconds]

    set settle [probe $folder $cell $info $netlist $vdd [lindex $slews 0] [expr {[lindex $loads end] * 1e-12}]]
    set constraints {}
    set searched 0
    if {[dict get $info kind] eq "footed"} {
        set info [constraint_info $info $grid]
        lassign [char_constraints $folder $cell $info $netlist $vdd] constraints searched
    }
    set points [char_points $info $vdd $grid $settle]
    set states [leakage_states $info]
    set lines {}
    foreach point $points {
        lappend lines {*}[point_control $point]
    }
    set index 0
    foreach state $states {
        lappend lines {*}[state_control $info $state leak/$index $vdd]
        incr index
    }
    set blocks [run_deck $folder char [concat [char_deck $cell $info $netlist $vdd] [control $lines]]]
    set where [relative [file join $folder char.log]]
    set results [char_results $info $vdd $grid $points $states $blocks $where]
    dict set results constraints $constraints

    write_file [file join $folder $cell.lib] [cell_group $cell $info $grid $results]
    write_file [file join $folder report.txt] [char_report $cell $corner $grid $results]
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    set transients [expr {[llength $points] + 1 + $searched}]
    write_file [file join $folder count] "transients $transients seconds $seconds\n"
    say "char $cell $corner: $transients transients in $seconds s"
}

# Liberty of a corner from every listed cell that has been characterised there.
proc brdyn::assemble_library {corner} {
    set grid [char_grid $corner]
    set text [library_header $corner $grid]
    set report ""
    set missing {}
    foreach cell [library_cells] {
        set part [file join [char_folder $cell $corner] $cell.lib]
        set figures [file join [char_folder $cell $corner] report.txt]
        if {![file readable $part] || ![file readable $figures]} {
            lappend missing $cell
            continue
        }
        append text [read_file $part]
        append report [read_file $figures] \n
    }
    append text "\}\n"
    set file [library_file $corner]
    write_file $file $text
    write_file [path build char report_$corner.txt] $report
    if {[llength $missing] > 0} {
        say "char: [relative $file] lacks [join $missing {, }], not characterised at $corner"
    } else {
        say "char: [relative $file]"
    }
    return $missing
}

# Verilog of every listed cell, with specify delays from the typical Liberty.
proc brdyn::write_verilog {} {
    variable verilog_corner
    set library [library_file $verilog_corner]
    if {![file readable $library]} {
        fail "no $verilog_corner Liberty [relative $library] for the specify delays"
    }
    set file [path build verilog brdyn.v]
    assemble_verilog [library_cells] $library $file
    check_specify $file $library
    say "char: [relative $file]"
}

proc brdyn::parse_corners {text} {
    set corners [split $text ,]
    if {[llength $corners] == 0 || "" in $corners} {
        fail "bad corner list '$text'"
    }
    foreach corner $corners {
        corner $corner
    }
    return $corners
}

proc brdyn::command_char {cell args} {
    set corners [dict keys [corners]]
    set assemble 1
    foreach {option value} $args {
        switch -- $option {
            -corners {set corners [parse_corners $value]}
            -assemble {
                if {![string is boolean -strict $value]} {
                    fail "-assemble takes 1 or 0, not '$value'"
                }
                set assemble [string is true $value]
            }
            default {fail "unknown option '$option' (char CELL \[-corners tt,ss\])"}
        }
    }
    if {[llength $args] % 2} {
        fail "option [lindex $args end] has no value"
    }
    char_cell $cell
    foreach corner $corners {
        char_corner $cell $corner
    }
    if {!$assemble} {
        return 0
    }
    set complete 1
    foreach corner $corners {
        if {[llength [assemble_library $corner]] > 0} {
            set complete 0
        }
    }
    variable verilog_corner
    if {$complete && $verilog_corner in $corners} {
        write_verilog
    }
    return 0
}
