source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository tcl lef.tcl]

# LIBRARY AND KIT

test lef-landing-committed {every signal pin of the committed LEFs holds a clear Via1 landing} -body {
    set failures {}
    foreach cell [brdyn::library_cells] {
        lappend failures {*}[brdyn::landing_failures [brdyn::path lef $cell.lef] $cell]
    }
    join $failures \n
} -result {}

test lef-landing-kit {the kit's input pads hold the landing as the rule is written} -body {
    set kit [brdyn::pdk_file {$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef}]
    brdyn::landing_failures $kit {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_and2_1}
} -result {}

# LANDING SIZE

test lef-landing-width {a pin 0.205 um wide fails and one 0.21 um wide passes} -body {
    brdyn::landing_failures [case lef_size.lef] {size_w205 size_w210}
} -result {{size_w205 pin Y: its Metal1 holds no 0.210 x 0.290 um Via1 landing}}

test lef-landing-height {a pin 0.21 um wide and 0.285 um tall fails and one 0.29 um tall passes} -body {
    brdyn::landing_failures [case lef_size.lef] {size_h285 size_h290}
} -result {{size_h285 pin Y: its Metal1 holds no 0.210 x 0.290 um Via1 landing}}

test lef-landing-turned {a pin 0.29 um wide and 0.21 um tall passes} -body {
    brdyn::landing_failures [case lef_size.lef] size_turned
} -result {}

# CLEARANCE

test lef-clearance-obs {OBS Metal1 0.175 um from the only landing fails and 0.18 um passes} -body {
    brdyn::landing_failures [case lef_clear_obs.lef] {obs_175 obs_180}
} -result {{obs_175 pin Y: every 0.210 x 0.290 um Via1 landing is nearer than 0.180 um to other Metal1}}

test lef-clearance-corner {the clearance to a diagonal corner is measured straight} -body {
    brdyn::landing_failures [case lef_clear_obs.lef] {obs_corner_178 obs_corner_182}
} -result {{obs_corner_178 pin Y: every 0.210 x 0.290 um Via1 landing is nearer than 0.180 um to other Metal1}}

test lef-clearance-pin {another pin 0.175 um from the only landing fails and 0.18 um passes} -body {
    brdyn::landing_failures [case lef_clear_pin.lef]
} -result {{pin_175 pin Y: every 0.210 x 0.290 um Via1 landing is nearer than 0.180 um to other Metal1}}

# UNION OF RECTS

test lef-landing-across-rects {an L of two rects holds the landing only across both} -body {
    brdyn::landing_failures [case lef_ell.lef]
} -result {{ell_narrow pin Y: its Metal1 holds no 0.210 x 0.290 um Via1 landing}}

test lef-landing-either-order {the pad beside a narrow strip is found whichever rect comes first} -body {
    brdyn::landing_failures [case lef_order.lef]
} -result {}

# INPUTS AND RAILS

test lef-input-edge {an input landing centred less than one site from either edge fails} -body {
    brdyn::landing_failures [case lef_edge.lef]
} -result {{edge_left pin A: no clear 0.210 x 0.290 um Via1 landing has its centre 0.480 um or more from the cell edges} {edge_right pin A: no clear 0.210 x 0.290 um Via1 landing has its centre 0.480 um or more from the cell edges}}

test lef-power-ignored {power and ground pins need no landing} -body {
    brdyn::landing_failures [case lef_power.lef]
} -result {}

# BROKEN INPUT

test lef-missing-file {a LEF that is not there is an error} -body {
    brdyn::landing_failures [case lef_absent.lef]
} -returnCodes error -match glob -result {no LEF *lef_absent.lef}

test lef-garbled-rect {a RECT line that does not read as four numbers is an error} -body {
    brdyn::landing_failures [case lef_garbled.lef]
} -returnCodes error -match glob -result {*lef_garbled.lef line 9: unread RECT line 'RECT 0.800 1.000 1.010 ;'}

test lef-pin-without-metal1 {a pin with no RECT on Metal1 is an error} -body {
    brdyn::landing_failures [case lef_no_metal1.lef]
} -returnCodes error -match glob -result {*pin Y of no_metal1 has no RECT on Metal1}

test lef-no-macro {a LEF without a MACRO is an error} -body {
    brdyn::landing_failures [case lef_no_macro.lef]
} -returnCodes error -match glob -result {*lef_no_macro.lef holds no MACRO}

test lef-no-size {a macro without SIZE is an error} -body {
    brdyn::landing_failures [case lef_no_size.lef]
} -returnCodes error -match glob -result {*MACRO no_size has no SIZE}

test lef-missing-macro {a macro asked for but not in the LEF is an error} -body {
    brdyn::landing_failures [case lef_size.lef] size_w215
} -returnCodes error -match glob -result {*lef_size.lef has no MACRO size_w215}

cleanupTests
