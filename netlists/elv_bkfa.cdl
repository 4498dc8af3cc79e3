* elv_bkfa: Bergmann-Kearney carry-save slice
.SUBCKT elv_bkfa SI CI A KI CE SE M MB SO CO KO VDD VSS
*.PININFO SI:I CI:I A:I KI:I CE:I SE:I M:I MB:I SO:O CO:O KO:O VDD:B VSS:B

* CARRY BLOCK, maj(SI, CI, A), evaluates on CE or SE
MPC1 pc CE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MPC2 xc SE pc VDD sg13_lv_pmos w=0.30u l=0.13u
MNC1 nc1 SI fc VSS sg13_lv_nmos w=0.30u l=0.13u
MNC2 xc CI nc1 VSS sg13_lv_nmos w=0.30u l=0.13u
MNC3 xc A nc2 VSS sg13_lv_nmos w=0.30u l=0.13u
MNC4 nc2 SI fc VSS sg13_lv_nmos w=0.30u l=0.13u
MNC5 nc2 CI fc VSS sg13_lv_nmos w=0.30u l=0.13u
MNFC1 fc CE VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MNFC2 fc SE VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPKC1 kc KO VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MPKC2 xc KO kc VDD sg13_lv_pmos w=0.15u l=0.45u
MPIC KO xc VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MNIC KO xc VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* SUM BLOCK, SI.CI.A + xc.(SI + CI + A), evaluates on SE
MPS1 xs SE VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MNS2 xs CI ns1 VSS sg13_lv_nmos w=0.30u l=0.13u
MNS1 ns1 SI ns2 VSS sg13_lv_nmos w=0.30u l=0.13u
MNS3 ns2 A fs VSS sg13_lv_nmos w=0.30u l=0.13u
MNS4 xs xc ns3 VSS sg13_lv_nmos w=0.30u l=0.13u
MNS5 ns3 SI fs VSS sg13_lv_nmos w=0.30u l=0.13u
MNS6 ns3 CI fs VSS sg13_lv_nmos w=0.30u l=0.13u
MNS7 ns3 A fs VSS sg13_lv_nmos w=0.30u l=0.13u
MNFS fs SE VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPKS1 ks sum VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MPKS2 xs sum ks VDD sg13_lv_pmos w=0.15u l=0.45u
MPIS sum xs VDD VDD sg13_lv_pmos w=0.45u l=0.13u
MNIS sum xs VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* BYPASS MUXES, SO = M ? sum : SI, CO = M ? KI : CI
MNMS1 SO M sum VSS sg13_lv_nmos w=0.30u l=0.13u
MPMS1 SO MB sum VDD sg13_lv_pmos w=0.30u l=0.13u
MNMS2 SO MB SI VSS sg13_lv_nmos w=0.30u l=0.13u
MPMS2 SO M SI VDD sg13_lv_pmos w=0.30u l=0.13u
MNMC1 CO M KI VSS sg13_lv_nmos w=0.30u l=0.13u
MPMC1 CO MB KI VDD sg13_lv_pmos w=0.30u l=0.13u
MNMC2 CO MB CI VSS sg13_lv_nmos w=0.30u l=0.13u
MPMC2 CO M CI VDD sg13_lv_pmos w=0.30u l=0.13u
.ENDS elv_bkfa
