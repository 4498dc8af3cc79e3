elv_bkfa energy per evaluate-and-precharge cycle over SI, CI and A, eval lines apart, a bypassed slice per SI and CI pulse, an M and MB toggle and an A pulse

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tframe = 10n
.param tedge = 50p

* CYCLE
* Start of each edge, from the beginning of a frame. Frames 0 and 1 pulse SI and CI of the bypassed
* slice, and frames 2 to 9 run the adding slice through SI, CI and A counted from 000 to 111.
.param in_rise = 0.5n
.param ce_rise = 1.5n
.param se_rise = 2.5n
.param ce_fall = 4.5n
.param se_fall = 5n
.param in_fall = 6n

* SUPPLIES
Vdd vdd 0 {vdd}
Vbypass bypass_vdd 0 {vdd}
Vload load_vdd 0 {vdd}
Vdrive drive_vdd 0 {vdd}
Vtoggle toggle_vdd 0 {vdd}

* INPUT STATES
* Each counter bit changes between cycles and is gated by the input window, so every input returns to 0.
* A frame runs from one rise of the window to the next.
Vwindow window 0 PULSE(0 {vdd} {in_rise} {tedge} {tedge} {in_fall - in_rise - tedge} {tframe})
Vsi_count si_count 0 PULSE(0 {vdd} {3*tframe} {tedge} {tedge} {tframe - tedge} {2*tframe})
Vci_count ci_count 0 PULSE(0 {vdd} {4*tframe} {tedge} {tedge} {2*tframe - tedge} {4*tframe})
Va_count a_count 0 PULSE(0 {vdd} {6*tframe} {tedge} {tedge} {4*tframe - tedge} {8*tframe})
Bsi si_src 0 V = v(si_count) * v(window) / {vdd}
Bci ci_src 0 V = v(ci_count) * v(window) / {vdd}
Ba a_src 0 V = v(a_count) * v(window) / {vdd}

* INPUT DRIVERS
Xbsi si si_src drive_vdd 0 sg13g2_buf_1
Xbci ci ci_src drive_vdd 0 sg13g2_buf_1
Xba a a_src drive_vdd 0 sg13g2_buf_1
Xbki ki 0 drive_vdd 0 sg13g2_buf_1
Xbm m drive_vdd drive_vdd 0 sg13g2_buf_1
Xbmb mb 0 drive_vdd 0 sg13g2_buf_1

* EVAL LINES
* CE falls before SE, as the row timer lowers them.
Vce ce 0 PULSE(0 {vdd} {2*tframe + ce_rise} {tedge} {tedge} {ce_fall - ce_rise - tedge} {tframe})
Vse se 0 PULSE(0 {vdd} {2*tframe + se_rise} {tedge} {tedge} {se_fall - se_rise - tedge} {tframe})

* ADDING SLICE
Xdut si ci a ki ce se m mb so co ko vdd 0 elv_bkfa

* BYPASSED SLICE
Vbypass_si bypass_si 0 PULSE(0 {vdd} {in_rise} {tedge} {tedge} {in_fall - in_rise - tedge} {100*tframe})
Vbypass_ci bypass_ci 0 PULSE(0 {vdd} {tframe + in_rise} {tedge} {tedge} {in_fall - in_rise - tedge} {100*tframe})
Xbypass bypass_si bypass_ci 0 0 0 0 0 drive_vdd bypass_so bypass_co bypass_ko bypass_vdd 0 elv_bkfa

* NEXT SLICE ALONE
* The bypassed slice's pulse also charges the next slice's input, which belongs to the next slice in a
* chain. The same pulses on a lone load slice measure that input, and the post takes it off.
Vref_si ref_si 0 PULSE(0 {vdd} {in_rise} {tedge} {tedge} {in_fall - in_rise - tedge} {100*tframe})
Vref_ci ref_ci 0 PULSE(0 {vdd} {tframe + in_rise} {tedge} {tedge} {in_fall - in_rise - tedge} {100*tframe})
Xref ref_si ref_ci 0 0 0 0 load_vdd 0 ref_so ref_co ref_ko load_vdd 0 elv_bkfa

