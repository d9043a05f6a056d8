# Final timing of the routed kamsa_cal at one Liberty corner, alone (OpenSTA; flow/run.sh runs it once a
# corner). The routed netlist with its extracted parasitics, the block's SDC with its 5 % derate, the
# clock as built (propagated). kamsa/flow.py reads the lines that start with "kamsa" and the reports.
# Environment: KAMSA_CORNER, KAMSA_LIB, KAMSA_NETLIST, KAMSA_SPEF, KAMSA_SDC.
read_liberty $::env(KAMSA_LIB)
read_verilog $::env(KAMSA_NETLIST)
link_design kamsa_cal
read_spef $::env(KAMSA_SPEF)
read_sdc $::env(KAMSA_SDC)
set_propagated_clock [all_clocks]

puts "kamsa corner $::env(KAMSA_CORNER)"
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
# (sta::max_fanout_violation_count crashed OpenSTA 3.1.0 here: the report is read instead)
puts "kamsa check_types"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "kamsa check_setup"
check_setup -verbose
puts "kamsa paths"
report_checks -path_delay max -digits 4 -fields {slew cap}
report_checks -path_delay min -digits 4 -fields {slew cap}
puts "kamsa end"
