source [file join [file dirname [info script]] load.tcl]

load_stage 1_floorplan.odb

# the ports are placed once the cells have somewhere to be, then the cells again
global_placement -skip_io -density $density
place_pins -hor_layers $io_horizontal -ver_layers $io_vertical
global_placement -density $density
detailed_placement
check_placement -verbose

write_db 2_place.odb
