source settings.tcl

proc read_libraries {} {
    global tech_lef kit_lef lefs liberty
    read_lef $tech_lef
    read_lef $kit_lef
    foreach lef $lefs {
        read_lef $lef
    }
    foreach file $liberty {
        read_liberty $file
    }
}

# A stage starts from the database that the one before it wrote.
proc load_stage {odb} {
    global liberty threads
    set_thread_count $threads
    foreach file $liberty {
        read_liberty $file
    }
    read_db $odb
}
