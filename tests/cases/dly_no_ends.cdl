* elv_dly_l1 cut short
.SUBCKT elv_dly_l1 A Y VDD VSS
MP1 x A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MNL x VDD s VSS sg13_lv_nmos w=0.15u l=1u
