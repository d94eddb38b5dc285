# Slack of the routed logic at each corner

set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

# load the final layout with both corners
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# worst slack of each kind at each corner
foreach corner {slow fast} {
  foreach kind {max min} {
    puts "report: slack $kind $corner"
    report_checks -path_delay $kind -scenes $corner -format slack_only -digits 4
  }
}

# shortest path from the CLK pin to a cell select at the fast corner
puts "report: shortest output fast"
report_checks -path_delay min -to [get_ports {ON[*] BIN[*]}] -scenes fast -digits 4
