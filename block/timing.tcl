read_liberty $::env(BLOCK_LIB)
read_db $::env(BLOCK_RESULTS)/6_final.odb
read_sdc $::env(BLOCK_RESULTS)/6_final.sdc
read_spef $::env(BLOCK_RESULTS)/6_final.spef

report_worst_slack -max -digits 3
report_tns -digits 3
report_check_types -max_slew -max_capacitance -violators
