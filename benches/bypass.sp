elv_bkfa bypass chains of 1, 3 and 7 bypassed slices carrying SO and CO together, SO alone and CO alone

* EVAL SCHEDULE
* CE leads SE by 1 ns as in bkfa.sp, and precharge lowers CE 0.5 ns ahead of SE as the row timer does.
* Evaluation and precharge each last 25 ns, well past the slowest settling of the longest chain at ss.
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
* chain would also drive the slices after it. The bypassed rows are dormant (M=0, CE and SE held low).
* Each length runs three patterns, so that the SI-CI coupling inside the dormant slices is seen with
* both, one or the other output switching.
*   both  the neighbour adds SI=1 and CI=1 and carries a 1 into KI, the adding slice sums SI=1, CI=0
*         and A=0, so SO and CO both rise
*   so    the adding slice sums SI=1, CI=0, A=0 with KI=0, so SO rises and CO stays low
*   co    the neighbour carries a 1 into KI and the adding slice sums SI=CI=A=0, so CO rises and SO
*         stays low
* The neighbour's SO and CO stay open. KO of the adding slice carries the next neighbour's KI over one
* bit pitch of Metal2.

* CHAIN OF 1, SO AND CO
Xch1_both_neighbour vdd vdd 0 0 ce se vdd 0 ch1_both_nso ch1_both_nco ch1_both_carry vdd 0 elv_bkfa
Xch1_both_add vdd 0 0 ch1_both_carry ce se vdd 0 ch1_both_so0 ch1_both_co0 ch1_both_ko0 vdd 0 elv_bkfa
Cch1_both_ko0 ch1_both_ko0 0 3f
Xch1_both_bypass1 ch1_both_so0 ch1_both_co0 0 0 0 0 0 vdd ch1_both_so1 ch1_both_co1 ch1_both_ko1 vdd 0 elv_bkfa
Xch1_both_load ch1_both_so1 ch1_both_co1 0 0 0 0 0 vdd ch1_both_so2 ch1_both_co2 ch1_both_ko2 vdd 0 elv_bkfa
Cch1_both_so0 ch1_both_so0 0 {cwire}
Cch1_both_so1 ch1_both_so1 0 {cwire}
Cch1_both_co0 ch1_both_co0 0 {cwire}
Cch1_both_co1 ch1_both_co1 0 {cwire}

* CHAIN OF 1, SO
Xch1_so_add vdd 0 0 0 ce se vdd 0 ch1_so_so0 ch1_so_co0 ch1_so_ko0 vdd 0 elv_bkfa
Cch1_so_ko0 ch1_so_ko0 0 3f
Xch1_so_bypass1 ch1_so_so0 ch1_so_co0 0 0 0 0 0 vdd ch1_so_so1 ch1_so_co1 ch1_so_ko1 vdd 0 elv_bkfa
Xch1_so_load ch1_so_so1 ch1_so_co1 0 0 0 0 0 vdd ch1_so_so2 ch1_so_co2 ch1_so_ko2 vdd 0 elv_bkfa
Cch1_so_so0 ch1_so_so0 0 {cwire}
Cch1_so_so1 ch1_so_so1 0 {cwire}
Cch1_so_co0 ch1_so_co0 0 {cwire}
Cch1_so_co1 ch1_so_co1 0 {cwire}

* CHAIN OF 1, CO
Xch1_co_neighbour vdd vdd 0 0 ce se vdd 0 ch1_co_nso ch1_co_nco ch1_co_carry vdd 0 elv_bkfa
Xch1_co_add 0 0 0 ch1_co_carry ce se vdd 0 ch1_co_so0 ch1_co_co0 ch1_co_ko0 vdd 0 elv_bkfa
Cch1_co_ko0 ch1_co_ko0 0 3f
Xch1_co_bypass1 ch1_co_so0 ch1_co_co0 0 0 0 0 0 vdd ch1_co_so1 ch1_co_co1 ch1_co_ko1 vdd 0 elv_bkfa
Xch1_co_load ch1_co_so1 ch1_co_co1 0 0 0 0 0 vdd ch1_co_so2 ch1_co_co2 ch1_co_ko2 vdd 0 elv_bkfa
Cch1_co_so0 ch1_co_so0 0 {cwire}
Cch1_co_so1 ch1_co_so1 0 {cwire}
Cch1_co_co0 ch1_co_co0 0 {cwire}
Cch1_co_co1 ch1_co_co1 0 {cwire}

