.subckt band_bank vdd vss tail band0 band1 band2 band3 ib
* Written by spice/generate_banks.py; change the script, not this file.
* MIRROR
* One unit is w=4 l=1, 5 uA at 27 C tt; the bias block sinks about 20 uA from the diode.
Xdiode ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 mult=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 units, mirror reference
Cwire_ib ib vss 5f $ 50 um of met2 to the filter

* GATE FILTER
* The mirror copies its diode about 85 times, so the gate line is low-passed near 250 kHz, an
* eighth of the loop bandwidth. A longer time constant would hold the gate kick from the drains'
* swing at wake past the relock. The capacitor returns to vdd, the mirror's source, so that a supply
* step leaves the gates' V_sg alone.
Xfilter_resistor ib gate vdd sky130_fd_pr__res_high_po_0p35 l=3 $ about 4 kOhm, over an n-well at vdd
Xfilter_capacitor vdd gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 m=96 mult=96 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ about 80 pF of inverted gate, 9600 um2
Cwire_gate gate vss 20f $ 200 um of met2 gate line

* BASE
* Always on. Its switch is held on so that its drain sees the same drop as the band cells.
Xbase_source base gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=190 mult=190 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 190 units, band 0 current
Xbase_switch tail vss base vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=17 mult=17 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ same drop per unit as the band switches
Cwire_base base vss 5f $ 50 um of met2

* BANDS
* Band step is 11 units, under 6% of the band 0 frequency at DAC code 0.
Xband0_inverter_n band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static logic
Xband0_inverter_p band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static logic
Xband0_source cell0 gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=11 mult=11 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 11 units
Xband0_switch tail band0_b cell0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=1 mult=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ one finger per band step
Cwire_cell0 cell0 vss 2f $ 20 um of met2
Cwire_band0_b band0_b vss 1f $ 10 um of met1

Xband1_inverter_n band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static logic
Xband1_inverter_p band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static logic
Xband1_source cell1 gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=22 mult=22 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 22 units
Xband1_switch tail band1_b cell1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=2 mult=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ one finger per band step
Cwire_cell1 cell1 vss 2f $ 20 um of met2
Cwire_band1_b band1_b vss 1f $ 10 um of met1

Xband2_inverter_n band2_b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static logic
Xband2_inverter_p band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static logic
Xband2_source cell2 gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=44 mult=44 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 44 units
Xband2_switch tail band2_b cell2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=4 mult=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ one finger per band step
Cwire_cell2 cell2 vss 2f $ 20 um of met2
Cwire_band2_b band2_b vss 1f $ 10 um of met1

Xband3_inverter_n band3_b band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ static logic
Xband3_inverter_p band3_b band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ static logic
Xband3_source cell3 gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=88 mult=88 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 88 units
Xband3_switch tail band3_b cell3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=8 mult=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ one finger per band step
Cwire_cell3 cell3 vss 2f $ 20 um of met2
Cwire_band3_b band3_b vss 1f $ 10 um of met1
.ends band_bank
