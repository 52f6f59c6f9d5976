.subckt far_flag vdd vss up dn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 far
* PFD far flag: high when this comparison's UP and DN rose more than half a ring period apart.
* A pair of flip-flops sets when an output is high at one tap's edge and still high at the edge
* of the tap half a period later; pairs start at taps 0, 2, 4 and 6, so any output high over
* three quarters of a period is caught. Pairs are cleared while their output is low. The OR of
* the pairs is captured a delay after the later output's rise, before the PFD's reset has come
* through to clear the pairs, and held through the REF cycle.
Xup_buffer up vss vss vdd vdd up_local sky130_fd_sc_hd__buf_2 $ one small pin on UP; drives 12 flop pins
Xdown_buffer dn vss vss vdd vdd down_local sky130_fd_sc_hd__buf_2 $ twin, DN side
Xup_first0 tap0 up_local up_local vss vss vdd vdd up_early0 sky130_fd_sc_hd__dfrtp_1 $ UP high at tap0's edge; cleared while low
Xup_second0 tap4 up_early0 up_local vss vss vdd vdd up_set0 sky130_fd_sc_hd__dfrtp_1 $ and still high half a period later
Xup_first2 tap2 up_local up_local vss vss vdd vdd up_early2 sky130_fd_sc_hd__dfrtp_1 $ UP high at tap2's edge; cleared while low
Xup_second2 tap6 up_early2 up_local vss vss vdd vdd up_set2 sky130_fd_sc_hd__dfrtp_1 $ and still high half a period later
Xup_first4 tap4 up_local up_local vss vss vdd vdd up_early4 sky130_fd_sc_hd__dfrtp_1 $ UP high at tap4's edge; cleared while low
Xup_second4 tap0 up_early4 up_local vss vss vdd vdd up_set4 sky130_fd_sc_hd__dfrtp_1 $ and still high half a period later
Xup_first6 tap6 up_local up_local vss vss vdd vdd up_early6 sky130_fd_sc_hd__dfrtp_1 $ UP high at tap6's edge; cleared while low
Xup_second6 tap2 up_early6 up_local vss vss vdd vdd up_set6 sky130_fd_sc_hd__dfrtp_1 $ and still high half a period later
Xdown_first0 tap0 down_local down_local vss vss vdd vdd down_early0 sky130_fd_sc_hd__dfrtp_1 $ DN high at tap0's edge; cleared while low
Xdown_second0 tap4 down_early0 down_local vss vss vdd vdd down_set0 sky130_fd_sc_hd__dfrtp_1 $ and still high half a period later
Xdown_first2 tap2 down_local down_local vss vss vdd vdd down_early2 sky130_fd_sc_hd__dfrtp_1 $ DN high at tap2's edge; cleared while low
Xdown_second2 tap6 down_early2 down_local vss vss vdd vdd down_set2 sky130_fd_sc_hd__dfrtp_1 $ and still high half a period later
Xdown_first4 tap4 down_local down_local vss vss vdd vdd down_early4 sky130_fd_sc_hd__dfrtp_1 $ DN high at tap4's edge; cleared while low
Xdown_second4 tap0 down_early4 down_local vss vss vdd vdd down_set4 sky130_fd_sc_hd__dfrtp_1 $ and still high half a period later
Xdown_first6 tap6 down_local down_local vss vss vdd vdd down_early6 sky130_fd_sc_hd__dfrtp_1 $ DN high at tap6's edge; cleared while low
Xdown_second6 tap2 down_early6 down_local vss vss vdd vdd down_set6 sky130_fd_sc_hd__dfrtp_1 $ and still high half a period later
Xup_any up_set0 up_set2 up_set4 up_set6 vss vss vdd vdd up_far sky130_fd_sc_hd__or4_1 $ any UP pair
Xdown_any down_set0 down_set2 down_set4 down_set6 vss vss vdd vdd down_far sky130_fd_sc_hd__or4_1 $ any DN pair
Xeither up_far down_far vss vss vdd vdd far_next sky130_fd_sc_hd__or2_1 $ either side
Xboth up_local down_local vss vss vdd vdd both sky130_fd_sc_hd__and2_1 $ rises with the later output
Xcapture_delay both vss vss vdd vdd capture sky130_fd_sc_hd__clkdlybuf4s50_1 $ covers the second flop's clock to Q and the OR
Xcapture capture far_next vdd vss vss vdd vdd far_held sky130_fd_sc_hd__dfrtp_1 $ clocked before the PFD's reset clears the pairs
Xoutput far_held vss vss vdd vdd far sky130_fd_sc_hd__buf_2 $ drives the route to the logic
* taps 1, 3, 5 and 7 carry a dummy of the four flop clock inputs on taps 0, 2, 4 and 6: the kit
* flop's first clock inverter, so the load tracks the flops' gates at every corner
Xdummy1_n dummy1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ the kit flop's clock inverter, once for each of four flops
Xdummy1_p dummy1 tap1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 m=4 mult=4 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 $ its PMOS, as the kit cell has it
Xdummy3_n dummy3 tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ the kit flop's clock inverter, once for each of four flops
Xdummy3_p dummy3 tap3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 m=4 mult=4 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 $ its PMOS, as the kit cell has it
Xdummy5_n dummy5 tap5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ the kit flop's clock inverter, once for each of four flops
Xdummy5_p dummy5 tap5 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 m=4 mult=4 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 $ its PMOS, as the kit cell has it
Xdummy7_n dummy7 tap7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ the kit flop's clock inverter, once for each of four flops
Xdummy7_p dummy7 tap7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 m=4 mult=4 as=0.1856 ad=0.1856 ps=1.86 pd=1.86 $ its PMOS, as the kit cell has it
Cwire_tap0 tap0 vss 5f $ 50 um of met2 from the tap line
Cwire_tap1 tap1 vss 5f $ 50 um of met2 from the tap line
Cwire_tap2 tap2 vss 5f $ 50 um of met2 from the tap line
Cwire_tap3 tap3 vss 5f $ 50 um of met2 from the tap line
Cwire_tap4 tap4 vss 5f $ 50 um of met2 from the tap line
Cwire_tap5 tap5 vss 5f $ 50 um of met2 from the tap line
Cwire_tap6 tap6 vss 5f $ 50 um of met2 from the tap line
Cwire_tap7 tap7 vss 5f $ 50 um of met2 from the tap line
Cwire_up_local up_local vss 4f $ 40 um of met1 to twelve flops
Cwire_down_local down_local vss 4f $ 40 um of met1 to twelve flops
Cwire_up_early0 up_early0 vss 0.5f $ 5 um of met1
Cwire_up_set0 up_set0 vss 1f $ 10 um of met1
Cwire_up_early2 up_early2 vss 0.5f $ 5 um of met1
Cwire_up_set2 up_set2 vss 1f $ 10 um of met1
Cwire_up_early4 up_early4 vss 0.5f $ 5 um of met1
Cwire_up_set4 up_set4 vss 1f $ 10 um of met1
Cwire_up_early6 up_early6 vss 0.5f $ 5 um of met1
Cwire_up_set6 up_set6 vss 1f $ 10 um of met1
Cwire_down_early0 down_early0 vss 0.5f $ 5 um of met1
Cwire_down_set0 down_set0 vss 1f $ 10 um of met1
Cwire_down_early2 down_early2 vss 0.5f $ 5 um of met1
Cwire_down_set2 down_set2 vss 1f $ 10 um of met1
Cwire_down_early4 down_early4 vss 0.5f $ 5 um of met1
Cwire_down_set4 down_set4 vss 1f $ 10 um of met1
Cwire_down_early6 down_early6 vss 0.5f $ 5 um of met1
Cwire_down_set6 down_set6 vss 1f $ 10 um of met1
Cwire_dummy1 dummy1 vss 0.5f $ 5 um of li1
Cwire_dummy3 dummy3 vss 0.5f $ 5 um of li1
Cwire_dummy5 dummy5 vss 0.5f $ 5 um of li1
Cwire_dummy7 dummy7 vss 0.5f $ 5 um of li1
Cwire_up_far up_far vss 0.5f $ 5 um of met1
Cwire_down_far down_far vss 0.5f $ 5 um of met1
Cwire_far_next far_next vss 0.5f $ 5 um of met1
Cwire_both both vss 0.5f $ 5 um of met1
Cwire_capture capture vss 0.5f $ 5 um of met1
Cwire_far_held far_held vss 0.5f $ 5 um of met1
.ends far_flag