* CHAIN OF 3, SO AND CO
Xch3_both_neighbour vdd vdd 0 0 ce se vdd 0 ch3_both_nso ch3_both_nco ch3_both_carry vdd 0 elv_bkfa
Xch3_both_add vdd 0 0 ch3_both_carry ce se vdd 0 ch3_both_so0 ch3_both_co0 ch3_both_ko0 vdd 0 elv_bkfa
Cch3_both_ko0 ch3_both_ko0 0 3f
Xch3_both_bypass1 ch3_both_so0 ch3_both_co0 0 0 0 0 0 vdd ch3_both_so1 ch3_both_co1 ch3_both_ko1 vdd 0 elv_bkfa
Xch3_both_bypass2 ch3_both_so1 ch3_both_co1 0 0 0 0 0 vdd ch3_both_so2 ch3_both_co2 ch3_both_ko2 vdd 0 elv_bkfa
Xch3_both_bypass3 ch3_both_so2 ch3_both_co2 0 0 0 0 0 vdd ch3_both_so3 ch3_both_co3 ch3_both_ko3 vdd 0 elv_bkfa
Xch3_both_load ch3_both_so3 ch3_both_co3 0 0 0 0 0 vdd ch3_both_so4 ch3_both_co4 ch3_both_ko4 vdd 0 elv_bkfa
Cch3_both_so0 ch3_both_so0 0 {cwire}
Cch3_both_so1 ch3_both_so1 0 {cwire}
Cch3_both_so2 ch3_both_so2 0 {cwire}
Cch3_both_so3 ch3_both_so3 0 {cwire}
Cch3_both_co0 ch3_both_co0 0 {cwire}
Cch3_both_co1 ch3_both_co1 0 {cwire}
Cch3_both_co2 ch3_both_co2 0 {cwire}
Cch3_both_co3 ch3_both_co3 0 {cwire}

* CHAIN OF 3, SO
Xch3_so_add vdd 0 0 0 ce se vdd 0 ch3_so_so0 ch3_so_co0 ch3_so_ko0 vdd 0 elv_bkfa
Cch3_so_ko0 ch3_so_ko0 0 3f
Xch3_so_bypass1 ch3_so_so0 ch3_so_co0 0 0 0 0 0 vdd ch3_so_so1 ch3_so_co1 ch3_so_ko1 vdd 0 elv_bkfa
Xch3_so_bypass2 ch3_so_so1 ch3_so_co1 0 0 0 0 0 vdd ch3_so_so2 ch3_so_co2 ch3_so_ko2 vdd 0 elv_bkfa
Xch3_so_bypass3 ch3_so_so2 ch3_so_co2 0 0 0 0 0 vdd ch3_so_so3 ch3_so_co3 ch3_so_ko3 vdd 0 elv_bkfa
Xch3_so_load ch3_so_so3 ch3_so_co3 0 0 0 0 0 vdd ch3_so_so4 ch3_so_co4 ch3_so_ko4 vdd 0 elv_bkfa
Cch3_so_so0 ch3_so_so0 0 {cwire}
Cch3_so_so1 ch3_so_so1 0 {cwire}
Cch3_so_so2 ch3_so_so2 0 {cwire}
Cch3_so_so3 ch3_so_so3 0 {cwire}
Cch3_so_co0 ch3_so_co0 0 {cwire}
Cch3_so_co1 ch3_so_co1 0 {cwire}
Cch3_so_co2 ch3_so_co2 0 {cwire}
Cch3_so_co3 ch3_so_co3 0 {cwire}

