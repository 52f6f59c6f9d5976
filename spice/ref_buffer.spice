.subckt ref_buffer vdd vss ref_in ref
* Reference squarer: two inverters, the least delay and so the least supply-noise jitter for a
* non-inverting buffer. The first one decides at about vdd/2 on the 200 ps line edge (9 V/ns, so
* 10 mV of ground noise moves it about 1 ps and cannot make it switch twice); the second one, three
* times wider, drives the PFD flop, the TDC's REF input and the logic clock (about 130 fF).
XMpin squared ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=2 mult=2 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ threshold near vdd/2
XMnin squared ref_in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 mult=2 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ threshold near vdd/2
Cwire_squared squared vss 2f $ 20 um of met1
XMpout ref squared vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 m=2 mult=2 as=2.61 ad=2.61 ps=18.58 pd=18.58 $ drives about 130 fF
XMnout ref squared vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 m=2 mult=2 as=1.305 ad=1.305 ps=9.58 pd=9.58 $ drives about 130 fF
.ends ref_buffer
