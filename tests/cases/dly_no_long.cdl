* elv_dly_l1 whose pull-down has no always-on nMOS
.SUBCKT elv_dly_l1 A Y VDD VSS
MP1 x A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN1 x A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MP2 Y x VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN2 Y x VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ENDS
