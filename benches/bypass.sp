elv_bkfa bypass chain, one adding slice followed by seven bypassed slices and a loading slice

* EVAL SCHEDULE
* CE leads SE by 1 ns as in bkfa.sp, and precharge lowers CE 0.5 ns ahead of SE as the row timer does.
* Evaluation and precharge each last 25 ns, more than twice the slowest settling of the chain (ss).
.param tedge = 50p
.param ce_rise = 1n
.param se_rise = 2n
.param ce_fall = 26n
.param se_fall = 26.5n

* WIRING BETWEEN ROWS
* The tiler joins each output to the next row's input with a Metal3 jog of about one cell height:
* 3.78 um at 0.2 um width wholly over Metal2 (67.2 aF/um2 and 49.5 aF/um fringe each side in the
* kit's Magic extraction) gives 0.43 fF, taken as 0.5 fF for the vias.
.param cwire = 0.5f

* SUPPLY
Vdd vdd 0 {vdd}

* EVAL LINES OF THE ADDING ROW
Vce ce 0 PULSE(0 {vdd} {ce_rise} {tedge} {tedge} {ce_fall - ce_rise - tedge} 1u)
Vse se 0 PULSE(0 {vdd} {se_rise} {tedge} {tedge} {se_fall - se_rise - tedge} 1u)

* ADDING ROW
* The neighbour adds SI=1 and CI=1, so its KO carries a 1 into the adding slice. The adding slice
* sums SI=1, CI=0 and A=0, so SO and CO both rise on evaluation. The neighbour's SO and CO take no part
* and stay open. KO of the adding slice carries the next neighbour's KI over one bit pitch of Metal2.
Xneighbour vdd vdd 0 0 ce se vdd 0 nso nco carry vdd 0 elv_bkfa
Xadd vdd 0 0 carry ce se vdd 0 so0 co0 ko0 vdd 0 elv_bkfa
Cko ko0 0 3f

* BYPASSED ROWS
* Their rows are dormant: M=0, CE and SE held low.
Xbypass1 so0 co0 0 0 0 0 0 vdd so1 co1 ko1 vdd 0 elv_bkfa
Xbypass2 so1 co1 0 0 0 0 0 vdd so2 co2 ko2 vdd 0 elv_bkfa
Xbypass3 so2 co2 0 0 0 0 0 vdd so3 co3 ko3 vdd 0 elv_bkfa
Xbypass4 so3 co3 0 0 0 0 0 vdd so4 co4 ko4 vdd 0 elv_bkfa
Xbypass5 so4 co4 0 0 0 0 0 vdd so5 co5 ko5 vdd 0 elv_bkfa
Xbypass6 so5 co5 0 0 0 0 0 vdd so6 co6 ko6 vdd 0 elv_bkfa
Xbypass7 so6 co6 0 0 0 0 0 vdd so7 co7 ko7 vdd 0 elv_bkfa
Xload so7 co7 0 0 0 0 0 vdd so8 co8 ko8 vdd 0 elv_bkfa

Cso0 so0 0 {cwire}
Cso1 so1 0 {cwire}
Cso2 so2 0 {cwire}
Cso3 so3 0 {cwire}
Cso4 so4 0 {cwire}
Cso5 so5 0 {cwire}
Cso6 so6 0 {cwire}
Cso7 so7 0 {cwire}
Cco0 co0 0 {cwire}
Cco1 co1 0 {cwire}
Cco2 co2 0 {cwire}
Cco3 co3 0 {cwire}
Cco4 co4 0 {cwire}
Cco5 co5 0 {cwire}
Cco6 co6 0 {cwire}
Cco7 co7 0 {cwire}

.control
tran 20p 51n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata bypass.dat v(vdd) v(ce) v(se) v(carry) v(so0) v(co0) v(so1) v(co1) v(so3) v(co3) v(so7) v(co7)
.endc

.end
