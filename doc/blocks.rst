Blocks and ports
================

Every block is one subcircuit in one file under ``spice/``. There is one supply domain, ``vdd`` (1.8 V
plus or minus 5%) and ``vss``. Digital ports swing rail to rail. Buses are written bit by bit, least
significant bit first (``band0 band1 band2 band3``).

The ring is supplied through its ``tail`` node. The band bank, the DAC and the charge pump's source are
PMOS current sources from ``vdd`` into ``tail``, and the charge pump's sink pulls current out of it, so
the ring's frequency follows the sum of their currents. Each bias current ``ib_*`` is sunk by the bias
block out of a diode-connected PMOS in the block that receives it.

Ports
-----

=============  ==========================================================================  ==========================================
Block          Ports, in order                                                             Notes
=============  ==========================================================================  ==========================================
bias           vdd vss pd ib_band ib_dac ib_cp                                              ``pd`` high powers it down
band_bank      vdd vss tail band0..band3 ib                                                 16 bands
dac            vdd vss tail therm1..therm63 bin0..bin5 ib                                   63 unary MSB cells, 6 binary LSB cells
cp             vdd vss tail up up_b dn dn_b ib en icp0 icp1 icp2                            I_cp code of three bits
pfd            vdd vss ref fb up up_b dn dn_b                                               kit flip-flops, delayed reset
arbiter        vdd vss up dn early                                                          ``early`` high when UP rose first
far_flag       vdd vss up dn tap0..tap7 far                                                 ``far`` high for a cycle after UP and DN rose over half a period apart                            
ring           tail vss en ph0..ph7                                                         ph(k) rises k/8 of a period after ph0; ``en`` low opens each stage's foot (under 0.2 uA) and holds ph0 low
phase_buffer   vdd vss in in_b out                                                          decides at the crossing of ``in`` and ``in_b``; low when they are equal
lane_buffer    vdd vss in out                                                               one lane or tap load, non-inverting
divider        vdd vss clk n0..n3 run fb fb_slow window                                     n = N - 1, ``clk`` is tap phase 0
tdc            vdd vss ref ph0..ph7 sel0..sel2 window coarse0..coarse7 fine0..fine23        ``ph`` are the tap outputs
ref_buffer     vdd vss ref_in ref                                                           50 ohm source, 200 ps edges
=============  ==========================================================================  ==========================================

Changes from the plan's port table, and why:

* Every block that holds a logic gate or a switch has ``vdd`` and ``vss``, because its gates need both rails.
* The DAC takes its 63 unary cells' switches directly. The thermometer decoder is logic, so it sits in the
  integral filter's RTL and is synthesised with it, and the DAC holds only current cells and switches.
* The charge pump has its three-bit I_cp code as ports ``icp0..icp2``.
* ``lane_buffer`` is its own block. One pre-buffer (``phase_buffer``) per phase is the only load on a
  ring node. It drives four lane buffers and one tap buffer, each a ``lane_buffer``.
* The divider takes N - 1 on ``n0..n3``, because 16 does not fit in four bits.
* The divider gives the TDC a ``window``, high in the two counter states around each FB edge: at least
  1.66 ring cycles before the edge and 2.19 after it (divider bench, tt, schematic). The TDC's fine line runs only while it is high. A line running on every ring edge took
  3.7 mW at tt, over the plan's 3 mW for the TDC and tap buffers, and two thirds of the closed-loop runs'
  CPU time.
