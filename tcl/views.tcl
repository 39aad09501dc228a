namespace eval brdyn {
    variable template_sites 32
    variable kit_gds {$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds}
    variable kit_template_cell sg13g2_inv_1

    # lines in Magic's log that mean the layout was not read or not written as drawn
    variable magic_faults {
        "format error"
        "couldn't be read"
        "Creating new cell"
        "Calma output error"
        "No such file"
    }
}

# TEMPLATE

proc brdyn::template_current {} {
    variable template_sites
    set gds [path build template brdyn_template.gds]
    set last [path build template brdyn_tpl_$template_sites.mag]
    set kit [path build template kit_report.log]
    if {![file exists $gds] || ![file exists $last] || ![file exists $kit]} {
        return 0
    }
    foreach script {template.py cell_report.py} {
        if {[file mtime $gds] < [file mtime [path klayout $script]]} {
            return 0
        }
    }
    return 1
}

proc brdyn::template {} {
    variable template_sites
    variable kit_gds
    variable kit_template_cell
    if {[template_current]} {
        return
    }
    set folder [fresh_folder template]
    set gds [file join $folder brdyn_template.gds]
    run [file join $folder template.log] [tool klayout] -b -r [path klayout template.py] \
        -rd out=$gds -rd sites=$template_sites
    if {![file exists $gds]} {
        fail "KLayout wrote no template (log build/template/template.log)"
    }

    # GDS_FILE in each .mag must be absolute, or Magic drops the strips when the cell is loaded from elsewhere
    magic_run $folder read [list \
        "gds readonly true" \
        "gds read [list $gds]" \
        "foreach name \[cellname list allcells\] \{" \
        "    if {\[string match brdyn_tpl_* \$name\]} { load \$name; save [list $folder]/\$name }" \
        "\}"]

    # the kit's inverter is read once here and compared with every cell
    cell_report [pdk_file $kit_gds] $kit_template_cell [file join $folder kit_report.log]
    if {![template_current]} {
        fail "Magic wrote no template cells (log build/template/magic.log)"
    }
}

proc brdyn::with_folder {folder body} {
    set here [pwd]
    cd $folder
    try {
        uplevel 1 $body
    } finally {
        cd $here
    }
}

# MAGIC

proc brdyn::check_magic_log {log} {
    variable magic_faults
    if {![file readable $log]} {
        fail "no Magic log $log"
    }
    set text [read_file $log]
    foreach fault $magic_faults {
        if {[string first $fault $text] >= 0} {
            set line [lsearch -inline [split $text \n] *$fault*]
            fail "Magic: [string trim $line] (log [relative $log])"
        }
    }
    if {[string first "MAGIC DONE" $text] < 0} {
        fail "Magic stopped before the end of its script (log [relative $log])"
    }
}

# Runs a Magic script in batch with the kit's technology and reads its log.
proc brdyn::magic_run {folder name lines} {
    variable magicrc
    set script [file join $folder $name.tcl]
    write_file $script [join [concat $lines [list "puts {MAGIC DONE}" "quit -noprompt" ""]] \n]
    set log [file join $folder $name.log]
    with_folder $folder {
        run $log [tool magic] -dnull -noconsole -rcfile [pdk_file $magicrc] $script
    }
    check_magic_log $log
}

proc brdyn::magic_views {cell} {
    set mag [path cells $cell $cell.mag]
    if {![file exists $mag]} {
        fail "no layout cells/$cell/$cell.mag"
    }
    if {![file readable $mag]} {
        fail "layout cells/$cell/$cell.mag cannot be read"
    }
    tool magic

    set folder [fresh_folder run views $cell]
    set gds [path build gds $cell.gds]
    set lef [path build lef $cell.lef]
    file mkdir [file dirname $gds] [file dirname $lef]
    file delete -force $gds $lef
    magic_run $folder magic [list \
        "crashbackups stop" \
        "addpath [list [path build template]]" \
        "load [list [file rootname $mag]]" \
        "select top cell" \
        "gds write [list $gds]" \
        "lef write [list $lef] -nomaster"]
    foreach file [list $gds $lef] {
        if {![file exists $file] || [file size $file] == 0} {
            fail "Magic wrote no [relative $file] (log [relative $folder]/magic.log)"
        }
    }

    set report [cell_report $gds $cell [file join $folder report.log]]
    check_devices $cell $report
    check_labels $cell $report
    check_template $cell $report $folder
}

