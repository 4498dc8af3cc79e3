* elv_dly_l4: delays the rising edge of A, pull-down through an always-on nMOS of L = 4 um
.SUBCKT elv_dly_l4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B

* STARVED INVERTER
* The long nMOS sits on x, so its channel charge slows x instead of sharing charge with it.
MP1 x A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MNL x VDD s VSS sg13_lv_nmos w=0.15u l=4u
MN1 s A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* MP3 recharges s while A is low, so the delay does not depend on how long A was low.
MP3 s A VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* OUTPUT INVERTER
MP2 Y x VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MN2 Y x VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ENDS
