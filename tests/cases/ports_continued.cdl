* elv_bkfa with its ports over continuation lines, in the order of signoff/elvimo.toml
.SUBCKT elv_bkfa SI CI A KI
+ CE SE M MB
*.PININFO SI:I CI:I A:I KI:I CE:I SE:I M:I MB:I SO:O CO:O KO:O VDD:B VSS:B
+ SO CO KO VDD VSS
MNIC KO xc VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ENDS elv_bkfa
