#-------------------------------------------------------------------------------
# sta.tcl    Slack and violations of the routed sequencer, one corner
#-------------------------------------------------------------------------------
# Liberty first, so that the database's instances link to it
read_liberty $::env(SEQ_LIB)
read_db      $::env(SEQ_ODB)
read_sdc     $::env(SEQ_SDC)
read_spef    $::env(SEQ_SPEF)
set_propagated_clock [all_clocks]
set_cmd_units -time ns

#---- Slack ---------------------------------------------------------------------
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

#---- Electrical and antenna violations -----------------------------------------
# The report comes first: max_fanout_violation_count alone crashed this openroad.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "figure slew_violations [sta::max_slew_violation_count]"
puts "figure cap_violations [sta::max_capacitance_violation_count]"
puts "figure fanout_violations [sta::max_fanout_violation_count]"
if {$::env(SEQ_ANTENNA)} {
    puts "figure antenna_nets [check_antennas]"
}
