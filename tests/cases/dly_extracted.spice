* elv_dly_l4 in the form of an extraction, with the long device in two fingers and x split by a resistor
.subckt elv_dly_l4 A Y VDD VSS
X0 x A VDD VDD sg13_lv_pmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.3u l=0.13u pre_layout=0
X1 x VDD s VSS sg13_lv_nmos ad=0.05p pd=1u as=0.05p ps=1u w=0.15u l=4u pre_layout=0
X2 x.1 VDD s VSS sg13_lv_nmos ad=0.05p pd=1u as=0.05p ps=1u w=0.15u l=4u pre_layout=0
X3 s A VSS VSS sg13_lv_nmos ad=0.05p pd=1u as=0.05p ps=1u w=0.3u l=0.13u pre_layout=0
X4 Y x.1 VDD VDD sg13_lv_pmos ad=0.15p pd=1.6u as=0.15p ps=1.6u w=0.45u l=0.13u pre_layout=0
X5 Y x VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u
+ w=0.3u l=0.13u pre_layout=0
R0 x x.1 12.5
Cw0 x VSS 0.3f
Cw1 x.1 Y 0.2f
Cw2 A x 1e-16
Cw3 Y VSS 0.5f
Cw4 s VSS 0.05f
.ends elv_dly_l4