* CHAIN OF 3, CO
Xch3_co_neighbour vdd vdd 0 0 ce se vdd 0 ch3_co_nso ch3_co_nco ch3_co_carry vdd 0 elv_bkfa
Xch3_co_add 0 0 0 ch3_co_carry ce se vdd 0 ch3_co_so0 ch3_co_co0 ch3_co_ko0 vdd 0 elv_bkfa
Cch3_co_ko0 ch3_co_ko0 0 3f
Xch3_co_bypass1 ch3_co_so0 ch3_co_co0 0 0 0 0 0 vdd ch3_co_so1 ch3_co_co1 ch3_co_ko1 vdd 0 elv_bkfa
Xch3_co_bypass2 ch3_co_so1 ch3_co_co1 0 0 0 0 0 vdd ch3_co_so2 ch3_co_co2 ch3_co_ko2 vdd 0 elv_bkfa
Xch3_co_bypass3 ch3_co_so2 ch3_co_co2 0 0 0 0 0 vdd ch3_co_so3 ch3_co_co3 ch3_co_ko3 vdd 0 elv_bkfa
Xch3_co_load ch3_co_so3 ch3_co_co3 0 0 0 0 0 vdd ch3_co_so4 ch3_co_co4 ch3_co_ko4 vdd 0 elv_bkfa
Cch3_co_so0 ch3_co_so0 0 {cwire}
Cch3_co_so1 ch3_co_so1 0 {cwire}
Cch3_co_so2 ch3_co_so2 0 {cwire}
Cch3_co_so3 ch3_co_so3 0 {cwire}
Cch3_co_co0 ch3_co_co0 0 {cwire}
Cch3_co_co1 ch3_co_co1 0 {cwire}
Cch3_co_co2 ch3_co_co2 0 {cwire}
Cch3_co_co3 ch3_co_co3 0 {cwire}

* CHAIN OF 7, SO AND CO
Xch7_both_neighbour vdd vdd 0 0 ce se vdd 0 ch7_both_nso ch7_both_nco ch7_both_carry vdd 0 elv_bkfa
Xch7_both_add vdd 0 0 ch7_both_carry ce se vdd 0 ch7_both_so0 ch7_both_co0 ch7_both_ko0 vdd 0 elv_bkfa
Cch7_both_ko0 ch7_both_ko0 0 3f
Xch7_both_bypass1 ch7_both_so0 ch7_both_co0 0 0 0 0 0 vdd ch7_both_so1 ch7_both_co1 ch7_both_ko1 vdd 0 elv_bkfa
Xch7_both_bypass2 ch7_both_so1 ch7_both_co1 0 0 0 0 0 vdd ch7_both_so2 ch7_both_co2 ch7_both_ko2 vdd 0 elv_bkfa
Xch7_both_bypass3 ch7_both_so2 ch7_both_co2 0 0 0 0 0 vdd ch7_both_so3 ch7_both_co3 ch7_both_ko3 vdd 0 elv_bkfa
Xch7_both_bypass4 ch7_both_so3 ch7_both_co3 0 0 0 0 0 vdd ch7_both_so4 ch7_both_co4 ch7_both_ko4 vdd 0 elv_bkfa
Xch7_both_bypass5 ch7_both_so4 ch7_both_co4 0 0 0 0 0 vdd ch7_both_so5 ch7_both_co5 ch7_both_ko5 vdd 0 elv_bkfa
Xch7_both_bypass6 ch7_both_so5 ch7_both_co5 0 0 0 0 0 vdd ch7_both_so6 ch7_both_co6 ch7_both_ko6 vdd 0 elv_bkfa
Xch7_both_bypass7 ch7_both_so6 ch7_both_co6 0 0 0 0 0 vdd ch7_both_so7 ch7_both_co7 ch7_both_ko7 vdd 0 elv_bkfa
Xch7_both_load ch7_both_so7 ch7_both_co7 0 0 0 0 0 vdd ch7_both_so8 ch7_both_co8 ch7_both_ko8 vdd 0 elv_bkfa
Cch7_both_so0 ch7_both_so0 0 {cwire}
Cch7_both_so1 ch7_both_so1 0 {cwire}
Cch7_both_so2 ch7_both_so2 0 {cwire}
Cch7_both_so3 ch7_both_so3 0 {cwire}
Cch7_both_so4 ch7_both_so4 0 {cwire}
Cch7_both_so5 ch7_both_so5 0 {cwire}
Cch7_both_so6 ch7_both_so6 0 {cwire}
Cch7_both_so7 ch7_both_so7 0 {cwire}
Cch7_both_co0 ch7_both_co0 0 {cwire}
Cch7_both_co1 ch7_both_co1 0 {cwire}
Cch7_both_co2 ch7_both_co2 0 {cwire}
Cch7_both_co3 ch7_both_co3 0 {cwire}
Cch7_both_co4 ch7_both_co4 0 {cwire}
Cch7_both_co5 ch7_both_co5 0 {cwire}
Cch7_both_co6 ch7_both_co6 0 {cwire}
Cch7_both_co7 ch7_both_co7 0 {cwire}

