source settings.tcl

# DESIGN
read_liberty $kit_liberty
read_liberty $project_liberty
read_verilog $netlist
link_design $top
read_spef $spef
foreach file $sdc_files {
    read_sdc $file
}
read_sdc $brdyn_sdc
set_propagated_clock [all_clocks]

# GROUPS
set domino [get_cells -filter "ref_name =~ br_d*"]
set domino_data [get_pins -of_objects $domino -filter "direction == input && name != CLK"]
set output_latch_data [get_pins -of_objects [get_cells -filter "ref_name == sg13g2_dlhq_1"] \
    -filter "name == D"]

# Each report follows a line "== LABEL", so that a report that is missing shows as a missing section.
proc section {label} {
    puts "== $label"
}

# Every endpoint with its least slack, in one table.
proc endpoint_table {args} {
    report_checks {*}$args -group_path_count 100000 -endpoint_path_count 1 -format end -digits 6
}

# REPORTS
section period
puts [get_property [get_clocks CLK] period]

section annotation
report_parasitic_annotation -report_unannotated

section checks
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

section setup
report_checks -path_delay max -digits 6

section hold
report_checks -path_delay min -digits 6

section {pulse width}
report_check_types -min_pulse_width -digits 6

section {pulse width violators}
report_check_types -min_pulse_width -violators -digits 6

section race
endpoint_table -path_delay min -from $domino -to $domino_data

section {race path}
report_checks -path_delay min -from $domino -to $domino_data -digits 6

# The precharge is the fall of each domino output, and the output latches close on the same edge.
section {latch hold}
endpoint_table -path_delay min -from $domino -fall_to $output_latch_data

section {latch hold path}
report_checks -path_delay min -from $domino -fall_to $output_latch_data -digits 6

# The output latches open as CLK rises, so a domino output borrows from their high phase and its
# setup slack reads zero. The slack against their close is the borrow still allowed.
section {latch setup}
report_checks -path_delay max -to $output_latch_data -group_path_count 100000 -endpoint_path_count 1 \
    -digits 6

section end
puts finished
