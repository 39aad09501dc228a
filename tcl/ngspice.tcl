namespace eval brdyn {
    variable limits signoff/brdyn.limits.toml
    variable spice_models {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib}
    variable spiceinit {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit}

    # a hung session fails; a windowed transient of a few cells takes about a second
    variable transient_seconds 20
}

# CORNERS

# The locked corners as a dict: name -> {process P vdd V temp T}.
proc brdyn::corners {} {
    variable limits
    set file [path $limits]
    if {![file readable $file]} {
        fail "no locked limits $limits"
    }
    set tables {}
    set inside 0
    foreach line [split [read_file $file] \n] {
        if {[regexp {^\s*\[} $line]} {
            set inside [regexp {^\s*\[\[corner\]\]\s*$} $line]
            if {$inside} {
                lappend tables {}
            }
        } elseif {$inside && [regexp {^\s*(\w+)\s*=\s*"?([^"\s]+)"?\s*$} $line -> key value]} {
            lset tables end [dict replace [lindex $tables end] $key $value]
        }
    }
    set corners [dict create]
    foreach table $tables {
        foreach key {name process vdd temp} {
            if {![dict exists $table $key]} {
                fail "a \[\[corner\]\] of $limits has no $key"
            }
        }
        dict set corners [dict get $table name] [dict filter $table key process vdd temp]
    }
    if {[dict size $corners] == 0} {
        fail "$limits has no \[\[corner\]\]"
    }
    return $corners
}

proc brdyn::corner {name} {
    set corners [corners]
    if {![dict exists $corners $name]} {
        fail "unknown corner '$name' (the limits give [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# RUN FOLDERS

# A run folder with the kit's .spiceinit and corner.inc, which gives the models, temperature and vdd.
proc brdyn::spice_folder {folder corner} {
    variable spice_models
    variable spiceinit
    set numbers [corner $corner]
    file mkdir $folder
    file copy -force [pdk_file $spiceinit] [file join $folder .spiceinit]
    write_file [file join $folder corner.inc] [join [list \
        "* corner $corner" \
        ".lib [pdk_file $spice_models] mos_[dict get $numbers process]" \
        ".temp [dict get $numbers temp]" \
        ".param vdd=[dict get $numbers vdd]" ""] \n]
    return $numbers
}

# Runs one deck in batch in its folder and returns the log. Each transient the deck asks for is added to
# the file that BRDYN_COUNT names, so that CI can print a count for each stage.
proc brdyn::ngspice {folder deck} {
    variable transient_seconds
    set log [file join $folder [file rootname [file tail $deck]].log]
    set text [read_file [file join $folder [file tail $deck]]]
    set ::env(PDK) ihp-sg13g2
    set seconds [expr {60 + $transient_seconds * [transients $text]}]
    with_folder $folder {
        run_within $seconds $log [tool ngspice] -b [file tail $deck]
    }
    count_transients $text
    return [read_file $log]
}

proc brdyn::transients {deck} {
    return [regexp -all -line {^\s*tran\s} $deck]
}

proc brdyn::count_transients {deck} {
    if {![info exists ::env(BRDYN_COUNT)] || $::env(BRDYN_COUNT) eq ""} {
        return
    }
    set channel [open $::env(BRDYN_COUNT) a]
    puts $channel [transients $deck]
    close $channel
}

# MEASUREMENTS

# The measurements of a log, split at lines "== point NAME": a dict point -> name -> value. A measure
# that ngspice could not take has the value "failed".
proc brdyn::measure_blocks {text} {
    set blocks [dict create]
    set point ""
    foreach line [split $text \n] {
        if {[regexp {^== point (\S+)$} $line -> point]} {
            dict set blocks $point [dict create]
            continue
        }
        if {$point eq ""} {
            continue
        }
        if {[regexp {^\s*meas\s+\w+\s+(\w+)\s.*failed!\s*$} $line -> name]} {
            dict set blocks $point $name failed
        } elseif {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} {
            dict set blocks $point $name $value
        }
    }
    return $blocks
}

# One measured number; a missing or unreadable one is an error, a failed one is returned as "failed".
proc brdyn::measured {block name where} {
    if {![dict exists $block $name]} {
        fail "no measurement $name in $where"
    }
    set value [dict get $block $name]
    if {$value ne "failed" && ![is_number $value]} {
        fail "unreadable measurement $name = $value in $where"
    }
    return $value
}
