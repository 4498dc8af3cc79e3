* elv_bkfa keepers and inverters only, for the keeper study's netlist tests
.subckt elv_bkfa SI CI A KI CE SE M MB SO CO KO VDD VSS
X0 ks sum xs VDD sg13_lv_pmos w=0.15u l=0.52u
X1 VDD sum ks VDD sg13_lv_pmos w=0.15u l=0.13u
X2 kc KO xc VDD sg13_lv_pmos w=0.15u l=0.13u
X3 VDD KO kc VDD sg13_lv_pmos w=0.15u l=0.13u
X4 sum xs VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X5 sum xs VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X6 VDD xc KO VDD sg13_lv_pmos w=0.45u l=0.13u
X7 VSS xc KO VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 xs VSS 1e-15
.ends
