elv_bkfa slice through every SI, CI, A, KI and M, with CE and SE in both precharge orders

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tslot = 12n
.param tedge = 50p

* EVAL SCHEDULE
* Start of each edge, from the beginning of an adding slot
.param ce1_rise = 1n
.param se1_rise = 2n
.param se1_fall = 4.5n
.param ce1_fall = 5n
.param ce2_rise = 6.5n
.param se2_rise = 7.5n
.param ce2_fall = 9.5n
.param se2_fall = 10n

* SUPPLY
Vdd vdd 0 {vdd}

* VECTOR COUNTER (SI least significant, M most)
Vsi si_src 0 PULSE(0 {vdd} {tslot} {tedge} {tedge} {tslot - tedge} {2*tslot})
Vci ci_src 0 PULSE(0 {vdd} {2*tslot} {tedge} {tedge} {2*tslot - tedge} {4*tslot})
Va a_src 0 PULSE(0 {vdd} {4*tslot} {tedge} {tedge} {4*tslot - tedge} {8*tslot})
Vki ki_src 0 PULSE(0 {vdd} {8*tslot} {tedge} {tedge} {8*tslot - tedge} {16*tslot})
Vm m_src 0 PULSE(0 {vdd} {16*tslot} {tedge} {tedge} {16*tslot - tedge} {32*tslot})
Vmb mb_src 0 PULSE({vdd} 0 {16*tslot} {tedge} {tedge} {16*tslot - tedge} {32*tslot})

* INPUT DRIVERS
Xbsi si si_src vdd 0 sg13g2_buf_1
Xbci ci ci_src vdd 0 sg13g2_buf_1
Xba a a_src vdd 0 sg13g2_buf_1
Xbki ki ki_src vdd 0 sg13g2_buf_1
Xbm m m_src vdd 0 sg13g2_buf_1
Xbmb mb mb_src vdd 0 sg13g2_buf_1

* EVAL LINES
* Each adding slot evaluates twice. The first lowers SE before CE. The second lowers CE first, as the
* row timer does, and the carry block's CE-or-SE foot must hold the carry node until SE has fallen.
Vce1 ce ce2 PULSE(0 {vdd} {16*tslot + ce1_rise} {tedge} {tedge} {ce1_fall - ce1_rise - tedge} {tslot})
Vce2 ce2 0 PULSE(0 {vdd} {16*tslot + ce2_rise} {tedge} {tedge} {ce2_fall - ce2_rise - tedge} {tslot})
Vse1 se se2 PULSE(0 {vdd} {16*tslot + se1_rise} {tedge} {tedge} {se1_fall - se1_rise - tedge} {tslot})
Vse2 se2 0 PULSE(0 {vdd} {16*tslot + se2_rise} {tedge} {tedge} {se2_fall - se2_rise - tedge} {tslot})

* SLICE UNDER TEST
Xdut si ci a ki ce se m mb so co ko vdd 0 elv_bkfa

* LOADS
* SO and CO drive the next row's SI or CI gates and a Metal3 jog, KO the neighbour's KI over one bit
* pitch of Metal2.
Cso so 0 4f
Cco co 0 4f
Cko ko 0 3f

.control
* No maximum step: with 20 ps ngspice stopped on a timestep too small at an SE fall.
tran 10p 384n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata bkfa.dat v(vdd) v(si) v(ci) v(a) v(ki) v(m) v(mb) v(ce) v(se) v(so) v(co) v(ko) v(xdut.sum) v(xdut.xc) v(xdut.xs)
.endc

.end
