.subckt kosphase vdd vss ref_in ref pd ring_en cp_en run
+ band0 band1 band2 band3 n0 n1 n2 n3 icp0 icp1 icp2 sel0 sel1 sel2
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 therm63
+ bin0 bin1 bin2 bin3 bin4 bin5
+ early far fb_slow coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23
+ lane0_0 lane0_1 lane0_2 lane0_3 lane0_4 lane0_5 lane0_6 lane0_7 lane1_0 lane1_1 lane1_2 lane1_3 lane1_4 lane1_5 lane1_6 lane1_7 lane2_0 lane2_1 lane2_2 lane2_3 lane2_4 lane2_5 lane2_6 lane2_7 lane3_0 lane3_1 lane3_2 lane3_3 lane3_4 lane3_5 lane3_6 lane3_7

* BIAS AND REFERENCE
xbias vdd vss pd ib_band ib_dac ib_cp bias
xreference vdd vss ref_in ref ref_buffer
Cwire_ref ref vss 30f $ 300 um of met2 to the PFD and TDC

* TAIL
xband vdd vss tail band0 band1 band2 band3 ib_band band_bank
xdac vdd vss tail therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 therm63 bin0 bin1 bin2 bin3 bin4 bin5 ib_dac dac
xpump vdd vss tail up up_b dn dn_b ib_cp cp_en icp0 icp1 icp2 cp
Cwire_tail tail vss 20f $ 200 um of met3 bus from the current banks

* PROPORTIONAL PATH
xpfd vdd vss ref fb up up_b dn dn_b pfd
xarbiter vdd vss up dn early arbiter
xfar vdd vss up dn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 far far_flag
Cwire_up_flag up vss 2f $ 20 um of met1 to the far flag
Cwire_dn_flag dn vss 2f $ 20 um of met1 to the far flag
Cwire_far far vss 20f $ 200 um of met2 to the logic

