# ----------------------------------------------------------------------------------------------
# corner.tcl            routed decoder timed at one corner
# ----------------------------------------------------------------------------------------------
read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_ODB)
read_sdc $::env(CORNER_SDC)

# Extraction annotates the timer only through a SPEF file
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

# Late paths 5 % slower, early paths 5 % faster, on cells and nets alike
set_timing_derate -late 1.05
set_timing_derate -early 0.95

set_cmd_units -time ns
report_parasitic_annotation

# A path left unconstrained would pass unseen in the worst slack
if { ![check_setup -verbose] } {
  error "check_setup: the constraints leave paths out"
}

# Reports
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
