# a configuration whose only cell is not elv_bkfa
[[cell]]
name = "elv_dly"
ports = "A Y VDD VSS"
