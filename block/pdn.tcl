# GLOBAL CONNECTIONS
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS

# The kit's power ring wants a core of 100 um or more, so this grid has no ring. Metal1 follows the cell rails,
# Metal4 and Metal5 straps cross the core, and the Metal5 straps are the supply pins.
define_pdn_grid -name core_grid -voltage_domains CORE -pins Metal5

add_pdn_stripe -grid core_grid -layer Metal1 -width 0.48 -followpins
add_pdn_stripe -grid core_grid -layer Metal4 -width 1.20 -pitch 19.20 -offset 4.80
add_pdn_stripe -grid core_grid -layer Metal5 -width 1.20 -pitch 20.16 -offset 5.04

add_pdn_connect -grid core_grid -layers {Metal1 Metal4}
add_pdn_connect -grid core_grid -layers {Metal4 Metal5}
