.subckt lane_buffer vdd vss in out
Xn_first middle in vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ times the rising edge: 2x min length and 1.8 um2 for offset
Xp_first middle in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ balances the longer NMOS
Xn_out out middle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ falling edge into 50 fF as fast as the rising one, duty near 50%
Xp_out out middle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ times the rising edge into 50 fF and lane wire
Cwire_middle middle vss 0.5f $ 5 um of met1
.ends lane_buffer