* CHAIN OF 7, SO
Xch7_so_add vdd 0 0 0 ce se vdd 0 ch7_so_so0 ch7_so_co0 ch7_so_ko0 vdd 0 elv_bkfa
Cch7_so_ko0 ch7_so_ko0 0 3f
Xch7_so_bypass1 ch7_so_so0 ch7_so_co0 0 0 0 0 0 vdd ch7_so_so1 ch7_so_co1 ch7_so_ko1 vdd 0 elv_bkfa
Xch7_so_bypass2 ch7_so_so1 ch7_so_co1 0 0 0 0 0 vdd ch7_so_so2 ch7_so_co2 ch7_so_ko2 vdd 0 elv_bkfa
Xch7_so_bypass3 ch7_so_so2 ch7_so_co2 0 0 0 0 0 vdd ch7_so_so3 ch7_so_co3 ch7_so_ko3 vdd 0 elv_bkfa
Xch7_so_bypass4 ch7_so_so3 ch7_so_co3 0 0 0 0 0 vdd ch7_so_so4 ch7_so_co4 ch7_so_ko4 vdd 0 elv_bkfa
Xch7_so_bypass5 ch7_so_so4 ch7_so_co4 0 0 0 0 0 vdd ch7_so_so5 ch7_so_co5 ch7_so_ko5 vdd 0 elv_bkfa
Xch7_so_bypass6 ch7_so_so5 ch7_so_co5 0 0 0 0 0 vdd ch7_so_so6 ch7_so_co6 ch7_so_ko6 vdd 0 elv_bkfa
Xch7_so_bypass7 ch7_so_so6 ch7_so_co6 0 0 0 0 0 vdd ch7_so_so7 ch7_so_co7 ch7_so_ko7 vdd 0 elv_bkfa
Xch7_so_load ch7_so_so7 ch7_so_co7 0 0 0 0 0 vdd ch7_so_so8 ch7_so_co8 ch7_so_ko8 vdd 0 elv_bkfa
Cch7_so_so0 ch7_so_so0 0 {cwire}
Cch7_so_so1 ch7_so_so1 0 {cwire}
Cch7_so_so2 ch7_so_so2 0 {cwire}
Cch7_so_so3 ch7_so_so3 0 {cwire}
Cch7_so_so4 ch7_so_so4 0 {cwire}
Cch7_so_so5 ch7_so_so5 0 {cwire}
Cch7_so_so6 ch7_so_so6 0 {cwire}
Cch7_so_so7 ch7_so_so7 0 {cwire}
Cch7_so_co0 ch7_so_co0 0 {cwire}
Cch7_so_co1 ch7_so_co1 0 {cwire}
Cch7_so_co2 ch7_so_co2 0 {cwire}
Cch7_so_co3 ch7_so_co3 0 {cwire}
Cch7_so_co4 ch7_so_co4 0 {cwire}
Cch7_so_co5 ch7_so_co5 0 {cwire}
Cch7_so_co6 ch7_so_co6 0 {cwire}
Cch7_so_co7 ch7_so_co7 0 {cwire}

