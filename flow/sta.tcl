# Timing of the routed controller at one corner

read_liberty $::env(WADQ_LIBERTY)
read_db $::env(WADQ_ODB)

# The flow's SPEF may use another hierarchy divider
sta::set_path_divider [lindex [exec grep -m1 DIVIDER $::env(WADQ_SPEF)] 1]
read_spef $::env(WADQ_SPEF)
sta::set_path_divider /

read_sdc $::env(WADQ_SDC)
set_propagated_clock [all_clocks]

puts "== check_setup =="
check_setup -verbose
puts "== setup =="
report_checks -path_delay max -fields {slew cap} -digits 4
puts "== hold =="
report_checks -path_delay min -fields {slew cap} -digits 4

# Synchronised resets
puts "== recovery =="
report_checks -path_delay max -path_group asynchronous -fields {slew cap} -digits 4
puts "== removal =="
report_checks -path_delay min -path_group asynchronous -fields {slew cap} -digits 4
puts "== end =="
