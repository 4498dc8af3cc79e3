* port order of elv_dly_l1, for the command-line tests
.subckt elv_dly_l1 A Y VDD VSS
.ends