* RING AND BUFFERS
xring tail vss ring_en ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 ring
xpre0 vdd vss ring0 ring4 phase0 phase_buffer
xpre1 vdd vss ring1 ring5 phase1 phase_buffer
xpre2 vdd vss ring2 ring6 phase2 phase_buffer
xpre3 vdd vss ring3 ring7 phase3 phase_buffer
xpre4 vdd vss ring4 ring0 phase4 phase_buffer
xpre5 vdd vss ring5 ring1 phase5 phase_buffer
xpre6 vdd vss ring6 ring2 phase6 phase_buffer
xpre7 vdd vss ring7 ring3 phase7 phase_buffer
Cwire_phase0 phase0 vss 15f $ 150 um of met2 to five buffers
Cwire_phase1 phase1 vss 15f $ 150 um of met2 to five buffers
Cwire_phase2 phase2 vss 15f $ 150 um of met2 to five buffers
Cwire_phase3 phase3 vss 15f $ 150 um of met2 to five buffers
Cwire_phase4 phase4 vss 15f $ 150 um of met2 to five buffers
Cwire_phase5 phase5 vss 15f $ 150 um of met2 to five buffers
Cwire_phase6 phase6 vss 15f $ 150 um of met2 to five buffers
Cwire_phase7 phase7 vss 15f $ 150 um of met2 to five buffers
xtap0 vdd vss phase0 tap0 lane_buffer
xtap1 vdd vss phase1 tap1 lane_buffer
xtap2 vdd vss phase2 tap2 lane_buffer
xtap3 vdd vss phase3 tap3 lane_buffer
xtap4 vdd vss phase4 tap4 lane_buffer
xtap5 vdd vss phase5 tap5 lane_buffer
xtap6 vdd vss phase6 tap6 lane_buffer
xtap7 vdd vss phase7 tap7 lane_buffer
Cwire_tap0 tap0 vss 10f $ 100 um of met2 to the TDC
Cwire_tap1 tap1 vss 10f $ 100 um of met2 to the TDC
Cwire_tap2 tap2 vss 10f $ 100 um of met2 to the TDC
Cwire_tap3 tap3 vss 10f $ 100 um of met2 to the TDC
Cwire_tap4 tap4 vss 10f $ 100 um of met2 to the TDC
Cwire_tap5 tap5 vss 10f $ 100 um of met2 to the TDC
Cwire_tap6 tap6 vss 10f $ 100 um of met2 to the TDC
Cwire_tap7 tap7 vss 10f $ 100 um of met2 to the TDC
xlane0_0 vdd vss phase0 lane0_0 lane_buffer
xlane0_1 vdd vss phase1 lane0_1 lane_buffer
xlane0_2 vdd vss phase2 lane0_2 lane_buffer
xlane0_3 vdd vss phase3 lane0_3 lane_buffer
xlane0_4 vdd vss phase4 lane0_4 lane_buffer
xlane0_5 vdd vss phase5 lane0_5 lane_buffer
xlane0_6 vdd vss phase6 lane0_6 lane_buffer
xlane0_7 vdd vss phase7 lane0_7 lane_buffer
xlane1_0 vdd vss phase0 lane1_0 lane_buffer
xlane1_1 vdd vss phase1 lane1_1 lane_buffer
xlane1_2 vdd vss phase2 lane1_2 lane_buffer
xlane1_3 vdd vss phase3 lane1_3 lane_buffer
xlane1_4 vdd vss phase4 lane1_4 lane_buffer
xlane1_5 vdd vss phase5 lane1_5 lane_buffer
xlane1_6 vdd vss phase6 lane1_6 lane_buffer
xlane1_7 vdd vss phase7 lane1_7 lane_buffer
xlane2_0 vdd vss phase0 lane2_0 lane_buffer
xlane2_1 vdd vss phase1 lane2_1 lane_buffer
xlane2_2 vdd vss phase2 lane2_2 lane_buffer
xlane2_3 vdd vss phase3 lane2_3 lane_buffer
xlane2_4 vdd vss phase4 lane2_4 lane_buffer
xlane2_5 vdd vss phase5 lane2_5 lane_buffer
xlane2_6 vdd vss phase6 lane2_6 lane_buffer
xlane2_7 vdd vss phase7 lane2_7 lane_buffer
xlane3_0 vdd vss phase0 lane3_0 lane_buffer
xlane3_1 vdd vss phase1 lane3_1 lane_buffer
xlane3_2 vdd vss phase2 lane3_2 lane_buffer
xlane3_3 vdd vss phase3 lane3_3 lane_buffer
xlane3_4 vdd vss phase4 lane3_4 lane_buffer
xlane3_5 vdd vss phase5 lane3_5 lane_buffer
xlane3_6 vdd vss phase6 lane3_6 lane_buffer
xlane3_7 vdd vss phase7 lane3_7 lane_buffer
xload0_0 lane0_0 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload0_1 lane0_1 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload0_2 lane0_2 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload0_3 lane0_3 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload0_4 lane0_4 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload0_5 lane0_5 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload0_6 lane0_6 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload0_7 lane0_7 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload1_0 lane1_0 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload1_1 lane1_1 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload1_2 lane1_2 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload1_3 lane1_3 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload1_4 lane1_4 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload1_5 lane1_5 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload1_6 lane1_6 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload1_7 lane1_7 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload2_0 lane2_0 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload2_1 lane2_1 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload2_2 lane2_2 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload2_3 lane2_3 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload2_4 lane2_4 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload2_5 lane2_5 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload2_6 lane2_6 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload2_7 lane2_7 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload3_0 lane3_0 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload3_1 lane3_1 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload3_2 lane3_2 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload3_3 lane3_3 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload3_4 lane3_4 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload3_5 lane3_5 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload3_6 lane3_6 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load
xload3_7 lane3_7 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF lane load

* FEEDBACK
xdivider vdd vss tap0 n0 n1 n2 n3 run fb fb_slow window divider
Cwire_fb fb vss 10f $ 100 um of met2 to the PFD
xtdc vdd vss ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 sel0 sel1 sel2 window coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 coarse7 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 tdc
.ends kosphase
