* elv_c2r: static 2-input C-element with an active-low reset that forces Q to 0
.SUBCKT elv_c2r A B RN Q VDD VSS
*.PININFO A:I B:I RN:I Q:O VDD:B VSS:B

* MAIN STACKS
MPA1 p1 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MPB1 qb B p1 VDD sg13_lv_pmos w=0.30u l=0.13u
MNA1 n1 A nr VSS sg13_lv_nmos w=0.30u l=0.13u
MNB1 qb B n1 VSS sg13_lv_nmos w=0.30u l=0.13u

* FEEDBACK, one Q device a branch
MPQa pa Q VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MPA2 qb A pa VDD sg13_lv_pmos w=0.30u l=0.13u
MPQb pb Q VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MPB2 qb B pb VDD sg13_lv_pmos w=0.30u l=0.13u
MNQa na Q nr VSS sg13_lv_nmos w=0.30u l=0.13u
MNA2 qb A na VSS sg13_lv_nmos w=0.30u l=0.13u
MNQb nb Q nr VSS sg13_lv_nmos w=0.30u l=0.13u
MNB2 qb B nb VSS sg13_lv_nmos w=0.30u l=0.13u

* RESET, qb high and the pull-down cut while RN is low
MPR qb RN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MNR nr RN VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* OUTPUT INVERTER
MPO Q qb VDD VDD sg13_lv_pmos w=0.75u l=0.13u
MNO Q qb VSS VSS sg13_lv_nmos w=0.50u l=0.13u
.ENDS
