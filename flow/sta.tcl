# routed logic at one corner: slack with a 5% derate
set results $::env(ATILEV_RESULTS)
read_db $results/6_final.odb
foreach lib $::env(ATILEV_LIBS) {
  read_liberty $lib
}
set ::clock_tree_built 1
read_sdc $::env(ATILEV_SDC)
# OpenRCX parasitics
read_spef $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_cmd_units -time ns

report_units
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
