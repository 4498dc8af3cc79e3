* elv_bkfa with commas between its ports
.SUBCKT elv_bkfa SI, CI, A, KI, CE, SE, M, MB, SO, CO, KO, VDD, VSS
MNIC KO xc VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ENDS elv_bkfa
