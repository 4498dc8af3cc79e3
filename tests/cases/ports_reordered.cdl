* elv_bkfa with SO and CO swapped on a continuation line
.SUBCKT elv_bkfa SI CI A KI CE SE M MB
+ CO SO KO VDD VSS
MNIC KO xc VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ENDS elv_bkfa
