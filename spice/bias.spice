.subckt bias vdd vss pd ib_band ib_dac ib_cp
* BETA MULTIPLIER
* The core current goes as 1/(mu R^2) and rises about 1.5x from -40 to 125 C with res_high_po.
Xcore_mirror core_n core_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1:1 mirror, long for output resistance
Xcore_diode core_p core_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches core_mirror
Xcore_narrow core_n core_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit device
Xcore_wide core_p core_n degeneration vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four units, K = 4
Xcore_resistor degeneration vss vss sky130_fd_pr__res_high_po_0p35 l=8 $ about 10 uA at 27 C
Cwire_core_p core_p vss 2f $ 20 um of met1
Cwire_core_n core_n vss 2f $ 20 um of met1
Cwire_degeneration degeneration vss 1f $ 10 um of met1

* THRESHOLD BRANCH
* A copy of the core current feeds a diode with V_gs/R beside it, so the diode carries
* I_core - V_gs/R. Mirrors of it subtract a share of I_core - V_gs/R from further copies of I_core.
Xthreshold_copy threshold core_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of the core current
Xthreshold_diode threshold threshold vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=16 mult=16 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 16 units, near weak inversion for a steep V_gs
Xthreshold_resistor threshold vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ V_gs/R, about 6 uA at 27 C
Cwire_threshold threshold vss 3f $ 30 um of met1

* FALLING REFERENCE, FOR THE BANDS
* The whole of I_core - V_gs/R is subtracted, which leaves V_gs/R. It falls about 18% from -40 to
* 125 C and cancels most of the ring's own rise at a fixed tail current.
Xfalling_copy falling core_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of the core current
Xfalling_subtract falling threshold vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=16 mult=16 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 16 of 16 units
Xfalling_diode falling falling vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=4 mult=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ about 5.3 uA, output reference, long as the output
Cwire_falling falling vss 3f $ 30 um of met1

* RISING REFERENCE, FOR THE DAC AND CHARGE PUMP
* 12 of 16 units leave I_core/4 + 3/4 V_gs/R, which rises about 5% from -40 to 125 C, so the DAC's
* full scale grows at the hot slow corner, where the ring needs the most codes, and shrinks at the
* cold fast corner, where each code moves the ring the most.
Xrising_copy rising core_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ copy of the core current
Xrising_subtract rising threshold vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=12 mult=12 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 12 of 16 units
Xrising_diode rising rising vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=4 mult=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ about 6.3 uA, output reference, long as the outputs
Cwire_rising rising vss 3f $ 30 um of met1

* OUTPUT FILTERS
* The band bank copies ib_band about 85 times into the ring's tail, so the reference devices' noise is
* low-passed near 17 kHz, far below the loop's 2 MHz. The filter sits here, where the outputs' drains
* stay on the mirror diodes, and not on the band bank's gate line, whose drains swing at each wake.
* res_high_po, because its body noise is in .noise; gate capacitors return to vss, the outputs' source.
* A lower resistor on a larger capacitor keeps the time constant and lowers the resistor's own noise.
Xfalling_resistor falling falling_filtered vss sky130_fd_pr__res_high_po_0p35 l=120 $ about 120 kOhm
Xfalling_capacitor vss falling_filtered vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=96 mult=96 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ about 80 pF of gate, 9600 um2
Xrising_resistor rising rising_filtered vss sky130_fd_pr__res_high_po_0p35 l=120 $ about 120 kOhm
Xrising_capacitor vss rising_filtered vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=96 mult=96 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ about 80 pF of gate, 9600 um2
Cwire_falling_filtered falling_filtered vss 2f $ 20 um of met1
Cwire_rising_filtered rising_filtered vss 3f $ 30 um of met1 to two outputs

* OUTPUTS
* Each output sinks about 20 uA at 27 C tt from the diode PMOS in the block it biases.
Xout_band ib_band falling_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=15 mult=15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 15/4 of falling, l=8 for low flicker and gm after the filter
Xout_dac ib_dac rising_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=13 mult=13 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 13/4 of rising, l=8 for low noise after the filter
Xout_cp ib_cp rising_filtered vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=13 mult=13 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 13/4 of rising, as the DAC's output

* START-UP
* start is pulled high while core_n sits below threshold, and the kick then draws current out of
* core_p. The kick pulls to vss, not to core_n, because core_p sits below core_n at the cold slow
* corner and a kick between them would hold the core in a false state.
Xstart_pull start pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak, well under 1 uA
Xstart_sense start core_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ overpowers the pull once running
Xstart_kick core_p start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ kick into the PMOS diode
Xstart_clear start pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ no kick in power-down
Cwire_start start vss 1f $ 10 um of met1

* POWER-DOWN
Xpower_inverter_n power_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static logic
Xpower_inverter_p power_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static logic
Xpower_core_p core_p power_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ parks PMOS gates at vdd
Xpower_core_n core_n pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ parks NMOS gates at vss
Xpower_threshold threshold pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ parks NMOS gates at vss
Xpower_falling falling pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ band output off
Xpower_rising rising pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ DAC and pump outputs off
Xpower_falling_filtered falling_filtered pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ band output off at once
Xpower_rising_filtered rising_filtered pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ DAC and pump outputs off at once
Cwire_power_b power_b vss 1f $ 10 um of met1
.ends bias
