* elv_c2: static 2-input C-element, Q follows A and B when they agree and holds otherwise
.SUBCKT elv_c2 A B Q VDD VSS
*.PININFO A:I B:I Q:O VDD:B VSS:B

* MAIN STACKS
MPA1 p1 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MPB1 qb B p1 VDD sg13_lv_pmos w=0.30u l=0.13u
MNA1 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNB1 qb B n1 VSS sg13_lv_nmos w=0.30u l=0.13u

* FEEDBACK, one Q device a branch, so qb holds while A or B still agrees with it
MPQa pa Q VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MPA2 qb A pa VDD sg13_lv_pmos w=0.30u l=0.13u
MPQb pb Q VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MPB2 qb B pb VDD sg13_lv_pmos w=0.30u l=0.13u
MNQa na Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNA2 qb A na VSS sg13_lv_nmos w=0.30u l=0.13u
MNQb nb Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNB2 qb B nb VSS sg13_lv_nmos w=0.30u l=0.13u

* OUTPUT INVERTER
MPO Q qb VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MNO Q qb VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ENDS
