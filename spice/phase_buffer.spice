.subckt phase_buffer vdd vss in in_b out
* PAIR
* The pair decides at the crossing of in and in_b. Its offset over the differential slew (about 15 mV/ps)
* is the timing error, so the stages after it are sized for matching as well as speed. Only the devices
* that time the rising edge at the lanes are enlarged; the others stay small to keep the input loads.
Xp_tail common idle vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ tail, on while the ring runs; sets the slew of sharp
Xp_in mirror in common vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ lvt for headroom under a 1.2 V ring swing; 2.8 um2 halves the timing error of 4 um
Xp_in_b sharp in_b common vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ lvt for headroom under a 1.2 V ring swing; 2.8 um2 halves the timing error of 4 um
* The mirror sinks 5/4 of the diode's current, so equal inputs above the idle level hold sharp, and out, low.
Xn_diode mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=4 mult=4 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 3 um2 for matching
Xn_mirror sharp mirror vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 m=5 mult=5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 5/4 of the diode, defined level for equal inputs
Xn_rest sharp vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak sink, holds sharp low when both inputs are off
* OUTPUT
Xn_first middle sharp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ times the rising edge: 2x min length and 1.2 um2 for offset
Xp_first middle sharp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ threshold 0.82 to 0.86 V, above sharp for equal inputs
Xn_out out middle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ falling edge as fast as the rising one, duty near 50%
Xp_out out middle vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=4 mult=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ times the rising edge into five lane buffers and wire
* IDLE
* Both inputs low (the stopped ring holds ph0 and ph4 low) turn the tail off, so sharp and out stay low.
* A crossing is too short for the weak pull-up to lift idle.
Xp_idle idle vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 1 to 2 uA pull-up, slow against a crossing
Xn_idle_in idle in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ lvt, on well below the crossing level; small ring load
Xn_idle_in_b idle in_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ lvt, on well below the crossing level; small ring load
Cwire_common common vss 0.5f $ 5 um of met1
Cwire_mirror mirror vss 1f $ 10 um of met1 across the mirror
Cwire_sharp sharp vss 1f $ 10 um of met1 across the mirror
Cwire_middle middle vss 0.5f $ 5 um of met1
Cwire_idle idle vss 0.5f $ 5 um of met1
.ends phase_buffer
