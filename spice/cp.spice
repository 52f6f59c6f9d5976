.subckt cp vdd vss tail up up_b dn dn_b ib en icp0 icp1 icp2
* Current-steering charge pump: each switch pair steers its current into tail or into replica,
* and a follower holds replica at the tail voltage so the switch nodes never jump.
* bias: the bias block sinks 20 uA out of the diode
Xbias_diode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=1 m=4 mult=4 as=2.175 ad=2.175 ps=15.58 pd=15.58 $ mirror reference, 5 uA a finger, the finger of every source
* enable: en low opens the gate lines and parks them off
Xenable_inverter_n enable_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ static logic
Xenable_inverter_p enable_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ static logic
Xenable_pass_n ib en source_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line pass, no dc current
Xenable_pass_p ib enable_b source_gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line pass, no dc current
Xenable_park_p source_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ parks sources off
Xsink_copy sink_gate source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=1 m=4 mult=4 as=2.175 ad=2.175 ps=15.58 pd=15.58 $ 20 uA into the sink diode
Xsink_diode sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=4 mult=4 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ sink reference, 5 uA a finger, the finger of every sink
Xsink_park sink_gate enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ parks sinks off
* code bit inverters
Xcode0_inverter_n code0_b icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ static logic
Xcode0_inverter_p code0_b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ static logic
Xcode1_inverter_n code1_b icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ static logic
Xcode1_inverter_p code1_b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ static logic
Xcode2_inverter_n code2_b icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ static logic
Xcode2_inverter_p code2_b icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ static logic
* code gate lines of the sources: pass the bias when the bit is set, park at vdd when clear
Xsource0_pass_n source_gate icp0 source_gate0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line pass
Xsource0_pass_p source_gate code0_b source_gate0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line pass
Xsource0_park source_gate0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ parks bit off
Xsource1_pass_n source_gate icp1 source_gate1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line pass
Xsource1_pass_p source_gate code1_b source_gate1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line pass
Xsource1_park source_gate1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ parks bit off
Xsource2_pass_n source_gate icp2 source_gate2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line pass
Xsource2_pass_p source_gate code2_b source_gate2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line pass
Xsource2_park source_gate2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ parks bit off
* code gate lines of the sinks: pass the bias when the bit is set, park at vss when clear
Xsink0_pass_n sink_gate icp0 sink_gate0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line pass
Xsink0_pass_p sink_gate code0_b sink_gate0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line pass
Xsink0_park sink_gate0 code0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ parks bit off
Xsink1_pass_n sink_gate icp1 sink_gate1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line pass
Xsink1_pass_p sink_gate code1_b sink_gate1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line pass
Xsink1_park sink_gate1 code1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ parks bit off
Xsink2_pass_n sink_gate icp2 sink_gate2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line pass
Xsink2_pass_p sink_gate code2_b sink_gate2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line pass
Xsink2_park sink_gate2 code2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ parks bit off
* current sources, 75 uA a unit (15 fingers) so that 1.7 MHz at N = 16 needs code 6 or less at ss:
* one always on, then 1, 2 and 4 units
Xsource_unit source source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=1 m=15 mult=15 as=2.175 ad=2.175 ps=15.58 pd=15.58 $ one unit, long L for output resistance
Xsource_bit0 source source_gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=1 m=15 mult=15 as=2.175 ad=2.175 ps=15.58 pd=15.58 $ one unit
Xsource_bit1 source source_gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=1 m=30 mult=30 as=2.175 ad=2.175 ps=15.58 pd=15.58 $ two units
Xsource_bit2 source source_gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=1 m=60 mult=60 as=2.175 ad=2.175 ps=15.58 pd=15.58 $ four units
Xsink_unit sink sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=15 mult=15 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ one unit, long L for output resistance
Xsink_bit0 sink sink_gate0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=15 mult=15 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ one unit
Xsink_bit1 sink sink_gate1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=30 mult=30 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ two units
Xsink_bit2 sink sink_gate2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=60 mult=60 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ four units
* switch drivers: each switch pair makes before it breaks. The tail switch closes on the first edge
* of its input and opens after the delayed copy, the dump switch the other way round, and the four
* gates are one gate deep from the four PFD outputs so UP and DN switch at the same moment.
Xup_delay1_n up_early_b up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ delay stage
Xup_delay1_p up_early_b up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ delay stage
Xup_delay2_n up_late up_early_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ delay stage
Xup_delay2_p up_late up_early_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ delay stage
Xup_b_delay1_n up_b_early up_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ delay stage
Xup_b_delay1_p up_b_early up_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ delay stage
Xup_b_delay2_n up_b_late up_b_early vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ delay stage
Xup_b_delay2_p up_b_late up_b_early vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ delay stage
Xdn_delay1_n dn_early_b dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ delay stage
Xdn_delay1_p dn_early_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ delay stage
Xdn_delay2_n dn_late dn_early_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ delay stage
Xdn_delay2_p dn_late dn_early_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ delay stage
Xdn_b_delay1_n dn_b_early dn_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ delay stage
Xdn_b_delay1_p dn_b_early dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ delay stage
Xdn_b_delay2_n dn_b_late dn_b_early vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ delay stage
Xdn_b_delay2_p dn_b_late dn_b_early vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ delay stage
* UP tail gate = NOR(up, up_late): falls on up, rises after up_late
Xup_on_n1 up_on_b up vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ fast fall closes the switch
Xup_on_n2 up_on_b up_late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twin
Xup_on_p1 up_on_stack up_late vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ series pull-up, opens late
Xup_on_p2 up_on_b up up_on_stack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ series pull-up
* UP dump gate = NOR(up_b, up_b_late): rises after up_b_late, falls on up_b
Xup_dump_n1 up_dump_b up_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twin of up_on_n1
Xup_dump_n2 up_dump_b up_b_late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twin
Xup_dump_p1 up_dump_stack up_b_late vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ twin of up_on_p1
Xup_dump_p2 up_dump_b up_b up_dump_stack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ twin of up_on_p2
* DN tail gate = NAND(dn_b, dn_b_late): rises on dn_b, falls after dn_b_late
Xdn_on_p1 dn_on dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ rise matches the UP tail gate fall; inputs load like the NOR
Xdn_on_p2 dn_on dn_b_late vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ twin
Xdn_on_n1 dn_on dn_b dn_on_stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ series pull-down, opens late
Xdn_on_n2 dn_on_stack dn_b_late vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ series pull-down
* DN dump gate = NAND(dn, dn_late): falls after dn_late, rises on dn
Xdn_dump_p1 dn_dump dn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ twin of dn_on_p1
Xdn_dump_p2 dn_dump dn_late vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ twin
Xdn_dump_n1 dn_dump dn dn_dump_stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ twin of dn_on_n1
Xdn_dump_n2 dn_dump_stack dn_late vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ twin
* steering switches
Xup_switch tail up_on_b source vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 as=5.22 ad=5.22 ps=36.58 pd=36.58 $ minimum L, 600 uA at a small drop
Xup_dump replica up_dump_b source vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 as=5.22 ad=5.22 ps=36.58 pd=36.58 $ twin of up_switch
Xdown_switch tail dn_on sink vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 as=2.61 ad=2.61 ps=18.58 pd=18.58 $ half of up_switch, NMOS is stronger
Xdown_dump replica dn_dump sink vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 as=2.61 ad=2.61 ps=18.58 pd=18.58 $ twin of down_switch
* follower: replica tracks tail (five-transistor amplifier in unity feedback)
Xfollower_tail follower_source sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=30 mult=30 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ 150 uA, two units: gm keeps the dump mismatch offset small
Xfollower_plus follower_mirror tail follower_source vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ low threshold, input down to 0.7 V; W follows the tail current
Xfollower_minus replica replica follower_source vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ twin of follower_plus
Xfollower_load follower_mirror follower_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.7 as=10.44 ad=10.44 ps=72.58 pd=72.58 $ low threshold and low V_ov hold follower_plus saturated to a 1.35 V input at ss -40 C; replica within 18 mV of a 1.3 V tail there
Xfollower_output replica follower_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.7 as=10.44 ad=10.44 ps=72.58 pd=72.58 $ twin of follower_load
Xreplica_cap replica vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF holds replica during a pulse at 600 uA
Xsource_gate_cap source_gate vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, quiet source gates
Xsink_gate_cap sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, quiet sink gates
Cwire_source source vss 4.5f $ 45 um of met1, along the larger array
Cwire_sink sink vss 4.5f $ 45 um of met1, along the larger array
Cwire_replica replica vss 4f $ 40 um of met2
Cwire_up_on_b up_on_b vss 1f $ 10 um of met1
Cwire_up_dump_b up_dump_b vss 1f $ 10 um of met1
Cwire_dn_on dn_on vss 1f $ 10 um of met1
Cwire_dn_dump dn_dump vss 1f $ 10 um of met1
Cwire_source_gate source_gate vss 9f $ 90 um of met1
Cwire_sink_gate sink_gate vss 9f $ 90 um of met1
.ends cp
