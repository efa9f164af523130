# Timing repair with the built tree. The SDC is read again so that its port delays refer to the
# registers' mean clock arrival, then setup and hold are repaired and the cells legalised.
set ::clock_tree_built 1
read_sdc $::env(NBC_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
