* port order of elv_c2, for the command-line tests
.subckt elv_c2 A B Q VDD VSS
.ends
