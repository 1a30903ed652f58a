# Worst setup and hold slack of the routed sequencer with one library corner loaded.
# Loading one corner at a time keeps a fast strobe from being judged against slow data.
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set libraries {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib}
set corner $::env(CORNER)

read_db $::env(RESULTS)/6_final.odb
read_liberty $platform/[dict get $libraries $corner]
read_sdc $::env(PROJECT_ROOT)/flow/sequencer.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

puts "corner $corner"
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
