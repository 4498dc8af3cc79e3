* elv_dly_l1 with a width that is not a number
.SUBCKT elv_dly_l1 A Y VDD VSS
MP1 x A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MNL x VDD s VSS sg13_lv_nmos w=0.1S5u l=1u
MN1 s A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MP2 Y x VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN2 Y x VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ENDS
