source [file join [file dirname [info script]] load.tcl]

load_stage 2_place.odb
read_sdc $sdc
source $platform/setRC.tcl

# Kit inverters would be added as dummy loads, and a dummy load would take a domino CLK pin's place
# as a sink, so the tree is built of kit buffers only.
set buffers [lmap cell [get_lib_cells sg13g2_buf_*] {get_name $cell}]
clock_tree_synthesis -buf_list $buffers -dont_use_dummy_load
detailed_placement
check_placement -verbose

# the tree's buffers take the supply connections that pdn.tcl made
global_connect

write_db 3_cts.odb
