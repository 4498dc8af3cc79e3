* elv_bkfa with a port X that the registry does not have
.SUBCKT elv_bkfa SI CI A KI CE SE M MB SO CO KO X VDD VSS
MNIC KO xc VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ENDS elv_bkfa