# CELL REPORT

proc brdyn::cell_report {gds cell log} {
    run $log [tool klayout] -b -r [path klayout cell_report.py] -rd gds=$gds -rd cell=$cell
    return [read_report $log $cell]
}

proc brdyn::read_report {log cell} {
    if {![file readable $log]} {
        fail "no cell report for $cell ([relative $log])"
    }
    set report [dict create]
    foreach line [split [string trim [read_file $log]] \n] {
        if {![regexp {^(\w+) = (.+)$} $line -> key value]} {
            fail "unreadable line '$line' (log [relative $log])"
        }
        dict set report $key $value
    }
    foreach key {devices template labels outside width height metal1_left nwell_overhang psd_overhang} {
        if {![dict exists $report $key]} {
            fail "no $key for $cell (log [relative $log])"
        }
    }
    return $report
}

# The GDS must hold every gate of the schematic and the template's two pSD strips.
proc brdyn::check_devices {cell report} {
    set found [dict get $report devices]
    set wanted [schematic_devices $cell]
    if {$found != $wanted} {
        fail "build/gds/$cell.gds holds $found devices, the schematic $wanted"
    }
    if {![regexp {^brdyn_tpl_\d+ 2$} [dict get $report template]]} {
        fail "build/gds/$cell.gds lacks the template's pSD strips"
    }
}

# Every inner net of the schematic must carry a plain Metal1 label of its name, so that benches can
# still reach it when a fault breaks the layout's match with the schematic.
proc brdyn::check_labels {cell report} {
    set labels [dict get $report labels]
    set missing {}
    foreach net [inner_nets $cell] {
        if {[lsearch -exact -nocase $labels $net] < 0} {
            lappend missing $net
        }
    }
    if {[llength $missing] > 0} {
        fail "build/gds/$cell.gds has no Metal1 label on [join $missing {, }]"
    }
}

# Rails, taps, pSD and NWell must meet the cell's sides exactly as the kit's inverter does.
proc brdyn::template_differences {kit ours} {
    set differences {}
    foreach key [lsort -unique [concat [dict keys $kit] [dict keys $ours]]] {
        if {$key in {width devices template labels outside}} {
            continue
        }
        if {![dict exists $kit $key] || ![dict exists $ours $key]
                || [dict get $kit $key] ne [dict get $ours $key]} {
            lappend differences $key
        }
    }
    return $differences
}

proc brdyn::check_template {cell ours folder} {
    variable kit_template_cell
    if {[dict get $ours outside] ne "none"} {
        fail "$cell has shapes past its boundary on [dict get $ours outside] (log [relative $folder]/report.log)"
    }
    set kit [read_report [path build template kit_report.log] $kit_template_cell]
    set width [dict get $ours width]
    set sites [expr {round($width / 0.48)}]
    if {abs($sites * 0.48 - $width) > 0.0005} {
        fail "$cell is $width um wide, not a whole number of 0.48 um sites"
    }
    set differences [template_differences $kit $ours]
    if {[llength $differences] > 0} {
        fail "$cell differs from the template at [join $differences {, }] (log [relative $folder]/report.log)"
    }
}

# EXTRACTION

# Kit cells too: signoff extracts them from the kit's layout.
proc brdyn::extract {cell {log ""}} {
    variable config
    if {$log eq ""} {
        set log [path build run views $cell extract.log]
    }
    file mkdir [file dirname $log]
    set netlist [path build extracted $cell.spice]
    file delete -force $netlist
    with_folder [path] {
        run $log [tool signoff] extract $config $cell
    }
    if {![file readable $netlist] || ![regexp -line "^\\.subckt $cell\\M" [read_file $netlist]]} {
        fail "signoff extract wrote no netlist for $cell (log [relative $log])"
    }
}

proc brdyn::command_views {cell} {
    known_cell $cell
    template
    magic_views $cell
    extract $cell
    say "views $cell: build/gds/$cell.gds, build/lef/$cell.lef, build/extracted/$cell.spice"
    return 0
}