* TOGGLED SLICE
* M rises at the start of frame 1, falls at the start of frame 2 and rises again at the start of frame 3,
* and MB does the reverse. A pulses alone in frame 0, as in a dormant row, and in frame 4, as in an adding
* row waiting in precharge.
Vtoggle_m toggle_m 0 PWL(0 0 {tframe + in_rise} 0 {tframe + in_rise + tedge} {vdd} {2*tframe + in_rise} {vdd}
+ {2*tframe + in_rise + tedge} 0 {3*tframe + in_rise} 0 {3*tframe + in_rise + tedge} {vdd})
Vtoggle_mb toggle_mb 0 PWL(0 {vdd} {tframe + in_rise} {vdd} {tframe + in_rise + tedge} 0 {2*tframe + in_rise} 0
+ {2*tframe + in_rise + tedge} {vdd} {3*tframe + in_rise} {vdd} {3*tframe + in_rise + tedge} 0)
Vtoggle_a toggle_a 0 PWL(0 0 {in_rise} 0 {in_rise + tedge} {vdd} {in_fall} {vdd}
+ {in_fall + tedge} 0 {4*tframe + in_rise} 0 {4*tframe + in_rise + tedge} {vdd}
+ {4*tframe + in_fall} {vdd} {4*tframe + in_fall + tedge} 0)
Xtoggle 0 0 toggle_a 0 0 0 toggle_m toggle_mb toggle_so toggle_co toggle_ko toggle_vdd 0 elv_bkfa

* LOADS
* SO and CO drive SI and CI of the next row's slice, KO drives KI of the left neighbour. The loads are
* adding slices waiting with both eval lines low, on a supply of their own.
Xload_so so 0 0 0 0 0 load_vdd 0 load_so_so load_so_co load_so_ko load_vdd 0 elv_bkfa
Xload_co 0 co 0 0 0 0 load_vdd 0 load_co_so load_co_co load_co_ko load_vdd 0 elv_bkfa
Xload_ko 0 0 0 ko 0 0 load_vdd 0 load_ko_so load_ko_co load_ko_ko load_vdd 0 elv_bkfa
Xload_bypass_so bypass_so 0 0 0 0 0 load_vdd 0 load_bso_so load_bso_co load_bso_ko load_vdd 0 elv_bkfa
Xload_bypass_co 0 bypass_co 0 0 0 0 load_vdd 0 load_bco_so load_bco_co load_bco_ko load_vdd 0 elv_bkfa
Xload_bypass_ko 0 0 0 bypass_ko 0 0 load_vdd 0 load_bko_so load_bko_co load_bko_ko load_vdd 0 elv_bkfa

* The toggled slice's outputs stay at 0, so one load slice takes SO, CO and KO to keep the run short.
Xload_toggle toggle_so toggle_co 0 toggle_ko 0 0 load_vdd 0 load_t_so load_t_co load_t_ko load_vdd 0 elv_bkfa

.control
* The run ends where the window has risen for an eleventh frame, which closes the tenth. An end time off
* every source breakpoint stopped ngspice on a timestep too small. A 2 ps step moved no figure by more
* than 0.11 fJ at tt.
tran 20p 100.55n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata bkfa_energy.dat v(vdd) v(window) v(si) v(ci) v(a) v(ki) v(m) v(mb) v(ce) v(se) v(so) v(co) v(ko) v(xdut.sum) v(xdut.xc) v(xdut.xs) i(vdd) i(vce) i(vse) v(bypass_si) v(bypass_ci) v(bypass_so) v(bypass_co) v(bypass_ko) i(vbypass) i(vbypass_si) i(vbypass_ci) i(vref_si) i(vref_ci)
+ v(toggle_m) v(toggle_mb) v(toggle_a) v(toggle_so) v(toggle_co) v(toggle_ko) i(vtoggle) i(vtoggle_m) i(vtoggle_mb)
+ i(vtoggle_a)
.endc

.end
