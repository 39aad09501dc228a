source [file join [file dirname [info script]] load.tcl]

load_stage 4_route.odb

# fill cells only, since a decap would sit where a later cell may be placed
filler_placement $fill_cells
check_placement -verbose

# the fill cells take their supply connections as the clock buffers did
global_connect

write_db 5_fill.odb
