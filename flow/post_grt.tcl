# antennas with a ratio margin
# The stock repair leaves nets that only just pass, which the router can then tip over.
repair_antennas -ratio_margin 30 -iterations 3
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas_margin.log
