source [file join [file dirname [info script]] load.tcl]

set_thread_count $threads
read_libraries
read_verilog $netlist
link_design $top

initialize_floorplan -utilization $utilization -aspect_ratio 1 -core_space $core_space -site CoreSite

# RESET_B of the input latches is tied to 1'b1 in the netlist, as synthesis would leave it
insert_tiecells sg13g2_tiehi/L_HI

source $platform/make_tracks.tcl
source $platform/tapcell.tcl
source $platform/pdn.tcl
pdngen

write_db 1_floorplan.odb
