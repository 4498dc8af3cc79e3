* elv_bkfa, reduced to the devices and capacitors on CE and SE
.subckt elv_bkfa SI CI A KI CE SE M MB SO CO KO VDD VSS
X0 pc CE VDD VDD sg13_lv_pmos ad=57f pd=0.68u as=74.24999f ps=0.83u w=0.3u l=0.13u pre_layout=0
X1 fc CE VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X2 xs SE VDD VDD sg13_lv_pmos ad=72.75f pd=0.82u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X3 VSS SE fs VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.6u l=0.13u pre_layout=0
X4 VDD xc KO VDD sg13_lv_pmos ad=74.24999f pd=0.83u as=0.1695p ps=1.8u w=0.45u l=0.13u pre_layout=0
Cw0 CE M 3.6e-15
Cw1 CE SE 1.0e-16
Cw2 CI SE 2.5e-15
Cw3 A SI 1.0e-16
Cw4 SE VSS 0.4f
.ends elv_bkfa