* CHAIN OF 7, CO
Xch7_co_neighbour vdd vdd 0 0 ce se vdd 0 ch7_co_nso ch7_co_nco ch7_co_carry vdd 0 elv_bkfa
Xch7_co_add 0 0 0 ch7_co_carry ce se vdd 0 ch7_co_so0 ch7_co_co0 ch7_co_ko0 vdd 0 elv_bkfa
Cch7_co_ko0 ch7_co_ko0 0 3f
Xch7_co_bypass1 ch7_co_so0 ch7_co_co0 0 0 0 0 0 vdd ch7_co_so1 ch7_co_co1 ch7_co_ko1 vdd 0 elv_bkfa
Xch7_co_bypass2 ch7_co_so1 ch7_co_co1 0 0 0 0 0 vdd ch7_co_so2 ch7_co_co2 ch7_co_ko2 vdd 0 elv_bkfa
Xch7_co_bypass3 ch7_co_so2 ch7_co_co2 0 0 0 0 0 vdd ch7_co_so3 ch7_co_co3 ch7_co_ko3 vdd 0 elv_bkfa
Xch7_co_bypass4 ch7_co_so3 ch7_co_co3 0 0 0 0 0 vdd ch7_co_so4 ch7_co_co4 ch7_co_ko4 vdd 0 elv_bkfa
Xch7_co_bypass5 ch7_co_so4 ch7_co_co4 0 0 0 0 0 vdd ch7_co_so5 ch7_co_co5 ch7_co_ko5 vdd 0 elv_bkfa
Xch7_co_bypass6 ch7_co_so5 ch7_co_co5 0 0 0 0 0 vdd ch7_co_so6 ch7_co_co6 ch7_co_ko6 vdd 0 elv_bkfa
Xch7_co_bypass7 ch7_co_so6 ch7_co_co6 0 0 0 0 0 vdd ch7_co_so7 ch7_co_co7 ch7_co_ko7 vdd 0 elv_bkfa
Xch7_co_load ch7_co_so7 ch7_co_co7 0 0 0 0 0 vdd ch7_co_so8 ch7_co_co8 ch7_co_ko8 vdd 0 elv_bkfa
Cch7_co_so0 ch7_co_so0 0 {cwire}
Cch7_co_so1 ch7_co_so1 0 {cwire}
Cch7_co_so2 ch7_co_so2 0 {cwire}
Cch7_co_so3 ch7_co_so3 0 {cwire}
Cch7_co_so4 ch7_co_so4 0 {cwire}
Cch7_co_so5 ch7_co_so5 0 {cwire}
Cch7_co_so6 ch7_co_so6 0 {cwire}
Cch7_co_so7 ch7_co_so7 0 {cwire}
Cch7_co_co0 ch7_co_co0 0 {cwire}
Cch7_co_co1 ch7_co_co1 0 {cwire}
Cch7_co_co2 ch7_co_co2 0 {cwire}
Cch7_co_co3 ch7_co_co3 0 {cwire}
Cch7_co_co4 ch7_co_co4 0 {cwire}
Cch7_co_co5 ch7_co_co5 0 {cwire}
Cch7_co_co6 ch7_co_co6 0 {cwire}
Cch7_co_co7 ch7_co_co7 0 {cwire}

.control
tran 20p 51n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata bypass.dat v(vdd) v(ce) v(se) v(ch1_both_so0) v(ch1_both_so1) v(ch1_both_co0) v(ch1_both_co1)
+ v(ch1_so_so0) v(ch1_so_so1) v(ch1_so_co0) v(ch1_so_co1) v(ch1_co_so0) v(ch1_co_so1) v(ch1_co_co0)
+ v(ch1_co_co1) v(ch3_both_so0) v(ch3_both_so1) v(ch3_both_so2) v(ch3_both_so3) v(ch3_both_co0)
+ v(ch3_both_co1) v(ch3_both_co2) v(ch3_both_co3) v(ch3_so_so0) v(ch3_so_so1) v(ch3_so_so2) v(ch3_so_so3)
+ v(ch3_so_co0) v(ch3_so_co1) v(ch3_so_co2) v(ch3_so_co3) v(ch3_co_so0) v(ch3_co_so1) v(ch3_co_so2)
+ v(ch3_co_so3) v(ch3_co_co0) v(ch3_co_co1) v(ch3_co_co2) v(ch3_co_co3) v(ch7_both_so0) v(ch7_both_so1)
+ v(ch7_both_so2) v(ch7_both_so3) v(ch7_both_so4) v(ch7_both_so5) v(ch7_both_so6) v(ch7_both_so7)
+ v(ch7_both_co0) v(ch7_both_co1) v(ch7_both_co2) v(ch7_both_co3) v(ch7_both_co4) v(ch7_both_co5)
+ v(ch7_both_co6) v(ch7_both_co7) v(ch7_so_so0) v(ch7_so_so1) v(ch7_so_so2) v(ch7_so_so3) v(ch7_so_so4)
+ v(ch7_so_so5) v(ch7_so_so6) v(ch7_so_so7) v(ch7_so_co0) v(ch7_so_co1) v(ch7_so_co2) v(ch7_so_co3)
+ v(ch7_so_co4) v(ch7_so_co5) v(ch7_so_co6) v(ch7_so_co7) v(ch7_co_so0) v(ch7_co_so1) v(ch7_co_so2)
+ v(ch7_co_so3) v(ch7_co_so4) v(ch7_co_so5) v(ch7_co_so6) v(ch7_co_so7) v(ch7_co_co0) v(ch7_co_co1)
+ v(ch7_co_co2) v(ch7_co_co3) v(ch7_co_co4) v(ch7_co_co5) v(ch7_co_co6) v(ch7_co_co7)
.endc

.end
