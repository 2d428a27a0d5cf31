read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(TYP_LIB)
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# state after done, densities in transitions per ns
set_power_activity -input_ports [get_ports lo_sense] -density 0.002 -duty 0.5
set_power_activity -input_ports [get_ports en] -density 0 -duty 1
set_power_activity -input_ports [get_ports decision] -density 0 -duty 0
set_power_activity -input_ports [get_ports pd] -density 0 -duty 0

# the tool gives tie cells the default activity
foreach {tie level} {sg13g2_tiehi 1 sg13g2_tielo 0} {
  set ties [get_cells -quiet -filter "ref_name == $tie" *]
  if {[llength $ties] > 0} {
    set_power_activity -pins [get_pins -of_objects $ties -filter "direction == output"] -density 0 -duty $level
  }
}

# done is high and the lo is running, so the gate's enable is held low
set gates [get_cells -filter "ref_name == sg13g2_lgcp_1" *]
if { [llength $gates] != 1 } {
  error "expected one sg13g2_lgcp_1, found [llength $gates]"
}
set_power_activity -pins [get_pins -of_objects $gates -filter "name == GATE"] -density 0 -duty 0

report_power -digits 4
report_power -instances [get_cells *] -digits 4 > $::env(INSTANCE_REPORT)
