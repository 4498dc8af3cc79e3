elv_bkfa bypass chains of 1, 3 and 7 bypassed slices, each after its own adding slice and ended by a loading slice

* EVAL SCHEDULE
* CE leads SE by 1 ns as in bkfa.sp, and precharge lowers CE 0.5 ns ahead of SE as the row timer does.
* Evaluation and precharge each last 25 ns, more than twice the slowest settling of the longest chain (ss).
.param tedge = 50p
.param ce_rise = 1n
.param se_rise = 2n
.param ce_fall = 26n
.param se_fall = 26.5n

* WIRING BETWEEN ROWS
* The tiler joins each output to the next row's input with a Metal3 jog of about one cell height:
* 3.78 um at 0.2 um width wholly over Metal2 (67.2 aF/um2 and 49.5 aF/um fringe each side in the
* kit's Magic extraction) gives 0.43 fF, taken as 0.5 fF for the vias. Every link of every chain
* carries it.
.param cwire = 0.5f

* SUPPLY
Vdd vdd 0 {vdd}

* EVAL LINES OF THE ADDING ROWS
Vce ce 0 PULSE(0 {vdd} {ce_rise} {tedge} {tedge} {ce_fall - ce_rise - tedge} 1u)
Vse se 0 PULSE(0 {vdd} {se_rise} {tedge} {tedge} {se_fall - se_rise - tedge} 1u)

* CHAINS
* Each chain has its own adding slice and ends in one loading slice, because a tap inside a longer
* chain would also drive the slices after it. The neighbour adds SI=1 and CI=1 and carries a 1 into
* the adding slice on KO. The adding slice sums SI=1, CI=0 and A=0, so SO and CO both rise on
* evaluation. The neighbour's SO and CO stay open. KO of the adding slice carries the next neighbour's
* KI over one bit pitch of Metal2. The bypassed rows are dormant (M=0, CE and SE held low).

* CHAIN OF 1
Xch1_neighbour vdd vdd 0 0 ce se vdd 0 ch1_nso ch1_nco ch1_carry vdd 0 elv_bkfa
Xch1_add vdd 0 0 ch1_carry ce se vdd 0 ch1_so0 ch1_co0 ch1_ko0 vdd 0 elv_bkfa
Cch1_ko0 ch1_ko0 0 3f
Xch1_bypass1 ch1_so0 ch1_co0 0 0 0 0 0 vdd ch1_so1 ch1_co1 ch1_ko1 vdd 0 elv_bkfa
Xch1_load ch1_so1 ch1_co1 0 0 0 0 0 vdd ch1_so2 ch1_co2 ch1_ko2 vdd 0 elv_bkfa
Cch1_so0 ch1_so0 0 {cwire}
Cch1_so1 ch1_so1 0 {cwire}
Cch1_co0 ch1_co0 0 {cwire}
Cch1_co1 ch1_co1 0 {cwire}

* CHAIN OF 3
Xch3_neighbour vdd vdd 0 0 ce se vdd 0 ch3_nso ch3_nco ch3_carry vdd 0 elv_bkfa
Xch3_add vdd 0 0 ch3_carry ce se vdd 0 ch3_so0 ch3_co0 ch3_ko0 vdd 0 elv_bkfa
Cch3_ko0 ch3_ko0 0 3f
Xch3_bypass1 ch3_so0 ch3_co0 0 0 0 0 0 vdd ch3_so1 ch3_co1 ch3_ko1 vdd 0 elv_bkfa
Xch3_bypass2 ch3_so1 ch3_co1 0 0 0 0 0 vdd ch3_so2 ch3_co2 ch3_ko2 vdd 0 elv_bkfa
Xch3_bypass3 ch3_so2 ch3_co2 0 0 0 0 0 vdd ch3_so3 ch3_co3 ch3_ko3 vdd 0 elv_bkfa
Xch3_load ch3_so3 ch3_co3 0 0 0 0 0 vdd ch3_so4 ch3_co4 ch3_ko4 vdd 0 elv_bkfa
Cch3_so0 ch3_so0 0 {cwire}
Cch3_so1 ch3_so1 0 {cwire}
Cch3_so2 ch3_so2 0 {cwire}
Cch3_so3 ch3_so3 0 {cwire}
Cch3_co0 ch3_co0 0 {cwire}
Cch3_co1 ch3_co1 0 {cwire}
Cch3_co2 ch3_co2 0 {cwire}
Cch3_co3 ch3_co3 0 {cwire}

* CHAIN OF 7
Xch7_neighbour vdd vdd 0 0 ce se vdd 0 ch7_nso ch7_nco ch7_carry vdd 0 elv_bkfa
Xch7_add vdd 0 0 ch7_carry ce se vdd 0 ch7_so0 ch7_co0 ch7_ko0 vdd 0 elv_bkfa
Cch7_ko0 ch7_ko0 0 3f
Xch7_bypass1 ch7_so0 ch7_co0 0 0 0 0 0 vdd ch7_so1 ch7_co1 ch7_ko1 vdd 0 elv_bkfa
Xch7_bypass2 ch7_so1 ch7_co1 0 0 0 0 0 vdd ch7_so2 ch7_co2 ch7_ko2 vdd 0 elv_bkfa
Xch7_bypass3 ch7_so2 ch7_co2 0 0 0 0 0 vdd ch7_so3 ch7_co3 ch7_ko3 vdd 0 elv_bkfa
Xch7_bypass4 ch7_so3 ch7_co3 0 0 0 0 0 vdd ch7_so4 ch7_co4 ch7_ko4 vdd 0 elv_bkfa
Xch7_bypass5 ch7_so4 ch7_co4 0 0 0 0 0 vdd ch7_so5 ch7_co5 ch7_ko5 vdd 0 elv_bkfa
Xch7_bypass6 ch7_so5 ch7_co5 0 0 0 0 0 vdd ch7_so6 ch7_co6 ch7_ko6 vdd 0 elv_bkfa
Xch7_bypass7 ch7_so6 ch7_co6 0 0 0 0 0 vdd ch7_so7 ch7_co7 ch7_ko7 vdd 0 elv_bkfa
Xch7_load ch7_so7 ch7_co7 0 0 0 0 0 vdd ch7_so8 ch7_co8 ch7_ko8 vdd 0 elv_bkfa
Cch7_so0 ch7_so0 0 {cwire}
Cch7_so1 ch7_so1 0 {cwire}
Cch7_so2 ch7_so2 0 {cwire}
Cch7_so3 ch7_so3 0 {cwire}
Cch7_so4 ch7_so4 0 {cwire}
Cch7_so5 ch7_so5 0 {cwire}
Cch7_so6 ch7_so6 0 {cwire}
Cch7_so7 ch7_so7 0 {cwire}
Cch7_co0 ch7_co0 0 {cwire}
Cch7_co1 ch7_co1 0 {cwire}
Cch7_co2 ch7_co2 0 {cwire}
Cch7_co3 ch7_co3 0 {cwire}
Cch7_co4 ch7_co4 0 {cwire}
Cch7_co5 ch7_co5 0 {cwire}
Cch7_co6 ch7_co6 0 {cwire}
Cch7_co7 ch7_co7 0 {cwire}

.control
* The adding slices of the shorter chains are written too, for comparison with the longest chain's.
tran 20p 51n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata bypass.dat v(vdd) v(ce) v(se) v(ch1_so0) v(ch1_co0) v(ch1_so1) v(ch1_co1) v(ch3_so0) v(ch3_co0) v(ch3_so3) v(ch3_co3) v(ch7_so0) v(ch7_co0) v(ch7_so7) v(ch7_co7)
.endc

.end
