Design notes
============

Each design failure met while building the loop, with its cause and its fix. Figures are from the
schematic (transistors with junction areas and estimated wire loads) at the corner named, from the bench
named. Where a figure comes from a scratch deck outside the benches, it says so.

Ring and buffers
----------------

* Both main devices of a ring stage at twice the minimum length needed a 1.57 V tail for 800 MHz at tt,
  because the PMOS pull-up limited the speed. The PMOS went to the minimum length and every width grew
  2.5 times; the NMOS kept twice the minimum length. The ring bench now gives 1.51 mA at 1.10 V for
  800 MHz at tt.
* A phase buffer with a cross-coupled PMOS load gave a 33% duty cycle at 800 MHz and lost its swing above
  1.3 GHz. It became a low-threshold pair with a PMOS mirror load (ratio 2), and the duty cycle is 49.8 to
  50.8% at every corner.
* A CMOS latch at a third of the main strength let the ring rest in the state where both halves of every
  stage agree (seen at ss), and with a clamp it stayed dead after ``en`` rose. An NMOS-only latch, stronger
  than the main PMOS, makes that state unstable; the ring now restarts after ``en`` at every corner.
* A 3 to 10 um clamp could not stop the ring at ss with 3 mA of tail current. The clamp is a 16 um
  low-threshold device, and equal dummies load the other seven nodes.

* A phase buffer that timed each edge from one ring node's rise through a 0.84/0.15 um input and a
  minimum-length mirror gave a 3-sigma spacing error of 3.43% of the period at tt (spacing bench, 12
  samples, worst of 32 lane spacings; lane 0 alone 0.86 to 2.49%, mean 1.63%, as the review found). The
  lane buffer's 0.5/0.15 um input alone moved one phase by up to 15 ps between lanes. The phase buffer now
  decides at the crossing of its two ring nodes (a PMOS low-threshold pair of 4/0.35 um with an always-on
  tail, an NMOS mirror of 1.5/0.5 um), and the lane buffer's input is 3/0.3 and 4/0.15 um.
* The first crossing-decision buffer still gave 1.2% on one sample, because a 0.84/0.15 um inverter (about
  25 mV sigma) read the mirror's output at 4 mV/ps. That inverter went to 2/0.3 um and the tail grew: 0.45%
  on that sample. A larger mirror and inverter slowed the mirror's output from 10 to 7 mV/ps and made the
  spacing worse; doubling the tail gained only 5 to 10%.
* With a 1:1 mirror and the tail in triode, equal inputs (a stopped ring) read high below 0.8 V and low above
  it. A 5:4 mirror and an inverter threshold near 1 V gave a low output down to about 0.04 V of equal input
  at ss (FL15); below that, see the second attempt.
* Spacing, first attempt with the new buffers (spacing bench, 30 samples a corner): 3-sigma 1.08, 1.34 and
  0.97% at tt, ss and ff, against 0.8%. Switching off the ring's mismatch leaves 0.54% at the phase nodes and
  0.56 to 0.67% at the lanes (scratch runs), so the buffers still give about 3 ps a path and the lane
  buffers 1.4 ps. The row stays unmet.
* The new phase buffer's input took the top band at ss from 1081.7 to 990.7 MHz and the DAC span at ss from
  42.8 to 36.9% (tuning bench, ss, before the ring's feet below).
* Spacing, second attempt. We found where the error came from with scratch sensitivity runs of the spacing
  deck (tt, no mismatch): a 20 mV source in series with one gate at a time, the edge shift at the lanes,
  times the kit's sigma for that device, sw_mm/sqrt(l w mult). One sigma a path, in ps:

  .. list-table::
     :header-rows: 1

     * - Device
       - First attempt
       - ps
       - Second attempt
       - ps
     * - pair, ``in_b`` side (low-threshold PMOS)
       - 4/0.35 um, 9.2 mV, 0.142 ps/mV
       - 1.31
       - 8/0.35 um, 6.5 mV, 0.093 ps/mV
       - 0.60
     * - pair, ``in`` side
       - 0.100 ps/mV
       - 0.92
       - 0.099 ps/mV
       - 0.64
     * - mirror diode and output (1.5/0.5 um, 4 and 5 fingers)
       - 0.33 and 0.38 ps/mV
       - 0.88, 0.90
       - 0.21 and 0.26 ps/mV
       - 0.56, 0.61
     * - first inverter NMOS
       - 2/0.3 um, 6.2 mV
       - 0.94
       - 4/0.3 um, 4.0 mV
       - 0.57
     * - output PMOS
       - 4/0.15 um, 2 fingers
       - 0.52
       - 4 fingers
       - 0.27
     * - tail, 12/0.35 um
       - 0.070 ps/mV
       - 0.20
       - 0.100 ps/mV
       - 0.29
     * - phase buffer, all devices
       -
       - 2.3
       -
       - 1.45
     * - lane buffer: input NMOS, output PMOS
       - 3/0.3 um; 2/0.15 um, 2 fingers
       - 0.45, 0.76
       - 6/0.3 um; 4 fingers
       - 0.22, 0.33
     * - lane buffer, all devices
       -
       - 0.88
       -
       - 0.41

  Terms under about 0.03 ps/mV are at the runs' numerical noise (six repeats of one lane device spread by
  up to 0.03 ps/mV); the new ``idle`` NMOS on ``in`` read 0.018 ps/mV on 21.7 mV, 0.39 ps of the 1.45. Only one device a stage times the rising lane edge that the row measures; the other
  device of each inverter moved it by under 0.05 ps/mV. The low-threshold PMOS pair was the largest term,
  since the kit gives that device 10.89 mV um against 5.86 for the standard PMOS.
* On two seeds the ring's own crossings (ring k rising through ring k + 4) gave 0.24 and 0.13% where the
  lanes gave 0.80 and 0.46% (scratch mismatch runs of the bench's deck), so the buffers set the row. The
  spacing bench now prints both: ``ring_error_pct`` and ``phase_error_pct``.
* A longer mirror (1.5/1 um) or a larger one (3/1 um) slowed its output and raised the pair's term to
  0.21 and 0.27 ps/mV, 2.6 and 3.3 ps a path. Doubling the tail gained about 3%. Doubling the pair to
  8/0.35 um brought it to 0.07 to 0.10 ps/mV, near the inverse of the ring's 15 mV/ps differential slew
  at the crossing (0.067 ps/mV), and the mirror to 0.21 to 0.26 ps/mV.
* With ``en`` low the ring holds ring0 and ring4 both at 0 V (scratch operating point of the spacing deck at
  tt, ss and ff, -40, 27 and 125 C), so phase buffers 0 and 4 see two equal low inputs. Both pair devices
  are then deep in triode, the mirror's diode sits near 1 V and ``sharp`` settles just under it. The first
  attempt's buffer already read high there at ss -40 C and ss 27 C (phases 0 and 4, their lanes and taps
  at the supply); with the 8 um pair every corner read high. A 7:4 or 2:1 mirror held ``sharp`` under
  0.85 V but raised the path to 1.9 and 2.0 ps, and a weaker tail to 3 to 6 ps.
* The tail's gate now comes from an ``idle`` node instead of ``vss``: a 0.42/8 um PMOS pulls it up with 1
  to 2 uA and two low-threshold 0.42/0.15 um NMOS on ``in`` and ``in_b`` pull it down. While the ring runs
  one input is always above the crossing level, so the tail is fully on; a crossing is far too short to
  lift ``idle``, which stays within -0.07 and +0.05 V at tt and ss (scratch nominal runs). The first
  inverter's threshold is 0.82 to 0.86 V at tt, ss and ff. With both inputs low the tail is off and the weak sink holds ``sharp`` and ``out`` low. The
  output is low for every equal input level from 0 V to the supply at tt, ss and ff, at -40, 27 and
  125 C (scratch DC sweep of one phase buffer loaded by five lane buffers), and on the stopped spacing
  deck every phase, lane and tap output is low at the same nine points. That deck then draws 1.08 mA
  against 2.09 mA before at tt, since buffers 0 and 4 no longer pass their tail current.
* The larger rising-edge devices left the lane duty cycle at 57% (43% with the first attempt). Falling
  output devices of four fingers in both buffers bring it to 51% at the lanes and 49.3% at the phase
  nodes (scratch nominal run, tt).
* Second attempt as landed. Phase buffer: low-threshold PMOS pair 8/0.35 um, tail 12/0.35 um switched by
  ``idle``, NMOS mirror 1.5/0.5 um at 5:4, first inverter NMOS 4/0.3 um, output PMOS 4/0.15 um and NMOS
  2/0.15 um of four fingers each. Lane buffer: input NMOS 6/0.3 um, output PMOS 2/0.15 um and NMOS
  1/0.15 um of four fingers each. Spacing bench, 30 samples a corner: 3-sigma 0.50, 0.61 and 0.51%
  at tt, ss and ff (worst samples 0.43, 0.54 and 0.48%); the ring's crossings alone give 0.05 to
  0.22% at tt, 0.04 to 0.18% at ss and 0.03 to 0.26% at ff. The row is met on the schematic at every
  corner.
* Its cost: the pair's doubled gate load takes the top band at ss from 1003.4 to 913.3 MHz and the DAC
  span at ss to 34.0%, overlap 41.3% (tuning bench, ss), and the 800 MHz code in band 8 at tt from about
  1440 to 2470 (scratch). The spacing deck (ring, bias, banks and every buffer, without TDC, divider and
  logic) draws 21.4 mW against 17.2 mW at tt (scratch nominal runs). The ring bench at tt needs 1.96 mA
  at a 1.17 V tail for 800 MHz.
* A 6/0.35 um pair would give back part of that: 3-sigma 0.55 and 0.66% at tt and ss (scratch runs of the
  bench's deck with the bench's seeds, which reproduce its samples to the printed digit) and an 800 MHz
  code of 1980 in band 8 at tt. We kept 8 um for the spacing margin; the extracted ring will decide.
* The stopped ring drew 1.5 mA (FL15). One shared foot switch closed again through the stop device, since
  ph0's pull-downs joined the foot to ph0 and the stop device joined ph0 to vss: 1160 uA stopped (ring
  bench, tt). Taking ph0's pull-downs straight to vss broke the symmetry, 0.161% spacing at 800 MHz from a
  5 mV foot drop. Each stage now has its own foot switch (5/0.15 um, 20 fingers): 0.010, 0.179 and 0.003
  uA stopped at tt, ss and ff, spacing 0.0114% at tt as before. The foot bounces about 12 mV an edge and
  weakens the latch, so the ring runs 1.7% faster at a given current and the 800 MHz current fell 2.2% at
  tt. The top band at ss rose to 1094.5 MHz (tuning bench, before the new phase buffer) and 1095.7 MHz at
  -40 C 1.71 V (scratch deck).
* FL16, the ring 20 to 25% slow in the ff cycles run: from eight start states (operating point, the cycles
  bench's kick, a reversed kick, a kick on another stage, all low, all high, a third-harmonic seed) at the
  600 and 800 MHz currents, the period settles within 5.1 ns of ``en`` and within 0.031% of the steady ring
  at every corner (ring bench start-up cases), for the old ring too. There is no second mode. With the pump
  at code 7 and DN held on, as in that run before its PFD was held in reset, the ring ran 1.736 ns at a
  1.062 V tail (scratch deck, ff), which covers the periods seen; the reported 1.115 V tail was not
  reproduced, so the cause is likely but not proven.
* The stop device (4/0.15 um, four fingers) and its seven dummies loaded every ring node with about 12 fF.
  They were sized when the stop device alone had to halt the ring; since each stage has its own foot
  switch it only holds ph0 low for a defined start. As one 1/0.15 um finger each (tried, not kept; see the
  top band's attempts under the band bank) the top band at full code rose from 899.0 to 948.6 MHz at ss, from 935.8 to 989.1 MHz at ss -40 C 1.71 V and from 853.7 to
  890.6 MHz at ff -40 C 1.89 V with high passives (scratch runs of the tuning bench's deck with the old band
  bank and DAC); with neither it gave 952.0, 990.3 and 893.3 MHz, so the defined start costs 0.4%. Ring
  bench at tt, ss and ff: one mode from every start case (at most 0.013% off the steady period, settled
  within 4.9 ns of ``en``), 0.009, 0.195 and 0.003 uA stopped, 800 MHz at 1848, 1735 and 2028 uA (1.96 mA
  at tt before), the ring's own spacing 0.003, 0.002 and 0.050%.

Ring layout
-----------

``layout/ring.py`` draws the ring; ``signoff run signoff/ring.toml`` judges it. In the first drawing (the
bullets below, up to the redraw) the four stages were one drawing turned a quarter turn each about the ring's
centre, so every stage-to-stage wire had the same shape and length; the redraw places them by translation
(below). Each finger is its own diffusion, so the junction areas are the schematic's.

* The first drawing gave 12 ``nsdm.1`` errors in the kit's KLayout deck (``--only drc``): each transistor
  had its own nsdm, and the four groups of the pair-and-latch band stood 0.35 um apart, under 0.38 um. We
  draw one nsdm over the whole band.
* The same run gave 28 ``via.4a_a`` (KLayout) and 34 ``via.5a - via.4a`` (Magic) errors: two met2 risers of
  each stage stood beside the end of the met1 strap they land on (the foot riser at 2.2 um against a strap
  from 2.175 um, the output riser at 6.9 um against one from 7.01 um). We moved them inside the straps, to
  2.6 and 8.5 um.
* Met4 lines that ended at the centre of a via3 gave 9 KLayout (``m4.3``, ``m4.3_a``) and 21 Magic errors.
  Every via3 now has a 0.5 um met4 pad.
* Magic's ``LU.2`` counted 32 load and dummy fingers (15.4 to 19.4 um up the stage) more than 15 um from the
  stage's only p-tap at 1.9 um. A p-tap strip above each load pair (20.6 um) fixes it and ties the dummies'
  gates to vss. The second ``--only drc`` run was clean in both decks.
* LVS fails on the schematic as it stands: signoff refuses its 14 ``Cwire`` capacitors as ideal elements.
  Against a scratch copy of ``spice/ring.spice`` without them, 38 devices and 11 ports match.
* Magic puts 35.4 to 36.0 fF of wiring on each phase node (pex, 430.8 fF in all), against the schematic's
  estimated 4 fF, and the phase nodes differ by at most 0.6 fF. On the extraction (``signoff run``), 800 MHz
  needs 2464, 2422 and 2631 uA at tt, ss and ff, and ring_spacing is 0.029, 0.021 and 0.071%. At tt the
  schematic needs 1958 uA (``signoff sim ... --schematic``); at 1 and 2 mA the extracted ring runs 375.0 and
  679.4 MHz against 448.3 and 814.3 MHz, 0.84 of the schematic.
* ``doc/ring_layout.png`` is drawn from the GDS by ``layout/plot.py``.
* ``signoff run signoff/ring.toml`` (this branch's GDS from ``make layout``, four jobs beside another
  whole run, 8.4 minutes): DRC, pex and the spec pass, with ring_spacing 0.029, 0.021 and 0.071% at tt,
  ss and ff on the extraction; LVS fails on the schematic's ``Cwire`` capacitors as above (listed).
* Layout fault (``tests/faults/via3_pad.patch``): a via3 drawn without its met4 pad, the slip of the
  third DRC item above. The DRC check catches it in 6 s.

Ring redrawn (design review R3-3, R3-2's phase wire)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* Placement: four copies of one stage by translation only, two columns of two (stages 0 and 1 up the
  left, 2 and 3 down the right), so every gate runs in one direction. Devices, fingers and the circuit
  are as before; stage 3's copy differs only in its stop device's gate.
* Inside a stage the latch pair sits in the middle (main x, latch a, latch b, main y), so each output
  stays on its own half; the latch's cross-coupling is two short met1 jogs. The met3 output lines across
  the stage and the met1 input lines are gone: an output leaves from its drain riser, an input lands on
  one met2 riser joining the pair's and the pull-up's gate bars. One of the two drain risers now stops
  at the latch jog, and the tail riser moved to the stage's centre, away from the output riser.
* Stage-to-stage wires: 0 to 1 and 2 to 3 run along a met3 link column at each stage's outer edge; 1 to
  2 over the top row and 3 to 0 (the crossed link) over the bottom row go up on met3 and across on met4,
  at track heights chosen so that all eight wires are 29.485 um of drawn centre line (the script asserts
  it). A link's x and y wires are 21.2 um apart along the link columns; over the rows their met4 tracks
  are 1.9 and 2.3 um apart and their short met3 risers 1.6 to 6.2 um.
* Phase pins: each phase leaves on an 11.6 um met3 wire from its stage's dummy riser to a pin at the
  cell's top edge (ph2, ph6, ph7, ph3) or bottom edge (ph5, ph1, ph4, ph0), where the phase buffers
  would abut. vss, en and tail run as met1 straps across both columns and met3 spines at the left edge;
  the enable inverter sits right of stage 3.
* DRC (``--only drc``, both decks) is clean. LVS against a scratch copy of ``spice/ring.spice`` without
  its ``Cwire`` lines (a scratch configuration outside the project): 38 devices and 11 ports match,
  3090.9 um^2. ``spice/ring.spice`` keeps its ``Cwire`` lines, on which LVS still fails, until the
  extraction goes into the system benches.
* Wire on each phase node (pex, Magic's capacitance extraction, every capacitor on the node summed):
  ph0 27.75, ph1 27.30, ph2 27.27, ph3 26.95, ph4 27.77, ph5 27.22, ph6 27.22, ph7 27.23 fF, against
  32.7 to 33.3 fF for the first drawing with the 1 um stop device (409.2 fF of wiring in all, now
  364.0 fF). The aim of 15 fF is not met. In a scratch extraction without links and pins, a stage's
  output node keeps 16.3 fF (6.0 to tail, 4.1 to its foot, 2.4 to vss, 1.8 to the complement, 1.8 to
  its own input) and its input node 6.7 fF; most of that is the devices' own contact columns and
  straps, which one diffusion per finger keeps. Links and pins add about 4.3 fF.
* Ring bench on the extraction (``signoff sim signoff/ring.toml ring --corner ...``, one corner per run,
  two runs side by side on a machine shared with other simulations), tail current for 800 MHz and
  ring_spacing, against the first drawing's extraction (the table under "Top band's room"; tt also
  rerun here from the first drawing's GDS, same machine, 2311 uA):

  .. list-table::
     :header-rows: 1

     * - Corner
       - uA for 800 MHz (tail V), redrawn
       - first drawing, uA (tail V)
       - ring_spacing, redrawn
     * - tt
       - 2182 (1.199)
       - 2311 (1.215)
       - 0.030% (first drawing 0.024%)
     * - ss
       - 2096 (1.189)
       - 2231 (1.209)
       - 0.042%
     * - ss -40 C 1.71 V
       - 2374 (1.336)
       - 2495 (1.350)
       - 0.030%
     * - ff
       - 2374 (1.199)
       - 2490 (1.212)
       - 0.063%

  So 800 MHz needs 4.7 to 6.0% less current than on the first drawing. At 1 and 2 mA the redrawn ring
  runs 411.9 and 746.7 MHz at tt (394.5 and 715.2 MHz before). ring_spacing is still judged nominal, with
  no mismatch; the spacing bench's mismatch samples on the extraction are not run. At ss -40 C 1.71 V the
  standby current is still 449 uA: the stop device does not hold ph0 low there (see "Top band's
  room").
* Read at the band ladder's full-code currents (2875 uA at ss, 3322 uA at ss -40 C 1.71 V; table under
  "Top band's room", which holds the first drawing's figures) the redrawn ring's bench tables give about
  984 and 1077 MHz, against 944 and 1027 MHz on the first drawing (log-linear, as there).
* The layout fault still plants a via3 without its met4 pad, now at the met4 link tracks' ends; only its
  patch's line numbers changed.
* ``signoff run signoff/ring.toml`` (two jobs on the shared machine, 16 minutes in the spec): DRC, pex and
  the spec pass (ring_spacing 0.030 to 0.063% over tt, ss and ff on the extraction), the via3_pad fault is
  caught (KLayout ``m4.3``, 24 places), and LVS stays open on the ``Cwire`` row of ``signoff/pending``:
  SIGNOFF OPEN.

Extraction in the loop (design review R3-2, R3-3): built on a branch, not in the product yet
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extraction was put into every kosphase bench on the branch ``ring-extraction`` (commit 0a5224f).
Every run below is a ``signoff sim`` of one bench at one corner, or ``benches/crossings.py``, in a work
tree of that branch, on the ring's capacitance extraction. Every row met before was met there at tt, ss
and ff except correction at tt, which counted one wrong sign (two before the target run was retaken at
the held code, below). A row once met may not be missed, so the branch is not merged and the product's
benches still simulate the schematic with its ``Cwire`` estimates; no whole run of the branch was made.

* On the branch ``spice/ring.spice`` has lost its 14 ``Cwire`` estimates, and the ring's cell in
  ``signoff/kosphase.toml`` has its layout key with capacitance extraction. Every bench that simulates the
  ring names it in its ``cell`` list (tuning, dac, spacing, pfd, loop, cycles, model, false_lock), so
  signoff hands each of them the ring's extraction in ``$SIGNOFF_NETLIST`` beside the schematics of the
  other listed blocks. A deck that brings its own model of a block (the settling run's behavioural ring
  and divider) includes a copy of that netlist without them. The settling run's behavioural ring is
  fitted to the extracted ring at its corner, around 2.2 mA (the extraction needs 2.10 to 2.37 mA for
  800 MHz over the corners, ring bench), where the schematic's fit sat around 2.0 mA.
* The model bench reads the stage devices' sizes for its noise from the schematic, since the extraction
  renames its devices; LVS matches the two device for device.
* ``signoff run signoff/ring.toml --only lvs,drc,pex`` (branch work tree): LVS passes with the ``Cwire``
  lines gone, so the ring's configuration would no longer need its listed LVS row.
* ``make crossings`` runs the tuning bench too, and hands every bench the drawn ring's extraction from
  ``signoff extract``.

Bands on the extraction (tuning bench; ``signoff sim signoff/kosphase.toml tuning`` one corner a run,
and ``benches/crossings.py`` for the two passives crossings, all in the branch's work tree with the band ladder
as it is):

.. list-table::
   :header-rows: 1

   * - Point
     - band 0, code 0 (MHz)
     - band 15, full code (MHz)
     - least overlap
     - band for 800 MHz
     - tail at full code
   * - tt
     - 420.7
     - 1134.8
     - 37.0%
     - 9
     - 1.352 V, 3.507 mA
   * - ss
     - 400.7
     - 981.6
     - 36.6%
     - 13
     - 1.301 V, 2.876 mA
   * - ss -40 C 1.71 V
     - 349.6
     - 1064.5
     - 41.1%
     - 12
     - 1.438 V, 3.324 mA
   * - ff
     - 451.4
     - 1269.4
     - 37.6%
     - 6
     - 1.372 V, 4.203 mA
   * - ss 125 C 1.71 V, low passives
     - 519.8
     - 1192.1
     - 33.0%
     - 3
     - 1.437 V, 3.939 mA
   * - ff -40 C 1.89 V, high passives
     - 332.1
     - 967.8
     - 38.9%
     - 14
     - 1.262 V, 3.009 mA

* band_high is at least 840 MHz at ss, at ss -40 C 1.71 V and at the ff high-passives crossing (981.6,
  1064.5 and 967.8 MHz). The ladder is kept as it is: band 0 at code 0 reaches 519.8 MHz at the
  low-passives crossing, so the base could grow by about 15% before band_low fails there, but no point
  needs it. With low passives at full code the band units and the DAC's largest cells sit 3 and 37 mV
  inside triode at the top band; 800 MHz there is in band 3.
* The loop's gains come from the benches at each corner as before: the DAC step and ring gain from the
  settling run's own fits (tt: 88.3 kHz a code, 287.6 MHz/mA), the I_cp code and the integral shift from
  the calibration's rule on the measured gains (tt: code 7, shift 4; ss: code 7, shift 3). Nothing in
  the RTL or the presets changed for the extraction.
* Spacing bench on the extraction, 30 mismatch samples a corner (``signoff sim ... spacing``, one corner a
  run): 0.661, 0.780 and 0.582% at tt, ss and ff (3 sigma about the mean), against 0.712% at ss on the
  schematic in the whole run of 26693bf. ss keeps 0.02 points of margin; every sample found its code in
  band 8.

Closed loop on the extraction (branch work tree, one bench and one corner a run, several side by side):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lock (UI)
     - 0.0077
     - 0.0239
     - 0.0090
   * - step mismatch (model_agreement)
     - 8.4%
     - 17.1%
     - 11.5%
   * - rest_from_arbiter_ps (settled)
     - +9.5 (no)
     - +33.1 (no)
     - -0.6 (no)
   * - count / wrong signs
     - 0 / 1
     - 0 / 0
     - 0 / 0
   * - ref_spur (dBc)
     - -42.4
     - -49.0
     - -45.2
   * - power (mW)
     - 25.2
     - 22.9
     - 29.0
   * - loop bench CPU (s)
     - 3251
     - 2952
     - 6452
   * - cycles bench CPU (s)
     - 2349
     - 2091
     - 4729

* Model bench at tt only: jitter estimate 8.05 ps at N = 12 (device noise and simulated sensitivities),
  relock 2.90 us, bandwidth 2.03 MHz, ramp_phase 0.0330 UI, ramp_lock 0. ss and ff were not run.
* Every settling run stopped at its 55-cycle count limit unsettled. At tt the error still walks down about
  1 ps a cycle through its last 25 cycles (+11.8 to -7.6 ps), crossing the arbiter's zero, so the +9.5 ps
  is a point on the walk (pending ``tdc-rest-point``).
* Correction at tt: the one wrong sign is a judged cycle at +6.0 ps with -0.9 fC. In that run the charge
  runs along one line through the judged cycles near rest (+6.0, +7.2 and +10.4 ps give -0.9, +1.7 and
  +4.6 fC), which crosses zero about 6.5 ps later than the in-situ zero of the target run. The target run
  held FB 73 ps early with -24 fC a cycle, a reach of 39 ps at the PFD bench's pump slope (about 0.62 mA by the in-situ zero's arithmetic), and
  the main run's own charge grows about 1.3 fC a ps near rest at tt but hardly 0.1 fC a ps at ss (13 fC
  at +11 ps, 15 fC at +34 ps, UP and DN charges both rising with the error). The charge is not one line
  of the error, so an in-situ zero taken 39 ps away misses the zero where the loop rests.
* Retaking the target run at the held code when its reach passes 10 ps (on the branch) moved the tt
  in-situ zero from -34.1 to -27.7 ps and left one wrong sign: the held run did not sit still, its error
  moving from -58 to +0.5 ps in its last five cycles, so the first run's -24 fC a cycle did not stand for
  four DAC codes as the held code assumes; the cause is not found. It adds 600 to 700 s of CPU at tt and ff.
* A 0 V meter in series with the pump's tail port (scratch copy of the branch) gave the same charges as
  the switches' drain currents to within 0.5 fC in the target run at tt, so the charge is read right.
* Where it stands: the charge at one error depended on more than the error, the pump's scatter of design
  review R2-3, now seen at tt on the extraction. Its cause is the step cap, and a time grid mends it at
  tt (below, Pump's scatter); at ff the gridded cycles bench overran signoff's 90-minute time-out, so the
  branch waits for a cheaper ff cycles bench, and for the cycles runs of both signs, before it can be
  merged.

Pump's scatter (design review R2-3)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* Cause: the cycles decks' 45 ps step cap is also the step the simulator takes across the comparison's
  edges. Its truncation-error check lets one 45 ps step cross REF's edge at the PFD's input (0.05 to
  1.00 V in one step) and the pump switches' edges, so each edge lands where the step grid falls. In the
  extracted-ring main run at tt the pulses' half-peak starts and ends moved by about one step from cycle
  to cycle at like errors (DN start 558 to 568 against 601 to 607 ps after REF), about 600 uA times
  45 ps, 25 to 30 fC; REF's interpolated crossing, which should repeat exactly, spreads by 5.4 ps.
* Mend: a time grid. A PWL source on a node of its own, not connected to the circuit, puts an ngspice
  breakpoint every 5 ps from 0.4 ns before to 1.6 ns after each REF edge, which covers REF's and FB's
  edges and the pump's pulses (up 612 to 1145 ps, down 588 to 1080 ps after REF at tt). Built in the
  cycles run on the branch ``ring-extraction`` only (commit 77d5b9c); the product's cycles run has no
  grid yet.
* A/B on one main deck (the main run of the branch's cycles bench at tt, extracted ring, run again by
  hand with only its numerics changed; the ten judged cycles; residual of a straight line of charge
  against error):

.. list-table::
   :header-rows: 1

   * - Numerics
     - time points
     - CPU (s)
     - charge residual rms / max (fC)
     - DN charge (fC)
     - largest error step (ps)
     - REF crossing spread (ps)
   * - 45 ps cap, as the bench
     - 7,578
     - 737
     - 5.24 / 10.1
     - 241.0 to 263.7
     - 19.7
     - 5.4
   * - grid from 0.2 to 1.6 ns after REF
     - 27,051
     - 1,681
     - 0.26 / 0.48
     - 231.8 to 235.1
     - 10.5
     - 5.9
   * - grid from -0.4 to 1.6 ns
     - 35,565
     - 1,992
     - 0.07 / 0.14
     - 229.5 to 237.5
     - 16.1 (the first; then 10.4 at most)
     - 0.0
   * - 10 ps cap, reltol 1e-4, chgtol 1e-14
     - 47,115
     - 3,700
     - 0.21 / 0.38
     - 225.4 to 225.7
     - 22.7
     - 0.3

* So the charge groups collapse: with the grid the charge is one line of the error (0.63 fC a ps at tt),
  and the error moves smoothly from cycle to cycle (this deck's held code came from the ungridded target
  run, so its ring runs slow and the error climbs 1 to 16 ps a cycle against a net 9 to 46 fC). The wider
  grid also takes the numerical spread out of the error's own measurement.
* The whole cycles bench on the branch at tt, with the grid in every run that has a REF edge (``signoff
  sim ... cycles --corner tt``, extracted ring, one bench at a time beside other decks):

.. list-table::
   :header-rows: 1

   * - Cycles bench at tt
     - no grid (commit 0a5224f)
     - grid 0.2 to 1.6 ns (scratch)
     - grid -0.4 to 1.6 ns (commit 77d5b9c)
   * - target run's reach (ps)
     - 38.6, so retaken at the held code
     - 3.1
     - 6.0
   * - wrong_sign (judged)
     - 1
     - 0
     - 0
   * - charge residual rms / max (fC)
     - 5.24 / 10.1
     - 0.84 / 1.90
     - 0.12 / 0.25
   * - where the charge line crosses zero, from the in-situ zero (ps)
     - +1.0
     - -0.4
     - -0.3
   * - ref_spur (dBc)
     - -42.4
     - -37.5
     - -41.9
   * - power (mW)
     - 25.2
     - 25.2
     - 25.2
   * - main run / bench CPU (s)
     - 737 / 3102
     - 1786 / 4077
     - 1784 / 4086

* The same bench at ss with the wide grid (commit 77d5b9c): wrong_sign 0 (0 without the grid), charge
  residual 0.12 / 0.26 fC, the charge line's zero -0.7 ps from the in-situ zero, the error moving at most
  7.0 ps between cycles; ref_spur -39.4 dBc (-49.0 without the grid), power 22.9 mW; main run 1773 s,
  bench 5033 s of CPU, 78 minutes of wall time beside two other decks.
* So on the extracted ring at tt and ss the correction row holds with the grid, and the in-situ zero
  sits within 0.7 ps of where the main run's charge changes sign. The judged errors still walk (-11 to
  +50 ps at tt, -10 to +30 ps at ss): the main run is not at rest, which R2-3's starts of both signs will
  show.
* ref_spur moves with the numerics, by up to 10 dB (ss). The grid gives the ring short steps over a tenth
  of each REF cycle, and the 10 ps cap ran the ring about 0.1% slower than the 45 ps cap, so the grid
  itself may put a REF-periodic phase pattern of up to about 2 ps on the lane edges. Which figure stands
  for the circuit is not found; a spur judged with one step size through the whole window is not built.
* With the 10 ps cap and a tenth of the tolerance the charge is one line of the error too, but the ring
  at this deck's code runs about 0.1% slower than at the 45 ps cap: FB's lag grows from +111 to +306 ps
  over the fifteen cycles, the pump holding it at +189 fC a cycle by the end. So the 45 ps cap also moves
  the ring's frequency; the cycles run's prerun sets its code under the same numerics, so its own runs
  agree, but the step cap's frequency error is not measured against a finer cap at the bench level.
* At ff the same scatter shows on the branch's main run without the grid: residual 4.84 fC rms, 8.7 fC at
  most, the DN charge in two groups (208.1 to 218.1 and 231.8 to 234.7 fC), the error jumping by up to
  39.5 ps between cycles; wrong_sign 0 there, ref_spur -45.2 dBc, bench CPU 6050 s and 89 minutes of
  wall time beside five other decks, just inside signoff's 90-minute time-out for a bench. The whole
  cycles bench at ff with the narrow grid did not finish: signoff stopped it at 90 minutes in its main
  run, 68 ns of 326. So the grid cannot go into the ff bench as it stands: the ff cycles bench must first
  lose CPU elsewhere (its three timing runs, the held-code rerun, or a grid only where the edges fall).
* The ff main deck run again by hand with the wide grid: residual 0.18 / 0.38 fC (4.84 / 8.7 without),
  the DN charge in one group (193.1 to 202.2 fC after a first cycle of 216.1 at -39 ps), REF's spread
  0.0 ps, 35,941 time points and 2642 s of CPU against 8,175 and 1481 s. But the error still jumps by up
  to 35 ps between cycles (-2.2, -15.3, +11.7, +4.3, +18.9 ps) and the charge follows it, so at ff
  something besides the pump moves the ring's phase from cycle to cycle; not found.
* Tried and not kept: ``trtol=1`` on the same main deck (45 ps cap, no grid) ran 11.6 ns in 25 minutes
  and was stopped.

Bias, band bank and DAC
-----------------------

* Devices written with ``m=N`` alone drew sqrt(N) too much offset in a mismatch run, because the kit scales
  mismatch by 1/sqrt(l w mult) and ``mult`` defaults to 1 (FL2). Every multi-finger device now carries
  ``mult=N`` beside ``m=N``, the generators too. One PMOS of four fingers draws half the single finger's
  spread over 32 seeds (3.44 against 6.88 mV); nominal figures are unchanged to the printed digit (tuning and
  PFD benches, tt).

* The start-up kick between the two gate lines held the beta multiplier in a false 0.35 uA state at ss
  and -40 C, where a long PMOS has a threshold near 1.15 V. The kick now pulls the PMOS gate line to
  ``vss``, and the bias starts from zero current and from a supply ramp at every corner and temperature.
* A plain beta multiplier on ``res_high_po`` still rose 1.5 times over temperature, and a resistor across
  its diode gave several operating points. The outputs now come from a separate V_gs/R branch subtracted
  through mirrors; ``ib_band`` falls with temperature to cancel most of the ring's own rise, and
  ``ib_dac`` and ``ib_cp`` rise to narrow the DAC gain spread between ss and ff. The tuning bench gives a
  fixed-code drift of 11.1, 11.1 and 7.6% at tt, ss and ff, inside the plan's 15%.
* One shared compensated reference left the DAC span at ss at 36.6%. Separate references for the band
  bank and for the DAC and pump, with the DAC resized, give 42.8%.
* A single lane's edges were too noisy to resolve a DAC carry (about 0.14 LSB); the tuning bench averages
  all eight lanes' edges.
* The header's ``.temp`` overrode ``.options temp``, so the temperature sweep sat at the corner's own
  temperature. The tuning bench sets ``temp`` in the control section.
* In the first closed loop the DAC delivered 0.74 mA at code 1925 where its DC operating point gives
  0.49 mA, so the ring ran 10% fast and the loop could not lock. An off DAC cell let its source fall into
  triode, and switching 30 cells on at the preset pulled the shared gate line 40 mV down; the line
  recovers only through the diode's gm, with a time constant near a microsecond. Each cell now steers its
  current to ``vss`` through a PMOS when off, which keeps its source in saturation. The same preset now
  gives 0.49 mA within 10 ns (settling run, tt). The DAC draws its whole span from the supply at every
  code, about 1 mW at tt.
* Band 15 at full scale reaches 1082 MHz at ss on the schematic, short of the plan's 1.1 GHz margin for
  extraction. Raising the base current would cost the ff corner's margin under 600 MHz (564 MHz now).

* The model bench put 43 to 65 ps of the jitter estimate on the bias block. The noise of its
  falling-reference devices reached the ring's tail about 85 times larger through the band bank's
  unfiltered mirror, and the band bank's own diode came next. We now low-pass the bias block's output
  gate lines near 17 kHz (120 kohm res_high_po on 80 pF of NMOS gate), the outputs and their diodes are
  l=8, and the band bank's gate line has a 250 kHz filter (4 kohm on 80 pF of PMOS gate). The estimate at
  N = 12 is 6.55, 7.01 and 6.85 ps at tt, ss and ff, from 61.9, 66.0 and 55.0 ps (model bench,
  schematic, with the first spacing attempt's buffers). Those runs left out resistor thermal noise,
  because ngspice names a resistor's noise onoise_r. where the bench read onoise. only; adding it by hand
  gave 6.97, 7.37 and 7.42 ps, and the bench now counts it.
* A 15 kHz filter on the band bank's and DAC's gate lines gave 3.8 ps at tt, but it fails at wake. When
  the ring stops, the tail rises and every output drain swings, so the gate line takes a charge kick. It
  left the tail current 16.8% high at wake and 0.8% high 30 us later (scratch deck, tail stepped, tt).
  With the filter in the bias block, the error is 1.6% at 1 us and 0.07% at 3 us, against 0.75% and
  0.03% before. The relock figure of the model does not include this (the plant restarts at once).
* We use res_high_po for the filters because ngspice gives no noise for the xhigh_po body, whose
  resistance depends on its own voltage. No DC current flows through the filter resistors. The models
  have no gate leakage; we estimate about 1 pA per capacitor. The three capacitors take 28,800 um^2 of
  gate.
* From power-up the tail current reaches 0.1% in 79 us (scratch deck, tt). The sequencer's bias wait
  was 1 us, which did not cover the 4.4 us before the filters either; it is now 5000 REF cycles (100 us).
* The bias_start bench (``benches/bias_start.py``) now runs power-up and wake at tt, ss and ff: the bias
  block on transistors into the band bank, DAC and pump as the top netlist wires them (band 8, code 2048,
  pump enabled at code 4 with its switches off), the supply ramped from 0 in 1 us through 1 ohm, the tail
  loaded with the ring bench's tail at 800 MHz as a resistor (625 ohm at tt) in place of the ring. The
  figures below are from ``signoff sim``, schematic, bench bias_start, commit c99a81d, each corner about
  2 minutes.
* The core leaves its zero-current state at power-up at every corner (start_ok 1): its current passes
  1 uA 0.79, 0.83 and 0.79 us into the ramp at tt, ss and ff.
* From the start of the supply ramp the tail current comes within 0.1% for good in 79.0, 90.7 and 69.2 us
  at tt, ss and ff, inside the 100 us bias wait; ss keeps 9 us of it. One ss run at -40 C (``signoff sim --at temp=-40``,
  schematic, same commit) gives 85.7 us.
* pd parks the filtered gate lines at vss, so a wake from power-down repeats the filters' whole charge:
  78.3, 90.0 and 68.5 us from pd's fall at tt, ss and ff. One microsecond after the wake the tail current
  is still 100% short at every corner, though the core runs again within 50 ns. A wake from pd therefore
  needs the cold start's bias wait. The 1.6% at 1 us above is the wake of a stopped ring with the bias
  running, not this case.
* In power-down the supply draws 0.026, 0.48 and 0.012 uA at tt, ss and ff (bias, band bank, DAC and
  pump together).
* The BSIM4 fatal (Pclm < 0) on the start-up pull device that stopped the scratch decks at ss did not
  appear at tt, ss, ff or ss -40 C, so the start-up device is unchanged. Band switching with the filters
  is still checked at tt only (scratch deck); the bench does not run it.
* A copy of the power-up decks at tt and ss with reltol 1e-4 and a 20 ns step cap (the bench: default
  reltol, 50 ns) moved the settling time by 0.01 and 0.02 us (scratch runs, schematic).
* The l=8 outputs lower the tail current by 1.2% and the pump current by 1 to 2%. A band change leaves
  a 0.18% error that clears in about 10 us; a DAC code step leaves 0.012%.

Top band's room
~~~~~~~~~~~~~~~

Three attempts were made to give the extracted ring room. The first two are recorded as they were run;
the third, a geometric band ladder with the first attempt's 1 um stop device and dummies and the second's
64-unit DAC diode, is back in the product (design review, Review of the drawn ring, R3-2). Its generator had been lost; ``spice/generate_banks.py`` writes it again from the sizes
recorded here, and the runs below give the recorded band frequencies again within 1.3 MHz and the overlaps
and steps within 0.2 points; only the carries read at ff with high passives differ (below).

* What limits the top band: the tuning bench now prints, at band 15 and full code, the tail's mean voltage
  and current and the least V_sd - V_dsat of the band units and of the DAC's largest cells (means after
  settling, from the model's vds and vdsat). Before the changes below it read 1.210 V, 2.245 mA, 268 and
  258 mV at ss; 1.358 V, 2.568 mA, 148 and 157 mV at ss -40 C 1.71 V; 1.195 V, 2.332 mA, 496 and 512 mV at
  ff -40 C 1.89 V with high passives (scratch runs of the bench's deck). Every source kept 148 mV or more
  above saturation, so the band current, not the tail's headroom, set the top band. The ring bench at ss
  needs 2782 uA at a 1.289 V tail for 1.1 GHz (ring with the 1 um stop device).
* Attempt with the 1 um stop device above: the band bank's base from 190 to 215 units, its step from 11 to
  12 units, and the DAC's diode from 80 to 64 units (full scale 1.25 times larger). Three bounds meet there. Band 0 at code 0 at ss 125 C
  1.71 V with low passives is 591.0 MHz (dac bench through the crossings; 511.6 MHz before, scratch run),
  so the base cannot grow. A 13-unit step on 215 gave a 6.08% band step at ss -40 C 1.71 V (tuning bench),
  12 units give 5.62%. The DAC step at ff is 136.3 kHz with a 64-unit diode; a 60-unit diode read 155.3 kHz
  at a carry and a 50-unit one a 158 kHz gain (dac bench, ff). Tried on the way: base 229, step 14, diode
  60 (1097 MHz at ff high passives, band 0 at 618.7 MHz at ss low passives); base 215, step 13, diode 52
  (1127.0 MHz at ss, 6.08% step at ss -40 C, 141.6 kHz DAC step at tt, 221 kHz at ff with a 50-unit
  diode).
* That attempt's figures (schematic), top band at full code: 1207.8, 1051.0 and 1345.2 MHz at tt, ss and ff (dac
  bench), 1135.2 MHz at ss -40 C 1.71 V (tuning bench), 1306.8 MHz at ss 125 C 1.71 V with low passives and
  1014.9 MHz at ff -40 C 1.89 V with high passives (dac bench through the crossings). Band 0 at code 0:
  479.1, 455.7 and 514.5 MHz at tt, ss and ff, 591.0 MHz at ss with low passives. Least overlap 47.5, 45.7
  and 48.5%; largest band step 5.26, 4.21 and 5.01%; DAC step 114.0, 88.1 and 136.3 kHz; DAC span 55.1,
  44.5 and 62.5% at tt, ss and ff (so the span meets the plan's 40%); drift of band 0 at code 0 12.4, 12.1
  and 8.9%, 6.2% at ss with low passives and 15.1% at ff with high passives. At the top band's full code the
  tail reaches 1.404 V at ss -40 C (105 mV left on the band units, 89 mV on the DAC) and 1.405 V at ss
  with low passives, where the DAC's largest cells sit 11 mV inside triode. The cycles run at tt draws
  24.1 mW.
* The top band stays short of 1.1 GHz at ss and at ff with high passives. A band unit gives 3.78 uA at ss
  and 5.92 uA at ff (band 0 currents of the scratch runs), and the DAC's full scale differs 1.28 times
  between them. The DAC step at ff caps the DAC's full scale, band 0 at ss with low passives caps the base,
  and sixteen equal steps of at most 6% cover at most about 1.84 times the base; the top band at ss then
  gets about 2.62 mA against the 2.78 mA that 1.1 GHz needs. Closing it needs less spread between ss and
  ff in the references (a DAC reference that rises more with temperature, as planned for the flat
  references, or band units from a reference with less passives spread), not more band current alone.
* The dac bench reads a carry step from two 20 ns runs at a 20 ps step cap. At ff that reading scatters by
  about 0.3 LSB: with a 50-unit diode it read 167.6 and 221.2 kHz at the carries to 1792 and 1856, where a
  5 ps cap gives 175.8 and 175.2 kHz; at ff with high passives it read 164.5 kHz (1.00 LSB) at the carry
  to 2048 and 87.8 kHz at 1984, where a 5 ps cap gives 99.4 and 98.9 kHz against an 86.7 kHz gain (+0.14
  LSB; scratch runs of the bench's deck). The bench is unchanged; its carry reading should be taken at a
  finer step.
* With the 1 um stop device and the new band bank and DAC: spacing bench, 30 samples a corner, 3-sigma
  0.58, 0.65 and 0.51% at tt, ss and ff (0.50, 0.61 and 0.51% before), the ring's crossings alone 0.07 to
  0.25%. Settling run at tt: lock error 0.039 UI, model agreement 2.9% (loop bench, 903 s of CPU). Cycles
  run at tt: no count error, no wrong sign, spur -45.1 dBc, 24.1 mW (cycles bench, 757 s of CPU).
* The same attempt with the far flag wired in, at ss (signoff sim, schematic blocks): the settling run
  missed the lock row at 0.0565 UI and model agreement at 20.2%. Its error rested near +70 ps from
  500 ns to 1 us, against the pump's zero-charge point at +10 ps. With the integral zero moved below
  f_c / 8 (shift 4 for 3) it still rested at +68 to +78 ps (0.0587 UI), so the zero was not the cause.
  The cycles run at ss read its in-situ zero 475 ps off. At tt the settling run gave 0.0198 UI and at ff
  0.0043 UI with every cycles row met. The rest point at ss is not explained. The attempt was taken out,
  and the settling run's rest point is design review R3-1.
* Geometric ladder (third attempt). Band 0 at ss with low passives caps the base and the band step at ss
  -40 C caps each step, so sixteen equal current steps could not reach 1.1 GHz. The band bits drive a
  static thermometer decoder, ``at_least<k>`` = band >= k, of 128 minimum devices (NAND, NOR and
  inverters, one inverter a cell for its switch's gate). Cell k, on from band k, has its own source and
  switch (one w=8 finger per 12 units). Band k carries round(215 x 1.053^k) units: cells of 11, 12, 13, 13,
  14, 15, 16, 16, 17, 18, 19, 21, 21, 22 and 24 units on the 215-unit base, 467 units at band 15 against
  395 with equal steps; the mirror copies its diode up to 117 times. Before, it was taken out because it
  stood on the second attempt's sizes, whose settling run at ss missed the lock row; with it the settling
  run at tt gave 0.025 UI and the cycles run at tt met every row. The closed-loop benches are not rerun
  here.
* Ladder figures, schematic, from ``signoff sim signoff/kosphase.toml tuning`` (band rows and the top
  band's tail), the ``dac`` bench (DAC and drift) and ``benches/crossings.py`` with the dac bench (the
  two passives crossings), each at one corner, branch ``ladder``:

  .. list-table::
     :header-rows: 1

     * - Figure
       - tt
       - ss
       - ss -40 C 1.71 V
       - ff
       - ss 125 C 1.71 V, low passives
       - ff -40 C 1.89 V, high passives
     * - band 0 at code 0 (band_low), MHz
       - 479.0
       - 455.6
       - 403.5
       - 514.8
       - 591.0
       - 380.6
     * - top band at full code (band_high), MHz
       - 1302.3
       - 1114.7
       - 1244.3
       - 1454.8
       - 1361.8
       - 1112.6
     * - least overlap, %
       - 37.5
       - 37.0
       - 40.6
       - 37.4
       - 33.7
       - 39.4
     * - largest band step, %
       - 4.86
       - 4.05
       - 5.64
       - 5.50
       - 3.89
       - 5.38
     * - band for 800 MHz
       - 4
       - 8
       - 8
       - 1
       - 0
       - 10
     * - tail at band 15, full code: V, mA
       - 1.353, 3.504
       - 1.301, 2.875
       - 1.439, 3.322
       - 1.371, 4.204
       - 1.438, 3.933
       - 1.263, 3.007
     * - least V_sd - V_dsat there, band units and DAC, mV
       - 211, 206
       - 168, 146
       - 58, 57
       - 286, 292
       - -4, -38
       - 420, 430
     * - DAC step (largest of gain and carries), kHz
       - 113.1
       - 88.2
       -
       - 139.7
       - 131.3
       - 156.7
     * - DAC span, %
       - 54.9
       - 44.5
       -
       - 62.5
       - 62.6
       - 44.3
     * - fixed-code drift -40 to 125 C at 800 MHz, %
       - 5.09
       - 3.61
       -
       - 4.70
       - 4.44
       - 3.80
     * - fixed-code drift, band 0 at code 0, %
       - 12.5
       - 12.1
       -
       - 8.9
       - 6.3
       - 15.3
     * - fixed-code drift, top band at full code, %
       - 11.4
       - 10.6
       -
       - 12.9
       - 9.3
       - 7.9

* So the ladder meets 1.1 GHz at full code at every point on the schematic, and band_low (591.0 MHz at
  most) and band_overlap (33.7% at least) hold. Spacing at ss: 0.712% 3-sigma of 30 samples (spacing
  bench, ``signoff sim ... spacing --corner ss``, schematic), against 0.8%.
* Tail headroom: at ss -40 C 1.71 V the band units keep 58 mV and the DAC's largest cells 57 mV above
  saturation at full code (105 and 89 mV with the second attempt's equal steps). At ss 125 C 1.71 V with
  low passives the tail reaches 1.438 V and the band units sit 4 mV and the DAC's largest cells 38 mV inside
  triode at full code, where the ring runs at 1361.8 MHz, far above any band it needs there.
* Band 0 at ss with low passives is 591.0 MHz with a 6.3% drift, so its room under 600 MHz after that drift
  is -5.1% (dac bench ``f_low_room_pct``); no row judges it.
* At ff -40 C 1.89 V with high passives the dac bench reads +0.83 LSB at the carry to 2240 (156.7 kHz
  against an 85.7 kHz gain) and -0.06 LSB at 2176, both at its 20 ps step cap, whose reading scatters by
  about 0.3 LSB (above); no step runs against the code. The earlier ladder run read +2.73 and +4.33 LSB at
  two carries there.
* The band fault (``tests/faults/band_switch_polarity.patch``, every cell's switch on ``at_least<k>``)
  makes band 0 run with all 467 units: ``signoff sim ... tuning --corner ff`` on a scratch copy with the
  patch misses band_low at 1030.5 MHz.

Against the extraction. The ring bench (``signoff sim signoff/ring.toml ring``) on the ring's capacitance
extraction gives the tail current that 800 MHz needs; the tuning bench gives what the ladder delivers at
band 15, full code, on the schematic ring. At that current the extracted ring's tail sits within 1 mV of the
tuning bench's, so the bank would deliver the same current into it; the frequency is the ring bench's table
read at that current (log-linear), an estimate, since the ring bench's lane and tap loads are its own.

.. list-table::
   :header-rows: 1

   * - Point
     - 800 MHz on the extraction, uA (tail V)
     - ladder at full code, uA
     - ratio
     - extracted ring at that current, MHz
   * - tt
     - 2311 (1.215)
     - 3504
     - 1.52
     - 1092
   * - ss
     - 2231 (1.209)
     - 2875
     - 1.29
     - 944
   * - ss -40 C 1.71 V
     - 2495 (1.350)
     - 3322
     - 1.33
     - 1027
   * - ff
     - 2490 (1.212)
     - 4204
     - 1.69
     - 1226
   * - ff -40 C 1.89 V, high passives
     - 2491 (1.212)
     - 3007
     - 1.21
     - 938

* The high-passives row is not a signoff run: ``signoff sim --at`` cannot set passives apart from process,
  so we ran ``benches/ring.py`` by hand with the header that ``benches/crossings.py`` writes for that
  crossing and the extracted netlist of the ff run as its cell (the extraction is capacitance only, so it
  holds at any corner). The ring's passives are only its lane and tap loads: 800 MHz needs 2491 uA there
  against 2490 uA at ff.
* With the 1 um stop device and dummies the extraction needs 7.9% less current for 800 MHz at ss than with
  the 4x4 um ones (2231 against 2422 uA, design review R3-2) and 6.2% less at ss -40 C 1.71 V (2495
  against 2660 uA). The schematic ring at ss needs 1735 uA for 800 MHz and 2782 uA for 1.1 GHz; at ss -40 C
  1.71 V 2018 and 2863 uA (ring bench, ``--schematic``).
* So the ladder leaves the extraction 21 to 69% more current than 800 MHz needs, and the estimated top band
  on the extraction is 938 MHz at least, against R3-2's 840 MHz. band_high on the extraction inside the
  tuning bench is not run yet: the kosphase configuration still simulates the schematic ring.
* The 1 um stop device does not hold ph0 low at ss -40 C 1.71 V. There the ring bench's standby operating
  point (en low) has ph0 at 1.62 V and ph3 at 0.24 V, so stage 3's pull-up (5 x 8 um) holds ph0 against the
  stop device, which sinks 448 uA on the schematic and 449 uA on the extraction; at tt, ss and ff the
  extraction draws 0.01, 0.20 and 0.003 uA. A scratch sweep of the same operating point (schematic, one
  finger): 2 um still loses (906 uA), 4 um and 8 um hold ph0 at 0 V with 0.2 nA. The ring still starts from
  that point (ring bench start cases, every one within 0.002% of steady). Not changed here (pending
  ``ring-standby-cold``).

TDC
---

* Three switches in series into about 20 fF gave 110 to 160 ps of selector delay. One switch level
  driven by a decoder, low-threshold switches and a doubled first stage give 83 ps at tt and 130 ps at ss.
* Gated NAND and NOR stages stepped 50 to 64 ps at tt. The line is plain inverter pairs with a clear
  device on each node.
* The line is longer than half a ring period, so an old edge would show as extra ones. Stages 12 to 31
  are cleared while the selected phase is low, on both rails, because a one-rail clear lost to the stage's
  pull-up at ss.
* The sense-amplifier samplers resolved slowly when their input moved during evaluation; a larger
  cross-coupled pair and tail fixed it.
* The fine line ran on every ring edge, which cost 3.7 mW at tt and about two thirds of the closed-loop
  runs' CPU time (a settling deck with the TDC left out ran 80 ns in 134 s of CPU against 357 s, tt).
  The divider now gives the TDC a window of two counter states around each FB edge, the decoder opens
  every selector switch outside it, and two small devices rest the line inputs at the levels of a low
  phase. The window opens at least 1.66 ring cycles before FB and closes 2.19 after it (divider bench,
  tt), so in tracking the selected phase has a whole low half-period inside the window before REF.
* The first loop and cycles runs with the window failed at once: the divider bench, whose cell list the
  loop bench uses for its clock-to-FB delay, did not list the divider's new ``nor2_1``. It lists it now,
  with the inverter that loads ``window``, and prints the window's lead and lag.
* At ss the TDC bench's straight-line fit of fine count against time read the step as 65 ps, where the
  line's taps give 37 to 40 ps, and the loop bench built its table from that figure (19 steps a period
  instead of 32). With that table the settling run at ss ended 2.07 UI off, FB two ring periods away (the
  case of DR16). The fit had about two count steps a sel to work with, its first row read the samplers'
  power-up state, the first row after a sel change took its time from an edge that the change had moved
  by 51 ps, and the coarse offset search stopped 200 ps out while the ss samplers decide about 240 ps
  after REF. The bench now follows each measured edge tap by tap along the line and takes the mean stage
  delay: 29.5, 39.1 and 23.0 ps at tt, ss and ff, with no coarse errors (TDC bench, schematic).
* Open: at ss the samplers settle slowly. Two of the 800 MHz samples and five of the six 600 MHz samples
  still move 1.05 to 1.44 ns after REF, and the first sample after a sel change steps from 5 to 1 over
  1.4 ns (TDC bench). The stages are not starved from the ring current yet (DR13).
* The line and its samplers went from 32 to 24 stages (902 devices to 734). Steps are 29.4, 39.1 and
  23.0 ps at tt, ss and ff, and the line reads 738, 1020 and 557 ps past the selected phase's coarse
  boundary at 800 MHz (568 ps at 600 MHz, ff), so it covers the 450 ps that the plan asks at the fastest
  corner. A TDC-alone deck of 100 ns with the loop's window took 190 s of CPU against 219 s before, with
  the same number of time points (7989 against 8001), and 9 s with the TDC left out: the ring's edges set
  the time points, and the samplers (420 devices) and decoder (88) are most of what remains.

* At ff -40 C 1.89 V with high passives the tuning bench stopped with "lane 1 has only 2 edges": band 0 at
  code 0 runs at 323 MHz there, and the band sweep's 9 ns after settling holds two or three of its 3.09 ns
  periods (make crossings of aac7c25). A point whose window holds fewer than three rising edges on some
  lane now runs once more with a 30 ns stop. The bench also prints the fixed-code drift at band 0 code 0
  and at the top band's full code (FL3): 15.3, 15.1 and 11.7% and 5.7, 5.6 and 7.5% at tt, ss and ff
  (whole run of c5491a3), over the plan's 15% at the range bottom at tt and ss (listed).

Charge pump, PFD and arbiter
----------------------------

* With a 50 uA unit, code 7 gave a crossover of 1.39 MHz at ss for N = 16 (FL4). The unit is now about
  74 uA (fingers of 5 uA from the same 20 uA reference, at the same current per um), with the switches,
  follower and replica capacitor scaled by 1.5. Code 7 gives 590 to 596 uA at the three corners and code 6
  reaches 1.8 MHz at ss; UP/DN mismatch and headroom are as before (PFD bench, three corners). The larger
  gate area makes the pump slower to wake: 99% of its current 333 ns (tt) and 460 ns (ss) after ``cp_en``.
  The loop benches no longer wait for it, because their lines start at the preset levels.
* The PFD bench held the tail with an ideal source and biased the pump from an ideal 20 uA (FL8). It now
  biases the pump from the bias block and holds the tail with the ring, its buffers and loads, the band bank
  and the DAC. The zero-charge point at the 800 MHz tail moved only from 22.1 to 21.9 ps (tt), and it is 7.4
  ps at band 0 code 0 and 53.7 ps at the top band's full code. The arbiter's zero stays at 7.0 ps, 14.9 ps
  early of the pump's zero at the lock point, where the old bench read -1.8 ps at a 1.0 V tail.
* The PFD bench's stop time lay 454 steps of 20 ps after the last source edge, and ngspice failed a rounding
  error short of it ("timestep too small" with a 2.5e-23 s step). The stop is now 7 ps off that grid.

* A follower load at L = 1 could not mirror, because the PMOS threshold near 1.0 V at that length left
  ``replica`` 135 mV low. The follower loads went to the minimum length.
* Switches of W = 3 ran saturated and code 7 gave only 333 uA. The PMOS switch is 12 um and the NMOS 6 um,
  and code 7 gives 395 uA.
* UP and its complement driven straight onto the steering pairs left both switches off at the crossing,
  so the source and sink nodes collapsed (-22 fC at zero offset). Make-before-break gates inside the pump
  fixed it.
* Unequal gate loads on UP and DN (NOR against NAND inputs) made DN lead by about 15 ps. The NAND inputs
  were resized so both see 6 um of gate.
* The zero-charge point of the pump moves about 100 ps as the tail goes from 0.7 to 1.3 V, because the
  follower's offset acts on the source and sink node capacitance. At the 800 MHz tail (1.1 V) the PFD
  bench puts it near +30 ps at tt. This is still open: a loop that trims the sink to match ``replica``
  to the tail is the intended fix.

Divider and reference buffer
----------------------------

* The reference buffer's first tapered chain gave 265 ps of delay. Two sized inverters give 125 ps at tt;
  a Schmitt input added 40 ps and was dropped.
* At ss the divider's start latency moved by one cycle when ``run`` rose within about 170 ps after a
  ``clk`` edge, because the kit flip-flop's internal clock is late. That window is inherent in an
  asynchronous ``run``; the divider bench places ``run`` outside it and the latency is stated as N + 3.

Logic
-----

* ``cell`` and ``before`` are SystemVerilog keywords and failed to parse. Renamed.
* Icarus cannot take constant selects inside ``always`` blocks; those moved to continuous assignments.
* The d_cosim shim for Icarus carries at most 32 bits a port, so wider ports read as zeros. The wrapper
  splits its inputs and outputs into 32-bit ports.
* Presets written one a reference cycle took 340 ns to load, longer than a short run allows. The wrapper
  then wrote them on its own 1 GHz clock before REF's first edge, in about 20 ns.
* Writes on the wrapper's own clock at 3 ps a write, to have the presets within 0.1 ns, met "time reversal
  in Icarus Shim VPI" when ngspice rejected a step at the start: Icarus cannot step back. The wrapper now
  resets and writes every preset at time zero in delta cycles, each write waiting for its clock edges
  through nonblocking assignments (checked in Icarus: period, target, table, code, band and state all in
  place at 1 ps).
* FL11: the old decoder failed 10 checks of the forward-excursion case, because a sel that moved forward
  only above a count of 27 never moved (the line is cleared while the selected phase is low). sel now
  follows the coarse index.
* FL12 and FL13: the coarse-invalid flag was set after reset and while the ring was stopped (3 checks), and
  the unchecked set period 40 with target 1000 was taken and drove the code to 4095 (45 checks). The flag
  now counts only after the ring has run for 8 REF cycles, and period, target and table are held aside and
  taken or refused as a set on a commit write.
* The reset test first held reset low from time zero by a declaration, so the flip-flops with an
  asynchronous reset saw no edge, and with REF stopped all 102 outputs read unknown. The test top lowers
  reset after time zero.

* The sequencer's table calibration first took the drift per cycle from fine-count differences within
  each sel run. In the noiseless model this read P 2 to 3% off, because each run's two ends carry the
  whole floor error and successive revolutions repeat nearly the same sub-step positions. It now averages
  the fine count at each index: the mean two phases past sel less the mean one phase past, for each pair
  sharing a sel, sums to P/2. Every cold start and calibration case of the logic bench is within 0.5 step.
* sel follows two samples behind the coarse index (captured on one falling edge, decoded on the next), so
  the first two samples after each index change are left out of both means. Leaving out only one gave P
  0.4 step low.
* At 600 MHz, samples two phases behind sel run off the 24-stage line (tt: up to 739 ps of 705 ps), which
  put P 8% low. The means take only the third and fourth samples of each index visit, and P comes from
  those spacings over their share of the cycles. At ff and 600 MHz even that is short: the logic bench's
  cold start at ff, N = 12 failed calibration (next bullet).
* At ff the line spans 552 ps and reads 4.7 steps as sel rises, so at 600 MHz it holds two spacings past
  sel (417 ps) but not three (625 ps): calibration read P = 40 steps of 72.5 and failed, and in tracking a
  sel held two phases below the index left the reading at the line's end (24 for 12 cycles in a row in the
  logic bench). The line stays. When a sample two phases past sel runs off, calibration measures again
  with sel on the even phase at or below the index (classes zero and one phase past sel, still summing to
  P / 2), and goes back to the third and fourth samples only if the line starts after sel rises. In
  tracking, sel moves to k - 1 once a reading two phases past it reaches the line's end. ff, N = 12 now
  reads P = 1158 sixteenths of 1159.4. The added cold start at tt, N = 13, on the unchanged path, reads 846
  of 837.3 (0.54 step): the noiseless plant repeats its sub-step positions each revolution; with 3 ps rms
  of TDC noise it reads 840 (scratch run).
* The seek compounded the DAC code because its base was the live code. The base is now latched. A step
  that kept doubling oscillated around the target drift when a pump offset was present, so it now only
  halves once the drift has been seen on both sides.
* With 8 ps of TDC noise, calibration failed on flicker at index boundaries. During calibration sel now
  sits on the even phase below the index, each index takes its class by majority, the seek counts net
  phases, and a revolution ends only after the index has reached 4.
* Preset writes on inputs at rest could end tracking through the loss count. Loss now counts only valid
  coarse codes, and only a captured target moves with the arbiter.
* Leaving bang-bang into tracking after 16 reversals at the smallest step made the 20 C relock take 188
  REF cycles. Tracking is now entered after 2 reversals with the far flag low: 128 and 133 cycles
  (logic bench, plant at tt).
* With the presets of the closed-loop benches, the co-simulation wrapper's 87 output bits match the
  logic before the sequencer bit for bit for 216 REF cycles of driven inputs.
* In the settling run at tt (whole CI run of a0cfad7) the DAC code rose from 2086 to 2088 in the first
  cycles after the release, while FB was 339 ps early and the code should have fallen. The first two
  readings were taken with sel still at its reset value, six and seven phases behind the coarse index, so
  the fine line measured the wrong edge; the integral filter took them as they came, since only the lock
  detector, the target capture and calibration looked at the invalid flag. In tracking the decoder now
  marks a reading whose index is not one or two phases past sel (or two past with a full line) as out of
  reach, and the integral filter holds on it as on a coarse bubble. A first version also made such
  readings invalid for the sequencer and the lock detector: the relock's drift measurement, which runs
  while the phase sweeps through the indices, then timed out, and the 20 C relock cases of the logic
  bench took 171 and 176 REF cycles against 128 and 133. So only the integral filter looks at the new
  flag. The logic bench's forward-excursion case, whose 0.35 UI lead puts the first reading out of reach,
  then moves the code by 2 where the case asks for more than 2 (listed with the logic bench).
* That case found the check itself wrong. After the 0.35 UI lead the first reading's index lay three
  phases past sel, and the second, taken with the old sel before the follow took effect, was judged
  against the new sel and taken as measured, so only the first was held. A decoder that judged reach from
  the sel the sample was taken with, and once sel had settled gave the integral filter the coarse error
  (the middle of the index's spacing plus the fine path's insertion of 4 steps, less the target), passed
  every logic case and gave lock 0.0227 UI at tt (loop bench of 99f69ac). At ss the settling run with it
  sat at +83 to +87 ps from 400 ns on, lock 0.070 UI, where the same presets without it sat at +48 ps
  (0.039 UI). In both runs the TDC read fine count 3 on sel 2 over the last 600 ns, so at ss the rest
  point inside the line's 39 ps step depends on the approach; the coarse errors of the approach had
  carried the code 5 codes lower. Not mended (own pending key ``tdc-rest-point``). The decoder change is
  reverted. With the plant's ring noise below and the old decoder, the forward-excursion case passes all
  five checks (logic bench of 99bfbf2, 41 cases, no failure); on the noiseless plant it moved the code by
  2, so the case sits near its edge.
* The N = 13 cold start read P = 846 sixteenths of 837.3 on the noiseless plant. The plant's ring now
  takes a random step in its excess time of 0.89 ps rms a REF cycle from a seeded generator: the model
  bench's free-running ring at tt (-106 dBc/Hz at 1 MHz, 800 MHz) taken as white frequency noise. The TDC
  has no noise estimate and stays noiseless. P then reads 844 (0.42 step, scratch run), inside the half
  step with little margin; averaging over a count that spans the repeat pattern was not tried.
* With that noise the two standby cases found the code moving in standby: the accumulator kept a
  fraction, and the sigma-delta went on flipping the kept code by one step one cycle in four while the
  ring was stopped. Standby now holds the filter's registers, and a DAC write still loads. The 20 C
  relocks take 128 and 133 REF cycles (logic bench of f64a58a, signoff sim), and the model bench at tt
  gave a 2.72 us relock, ramp peak 0.0146 UI and no loss of lock.

* The cocotb cases moved to ``tests/cases/logic``. Failure: the model bench's ramp runs then stopped with
  ``No module named 'harness'`` (model bench at tt, ``signoff sim``). Cause: cocotb's runner sets the
  simulator's ``PYTHONPATH`` from its caller's ``sys.path`` and drops the one given in ``extra_env``; the
  cases had been found only because they sat in the test folder. Fix: the runner's caller puts the cases,
  the harness and the root on its ``sys.path``, and the test folder is the build folder. Logic bench
  (55 cases, 0 failures) and model bench at tt then ran.

Logic flow
----------

We take the logic through the kit's stock OpenROAD flow (sky130hd) with ``flow/run.sh``, ``flow/config.mk``
and ``flow/constraints.sdc``. The flow times the ss library at 1.60 V and 100 C and the ff library at
1.95 V and -40 C, with the specification's 5% derate both ways, a hold margin of 0.1 ns and a setup margin
of 0.3 ns. REF is the only clock. The TDC, arbiter and far flag launch on REF's rising edge and the logic
captures them on its falling edge, so their input delays count from the rise: 1.44 ns for the TDC's
samplers at ss (TDC) and 3.5 ns for the far flag and arbiter, the REF high time at which the far flag bench
reads the flag settled. The register port comes from the host on REF's falling edge, reset is released on
REF's rising edge, and the analog outputs keep 5 ns before REF's next rising edge. fb_slow meets a
synchroniser, so it has a 10 ns bound and no hold check. The flow bench (``benches/flow.py``) prints the
worst slack over both libraries, the router's violations, and the unknown outputs of the logic bench's
reset test run on the routed netlist with the kit's cell models (``-DFUNCTIONAL -DUNIT_DELAY=#1``).

* First run (two cores, the kit's adder cells, the register port from REF's rising edge with 5 ns): the
  slow corner missed by 3.2 ns after global routing. The worst paths ran through the TDC decode's
  popcount of the fine line, its sums and its wrap in one REF period, built from chains of the kit's full
  and half adder cells (about 1 ns each at ss), and from the register port into the integral filter in
  half a period. We stopped it in its second routing pass.
* The register port was given the falling edge, as the logic bench drives it, with read data and lock
  back to the host on the same edge. Synthesis alone, timed at ss without wires under those constraints:
  -6.8 ns with the adder cells and +0.17 ns without them (the flow's own gates), and -0.68 ns without them
  when yosys also ran abc. The flow now leaves the adder cells out and keeps ``-noabc``.
* Second run: the setup slack was +0.002 ns after repair in global routing and -0.07 ns once the diodes
  were in. We stopped it and set a setup margin of 0.3 ns.
* Third run, the flow bench in ``signoff run`` limited to the flow's rows (two cores, other simulations on
  the machine, load about 14 on eight cores): the three rows are met.

  ======  ===========  ==========
  Corner  Setup (ns)   Hold (ns)
  ======  ===========  ==========
  slow    +0.485       +0.568
  fast    +3.260       +0.141
  ======  ===========  ==========

  The router left no violation (``route_violations`` 0), and the routed reset test left no unknown
  output. The routed logic holds 21,659 cells besides 5,952 taps and the fill: 2,421 flip-flops, 632 clock
  buffers and inverters, 1,881 repair buffers and 125 antenna diodes. They cover 200,297 um2 (207,744 um2
  with the taps) of a 0.45 mm2 die at 46% utilisation. The flow's power estimate at 50 MHz, with its
  default switching activity, is 14.0 mW at the slow library and 20.2 mW at the fast one. The clock
  network takes 4.5 and 6.4 mW of that, and the flip-flops 4.2 and 6.3 mW. The plan gave the logic 0.5 mW,
  and the power row's decks run the logic in d_cosim, so this power is not in that row yet (listed).
* The run took 65.7 minutes of wall time and 123.8 minutes of CPU on two cores. Detailed routing took 101
  minutes of CPU in two passes: the router found 20 nets over the antenna rule after its first pass, in
  spite of diodes placed with a 30% margin after global routing, and routed again around 22 new diodes.
  Global routing with its repair took 14 minutes. CI gives the flow four cores.
* Synthesis alone, for the run time: the flow's ``synth`` target in scratch folders (about a minute each),
  timed with OpenROAD at the ss library under ``constraints.sdc`` without wires. ``-noabc`` drops only
  yosys's own abc pass on generic gates; the flow maps to cells with abc and its speed script either way.

  ===============================  ======  ==========  =======
  Synthesis                        Cells   Area (um2)  ss (ns)
  ===============================  ======  ==========  =======
  ``-noabc``, speed script         21,302  184,720     -1.17
  abc, speed script                21,365  182,840     -1.42
  abc, area script (``ABC_AREA``)  26,199  175,771     +3.50
  ``-noabc``, area script          29,584  188,148     +3.49
  ===============================  ======  ==========  =======

  abc brings no fewer cells: the area script puts small gates (5,548 nand2 and 3,879 inverters against
  3,053 and 724) in place of 759 mux4 cells. The -1.17 ns of the present settings is not the +0.17 ns above;
  we did not look into why. The reset test on the area script's synthesised netlist left no unknown
  output.
* Fourth run, the flow bench with the area script and the diodes after global routing at a 50% margin and
  up to ten iterations (were 30% and five), on two cores with other simulations on the machine (load 4 to
  5 on eight cores): the three rows are met (slow +0.520 setup and +0.590 hold, fast +3.235 and +0.136 ns;
  no router violation; no unknown output in the routed reset test), but the run took 76.8 minutes of wall
  time and 145.8 minutes of CPU, more than the third run. Global routing with its repair took 6.4 minutes
  and detailed routing 63.3 minutes (124 minutes of CPU) in three passes. The diodes at a 50% margin
  (418, with 337 jumpers) did not spare the router's antenna pass: it found 19 nets over the rule after its
  first pass and one after its second. The first pass alone took 44 minutes (86.5 minutes of CPU) and
  ended its third iteration with 15,348 violations, most of them met1 shorts; the die follows the
  synthesised area at 40% utilisation, so 23% more cells stood in a 5% smaller core. The routed logic holds
  27,691 cells besides 5,757 taps and the fill (2,424 flip-flops, 656 clock buffers and inverters, 1,660
  repair buffers, 452 antenna diodes) on 201,693 um2, and the flow's power estimate rose to 19.2 mW at the
  slow library and 27.9 mW at the fast one. The flow keeps ``-noabc`` and the 30% margin; no other setting
  was tried for lack of time.

* In the whole run of c092bac, the first with ``make signoff`` running the two configurations under
  ``make -j 2``, the flow failed at its floorplan: "No rule to make target ... 2_1_floorplan.sdc". The
  outer make's jobserver reached the flow's make through ``MAKEFLAGS``, which then ran its stages in
  parallel; run alone, with no ``-j`` above it, it never failed so. ``flow/run.sh`` now clears ``MAKEFLAGS``, ``MFLAGS`` and
  ``MAKELEVEL``, so the flow's make runs one stage at a time whatever calls it.

Run time and setup margin
~~~~~~~~~~~~~~~~~~~~~~~~~

The flow took 66 to 77 minutes and its setup slack at ss after routing swung from +0.485 ns (third run)
to -0.878 ns (the last whole CI run, four cores). We looked for the causes first, then tried settings in
scratch folders under ``build/try/`` (``OR_SEED`` 1 throughout).

* Causes, read from the logs of a run alone on four cores (the flow bench by ``signoff sim``, old
  settings):

  - Global routing had no overflow: met1 45%, met2 51%, met3 15%, met4 22% used. The detailed router's
    first iteration still left 15,732 violations, 8,495 of them met1 shorts and 2,229 met1 spacing, and
    met1 carried 324 of the 817 mm of wire. We read them as met1 crowding at the cells' pins rather
    than congestion: iterations 0 to 3 each took about 4 minutes (15 minutes of CPU).
  - From its seventh iteration on, 14 met3 spacing violations stayed, all between pins on the die's right
    edge (``fine``, ``band``, ``read_data``) and the met3 pads of the VDD via stacks under the met4
    stripe that the grid puts at the core's right edge (x 679.08 to 680.68 um, the die ends at 681.56
    um). The router cannot move a pin, and each stubborn-tiles iteration took 3.5 minutes; the run
    stopped there. Whether a pin lands beside a via stack depends on where the pins are placed; the third and
    fourth runs ended with no violation.
  - The worst setup path runs from ``decoder.fine_captured`` to ``decoder.error[13]`` in one REF period:
    the popcount, the LUT sum and its wrap, the difference, and then ``wrapped``, which the speed script
    maps to a ripple of 11 ``maj3_4`` (0.7 ns each at ss, 7.7 ns of the 20 ns). Floorplan repair
    without wires ends at -0.015 ns, repair after the tree at -0.85 ns and after global routing at
    -1.68 ns, where it stops. The speed script's netlist leaves no margin for the wires on this path.

* Tries. Wall and CPU time are of ``make finish`` in the folder; the machine was shared with other
  simulations (load 13 to 24 on eight cores during A to D, 5 to 16 during E). "First pass" is the
  violation count after the detailed router's first iteration; "GRT" is the flow's ss slack after global
  routing and its repair.

  ===  =================================================  =====  ========  ========  ==========  ======  ================  ==========
  Try  Settings (besides the previous row's)              Cores  Wall      CPU       First pass  GRT     Setup / hold      Violations
                                                                 (min)     (min)                 (ns)    after route (ns)
  ===  =================================================  =====  ========  ========  ==========  ======  ================  ==========
  --   old settings (run alone above)                     4      stopped   --        15,732      -1.70   --                14 stuck
  A    ``PLACE_DENSITY`` 0.5, ``CORE_MARGIN`` 4           2      stopped   --        14,477      -1.39   --                --
  B    as A with ``PLACE_DENSITY`` 0.55                   2      stopped   --        --          -1.64   --                --
  C    A with met1 adjustment 0.5 (0.2 elsewhere)         2      53.7      97.4      9,892       -1.41   -0.665 / +0.159   0
  D    C with ``ABC_AREA`` 1                              2      stopped   --        15,217      +0.30   --                --
  E    D with met1 0.6, met2 0.3, diodes only             4      31.7      99.5      11,620      +0.36   +0.533 / +0.131   0
  F    E's settings in the repository, flow bench         4      32.8      102.8     11,620      +0.36   +0.533 / +0.131   0
  ===  =================================================  =====  ========  ========  ==========  ======  ================  ==========

  - A (density 0.5 for a 46% utilisation) took the first pass only from 15,732 to 14,477, and then
    7,729 and 7,458: spreading the cells barely helps. We stopped A after three iterations and B before
    its first.
  - C: lowering met1's capacity in global routing (``set_global_routing_layer_adjustment met1 0.5``)
    moved 9,700 of global routing's met1 demand to met3 (12% to 25% used) and took met1 shorts in the
    first pass from 7,610 to 4,219. The router reached 0 in 6 iterations (19.5 minutes on two cores),
    then found 20 nets over the antenna rule, added 22 diodes and routed again, then 1 net and 2 diodes
    and routed a third time: 38 minutes of detailed routing. The setup slack after routing was -0.665 ns
    at ss on the same decode path. The routed logic: 22,990 cells besides 6,149 taps (2,428 flip-flops,
    642 clock buffers and inverters, 2,458 repair buffers, 66 diodes), 209,239 um2 (216,933 with taps),
    47% utilisation; the flow's power estimate 16.4 mW at ss and 23.7 mW at ff.
  - Synthesis and floorplan alone with the area script (``ABC_AREA`` 1, ``-noabc`` kept): 29,584 cells,
    188,148 um2, and floorplan repair found no setup violation at the 0.3 ns margin, where the speed
    script's netlist ended at -0.015 ns. ORFS's adder choices (``SYNTH_WRAPPED_OPERATORS``,
    ``SWAP_ARITH_OPERATORS``) stop synthesis here: they need ``OPENROAD_HIERARCHICAL``.
  - D: with the area script the slack was +2.5 ns in timing-driven placement, the tree needed no setup
    repair and global routing ended at +0.30 ns (the worst path now ``read_data[9]``, to the host), but
    the first pass rose to 15,217: a third more cells. We stopped D there.
  - E: met1 at 0.6 and met2 at 0.3 moved more routing up (met3 43%, met4 39% used in global routing) and
    the first pass fell to 11,620 with 4,574 met1 shorts. The flow's own antenna repair, which places
    jumpers and diodes, is skipped (``SKIP_ANTENNA_REPAIR``) and ``antennas.tcl`` places diodes only,
    with a 50% margin: it found 381 nets over the rule and placed 1,293 diodes in five iterations. The
    router reached 0 in 8 iterations (17 minutes with its pin access), found 7 nets over the rule, and
    its second pass with 9 more diodes took 4 minutes. Stages: synthesis 0.8 min, floorplan 0.4,
    placement 3.4, tree 0.7, global routing with repair 3.3 (6.3 in the old run on four cores), detailed
    routing 21.5, fill and reports 1.3. The routed logic: 31,870 cells besides 7,755 um2 of taps (2,428 flip-flops, 667 clock buffers and inverters, 1,598 repair
    buffers, 1,302 diodes), 208,894 um2 (216,649 with taps), 46% of a 0.48 mm2 die; power 20.4 mW at
    ss and 29.6 mW at ff.

* F, the flow bench with E's settings committed (``FLOW_CORES=4 signoff sim signoff/kosphase.toml flow
  --corner tt --out build/try/f_final``, load 6 to 24 on eight cores): the three rows are met, setup
  +0.5334 ns, hold +0.1306 ns, no router violation, and the routed reset test left no unknown output. The
  wall time includes the reset test; the stages took as long as in E (detailed routing 21.6 minutes,
  global routing 3.5). Every figure is E's: the same violation count after each of the router's
  iterations, 7 nets again in its antenna check, and the same ``6_slack.rpt``.

* Determinism. ORFS prints a hash of each stage's database. E and F gave the same hash at every stage
  from synthesis to the tree and from detailed routing to the fill, and the same ``6_final.def``,
  ``6_final.v`` and ``6_slack.rpt``. Only ``5_1_grt.odb`` differed (6,214 bytes of 33.5 MB); E read
  copies of ``fastroute.tcl`` and ``antennas.tcl`` from its own folder, and we did not look into it
  further. A run of the committed settings on two cores up to global routing (``t2_threads``, 12.5
  minutes) gave F's hash at every stage from synthesis to global routing, including the multithreaded
  placement, pin access and global routing. Up to the detailed router the result does not depend on the
  thread count, so nothing is pinned; the detailed router on two cores was not run with these settings.

* Chosen: E's settings (``flow/config.mk``, ``flow/fastroute.tcl``, ``flow/antennas.tcl``). Setup at ss
  after routing is +0.53 ns where C's speed netlist gave -0.665 ns, and the flow takes 32 minutes on four
  cores (65.7 and 76.8 minutes on two before), but not 25: detailed routing still needs 8 iterations from about 11,600 violations,
  and the router's own antenna check still adds a pass. The area script costs 4 mW at ss (16.4 to
  20.4 mW) and 8,900 more cells, 1,236 of them diodes.

Measurement
-----------

* Pairing REF edges only between the first and last FB edge dropped the last REF edge when FB was early.
  A REF edge past the last FB edge is now paired when it lies within half a feedback period.
* An FFT of a sharp clock sampled on a coarse grid folded harmonics onto the sidebands (-40 dBc read as
  -59). Each grid point is now the waveform's mean over its bin.
* A spur fit on the fundamental alone read a -40 dBc spur as -53 dBc when a second harmonic was present.
  The fit takes every harmonic below half the output frequency.
* The correction row read single DAC code moves off the sigma-delta-dithered lines, so a correct integrator
  rising by 1/16 code a cycle counted wrong moves (FL5). It now judges the mean code over windows of four
  cycles against the errors that drove it, with a tolerance for the modulator's state and the dropped
  fraction bits; over 300 random correct integrators a zero tolerance counted 33 false wrong moves and the
  chosen one none.
* The divider judge read the lead from an older window opening when an FB edge fell outside its window. It
  now raises.
* The tuning bench computed its band rows inline and took band 0 at code 0 as the lowest point (FL7). It
  calls the tested functions; overlap_min_pct now divides by the upper band's lowest frequency, which moves
  the tt figure from 32.3 to 38.5%.
* The count row counted the tap buffer that also clocks the divider, so a dropped edge there left the count
  right (FL9). The cycles bench counts at lane 0, phase 0.

* The planted band-switch fault was written as a patch against the band bank before the bias-line filters
  moved its lines; once the filters were in, the patch no longer applied, and the whole CI run failed its
  faults check on that (the other checks were as listed). The patch is remade against the present band bank
  and its generator, and a unit test now applies every fault patch with ``patch --dry-run``.

Phase-domain model
------------------

* The model steps the loop one REF cycle at a time and gives the same sampled open loop in closed form.
  The pump's charge reaches the ring through the tail's own pole. The integral path moves the DAC 2.5 REF
  cycles after the TDC samples, because the logic captures on the falling edge, registers the error a
  cycle later and moves the code a cycle after that.
* With the pump current measured at the chosen code and the zero at f_c / 4, the crossover at N = 16 was
  1.50 to 1.84 MHz, the margin 65.6 to 70.9 degrees and the bandwidth 2.06 to 2.50 MHz over tt, ss and ff
  (model bench, schematic blocks). At ff the pump gives 15% above its nominal unit, so the bandwidth
  stretch row is missed there.
* At the ss settling run's settings (pump code 6, shift 2) the model crosses zero 200 ns after a -346 ps
  step and overshoots by 80 ps at 360 ns. That run's larger apparent overshoot sat on its own +37 ps
  static offset.
* Charge on the tail moves the transistor ring 5 to 22% less than the DC gain K_I predicts (charge kicks,
  model bench).
* The jitter estimate combines the ring's impulse sensitivity from charge kicks, ``.noise`` of the stage
  devices at 16 bias points of the cycle, ``.noise`` of bias, band bank, DAC and pump into the held tail,
  TDC and sigma-delta quantisation, and the reference buffer's edge noise, each shaped by its own loop
  transfer. The free-running ring gives about -106 dBc/Hz at 1 MHz at tt, 800 MHz. The estimate is 62 ps
  at tt, 66 at ss and 55 at ff (N = 12 worst), against 15 ps: the bias block's falling-reference devices,
  copied about 85 times by the band bank's unfiltered mirror, give 43 to 65 ps alone. Without the bias
  and mirror-diode noise it is 2.6 to 3.5 ps.

* The temperature ramps and the relock run through the logic itself in cocotb, around the plant, one REF
  cycle at a time: a cold start at each temperature end, lock, the 10 C/ms ramp to the other end
  (825,000 REF cycles), then standby, a 20 C shift back and the relock. Temperature moves only the ring's
  frequency, by the tuning bench's drift at tt (11.1% over 165 C) at every corner; the TDC step, pump,
  DAC step and ring gain are held. At tt the model bench gave a peak error of 0.0176 UI, no loss of lock
  and a relock in 2.70 us; the band never changed during a ramp. The plant restarts the ring at once at
  the held codes on leaving standby, so the transistor ring's fast start (``ring-standby-relock``) is not
  in the relock figure. The logic bench's harness ran about 2,900 REF cycles a second, 592 s of CPU a
  corner (tt).
* The model bench took 1145 s of CPU at tt (552.7 for the block simulations and the model, 591.8 for the
  ramps), against 10 minutes a corner. A REF cycle of the ramp cost about 350 us of CPU: 94 us in
  Icarus for the logic alone (a test that only clocked it), the rest in Python for three waits, ten
  output reads through LogicArray, five writes held to the next ReadWrite phase and the plant. The ramps
  now run in Verilator where it is installed (Icarus otherwise), with REF from a clock inside the
  simulator, one wait a cycle, raw output reads and inputs written at once and only when they change.
  Every flip-flop of the logic takes REF's falling edge, so the logic sees the same inputs at the same
  edges. Over 20,000 ramp cycles of each direction and both relocks at tt, the records (error, lock,
  standby, state, temperature) were bit for bit those of the harness, in Verilator and in Icarus. The two
  directions run side by side on one build.
* In the block simulations the TDC bench's 17-sample deck and its retry (153 s at tt) gave only the fine
  step. Four of its samples in the middle of the span now give it (29.377 against 29.353 ps at tt); the 16
  samples' steps lie within 29.27 to 29.48 ps, and in the middle of the span the guessed sel held at tt and
  ff, so no retry ran there (one sample was rerun at ss). The ring sweep stops at 20 ns, 10 ns past the ring
  bench's settling: from the same 30 ns tables cut at 20 ns, K_I moved by 0.002% and the tail resistance by
  0.04% at 600 and 800 MHz. Node kicks are 2.5 cycles apart instead of 3, which leaves every kick one
  settled edge before the next; the ring's jitter moved by 1.4% at tt and by 3.6% at ss (N = 12). Tail kicks
  are 4 cycles apart instead of 10 and their first 3 cycles are left out instead of 6: in the 10-cycle run
  at tt, 800 MHz, leaving out 2 or 3 cycles moved each shift by at most 0.25%, and in the whole bench
  tail_kick_ratio moved by at most 0.5% at tt and 1.5% at ss. The reference buffer is kicked at 9 offsets
  across its edge instead of 17. The 24 node kicks stay: taking every second or third of them from the tt
  run moved the ring's flicker coefficient by a factor of 0.6 to 2.7.
* The ramp's plant takes its ring edges from the spacing's sums taken once, in the same floating-point
  operations as the plant's own, checked against it at three periods on every start. The logic's build
  runs at most three compilers at once.
* Model bench at tt (``signoff sim``, the machine shared with other runs), before and after:

  ==============================  ========  ========
  Figure                          Before    After
  ==============================  ========  ========
  model_cpu_s                      552.7     376.6
  ramp_cpu_s                       591.8     112.5
  ramp_cycles_per_s               2864     20732
  wall time (min:s)               15:23      4:13
  jitter_ps (N = 16)               6.9193    6.9172
  jitter_n12_ps                    6.4017    6.3965
  jitter_n16_ring_ps               1.2488    1.2308
  crossover_mhz                    1.6710    1.6710
  phase_margin_deg                78.728    78.732
  bandwidth_mhz                    2.0349    2.0348
  fine_step_ps                    29.353    29.377
  tail_kick_ratio_n16              0.8568    0.8565
  reference_edge_fs               50.11     49.13
  ramp_peak_ui                     0.0120    0.0208
  ramp_unlocks                     0         0
  relock_us                        2.74      2.70
  ==============================  ========  ========

  At ff the bench now takes 423.1 s for the block simulations and the model and 124.8 s for the ramps
  (548 s), with jitter 6.658 ps, ramp 0.0157 UI and relock 2.72 us, and at ss 326.1 and 117.3 s (443
  s), with jitter 7.089 ps (7.098 in the whole CI run), ramp 0.0082 UI and relock 2.86 us.
* The circuit fault for the model (``pump_reference_fingers``) draws the pump's reference diode with eight
  fingers instead of four, so every pump unit carries about half its current (260.7 against 517.5 uA at
  code 6, N = 16). At tt the model bench then gave a relock in 3.54 us against 2.70 us, jitter 11.15 ps,
  ramp 0.0248 UI and bandwidth 1.17 MHz, in 4:04 of wall time and 463 s of CPU.
* The ramp figures move with the plant's figures far below their printed precision. The new ramps with
  the run before's DAC step, ring gain and pump unit as printed gave 0.0119 UI and 2.76 us. With the new
  run's (ring gain 330.916 against 330.921 MHz/mA, DAC step 83.2767 against 83.278 kHz) the cold start
  declared lock 9 cycles earlier, and the up ramp began on the tail of the cold start's settling, 64
  cycles after lock: its peak, 0.0208 UI, is at the ramp's first cycle. The harness's own loop in Icarus
  gave the same records with those figures over the first 20,000 ramp cycles.

Closed loop
-----------

The first loop was closed with the behavioural ring and divider of the settling run and every other block
on transistors from the start. The bring-up through behavioural stand-ins for the other blocks, swapped to
transistors one at a time, was not done; the failures below were found in the whole deck instead.

* With the preset DAC code taken from the tuning bench (band 2, code 1925 at tt), the behavioural ring ran
  about 1.1% fast, because its fit to the transistor ring differs by that much. The charge pump alone held
  that offset with about 1 ns of static error, more than half a ring period, and the integral path, whose
  error wraps at half a period, then pushed the code the wrong way (the case of DR16, seen here in
  simulation). The settling run now takes its DAC code from two operating points of the bias, band bank
  and DAC at the fitted ring's 800 MHz tail voltage (code 1870 at tt), which matches the fit. The cycles
  run keeps the tuning bench's code, which is right for the transistor ring.
* The cycles bench takes its target from the same held-phase run as the settling run, but its signoff
  cell is the ring, so that run's deck held the transistor ring and the behavioural one under one name
  and ngspice refused it. A deck that models a block itself now leaves out signoff's netlist of it.
* The cycles bench first summed the pump's charge from one REF edge to the next. When FB leads, the DN
  pulse of a comparison starts before its REF edge, so its charge fell into the previous cycle and that
  cycle read as moving against its error (cycles run, ss). The windows are now centred on the REF edges.
* In the cycles run the ring drifted early (0.56 ns in 12 cycles at tt, 2.5 ns at ss), and near lock the
  pump gave only -2 to -6 fC a cycle at errors of +51 to -127 ps, where the PFD bench gives about
  0.4 fC/ps. The settling run showed the same: 1 to 8 fC a cycle at -343 to -566 ps. The cause was the
  start state, not the pump. The logic's outputs are zero at ngspice's operating point, so the pump
  started disabled with its gate lines parked at the rails. When ``cp_en`` and the I_cp code arrived at
  19 ns, the 20 uA diode had to slew about 5 pF of source gates and then the sink mirror, and the pump
  reached its current only about 240 ns later (settling deck with ammeters in the tail, tt). Until then
  only the integral path acted. The band bank and DAC lines settled in the same way, faster. Both runs
  now keep the ring still for 300 ns after the presets load: the behavioural ring stands still, and in
  the cycles run ``ring_en`` is held low. The bias lines settle at their codes while nothing switches.
  After that the pump gives -138 fC at -343 ps, and the error falls by 27% a cycle (same deck, tt).
* Open: ``cp_en`` parks the pump's gate lines, so the pump reaches its current about 240 ns after it is
  enabled. The logic raises ``cp_en`` in every state but idle, so it rises with bang-bang acquisition,
  about a microsecond before tracking needs the pump (the plan's relock budget); an enable that steers
  both currents to ``replica`` and leaves the lines biased would remove the wait.
* The cycles bench summed the pump's charge as minus the sum of the two switches' drain currents. ngspice
  gives a MOSFET's drain current positive in its normal direction, out of a PMOS drain and into an NMOS
  drain, so UP was counted as taking charge from the tail: at ss every cycle's charge read as moving
  against its error (wrong_sign 16 with the code moves), where UP minus DN gives 53 to 136 fC at +70 to
  +360 ps, the right sign and about 0.38 fC/ps. A test now runs ngspice on one PMOS and one NMOS to hold
  that convention.
* The cycles run at tt started with about -4 pC in its first cycle: the PFD had powered up with DN set and
  drove the pump through the whole wait before REF. The cycles run now holds the PFD's flip-flops in
  reset at the operating point. The settling run clears the PFD with its first REF edges while the ring
  phase is held.
* In the cycles run at ff the ring ran 20 to 25% slow (periods of 1.33 to 1.73 ns at a 1.115 V tail,
  where the ring bench gives 800 MHz at 1.114 V at ff), although the count was right. That run still had
  the PFD's power-up DN; the cause is not found.
* Settling run at tt with device bypass on and the old TDC step of 28.9 ps (loop bench, schematic blocks
  with the behavioural ring and divider): from -343 ps the error fell about 27% a cycle and stayed within
  5 ps of the zero-charge point from 900 to 960 ns. It then drifted to +213 ps at 1200 ns and back to +115
  ps at 1280 ns, so lock_error_ui is 0.171. Over the drift the DAC code stayed at 1859 to 1862 and UP grew
  to 611 ps against DN's 390 ps; the behavioural ring followed the mean tail voltage, 1.1000 V against
  1.1005 V at lock, about 3.5 uA less tail current. Between pump pulses the tail moves by about 1 mV from
  one cycle to the next at a fixed code. A DC sweep of the DAC over codes 1852 to 1870 gives 0.25 uA a
  step with no jump at the carries, so the code's static steps do not explain it. At lock the TDC read 12
  steps against a target of 11, so the integral path holds the loop about one fine step (29 ps) from the
  pump's zero. Not found yet: the source of the tail current change.
* Short settling decks at tt (300 ns of standing ring, then eight cycles) showed how much of that is the
  simulator. With ngspice's device bypass on, as the benches had it, the error after eight cycles was
  +48 ps; with bypass off, -6 ps; with bypass on and a tenth of the default relative tolerance, -24 ps,
  and the tail between pump pulses moved far less from cycle to cycle. Bypass is now off in both loop
  benches, at about 15% more CPU; the tighter tolerance took 70% more and is not used. The whole settling
  run has not been repeated with bypass off before this change.
* Whole run (``.ci/run`` in a clean clone, bypass off, the TDC bench's new step): the settling run gave
  lock_error_ui 0.043 at tt and 0.065 at ss. At ss the error overshot to +104 ps at 760 ns and decayed
  with the integral path's time constant (about 300 ns) to 21 ps at the end of the run, so a longer run
  would meet the row there; at ff the run reached 1.26 of its 1.3 us before the bench's 100 minutes ran
  out. The cycles run gave count_error 0, wrong_sign 3, ref_spur -31.8, -29.1 and -34.0 dBc and 14.4,
  13.2 and 15.6 mW at tt, ss and ff. In every cycle of every corner the pump's charge had the error's
  sign; the wrong moves were all DAC code moves in the first cycles. The loop bench at tt took 5246 s of
  CPU, 4168 s of it the settling run, with eight other runs on the machine.
* CPU time (DR1), with seven other runs on the eight cores: the settling run, now 300 ns of standing ring
  and 1 us of loop, took 3227 s at tt and 2578 s at ss, and the whole loop bench 4305 and 3554 s; at ff
  the run had reached 1.09 us after about 75 minutes. The cycles run took 1356, 1089 and 1608 s at tt, ss
  and ff, and the whole cycles bench 3012, 2607 and 3608 s (its target and prerun included). The settling
  run takes over 20 minutes a corner; the cycles run takes under 30. With the TDC's window the settling
  run at tt took about 2.8 s a nanosecond; an 80 ns deck without the window took 4.5 (four runs on the
  machine), and 1.7 with the TDC left out. The run is 1 us, not the plan's 2 us, for that time; its lock
  row is judged over the last 20 reference cycles.

* The first whole deck left the logic's clock input floating, because the buffered reference was not a
  port of the top. ``ref`` is now a port of ``kosphase``.
* With the DAC code not yet loaded at power-up, the behavioural ring's clamped load let the tail fall to
  -0.67 V. The load now goes on as a 100 ohm slope outside its fitted range.

* The settling run at tt (xtrtol 7, integer presets) settled to +69 ps and stayed there from 820 ns on,
  against its zero-charge point of +20 ps, so lock_tt read 0.074 UI. The TDC read the target (10) over
  the whole flat part: with whole-step presets the integral path has a dead zone of a fine step around
  its target, and the pump then holds whatever static error the code left, here at the far edge of the
  step. The target had come from a held-phase run that read 10 at +34 ps. The benches now write period,
  table and target with the logic's four fraction bits (P = 1250 / 29.35 = 42.58 rather than 43, LUT[k] =
  k P / 8), and the target is read at the zero-charge point from a run whose held ring phase walks across
  three fine steps over nine REF edges: a line fitted to the readings against the measured REF-to-FB
  error gives 11.51 at tt. With a fractional target the integral path never rests, so the loop dithers
  around it rather than stopping at a step edge.
* The same run overshot to +103 ps at 480 ns and fell with a time constant of about 600 ns. The model
  with the run's gains gives a peak of 74 ps above the lock point at shift 3 (zero near f_c / 4.5, 71
  degrees with the logic's 2.5-cycle delay) and 42 ps at shift 4 (f_c / 8.9, 78 degrees). The integral
  zero is now set near f_c / 8; a lower zero also lowers the jitter transfer's peaking, and the cost is a
  slower return after a frequency step (time constant about 1 / (2 pi f_z), 0.8 us at tt).
* With both changes the settling run at tt gave lock_tt 0.0206 UI (halves 0.0206 and 0.0206, the
  static +25 ps at the zero-charge point), target 11.51, shift 4, 990 s of CPU for the run and 1619 s
  for the bench (signoff sim, schematic, the buffers of the first spacing attempt). The model's response
  to the same step differs from the run's by 10.8% rms (step_mismatch_pct, computed afterwards from that
  run's record).
* Cycles run: the ring started 2% fast in the whole deck because the standing ring at the operating
  point draws less than the running one, so the tail started high. The tail now starts at the ring
  bench's voltage for 800 MHz (.ic), and the ring runs at 800.0 MHz from 4 ns at tt. At ff the tuning
  bench's code still gave 822.7 MHz in the whole deck, and FB drifted 1.5 ns in 12 cycles (ref_spur
  -11.6 dBc). A first prerun now reads the ring's frequency at the tuning bench's code and moves the code
  by the error over the DAC gain, and a second prerun at that code gives the first FB edge. At tt with
  the second spacing attempt's buffers: 803.8 MHz at the tuning code, 46 codes down, 800.7 MHz at the
  start; count 0, wrong_sign 0, ref_spur -43.2 dBc, 24.1 mW, 383 s of CPU for the 12 cycles and 1274 s
  for the bench (signoff sim, schematic).
* In the cycles run at tt before the code correction (first spacing attempt's buffers), the loop settled
  near -26 ps from the PFD bench's zero-charge point: the pump's net charge in the whole deck crosses
  zero there, so REF and FB reach the PFD through different edges in the whole deck than in the PFD
  bench's kit buffers. Cycles with errors between -26 and -5 ps then read as wrong (wrong_sign 6).

* With the second spacing attempt's buffers the settling run at tt gave lock_tt 0.028 UI, step_mismatch_pct
  7.5, target 9.79, shift 4, pump code 6, 1321 s of CPU for the run and 2177 s for the bench (signoff sim,
  schematic, eight other runs on the machine). The worst of the last ten cycles (0.028 UI) is larger than
  that of the ten before (0.022 UI): with a fractional target the integral path never rests, and the
  error dithers by about a fine step around the lock point, so the halves no longer fall one after the
  other once the loop has settled. Both halves are under 0.03 UI.
* Cycles run at ss with the same buffers: 797.8 MHz at the tuning code, 34 codes up, 800.2 MHz at the
  start; count 0, wrong_sign 0, ref_spur -41.7 dBc, 21.7 mW, 350 s of CPU for the 12 cycles (signoff
  sim, schematic).

* Settling runs at ss and ff with the second spacing attempt's buffers, before the bias-line filters
  (signoff sim, schematic): ss lock 0.032 UI (halves 0.0322 and 0.0323), step_mismatch_pct 20.4, pump code
  7, shift 3, 978 s of CPU for the run; ff lock 0.024 UI (halves 0.0237 and 0.0209), step_mismatch_pct
  13.8, pump code 6, shift 4, 1948 s for the run and 3221 s for the bench. At ss the pump gives about 8%
  less than its nominal unit (model bench), which the model's step response does not take, so the
  mismatch row is missed there by 0.4 points.
* Cycles run at ff with the same buffers: 798.6 MHz at the tuning code, 16 codes up, 800.4 MHz at the
  start; count 0, wrong_sign 0, ref_spur -33.5 dBc, 27.8 mW, 884 s of CPU for the 12 cycles. FB drifted
  from +36 to +111 ps over the 12 cycles, so the spur figure has 1.5 dB of margin there; the drift's
  cause is not found.

* Whole CI run of the commit with the bias-line filters (clean clone, eight cores): the settling run
  gave lock 0.016 UI at tt and 0.032 at ss, but step_mismatch_pct rose to 23.0 and 63.6 (7.5 and 20.4
  before the filters). At ss the error now overshoots to +99 ps at 380 ns and swings back to -40 ps at
  850 ns; at tt it creeps from -20 ps at 400 ns to +17 ps. The cycles run gave one wrong move at tt and
  at ss (none before the filters) and ref_spur -29.2 dBc at ff (-33.5 before). The filters also
  low-pass the pump's bias line, and the pump needs no filter for its own noise (about 1 ps); taking
  the pump's bias from ahead of the filter is the next step. Not yet run.

* The cycles run read the ring's frequency over 5 to 18 ns of a prerun, before the first FB edge, to
  correct the DAC code. That window held the ring's start from its operating point: at tt it ran 834 MHz
  over its first 5 ns, 804 MHz over the window and fell after it under the pump's DN. The corrected code
  then started the main run at 802.3 MHz, and FB drifted from +42 to -108 ps over the 12 cycles (whole
  CI run of a0cfad7, tt), where one DAC move against the error counted as wrong; at ff the same drift set
  the spur at -29.2 dBc. The preruns now run 100 ns with the pump off (the logic in its idle state) and
  read the frequency from 60 ns on.

* The cycles run judged its errors against the PFD bench's zero-charge point, whose REF and FB come
  through kit buffers. In the whole deck the pump's net charge crosses zero elsewhere: a cycles run at ss
  judged against the PFD bench's point counted 10 wrong signs, and in the later run below the charges of
  cycles 3 to 12 against their errors lie on a line that crosses zero about 34 ps before that point
  (FB early; signoff sim, schematic). The run now places that
  point from its own target run: the mean error less the mean charge over the pump's slope from the PFD
  bench's sweep; the target, REF's first edge and the judged errors are taken from it. At tt it gave
  -45.0 ps and wrong_sign 0; at ss -63.9 ps and wrong_sign 6. The estimate is off at ss because the pump
  does not start in its steady state: in the target run, with FB 2 ps from the zero point, the first
  comparison put +112 fC into the tail where the pump's slope gives about 1 fC, and the second +31 fC;
  its DN side takes about two cycles to deliver its share. The loop then swings by some 40 ps and is
  still moving when the target run ends. Not fixed: the cycles run does not start in the pump's periodic
  state, and the correction row at ss is judged on that start.
* The same start split by switch (target runs of the whole CI run of 73cf220, charge through the UP and DN
  switches per REF cycle): at ss UP gave 358, 311, 305 and 305 fC and DN 245, 281, 310 and 319 fC; at tt
  UP 258, 221, 218, 210 and DN 168, 218, 226, 256 fC. Both sides move over the first cycles, the DN side
  most, although the pump steers its currents into a replica held at the tail voltage when its switches
  are off. The cause is not found yet; the switch drivers' start from the cleared PFD and the replica
  follower's settling are the first suspects.
* The cause is the deck's start, not the pump. The logic's lines sit at zero for about 150 ps from time
  zero, until d_cosim's first output event at its 100 ps delay and the bridges' edges. With cp_en and
  icp low the pump parks its code lines, and on reconnecting, charge sharing leaves the sink gate line
  44 mV low and the source gate line 13 mV high (ss). The follower, whose tail is mirrored from the sink
  gate line, loses most of its bias, and the replica stands 104 mV (ss) to 343 mV (ff) above the tail at
  the first comparison: +104, +9, -18, -26, -29 mV over the first REF edges against -31 mV settled
  (target run, ss, signoff sim, schematic). A scratch deck of the pump on its bias, banks and loaded ring,
  with the PFD and REF and FB through kit buffers, is periodic from its first cycle (UP 302.6 then 303.0
  fC, DN 315.9 then 316.8 fC, gate lines within 0.1 mV). The same deck with cp_en and icp held low for
  200 ps gives the replica 1.259 V at the first REF edge, as in the whole deck, and excess charges of +92,
  +31, +12, +5, +2 and +1 fC (scratch runs, ss, schematic).
* The cycles run now leaves five warm-up cycles unjudged before twelve judged ones, takes the in-situ zero
  from the target run's cycles after the same warm-up (ss: -33.3 ps, against -63.9 ps before), and sets
  the main run's DAC code to carry the mean pump current of those cycles, as the integral path does in
  lock. Without that code, at tt the corrected code still ran the ring at 801.03 MHz and held the judged
  window at -104 to -112 ps with about -55 fC a cycle. wrong_sign is 0 at ss, tt and ff, ref_spur
  -48.7, -43.7 and -42.0 dBc (cycles bench of 5814842, signoff sim, schematic). The held code is only
  roughly right (at tt it left -27 fC a cycle, at ss it turned -15 into +21 fC), and at ff the judged
  charges scatter by about 15 fC around their line, cause not found.
* The same disturbance follows any icp load or cp_en rise in the product, since the follower's tail hangs
  on the code-switched sink gate line: the sequencer loads icp once after its gain step, so the first
  tracking cycles may carry up to about 100 fC of extra charge. Not fixed (own pending key
  ``pump-follower-bias``); the follower's tail from its own diode is the first candidate.
* The PFD bench searched the tail voltage for 800 MHz from 1.0 and 1.2 V. At ss -40 C the ring does not
  start at 1.0 V, and at ff -40 C 1.89 V with high passives it runs there at 307 MHz, too slow for the
  bench's window, so the bench stopped at both cold crossings (make crossings of aac7c25). The search now
  starts at 1.2 and 1.3 V, above the target's tail at every corner and crossing (1.01 to 1.31 V, ring
  bench): 1.177 V at ff and 1.314 V at ss -40 C (scratch runs of the bench). At ss -40 C it then met the
  follower fault below.
* At ss -40 C 1.71 V the ring needs a 1.314 V tail, and the pump's follower could not follow it. Its
  short-channel PMOS loads (V_sg 1.08 V there) held ``follower_mirror`` at 0.62 V, which put
  ``follower_plus`` in triode, so ``replica`` sat 58 mV below a 1.30 V tail and 79 mV below a 1.35 V
  tail (scratch DC run, schematic). At each pulse the source node then had to charge through that gap,
  and UP delivered 107 to 125 fC against DN's 138 to 161 fC, with no zero-charge crossing over +-80 ps
  (pfd bench at ss -40 C). The UP sources were not the limit: V_dsat 0.112 V against V_sd 0.29 V at
  1.314 V, and a UP/DN mismatch of -2.6% at 1.30 V and -3.0% at 1.35 V; a wider UP switch and wider
  sources did not help (scratch runs). The follower loads are now pfet_01v8_lvt w=36 l=0.7 (at l=0.35
  the gap at 1.3 V is 22 mV). ``replica`` sits within 18 mV of a 1.3 V tail, and the zero-charge point at
  ss -40 C is +56 ps at the 800 MHz tail and +66 ps at 1.358 V; at tt, ss and ff it is 13.8, 22.3 and
  2.4 ps (pfd bench of b6cde3f, schematic). A first version that also made the follower pair 48/1 put four
  times the gate on the tail and missed the cycles bench's correction row at ff with 3 wrong signs
  (8454a4c); with the pair as before the cycles bench gives wrong_sign 0 and ref_spur -42.6, -49.3 and
  -46.3 dBc at tt, ss and ff (b6cde3f). At ff the pump's charge still scatters by about 10 fC between
  cycles of the same error, so the correction row's margin there is thin.
* The settling run's model comparison took the pump's nominal unit times the code. The PFD bench's
  sweep at the corner gives the pump's effective current (538.7 uA at tt, 538.9 uA at ss against 520.1
  and 594.4 uA nominal), and the model now takes that. With the integral filter's fix, the mismatch at ss
  is 19.0% with the measured current and 22.5% with the nominal one (same settling run, the model
  recomputed from its printed figures); at tt 12.8% and 11.6%.

Cost of the closed-loop runs
----------------------------

Both closed-loop runs now start from their presets with no standing ring (FL14, PC3).

* The logic's outputs are zero at ngspice's operating point, so a pump enabled from there parked its gate
  lines and took 240 ns or more to wake. The wrapper now writes every preset at time zero, the decks hold
  the logic's lines at the preset levels through the operating point with ``.ic``, and d_cosim's output
  delay is 100 ps. With its default 1 ns the lines sat at zero for a nanosecond after the operating point,
  the pump's parking devices moved its gate lines, and the loop ran the wrong way, from -343 to -660 ps over
  three cycles (settling deck, tt, 120 ns). With 1 ps, Icarus met time reversals when ngspice rejected a
  step just after an output event (3 to 28 in each 205 ns deck); with 100 ps there were none, and the
  errors followed the 1 ps deck's to 1 ps.
* The preset block benches of a loop bench run side by side, one ngspice thread and one folder each. At tt
  they took 819 s of CPU in 372 s of wall time, with other runs on the machine.
* A profile of the settling deck (tt, 40 ns, ngspice's ``rusage``) gave 75% of the time in device
  evaluation, 8698 equations, 4638 time points of which 1256 were rejected, and about four iterations a
  point. The step cap was not what set the step.
* A/B runs, settling deck at tt from a 0.3 UI error, 205 ns (eight cycles after release), six to eleven
  runs on the machine at once. The reference has a tenth of the default relative tolerance.

  ===============================================  ======  ===========  ==============================
  Variant                                          CPU s   Time points  Error after eight cycles (ps)
  ===============================================  ======  ===========  ==============================
  reference: reltol 1e-4, step cap 25 ps            3331     41906       -61.3
  default tolerances, step cap 25 ps                1216     17567        -4.9
  step cap 50 ps                                    1218     17564        -4.9
  trtol 14                                          1506     17567        -4.9
  reltol 2e-3                                       1322     13399        -7.4
  bypass on, step cap 25 ps                         1051     17532      +128.5
  bypass on, step cap 50 ps                         1051     17586       +19.1
  bypass on, reltol 1e-4                            2471     41883       loop lost (+5792 at the end)
  chgtol 1e-13, step cap 25 ps                       648      8440        -9.5
  chgtol 1e-12, step cap 25 ps                       556      8410        -8.7
  chgtol 1e-13, step cap 50 ps (taken)               542      6493       -16.4
  ===============================================  ======  ===========  ==============================

  Bypass moves the result by 24 to 133 ps and loses the loop with a tight tolerance, so it stays off. The
  charge tolerance halves the time points; with it the step cap sets the step, and 50 ps (40 steps a ring
  cycle) costs 16% less than 25 ps and moves the error toward the reference. Every variant at the default
  relative tolerance ends 45 to 66 ps from the reference: the tail's voltage is solved to about 1 mV,
  which the ring's gain turns into a phase drift a cycle. The benches keep the default relative tolerance
  for CPU time, and the difference is listed (``tolerance-reference``).
* The settling run is 1 us from a 0.3 UI error; the run before this one gave 0.043 UI at tt and 0.065 at ss after 1 us.
* Most of the cost above was ngspice's own: as soon as a deck holds any XSPICE device, ngspice lowers the
  truncation tolerance trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A'
  devices" in every log), and ``.options trtol`` does not undo it; ``set xtrtol=7`` does. In the held-phase
  deck at tt (86 ns), the same circuit without d_cosim and its bridges took 1780 time points with 3
  rejected, where one adc_bridge on a static node, or one analog gain block, took 5537 with 1636 rejected
  and 2.4 times the CPU. Both closed-loop decks now set xtrtol=7, ngspice's default for every deck
  without XSPICE. A/B runs on the settling deck at tt (205 ns, eight cycles after release), four to six
  other runs on the machine:

  ===============================================  ======  ===========  ==============================
  Variant                                          CPU s   Time points  Error at edges 4, 6 and 10 (ps)
  ===============================================  ======  ===========  ==============================
  reference: reltol 1e-4, trtol 1, step cap 25 ps   2551     70271       -226.3, -129.9, -37.0
  reltol 1e-4, xtrtol 7, step cap 25 ps              901     15871       -227.6, -130.4, -37.0
  reltol 1e-4, xtrtol 7, step cap 50 ps              896     16090       -227.7, -130.5, -37.2
  as before: trtol 1, step cap 50 ps                 805     13298       -218.9, -127.9, -31.2
  xtrtol 7, step cap 25 ps                           603      8396       -218.7, -128.6, -30.0
  xtrtol 7, step cap 50 ps (taken)                   406      4281       -223.6, -133.1, -36.7
  ===============================================  ======  ===========  ==============================

  Every run has chgtol=1e-13 and bypass off except the reference, which has the default chgtol. The taken
  variant stays within 3.2 ps of the reference at every edge and ends 0.3 ps from it, at half the CPU of
  the run before and a sixth of the reference's. The 56 ps between the default and the tenth tolerance
  seen before is gone in this deck: the run before differed from this reference by 6 to 7 ps.
* The settling run at tt with xtrtol=7 (1 us, the circuits of the run before) took 1135 s of CPU for its
  settling run and 1783 s for the whole bench, against about 4000 s for the settling run before.
* The settling run at ff took over 60 minutes of CPU in the whole CI run of a0cfad7, against 32 before.
  Its log shows twelve rounds of failed gmin and source stepping at the operating point, each ended by
  ngspice's transient operating point: with the PFD's flip-flops free, the two latched states at time zero
  kept Newton from converging at ff (the same deck ran 0 rounds at tt and ss). The closed-loop decks now
  hold the PFD in reset through the operating point, as the PFD bench did: a scratch copy of the ff deck
  then converged at the first dynamic gmin step, where the copy without it was still in true gmin
  stepping after 10 minutes.
* Whole ``.ci/run`` of 73cf220 (clean clone, empty HOME, eight cores, nothing else on the machine): 71
  minutes, of which the spec check 3500 s and the three faults 746 s. CPU of each closed-loop bench, tt,
  ss and ff: loop 1927, 1562 and 3102 s (settling runs 1135, 913 and 1687 s), cycles 1382, 1161 and 2600 s
  (main runs 361, 305 and 800 s), model 342, 313 and 345 s. The loop bench at ff is the long pole; its
  presets and target run cost as much CPU as its settling run.
* The loop bench found its band from both DAC ends of the eight even bands, 16 ring runs in one deck that
  took 9 of the 14 minutes of its presets at tt. It now runs three bands at mid code, places 800 MHz
  between them and runs both ends of the two even bands around it: 7 ring runs. The band that holds
  800 MHz nearest its middle is one of the two, as the mid-code frequency rises with the band.
* The loop bench's CPU by part (tt, scratch runs of aac7c25 against the present bench, other runs on the
  machine): ring fit 35 to 21 s (its sweep stops at 20 ns instead of 30; frequency within 0.001% and tail
  voltage within 0.08 mV on the 30 ns runs), fine step 43 to 11 s (six samples of the TDC bench's sixteen,
  with no rerun for missed selections: 29.368 against 29.353 ps), target run 105 to 70 s (7 REF edges
  instead of 11: the target moved from 10.057 to 10.053 steps), a new edge fit for the stand-ins 15 s;
  operating point 44 s, divider 13 s and PFD zero-charge sweep 35 to 44 s unchanged. The whole bench at ff
  went from 1418 to 1079 s of CPU (presets and target 512 to 337 s, settling run 907 to 742 s), one run
  after the other on the same machine.
* The settling run's cost is set by Newton iterations, 6.0 an accepted point at tt and 9.9 at ff (first
  60 ns of the target deck, ngspice's rusage), not by the step cap: a 100 ps cap cost more than 50 ps.
  A/B runs of the settling deck (205 ns from a 0.3 UI error) against a reference at reltol 1e-4 and a
  25 ps cap:

  ==============================================  ======  ===========  =========================  ===============
  Variant                                         CPU s   Time points  Error after 8 cycles (ps)  Off reference
  ==============================================  ======  ===========  =========================  ===============
  tt reference                                      618     31793       -51.3
  tt as before (chgtol 1e-13, cap 50 ps)            113      4421       -59.1                      -7.8 (10.6)
  tt cap 100 ps                                     133      4041       -62.6                      -11.3 (18.9)
  tt chgtol 1e-12, vntol 1e-5, abstol 1e-11,        107      4251       -50.4                      +0.9 (4.3)
  reltol 2e-3 (taken)
  ff reference                                      783     39616       -30.4
  ff as before                                      189      4717       -43.2                      -12.8 (12.8)
  ff taken                                          150      4305       -42.7                      -12.3 (14.6)
  ==============================================  ======  ===========  =========================  ===============

  The last column is the difference at the end, with the worst over all edges in brackets. The taken set
  is closer to the reference at tt and no farther at ff, for 5% and 21% less CPU. Over the whole settling
  run at ss the two settings gave lock 0.0391 and 0.0382 UI and differed by at most 4.4 ps. The cycles
  run keeps the tighter set until its own A/B run.
* The loop bench's figures with both changes and FL10 below (loop bench of 106f2bd, signoff sim,
  schematic blocks, behavioural ring and divider): lock 0.0217, 0.0382 and 0.0070 UI, step mismatch 11.1,
  15.0 and 10.3%, settling run 480, 439 and 742 s and the whole bench 743, 653 and 1080 s of CPU at tt,
  ss and ff. At ss the error peaks near +48 ps around 700 ns and falls slowly to 43 ps, against a 29 ps
  zero-charge point. At ff the run sits flat within 4.4 ps of the zero-charge point, where the run before
  was still falling (later half 0.027 UI).
* Whole ``.ci/run`` of 17e93d3 (clean clone, empty HOME, eight cores, nothing else on the machine): 29
  minutes, of which the spec check 1336 s and the three faults 380 s. The cycles bench's second prerun
  now stops at 40 ns, after the first FB edge, which is all it gives.
* Whole ``.ci/run`` of c5491a3, with the pump's mended follower (same conditions): 29 minutes, spec check
  1302 s, faults 426 s. CPU of each closed-loop bench, tt, ss and ff: loop 595, 505 and 858 s (settling
  runs 367, 310 and 560 s), cycles 548, 428 and 1100 s (main runs 175, 130 and 453 s), model about 320 s;
  spacing about 9 s a sample. Lock 0.0195, 0.0228 and 0.0072 UI, step mismatch 14.3, 15.7 and 13.6%,
  zero-charge points 10.4, 18.7 and 5.9 ps in the loop bench's top-load deck; cycles run wrong_sign 0,
  ref_spur -42.6, -49.3 and -46.3 dBc, in-situ zero -30.2, -34.7 and -18.9 ps.
* Whole ``.ci/run`` of 85ca109 (same conditions; the far flag bench's decks from the PFD bench's own
  functions, unchanged byte for byte): 37 minutes, spec check 1707 s, faults 458 s, every figure as in
  the run of c5491a3, but 15 to 25% more CPU in each closed-loop bench: loop 788, 671 and 1073 s, cycles
  684, 547 and 1332 s. The cycles bench at ff is then over its 20 minutes (listed as ``ci-time``); the
  same decks' CPU time moves by that much from run to run on this machine.
* The ring fit takes the tail's capacitance from the area of a 10% current-step response. The tail
  settles within a ring cycle, so the ring's ripple dominates that area: the same ff deck shape gave 9 fF
  before and 362 fF now, and other averaging windows on the saved responses give 0.2 to 1.9 pF. That
  capacitance sets the behavioural ring's tail pole and the model's tail time constant. Not mended (own
  pending key ``tail-capacitance-fit``); it needs a measurement over whole ring periods.

CI on fewer cores
~~~~~~~~~~~~~~~~~

* The post-stop CI of 3dc4038 did not finish in its 120 minutes: it printed the whole spec check and was
  stopped in the faults. The same commit's whole ``.ci/run`` in a clean clone here (empty HOME, eight
  cores) took 52 minutes and 230 minutes of CPU (``time``: user 13,617 s, sys 187 s). The same decks
  took 1.7 to 2.3 times the CPU of the runs of c5491a3 and 85ca109 (loop bench at ff 1864 s against 858
  and 1073 s), so this machine's speed moves that much from day to day. On a machine with two cores the
  run's whole CPU, not its longest bench, sets its time, and 13,800 s is over 115 minutes there. The
  earlier runs fit the same account: 73cf220 took 71 minutes here and 92 in CI, 15251de 107 and 105.
  ``.ci/run`` now prints the cores it had and its seconds at the end.
* CPU of that run by bench (tt, ss, ff; s): loop 1387, 1143, 1864 (presets 299, 256, 369; target runs
  185, 119, 243; settling runs 903, 768, 1252); cycles 1258, 1066, 2322 (presets the same as the loop
  bench's; preruns 245, 252, 557; target runs 311, 262, 616; main runs 472, 388, 842); model about 310 a
  corner (about 80 of it the cocotb ramps); tuning 320 at tt; spacing 12 to 20 a sample; logic 126. The
  faults rerun the model and tuning benches at three corners and the logic bench once, about 2,000 s.
* Changes kept:

  - The loop and cycles benches computed the same block presets at each corner. They now share them:
    the first to ask runs them in ``spec/presets``, in a folder named by a digest of the corner, its model
    header, every block's circuit as the decks include it (comments dropped, from signoff's netlist where
    that holds the block) and the benches' code; the other waits on a lock and reads them. The presets
    are the same numbers as before, so neither bench's runs change.
  - The cycles run judges the specification's ten cycles after its five warm-up cycles (twelve before).
    Its decks are the same as before up to the main run's earlier stop, and in the run of 3dc4038 the
    first ten judged cycles had no wrong sign at any corner.
  - The tuning bench gives the band rows alone (32 band ends). The DAC's gain, carries and span and the
    fixed-code drift over temperature come from the dac bench (``benches/tuning.py --dac``, the bench as
    it was), which no row of the specification uses, so the whole run does not run it; ``make crossings``
    and ``signoff sim signoff/kosphase.toml dac`` do. This saves its code deck, about 100 s a corner, in
    the spec check and again in the band fault.
  - In the settling run, the lines that start high pass through an OR with a hold line that is high for
    the first 300 ps, so they no longer fall to zero until d_cosim's first output event.

* Tried in the cycles run and not kept:

  - The hold line above, with one 40 ns prerun in place of the two (frequency from 10 to 38 ns, the
    first FB edge scaled to the corrected code's frequency, the target run's own first FB edge timing the
    main run). At ss the replica stood 14.5 mV under the tail at the target run's first comparison,
    against 109 mV over it before, and the first comparison carried 31 fC against 111 fC. tt and ss met
    every row (wrong_sign 0, ref_spur -42.5 and -48.2 dBc). At ff one judged cycle had the wrong sign
    with two or with five warm-up cycles in the main run (cycle 5: +15.1 ps, -6.6 fC). At ff the charge
    scatters by about 20 fC either way at one error (cycles at +15 to +17 ps gave -6.6, +2.2 and +32.2
    fC), so a cycle within about 20 ps of the zero can take either sign, and the run before had passed
    with its errors farther from zero. The UP charge stays at 190 to 225 fC a cycle while the DN charge
    falls in two groups, 164 to 180 and 200 to 211 fC, at like errors; the DN switch's peak current
    moves between 706 and 861 uA from cycle to cycle and its pulse ends 711 to 765 ps after REF. Not understood yet (own pending key ``correction-scatter-ff``);
    the cycles run keeps its start and preruns until then.
  - Two warm-up cycles in the target run: its error at tt still fell by 20 ps a cycle at its end (-30 to
    -166 ps over seven cycles), and the main run's first judged cycle had the wrong sign (+7.7 ps,
    -5.2 fC).
  - The prerun's frequency over 10 ns windows moves up and down by about 0.15% with each half of the
    divider's period (the preruns of 3dc4038), so a window of 28 ns read the frequency 0.06% low at tt
    and left the target run a static error of -166 ps where the 100 ns prerun's left -120 ps. A reading
    over whole FB periods was written but not run at the three corners before it was set aside.

* Tried on the settling deck at tt and not kept: a 100 or 200 ps step cap ran slower than 50 ps (70 ns
  in five minutes, against 150 ns in two); vntol 1e-4 with abstol 1e-10, reltol 5e-3, or Gear
  integration left the Newton iterations at 6.1 to 6.3 a time point and the CPU within 13% (60 ns each);
  the logic's d_cosim and bridges replaced by fixed sources changed neither the time points nor the CPU
  (150 ns, 3109 points and 124 s with it, 3089 and 124 s without), so the co-simulation no longer costs
  anything that shows.
* Where the settling deck's CPU goes now (tt, first 60 ns, one run at a time beside the whole run): 52.7 s,
  1244 time points and 6.3 Newton iterations a point as it is; 22.5 s, 1237 points and 5.7 iterations a
  point with the TDC left out (its outputs tied down through 1 Mohm). The TDC's 734 devices, half the
  deck's, take 57% of its CPU, 360 of them in the 24 fine samplers (15 devices each). A TDC with cheaper
  samplers is the lever left for both closed-loop runs.
* Runs of the changed benches (signoff sim, schematic blocks, up to nine runs on the machine at once):
  settling run with the hold, lock 0.0195, 0.0220 and 0.0072 UI and step mismatch 14.1, 13.7 and 10.9%
  at tt, ss and ff, loop bench 920, 773 and 1877 s of CPU (presets read at tt and ss, run at ff).
* Whole ``.ci/run`` of c2766ea in a clean clone, empty HOME, held to two cores (``taskset -c 0,1``, so
  ``nproc`` and the run's ``-j`` were 2): 113 minutes (6801 s), 210 minutes of CPU, exit 0, SIGNOFF
  OPEN; spec check 5816 s with only the three flow rows failing, faults 971 s, 639 unit tests. The loop
  bench's figures are those of the runs above to every printed digit; cycles run wrong_sign 0, ref_spur
  -42.7, -49.3 and -43.8 dBc; CPU loop 1209, 1004 and 1892 s, cycles 771, 724 and 1946 s. The cycles
  bench at ff ran last and alone for its last 25 minutes, since signoff takes the benches in the order
  of the specification's rows.

Rest point
~~~~~~~~~~

* Inside one fine step the TDC's reading does not change, so the integral path saw a constant error of a
  few sixteenths, or none, and the pump held the phase wherever the leftover code needed it (R3-1). The
  integral filter now steps by the arbiter's sign within one fine step of the target (1/8 code a cycle,
  register 0x0C) and by the error outside it, rounded half away from zero. A preset target is trimmed by
  the arbiter as a captured one is. The integral shift is set by table calibration from N, P and the pump
  code (registers, integral path in tracking), and every bench takes its presets by the same rule
  (``model/loop.py``, ``calibrated_shift``); at ss it gives 3 where the measured gains would also give 3
  (loop bench at ss, schematic).
* Logic bench cases ``rest_from_leftover_code_*`` (model, Icarus): started in tracking with the DAC code 8
  codes either way from what the plant needs, the plant's phase ends within the arbiter's 14.9 ps offset
  plus 10 ps of the pump's zero after 45 to 82 REF cycles at tt, ss and ff, and rests 14.8 to 15.8 ps
  early of it, on the arbiter's zero. The case allows 250 cycles.
* The model's quantised run with the arbiter (``limit_cycle``, loop at tt-like gains, 100 kHz a code)
  rests at the arbiter's zero with a limit cycle of about 10 ps peak to peak and 24 REF cycles, 3.6 ps rms
  in the 10 kHz to 25 MHz band. The model bench adds it, by name, to the jitter estimate in power; it is a
  deterministic wander, not device noise.
* First settling run at ss with the arbiter (signoff sim, the kept band bank, schematic blocks,
  behavioural ring and divider): the error walked from +16.7 ps at 541 ns to -22.3 ps at 1261 ns at
  about 1.1 ps a cycle while the code rose from 2612 to 2616, and then came back. We first read this as
  a wrong arbiter sign. DN's rise less UP's, read from the same record, was 37 ps at +16 ps of error and
  0.2 ps at -20 ps: REF reaches the PFD through the reference buffer's loaded line (300 um and the TDC)
  and FB straight from the divider, so the deck's REF-to-FB error lies about 20 ps from the PFD's own
  view, and the loop had walked to where UP and DN rise together, as it should. The settling run now
  reads its rest from UP and DN (``rest_updown_ps``) and prints ``rest_from_arbiter_ps``, that rest less
  the arbiter's zero in the same terms, which the loop bench measures in its presets at its own band,
  code and pump code (PFD bench's deck, arbiter zero by bisection, then DN's rise less UP's there).
* The settled test also asks the means of the two halves of the last 20 cycles to agree within 1 ps, so
  a walk like the one above is printed as not settled until it ends. The walk's speed is the arbiter's
  step: 1/8 code a cycle moves the rest by about 1 ps a cycle at ss.
* Settling runs with the band ladder, the far flag at half a period and the arbiter (signoff sim,
  schematic blocks, behavioural ring and divider; the machine shared with other runs):

  ======  ========  ========  =========  =============  ==============  =======  =====  ========
  Corner  Lock UI   Mismatch  Rest from  Rest from      Arbiter zero    Shift    From   Settled
                              arbiter    pump zero      and offset      (logic)  gains
  ======  ========  ========  =========  =============  ==============  =======  =====  ========
  tt      0.0157    2.3%      +20.5 ps   +19.9 ps       6.1, -0.6 ps    4        4      no
  ss      0.0158    6.0%      -1.3 ps    -3.8 ps        8.0, -2.5 ps    4        3      no
  ======  ========  ========  =========  =============  ==============  =======  =====  ========

  The rest is DN's rise less UP's over the last 10 cycles; the zeros are the presets' PFD decks at the
  run's band, code and pump code, with DN's rise less UP's there 5.2 (tt) and 5.6 ps (ss) short of the
  REF-to-FB offset. At ss the rest is on the arbiter's zero, but the means still moved by more than 1 ps
  between the halves. At tt the 0.3 UI step overshot to +64 ps (DN less UP) by 500 ns, inside the TDC's
  fine step of the target, and from there the arbiter walked it down at about 0.5 ps a cycle to +13 ps
  at the run's 75-cycle limit (1.52 us): a stronger pump at tt moves the rest about 4.5 ps a code, so
  1/8 code a cycle is slow. The TDC path just outside the step is weaker still (17 sixteenths at shift 4
  move 17/256 code a cycle). Not yet met at tt (pending ``tdc-rest-point``). The next step is an
  arbiter step that grows while its sign holds and falls back to 1/8 code at each reversal, which keeps
  the limit cycle and shortens the walk, or a larger fixed step at the cost of the limit cycle's jitter.
* Model bench with the arbiter and the band ladder (signoff sim, schematic blocks): jitter 10.0, 8.1 and
  7.8 ps at tt, ss and ff (worst N), of which the arbiter's limit cycle 5.8, 4.9 and 4.2 ps; relock
  2.90, 2.88 and 2.74 us; ramp_phase 0.033, 0.016 and 0.019 UI; bandwidth 1.74 to 2.20 MHz at N = 16.

* The tt rest lies +42.2 ps from the arbiter's zero at 1121 ns (whole run of 24a4986). The step's tail
  falls with the integral zero at f_c / 8, a time constant of about 750 ns, and the arbiter's 1/8 code a
  cycle walks about 0.5 ps a cycle, so neither path brings a leftover of a few codes to the arbiter's zero
  within the run. A gear, where the arbiter's step doubles after some cycles of one sign, was tried in a
  scratch copy of the model's quantised run (model/loop.py's step_errors, the test suite's typical
  parameters): the limit cycle's in-band rms rose from 3.6 ps to 21 to 54 ps with doubling after 2 to 10
  like signs, and stayed at 3.6 ps only from 16, which no longer shortens the approach, since the limit
  cycle itself holds one sign for 12 to 16 cycles. Not built. A higher integral zero is the next attempt.
* The settling run's error at tt (whole run of 24a4986, every second REF edge from the first): -354,
  -350, -226, -134, -68, -22, +6, +30, +38, +44, +46, +48, +48, +48, +47, +46, +44, +44, +41, +37, +35,
  +32, +30, +25, +24, +23, +22, +20 ps. The overshoot peaks at +48 ps about 24 cycles in, an eighth of
  the 0.3 UI step as a zero at f_c / 8 gives, and falls with a time constant of about 34 cycles. Outside
  the arbiter's window the TDC path moves 1/16 code a cycle for each fine step of error at shift 4, half
  the arbiter's 1/8 code.
* Third attempt: the integral zero at f_c / 4. The logic's constant for the shift was set to 145 (73), so
  that the calibration writes a shift one lower: 3 at tt, ss and ff with the presets' periods and pump
  codes (4 at each). At shift 3 the TDC path's step at one fine step of error equals the arbiter's. In the
  model's quantised run (``step_errors`` with the arbiter, the tt settling run's gains, a tail resistance
  of 500 ohm taken, not measured), the mean error of cycles 45 to 54 fell from -16.3 ps at shift 4 to
  -6.0 ps at shift 3, the overshoot grew from -53 to -98 ps, the phase margin fell from 76 to 66 degrees
  and the limit cycle grew from 10.8 to 12.3 ps peak to peak.
* The clean-clone ``.ci/run`` of 951ecd3 with it (stopped after the loop benches at tt and ss; the
  machine shared with the flow's trial runs, and the run's own flow bench stopped to give the closed-loop
  decks its cores):

  ======  ========  ========  ==============  ================  ==============  ==============
  Corner  Lock UI   Mismatch  Rest from       Peak overshoot    Jitter (model)  Bandwidth
                              arbiter (ps)    (REF to FB, ps)                   (model, MHz)
  ======  ========  ========  ==============  ================  ==============  ==============
  tt      0.0473    7.9%      +35.9           +113              9.19 ps         2.04
  ss      0.0161    13.1%     +11.3           +28               7.57 ps         1.83
  ff      --        --        --              --                7.16 ps         2.34
  ======  ========  ========  ==============  ================  ==============  ==============

  Relock 2.90, 2.88 and 2.76 us and ramp_phase 0.016, 0.016 and 0.020 UI (model). The cycles runs at tt
  and ss gave count 0, no wrong sign and ref_spur -44.1 and -48.0 dBc. At tt the error came down from
  its overshoot to +10 ps (REF to FB) by 1021 ns and stayed there while the code walked from 1852 to
  1853 with the fine reading at 11 against a target near 10.4: inside the arbiter's window the walk is
  the arbiter's 1/8 code a cycle, about 0.5 ps a cycle at tt, whatever the zero. At ss the error passed
  through zero at about 2 ps a cycle and ended at -14 ps, still moving. The higher zero doubled the tt
  overshoot and left lock_tt at 0.0473 of its 0.05, for a rest that is still 36 ps off. We took it out
  again; the zero is back at f_c / 8 (constant 73). Three attempts are recorded (the arbiter within a
  fine step, the gear in the model, this zero). The walk inside the window is what is left: an arbiter
  step set per corner from the measured picoseconds a code, as the pump code is set from the ring's
  gain, is the next step, not built.
* Whole run of 26693bf (zero at f_c / 8, 45 ps step cap; Run time at ff): rest from the arbiter's zero
  +30.5, -3.3 and +2.9 ps at tt, ss and ff. tt is still outside the arbiter's offset plus 10 ps (pending
  ``tdc-rest-point``). Read edge by edge over the last 20 cycles (error, TDC reading, DAC code; settle.txt),
  none is at rest: tt falls from +27 to +7 ps at sel 1, fine 6, the code creeping from 1851 to 1854; ss
  drifts from -12 to -29 ps at sel 2, fine 5, the code from 1854 to 1856; ff falls from +27 to -5 ps,
  fine 10 to 12, the code from 1762 to 1764. The ss and ff figures are points on a walk.

Cycles run's start at ss with the band ladder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* With the band ladder the cycles run at ss read its in-situ zero 484 ps off (spur -9.4 dBc, one wrong
  sign), as the top band's second attempt had (475 ps). In the target run the DN switch carried 335 uA
  from 6 ns to REF's first edge at 24.4 ns: the divider's first FB edge came 6 ns in, before any REF edge,
  the PFD set DN, and the pump, enabled by the presets from the start, slowed the ring by about 13%.
  REF's first edge then only cleared that DN, so the PFD stayed one edge behind (DN on about 16 ns a
  cycle) and the loop slipped a cycle at 104 ns. The run's first usable FB edge had been chosen to leave
  REF a whole charge window, and the FB edge before it was left with no REF edge.
* Tried and not kept: REF started one period early, so that the early FB edge has its REF edge, with that
  comparison left out of every figure. In the target run at ss (signoff sim, schematic) FB then came
  1.26 ns before the first kept REF edge, UP carried 8.1 pC in that cycle and the replica stood 1.16 V
  below the tail, and the loop slipped again: the first FB edges did not come where the prerun, which
  has no REF edge and so never clocks the logic, had put them. The cycles run at ss with the band ladder
  stays open (pending ``cycles-start-ss``); the next step is to record ``run``, the divider's first
  count and the pump's lines from time zero in both runs.
* Cause: the divider started from whatever count the operating point left it. We now start it as run
  does, from its synchroniser cleared (``.ic`` on ``armed`` and ``go``, as the PFD starts cleared), so
  its first FB edge is launched by about the (N + 3)th tap edge, 24 to 26 ns in, after REF's first edge
  has room. That alone did not do: the target run at ss then read +1260 ps at its first edge. Scratch
  copies of the timing prerun (pump off) and the target deck without REF, recording the synchroniser
  (ss, schematic): the ring's first tap edge as it leaves the operating point, 2.14 and 2.16 ns in, was
  taken by ``armed`` in the one (2.42 ns) and missed in the other (3.12 ns), so every FB edge came a ring
  cycle later in the target run. The two decks differ before REF's first edge only in ``cp_en``. So each
  run after the frequency prerun is now timed by a deck of its own presets with no REF edge, up to its
  first FB edge (34 ns): until REF's first edge nothing clocks the logic, and that deck's first FB edge is
  the run's. The main run's edge is no longer extrapolated from the target run's frequency.
* Cycles bench at ss with both (signoff sim, schematic): count 0, wrong_sign 0, ref_spur -60.4 dBc,
  22.2 mW, in-situ zero -37.7 ps, the judged cycles from +6.8 to +1.9 ps, bench CPU 1360 s (main run 457 s).

Settling run's stop
~~~~~~~~~~~~~~~~~~~

* The settling run now pauses and judges itself. ngspice runs it in pipe mode. Its transient stops at each
  pause (``stop when time > t``), writes REF and FB, and marks the pause. The bench then judges the record
  and either sends the next pause with ``resume`` or writes the whole record and quits. The run settles
  when the worst error of the later 10 of its last 20 released cycles is at most 1 ps above the earlier
  10's and at most 0.01 UI below it. It runs on five REF cycles at a time while that fails, to at most 75
  cycles (1.52 us), and prints ``settled`` and ``settle_stop_ns``.
* A first version paused from 451 ns on, once the lock row's 20 cycles were all after the release. In the
  loop bench at tt (signoff sim, schematic blocks, 1.05 us run) the halves read 351 and 23 ps at 451 ns,
  113 and 24 at 551, 23 and 24.4 at 651, and 23.9 and 24.4 at 751 ns. The literal test (later no larger
  than earlier) never held: at rest the error repeats 22.5, 22.6, 24.4, 24.4 ps, and the worst of two
  windows differs by a fraction of a picosecond. Hence the 1 ps allowance. It would have stopped at
  751 ns.
* Stopping there shortens the model comparison, which the model_agreement row takes over the first
  microsecond from the step. On that run's record the step mismatch is 10.5% over 708 ns, 11.9% over
  808 ns and 14.2% over the microsecond. The model overshoots to +35 ps and falls slowly, while the run
  rests at +24 ps from 500 ns, so a shorter run would ease that row. The first pause is therefore half a
  REF period after the comparison's last edge (1011 ns), and the early stop saves nothing on a run that
  has settled by then. It only keeps a run that has not settled from printing a figure from a tail still
  moving.
* CPU of that tt run: presets 201 s, target run 88 s, settling run 523 s, bench 813 s. The settling run
  dominates; the presets ran side by side in about 100 s.
* The whole CI of the commits that brought the rest point, the band ladder, the far flag at half a
  period and the flow did not end within its 120 minutes: with the halves' means required within 1 ps
  the settling runs no longer stopped at their first pause and ran to their 75 cycles, and the arbiter's
  zero (a bracket deck, seven bisection decks and a lead deck, in series) lay in the closed-loop presets
  ahead of both benches' runs at every corner. The arbiter's zero is read only after the settling run, so
  its decks now run beside the target and settling runs of the loop bench alone, and the count limit is
  55 cycles (1.12 us): the first pause past the comparison window and one more. The tt and ss runs had
  not settled at 75 cycles either (``tdc-rest-point``); the ff run at 75 cycles had not ended.
* Loop bench at tt with both (signoff sim, schematic, machine shared with two flow and layout helpers and
  the cycles bench): lock 0.0339 UI, step mismatch 2.3%, not settled at 1121 ns, rest +42.2 ps from the
  arbiter's zero (+41.6 ps from the pump's), code 1856 at the start and 1853 at the end; 34 minutes of
  wall time, the settling run 23.5 minutes to its first pause. CPU 3340 s (presets 536 s; target 529 s
  and settling 2275 s, each with the arbiter's decks that ended inside it).
* In a clean-clone ``.ci/run`` of these changes (stopped 32 minutes in, with the ff loop and cycles benches
  of another run on the machine for its first half), signoff ran eight benches at once (``-j 8``): the
  six closed-loop benches and the model benches at tt and ss held every slot, the model bench at tt and
  ss had not ended at 32 minutes at niceness 10, and the flow, the last bench in the specification's
  order, had not started. The flow alone is 66 to 77 minutes on two cores, so started behind a
  closed-loop bench it would end near the CI's limit. signoff now runs twelve benches at once: every
  closed-loop, model, logic and flow bench starts with the others, and the block benches and the flow,
  at niceness 10, take the cores the closed-loop decks leave.
* Whole ``.ci/run`` of 24a4986 (clean clone, empty HOME, eight cores, twelve benches at once, nothing
  else on the machine after its first minutes): the spec check took 5522 s and failed on the three flow
  rows, whose bench hit its 75-minute limit; faults 433 s; about 100 minutes in all. The flow, at niceness
  10, reached detailed routing 34 minutes in (14 minutes on two cores alone) and was stopped in its first
  routing pass. The loop bench at ff took 80 minutes of wall time and 6218 s of CPU; its settling run took
  52 minutes to its first pause at 1011 ns, against 27 in the run of 881e802, and the cause of the
  doubling is not found. CPU (tt, ss, ff; s): loop 2988, 2501, 6218; cycles 1384, 975, 4719. Figures:
  lock 0.0339, 0.0170 and 0.0107 UI; step mismatch 2.3, 6.0 and 9.6%; rest from the arbiter's zero
  +42.2, +1.3 and -1.6 ps, none settled at 1121 ns; count 0 and ref_spur -51.8, -60.4 and -43.4 dBc;
  correction 0, 0 and 2 (ff, ``correction-scatter-ff``); jitter 10.0, 8.1 and 7.8 ps (model).
* Error and DAC code at each REF edge of the last 20 cycles of those settling runs (settle.txt; the TDC
  readings were not read): at tt the error falls from +42 to +20 ps and the code creeps from 1851 to
  1853; at ss the error swings from -13 to -21 ps and back while the code creeps from 1854 to 1853, so
  its +1.3 ps is not a rest; at ff the code dithers between 1763 and 1764 with errors of -0.5 to -13 ps.
* The flow bench now runs at normal priority, with a 100-minute limit. No whole run has checked that yet.
  Alone on four cores at normal priority (signoff sim, the machine otherwise nearly idle) it reached
  detailed routing 13 minutes in and was still in its first routing pass, 14 violations left, 27 minutes
  later; that run was stopped unfinished.

Integral zero and the cycles run's start with the resized band bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* With the resized band bank and DAC (top band's second attempt) and the far flag wired in, the settling
  run at ss missed lock (0.0565 UI) and model agreement (20.2%). The DAC's 1.25 times larger step had
  moved the integral path's gain over the zero's from 8.05 to 10.07, still a shift of 3 when rounded in
  log2 (zero at f_c / 6.4 against f_c / 8.05). A shift that puts the zero at or below f_c / 8 (4 at ss)
  was tried: the run still rested at +68 to +78 ps (0.0587 UI), and the model bench's relock at ff rose
  to 3.06 us, over its row. The shift is back to the nearest power of two, and the resized banks were
  taken out (top band's room, under the band bank).
* The cycles run at ss stopped with "reference edges lie outside the recorded time". The divider starts
  from whatever count the operating point leaves it, and its first FB edge came 4.4 ns after the start.
  The target run's first REF edge then had no whole charge window before it. The run now takes the
  first FB edge whose REF edge comes at least 11 ns into the run, which here is the second, 20 ns later.
  With that the run went through at ss but read its in-situ zero 475 ps off (the resized banks, above).
  With the present banks the first FB edge comes later than 11 ns, so the choice leaves those runs as
  they were.
* Whole ``.ci/run`` of 7cbcb36 in a clean clone, empty HOME, eight cores: 48 minutes (2890 s), 206
  minutes of CPU, exit 0, SIGNOFF OPEN. Spec check 2558 s with 18 of 22 items (three flow rows not built,
  one logic bench case failing, both listed); faults 314 s (1,282 s in the run of e3cac4e, the tuning
  bench's decks now side by side); 680 unit tests. CPU by bench (tt, ss, ff; s): loop 1198, 997, 2415
  (presets 263, 225, 317; target runs 116, 107, 377; settling runs 818, 665, 1721, each ended at its
  first pause, 1011 ns, settled); cycles 829, 728, 2113; model 175, 175, 210. The ff closed-loop benches
  are over the plan's 30 and 20 minutes. The run is over the 45 minutes that would leave room for the
  drawn ring and the flow (pending ``ci-time``).

Run time at ff
~~~~~~~~~~~~~~

* Whole run of 7cbcb36 (48 minutes): signoff takes the benches in the order of the specification's rows,
  so the loop and cycles benches start 3.75 minutes in, behind the tuning bench and the 90 spacing
  samples. At ff the presets took 3.5 minutes (ring fit 70 s, then the PFD's zero-charge deck 131 s),
  the loop bench's target run 6.4 and its settling run 28.7, the cycles bench's preruns 5.7 and 2.75, its
  target run 11 and its main run 15.8; the two ran alone for their last 25 minutes. The faults then took
  5.2 minutes, the pump fault's model bench running two corners and then ff (``-j 2`` each).
* Profile of the loop bench's target deck (147 ns, ngspice ``rusage``, copies of that run's decks, two
  at a time): at tt the operating point took 69 Newton iterations and the transient 3037 points with 6.3
  iterations a point and none rejected (112 s); at ff the operating point took 2776 iterations (dynamic
  gmin stepping, then true gmin stepping, about 120 s) and the transient 3501 points with 13.7
  iterations a point and 148 rejected (376 s).
* Cause of the rejected points (scratch runs on copies of the deck, 10 ns): the far flag's kit
  flip-flops, clocked by the taps at 800 MHz and held in reset between UP or DN pulses. With the flag
  replaced by a resistor the ff deck took 1803 iterations, 220 points and none rejected, against 4498,
  295 and 24. One such flip-flop alone at ff, -40 C, reset low: at each falling clock edge a 50 ps step
  fails after 100 Newton iterations in the cell's ``special_nfet_01v8`` between two internal nodes near
  0 V, and ngspice retries at 6.25 ps; steps of 48 ps or less are clean, as are tt, ff at 27 C and reset
  high. The flag's 16 flip-flops are clocked while idle, which also costs power (340 to 412 uW); gating
  their clocks would move the threshold that the far_flag bench measured, and is not done here.
* The operating point at ff has no single cause: from every node's converged value as ``.nodeset`` it
  took 47 iterations, and leaving out the pump's, TDC's, arbiter's, PFD's or buffers' nodes each brought
  gmin stepping back. With ``cp_en`` low the pump's replica, source and sink nodes are held by leakage
  alone (1.157 V at -40 C), and gmin stepping leaves eight TDC fine latches and the arbiter's hold latch
  near mid-supply (0.83 and 0.85 V) (own pending key ``pump-disabled-nodes``). The target deck's node set
  did not help the settling deck, whose pump is on: it still went through gmin stepping. So each closed
  loop bench's deck at every corner now starts its operating point from the node voltages of an
  operating point of the same deck (a 20 ps transient, since a plain op ignores the .ic lines), run beside
  a run that does not need it: the settling run's beside the target run (the target is held inside the
  logic, so no line carries it at time zero), and the target run's beside the PFD's zero-charge deck with
  the pump's zero taken at 0 ps (a few ps of the ring's start phase). In the loop bench at ff (signoff
  sim, schematic blocks) neither run then went through gmin stepping, and the target run took 4.3
  minutes against 6.4. The same for the cycles bench's target deck, whose operating point at ff needed
  dynamic gmin stepping alone (about 900 iterations), made it worse: from its own operating point's
  values, written with 6 or with 9 digits, dynamic gmin stepping failed and true gmin stepping followed
  (scratch runs). The transistor ring stands at a metastable operating point there. The cycles bench
  has no node sets.
* Step cap at ff, A/B on copies of the decks (transient Newton iterations, time points, rejected points;
  ring frequency at tap 0 from 30 to 48 ns of the cycles prerun):

  =========  ============================  ============================  ===========
  Step cap   Loop target deck, 60 ns       Cycles prerun, 50 ns          Ring (MHz)
  =========  ============================  ============================  ===========
  50 ps      21125, 1493, 79               20341, 1680, 345              796.8
  40 ps      13960, 1556, 3                12552, 1464, 149              803.2
  35 ps      14991, 1768, 2                13799, 1514, 23               796.3
  30 ps      15998, 2054, 3                15452, 1758, 27               796.4
  25 ps      17069, 2452, 1
  =========  ============================  ============================  ===========

  At tt 35 ps took 27% more iterations than 50 ps (9766 against 7702 in 60 ns). Two trials of a shorter
  cap at ff in both closed-loop benches (signoff sim, schematic blocks, up to ten runs on the machine)
  were not kept:

  - 40 ps: the cycles prerun read 803.9 MHz where the run before read 798.1, the target run's FB then
    drifted later by about 100 ps a cycle, and the main run started 357 ps off and ended 1056 ps off
    (ref_spur -13.0 dBc). The loop bench gave lock 0.0078 UI and step mismatch 14.1% (0.0008 and 10.4%
    in the whole run of 7cbcb36) for a settling run of 1373 s of CPU (1721 s).
  - 35 ps: the loop bench gave lock 0.0118 UI and step mismatch 17.3% for 1539 s, 11% less than at 50 ps
    over the whole microsecond where the first 60 ns promised 29%. The cycles run's target run held the
    loop 44 to 83 ps off and its main run -7 to +11 ps from the in-situ zero, and one judged cycle had the
    wrong sign (+5.3 ps, -5.2 fC), the scatter of ``correction-scatter-ff``: with 50 ps the calibration
    had left the judged cycles 40 to 56 ps from zero, where the sign is clear.

  At 40 ps the ring runs 0.8% fast against the other caps, and the TDC's samples move with any cap
  (raw fine and coarse samples differ from 50 ps in REF cycles 3 to 7 at 35, 40 and 45 ps, with the same
  codes), so the closed-loop figures move by more than the row margins warrant for a tenth of the time.
  Both benches keep 50 ps.
* Side by side, same figures: the ring fit's seven currents in three decks with its tail step beside
  them (17 s against 70 s at ff, the fit the same to every digit); the model bench's ring sweep in three
  decks and the tail step beside the kicks (model bench at tt 108 s against 150 s of wall time, every
  figure the same but the CPU ones); and the shared presets in two steps, the block benches, then the
  PFD's zero-charge deck and the fitted code, beside which the cycles bench's first prerun and the loop
  bench's edge fit already run.
* A whole run of 77179a1 (clean clone, eight cores), stopped 19 minutes in: the loop and cycles benches
  started 3.9 minutes in, and at ff, with the tuning, spacing, model and logic benches and the other
  corners' runs on the cores, the block presets took 1.5 minutes (0.7 alone), the PFD's zero-charge deck
  3.5 (2.2) and the cycles bench's first prerun 7.2 (5.1). The tuning, spacing, model and logic benches
  now run at niceness 10, so that the closed-loop benches' serial decks, which set the run's time, take
  the cores first; no figure depends on it.
* Whole ``.ci/run`` of 881e802 (clean clone, empty HOME, eight cores, nothing else on the machine): 47
  minutes (2838 s), 222 minutes of CPU, exit 0, SIGNOFF OPEN; spec check 2519 s (18 of 22, the flow rows
  and logic_bench failing, all listed), faults 301 s. The loop and cycles benches started 4.3 minutes in;
  at ff the presets took 3.5 minutes (block step 0.7, zero-charge deck 2.8), the loop bench's target run
  5.2 and its settling run 27.0, the cycles bench's first prerun 6.1, second 3.2, target run 11.5 and
  main run 16.2. The cycles bench at ff ended last, 42 minutes in, and the faults took 5 minutes after it.
  So the cuts above gave one minute of the whole run: the cycles chain at ff, which none of them shortens
  by much, sets it. The far flag's failed steps, which we took for most of its decks' cost at ff, are
  only about 4% of it over a whole main run (clock gates, under Far flag).
  CPU (tt, ss, ff): loop 1309, 1104 and 2361 s, cycles 853, 746 and 2366 s, model 234, 232 and 241 s.
* Whole ``.ci/run`` of 8f7a780 (the same benches with one shared helper for decks side by side, figures
  unchanged; clean clone, empty HOME, eight cores): 46 minutes (2744 s), 215 minutes of CPU, exit 0,
  SIGNOFF OPEN; spec check 2448 s, faults 278 s; every figure as in the run of 881e802. CPU (tt, ss,
  ff): loop 1258, 1059 and 2542 s, cycles 809, 742 and 2132 s.
* In the run of 881e802 the settling run at ss and ff gave the figures of the run of 7cbcb36 to the printed digits
  (lock 0.0161 and 0.00077 UI, step mismatch 12.3 and 10.4%), but at tt lock 0.0182 UI and step mismatch
  7.2% against 0.0159 UI and 16.8%. At tt both decks' Newton iterations from the node set failed and
  dynamic gmin stepping followed, which ngspice starts without the node set, and yet the run differs;
  the cause is not found (own pending key ``node-set-tt``). Both rows hold.
* Tried and not kept: the model bench's kick run in three decks side by side, two sharing the 24 node
  kicks at the phases they have in the one run and one with the four tail kicks, each after the eight
  warm-up cycles (model bench at tt, signoff sim: 24 s against 46 s for each ring chain). The node
  sensitivities and the jitter moved by under 2% (6.913 against 6.917 ps at N = 16), but the tail's
  kick ratio went from 0.84 and 0.86 to 1.10 and 1.05 at N = 12 and 16: in the one run the tail kicks
  come 74 cycles in, after the node kicks, and here 8 cycles in. Which is right is not known, so the kicks
  stay in one run.
* Loop and cycles benches at ff with these changes (signoff sim, schematic blocks, with up to two other
  runs on the machine): lock 0.000770 UI and step mismatch 10.43%, the same to the printed digits as in
  the whole run of 7cbcb36; presets 2.8 minutes (3.5), target run 4.3 (6.4), settling run 25.7 minutes
  and 1524 s of CPU (28.7 minutes, 1721 s). The cycles bench's target run gave that run's cycles to every
  digit, and its first prerun now overlaps the PFD's zero-charge deck.
* The cycles bench's main run at ff rejects 19% of its time points (1945 of 10303 over 326 ns, copy of
  a deck, ngspice ``rusage``), with 11.3 Newton iterations a point; the far flag's share of that is about
  4% (clock gates, under Far flag). What rejects the rest is not found.
* After about 24 minutes of a whole run only the ff loop and cycles decks still run, so four to six cores
  stand idle and the two serial chains set the run's time. Two trials, both taken out again after the
  whole run of e485b8f below:

  - The closed-loop benches at tt and ss at niceness 5, so that in the first 20 minutes, when every core
    is taken, the ff chains would get theirs first. No figure depends on it.
  - Model bench: the ring sweep one current a deck (nine decks side by side), and the logic for the ramp
    runs compiled while the blocks run. At tt (signoff sim) every figure but the CPU ones came out the
    same, in 110 s of wall time against 159 s. This bench sets the faults' time: the pump fault's model
    bench runs two corners and then the third.
* Whole ``.ci/run`` of 39915da (clean clone, empty HOME, eight cores): 51 minutes (3073 s), exit 0,
  SIGNOFF OPEN, spec check 2724 s and faults 330 s. It is no measure of the change: we ran the model bench
  at tt and ``signoff run signoff/ring.toml`` (four jobs) beside its last 20 minutes. Before that the loop
  and cycles benches at ff had started 4.9 and 5.5 minutes in (4.3 and 4.6 in the run of 8f7a780, with
  no other change before them), so the dispatch behind the spacing samples varies by about a minute.
* Whole ``.ci/run`` of e485b8f (both trials above and the ring's configuration; clean clone, empty HOME,
  eight cores, beside it only a one-second LVS run): 63 minutes (3764 s), exit 0. kosphase: SIGNOFF OPEN, spec
  check 2922 s, faults 301 s, every figure as in the run of 8f7a780 (lock 0.0182, 0.0161 and 0.00077 UI,
  step mismatch 7.16, 12.34 and 10.43%, ref_spur -38.2, -52.7 and -49.4 dBc, power 24.58 mW). ring:
  SIGNOFF OPEN (LVS listed), spec 510 s, the ring bench on the extraction taking 384, 368 and 509 s at
  tt, ss and ff. The loop and cycles benches at ff started 4.6 and 5.1 minutes in and ended 48.4 and
  48.7 minutes in. Every closed-loop bench took more CPU than in the run of 8f7a780 for the same
  figures: loop 1636, 1214 and 2880 s (1258, 1059 and 2542), cycles 1018, 1023 and 2803 s (809, 742 and
  2132), so its decks ran slower per step. With tt and ss niced those benches ran on to about 30
  minutes, beside the ff decks, where they had ended by 23; the decks are memory-bound (about 1.5 GB
  each), and we take that longer overlap as the likely cause. Both trials are out again. The ring's
  configuration runs after the kosphase one and adds its 8.5 minutes.
* Whole ``.ci/run`` of f133744 (the closed-loop and model benches as in 8f7a780, with the ring's
  configuration; clean clone, empty HOME, eight cores, beside it only doc/results.py near its end): 55 minutes (3311 s),
  244 minutes of CPU, exit 0. kosphase: spec check 2550 s, faults 268 s, every figure as before; ring:
  spec 463 s. The loop and cycles benches at ff started 5.0 and 5.9 minutes in and ended 40.5 and 42.5
  minutes in. CPU (tt, ss, ff): loop 1389, 1168 and 2551 s, cycles 913, 773 and 2181 s. So the kosphase
  run alone takes 47 minutes, over the 45 minutes that were to leave room for the ring and the flow, and
  the ring's configuration brings the whole run to 55 of the budget's 60; the flow is not in it yet.
* The ff settling run's cost per ns doubled after the run of 881e802 (52 against 27 minutes to 1011 ns in
  the whole run of 24a4986), when the far flag went from four pairs of flip-flops a side to eight. Copies
  of that run's settling decks, 40 ns each, one ngspice thread, ``rusage``:

  ==========================  ===================  ===========  =========
  Deck                        Newton iterations    Time points  Rejected
  ==========================  ===================  ===========  =========
  tt, 50 ps cap               5,199                839          0
  tt, 48 ps                   5,419                874          0
  tt, 45 ps                   5,625                929          0
  ff, 50 ps cap               26,426               1,335        161
  ff, 48 ps                   21,622               1,210        110
  ff, 45 ps                   13,966               1,038        37
  ff, 50 ps, itl4 10, 20, 40  26,426 each          1,335        161
  ff, 50 ps, bypass on        29,192               1,425        190
  ff, 50 ps, default tols     19,588               1,471        321
  ==========================  ===================  ===========  =========

  Over the first 21 ns the ff deck takes about 33 points a ns where tt sits at its cap (20 a ns), and
  nearly 20 iterations a point against 6.4. Gear integration (order 2) gave the tt deck the same cost as
  trap over 100 ns (13,746 against 13,371 iterations). The nodes that swing from point to point are the
  far flag's flip-flop internals at both corners, and at ff these are the cells whose 50 ps steps fail
  (above). Both closed-loop benches now cap their steps at 45 ps at every corner. 45 ps was among the caps
  that moved the TDC's raw samples in REF cycles 3 to 7 with the same codes (above); it is a finer step
  than 50 ps, and the whole run below shows what it does to the figures.
* The project's CI run of 1fcda49 took 7067 s and failed. The model bench, at niceness 10 beside the
  flow and the closed-loop benches at normal priority, had not ended at tt after 30 minutes, so jitter,
  ramp_phase, ramp_lock and relock gave no value; the flow ended with a setup slack of -0.878 ns. At
  niceness 10 a bench gets about a tenth of a core's share while more than eight others want one, which
  in that run was most of it. The model bench (about 300 s of CPU a corner in the run of 24a4986) now
  runs at normal priority; the spacing, tuning and logic benches stay at niceness 10.
* Whole ``.ci/run`` of 26693bf (clean clone, empty HOME, eight cores; the flow's trial runs shared the
  machine for its first 20 minutes): the loop and cycles benches started 14 to 18 minutes in, behind the
  tuning bench and the 90 spacing samples, and the flow 21 minutes in; the flow bench took 51 minutes.
  The model benches ended 26 minutes in, the logic bench 47, the cycles benches at ss and tt 53 and 57,
  the loop benches at ss and tt 65 and 71. CPU (tt, ss; s): loop 3942 and 2815 (settling runs 2346 and
  2043), cycles 1422 and 1400; at ff loop 6613 (settling run 4274, against 4039 at 50 ps in the run of
  24a4986) and cycles 4067. So the 45 ps cap did not shorten the ff settling run over the whole run, as
  the 40 ns copies promised, and it cost the tt settling run 16% (2346 against 2022 s). The cycles bench's
  prerun at ff spent 22 minutes in its operating point (dynamic and true gmin stepping failed, source
  stepping then completed) before its transient began. The spec check took 6405 s, the ff loop bench
  ending last about 107 minutes in; faults 296 s; the ring's configuration 546 s; 7285 s in all, past the
  project CI's 120-minute limit.
* Figures of that run: lock 0.0215, 0.0236 and 0.0213 UI; step mismatch 5.6, 7.5 and 18.3% (tt, ss, ff);
  rest from the arbiter's zero +30.5, -3.3 and +2.9 ps, none settled at 1121 ns; count 0 and correction
  0 at every corner (ff's in-situ zero -19.0 ps); ref_spur -41.2, -48.4 and -37.9 dBc; power 24.5 mW;
  jitter 10.0, 8.1 and 7.8 ps and relock 2.90, 2.88 and 2.74 us (model); flow setup +0.533 ns, hold
  +0.131 ns, no route violation. The step cap moved the tt run's figures (lock 0.0339 UI, rest +42.2 ps
  at 50 ps in the run of 24a4986), so the closed-loop figures still depend on it by more than their
  margins at tt, and model_agreement at ff is within 1.7 points of its limit.

* Whole ``.ci/run`` of 8cbe6bd (clean clone, empty HOME, eight cores; two of our scratch decks, the ff
  main deck with the time grid and the branch's ss cycles bench, ran beside it for its first 30 minutes):
  it failed on time-outs. The loop bench at ff passed signoff's 95 minutes and the cycles bench at ff its
  90, the cycles bench's ff prerun alone running 37 minutes; the logic bench, 134 s on its own, had run
  50 of its 55 cases when its 30 minutes ran out, so the fault judged on logic_reset failed too. Every row
  that was measured was met; spec check 6370 s, the whole run 7457 s.
  The same circuits and benches passed the project's CI of 71cac50 in 5651 s. The ff closed-loop benches
  sit within minutes of signoff's time-outs, so a machine shared with anything else fails the run.
* The cycles bench's prerun at ff took 44 minutes in the whole run of 8cbe6bd; its operating point went
  through dynamic and then true gmin stepping, both failing, twice, before source stepping completed.
  A copy of that deck cut to a 20 ps transient reproduced this only with the benches' ``ngbehavior=hsa``
  (still in true gmin stepping after 6 minutes when we stopped it); without it dynamic gmin stepping
  converged, 244 s in all. With ``gminsteps=0`` (source stepping straight after plain Newton fails) the
  copy took 228 s, and a copy of a prerun deck with a gated far flag (one gate a tap, tried below) 334 s.
  At tt and ss plain Newton converges (16 and 20 s), so the option changes nothing there. The prerun,
  the only deck with the pump off (pending ``pump-disabled-nodes``), now carries it; the other cycles
  decks keep dynamic gmin stepping, which converges for them.
* The ring's configuration ran after the kosphase one and added 8 to 11 minutes to the whole run; the
  two configurations now run side by side (``make signoff``, each printed whole when it ends).
* The logic bench, 134 s of CPU alone, ran past its 30 minutes at niceness 10 in the run of 8cbe6bd;
  it runs at normal priority now. The tuning and spacing benches stay at niceness 10.
* Whole ``.ci/run`` of e3aa1d2 (the configurations side by side, the logic bench at normal priority, the
  cycles prerun without gmin stepping, the flow script clearing ``MAKEFLAGS``; clean clone, empty HOME,
  eight cores, nothing else on the machine): 6654 s, exit 0. kosphase ``SIGNOFF PASS``, spec check 6236
  s, faults 369 s; the ring's configuration ``SIGNOFF OPEN`` (LVS listed), done 13 minutes in.
* Its figures are those of the run of 26693bf to the printed digits (lock 0.0215, 0.0236 and 0.0213 UI,
  step mismatch 5.6, 7.5 and 18.3%, rest from the arbiter's zero +30.5, -3.3 and +2.9 ps, jitter 10.0,
  8.1 and 7.8 ps, relock 2.90, 2.88 and 2.74 us, flow setup +0.533 and hold +0.131 ns) but the cycles run
  at ff, whose prerun now finds another operating point: in-situ zero -31.5 ps (-19.0), ref_spur -41.5
  dBc (-37.9), count 0 and no wrong sign, power 28.2 mW.
* The settling runs' last 20 REF edges in the run of a116ea9, whose figures are these (settle.txt: FB's
  rise less REF's, TDC reading and DAC code at each edge) walk as in the run of 26693bf: tt from +27.4 to
  +7.2 ps at sel 1, fine 6, the code creeping from 1851 to 1854; ss from -10.7 to -28.2 ps at sel 2, fine
  5, code 1854 to 1856; ff from +27.2 to -4.8 ps, fine 10 to 12, code 1762 to 1764. None is a rest
  (pending ``tdc-rest-point``); the lock rows hold on the worst error of those cycles.
* Its timeline, minutes from the run's start: the loop and cycles benches started 12.0 to 15.4 in,
  behind the tuning bench, the 90 spacing samples and the ring's configuration. At ff the loop bench's
  presets took 12.7 minutes, its target run 15.2 and its settling run 63.5 (4486 s of CPU); the bench
  ended 91.3 minutes after it started, 3.7 inside its time-out, and 104.7 into the run. The cycles bench
  at ff took 70.7 minutes, the flow 49 (27 of them in detailed routing, on four cores). From 68 minutes in
  only the two ff benches ran, and from 86 only the loop bench's settling deck.
* So the run is inside the CI's 120 minutes by 9, and the loop bench at ff inside its 95 by 4: a machine a
  few percent slower fails it. The presets and the target run at ff ran at a third of their speed alone
  (12.7 against 2.8 minutes, 15.2 against 4.3) beside the tt and ss closed-loop benches, the model benches
  and the flow; the settling run at ff, 4486 s of CPU against 1524 s in the run above before the far flag
  had a flop on every tap, is the lever left (pending ``ci-time``).
* Whole ``.ci/run`` of a116ea9 (the same circuits and benches, with the bias_start bench, which no row
  uses; clean clone, empty HOME, eight cores, nothing else on the machine): 6524 s, exit 0, kosphase
  ``SIGNOFF PASS`` (spec check 6199 s, faults 295 s), the ring's configuration ``SIGNOFF OPEN`` (LVS
  listed); every figure as in the run of e3aa1d2 to the printed digits. The loop bench at ff started 11.7
  minutes in and took 92.1 of its 95 minutes (settling run 4628 s of CPU, started 27.1 minutes into the
  bench); CPU (tt, ss, ff): loop 4000, 3048 and 6929 s, cycles 1395, 1191 and 3515 s.
* Whole ``.ci/run`` of fcde690 (the circuits and benches of a116ea9, documents changed; clean clone, empty
  HOME, eight cores, nothing else on the machine): 7070 s, exit 2, kosphase ``SIGNOFF FAIL``. The loop
  bench at ff ran past its 95 minutes and the cycles bench at ff past its 90, so lock, count, correction,
  ref_spur and model_agreement have no ff value; the ring's configuration ``SIGNOFF OPEN`` (LVS listed),
  faults 3 of 3. Every figure that was measured is that of a116ea9 to the printed digits.
* This machine ran slower. CPU (tt, ss): loop 6644 and 5014 s, cycles 2317 and 1932 s, model 427 and 424
  s, against 4000, 3048, 1395, 1191, 296 to 362 s in the run of a116ea9; the logic bench alone 161 s of
  CPU against 134. At ff the loop bench's presets took 15.2 minutes and its target run 25.7 (12.7 and
  15.2 before); its settling deck had run 54 minutes, of the 63.5 it needed before, when the time-out
  stopped it. At that pace the ff loop bench needs about two and a half hours, past the CI's 120 minutes,
  so no time-out setting would make this run pass: the settling run's cost at ff is still the lever
  (pending ``ci-time``).
* The tt and ss settling runs of that run, read edge by edge over their last 20 REF edges (settle.txt:
  FB's rise less REF's, TDC reading, DAC code): tt from +26.9 to +6.8 ps at sel 1, fine 6, the code
  creeping from 1851 to 1854; ss from -9.7 to -26.9 ps at sel 2, fine 5, code 1854 to 1856. Neither is a
  rest (pending ``tdc-rest-point``). The ff settling run left no waveform.

Run slots
~~~~~~~~~

* Copies of the settling decks of the run of fcde690 cut to 30 ns (one ngspice thread, ``rusage``, this
  machine): at tt the transient took 4209 Newton iterations over 693 points (40.7 s), at ff 10,613 over
  787 points with 30 rejected (96.2 s). perf put 0.01% of the tt run in the logic (Icarus through
  d_cosim); the device loads take most of the rest. Device loads are what an iteration costs, so the ff
  deck costs 2.4 times tt's a ns.
* The same ff copy with the far flag replaced by a resistor took 5865 iterations and 2 rejected points
  (50.8 s). Not kept, as they did not help: gear integration (order 2 ran past twice trap's time; order 1
  crashed), ``rshunt=1e12`` (10,513), ``gmin=1e-10`` (10,607) and the flag's flops with their resets tied
  high (10,481), so the flops' held resets are not the cost.
* A 5 ns copy of the tt deck took 53 s of CPU alone and 51 to 65 s with eight copies on the eight
  cores: side by side the decks lose about a tenth. In the whole run the ff loop bench's presets and
  target run took 15.2 and 25.7 minutes against 2.8 and 4.3 alone, five to six times: the closed-loop,
  model, tuning and spacing benches ran their decks side by side, about forty at once on eight cores.
* So every ngspice run now waits for a slot (``benches/run_slots.py``: an flock on a file for each slot,
  freed by the kernel when its holder ends). A run that waits holds a ticket, and the first ticket in
  order takes the next free slot. No figure depends on it. The flow's four threads and the logic bench
  are not counted.
* Whole ``.ci/run`` of 74b6195 (eight slots, the closed-loop decks at ff first, every other run in the
  order it came; clean clone beside the project, empty HOME, eight cores, nothing else on the machine):
  it failed in 6439 s. kosphase ended ``SIGNOFF PASS`` (22 of 22 rows, spec check 6041 s, faults 3 of 3
  in 360 s), but the ring's configuration ended ``SIGNOFF FAIL``: its ring bench ran past its 30 minutes at
  every corner. Its 14 short decks run one after another, and each waited 13 to 177 s for a slot (run 17
  to 211 s), while the closed-loop decks, up to an hour each, held all eight slots from 25 to 50 minutes
  in.
* The closed-loop benches ran far cheaper than with every deck at once (CPU against the run of fcde690):
  loop 3524 and 2702 s at tt and ss (6644 and 5014), cycles 1548, 1325 and 3856 s at tt, ss and ff (2317
  and 1932 at tt and ss, ff timed out), model 262 to 311 s (424 to 501). The ff loop bench started 9
  minutes in; its presets took 8 minutes, its target run 14 and its settling run 70 (the deck about 62
  minutes of CPU, with the arbiter's decks beside it 4652 s); it ended 92.2 minutes after it started, 2.8
  inside its time-out. The ff target run and the first 30 minutes of the settling run had two thirds of
  a core, beside seven other decks and the flow's four threads; from 60 minutes in the machine had four
  to six idle cores.
* So the slots now come in three ranks, each in the order its tickets came: the closed-loop decks at ff,
  then every bench's short decks, then the closed-loop decks at tt and ss. There are half again as many
  slots as cores (12), and the closed-loop decks at tt and ss hold at most the cores less two (6), so a
  short deck finds a slot within seconds. Where the benches run as root (as CI does here) the decks at ff
  run at niceness -5, so that they keep a whole core beside the flow's threads; elsewhere the bench says
  that it was refused and they keep their own.
* Whole ``.ci/run`` of 4af2a84 (these slots; clean clone beside the project, empty HOME, eight cores,
  nothing else on the machine): 6315 s, exit 0. kosphase ``SIGNOFF PASS`` (spec check 5772 s, faults 3 of
  3 in 497 s), the ring's configuration ``SIGNOFF OPEN`` on LVS (listed; its spec check 1354 s). Every
  figure is that of the runs of e3aa1d2 and a116ea9 to the printed digits, ff included (lock 0.0213 UI,
  step mismatch 18.3%, ref_spur -41.5 dBc, in-situ zero -31.5 ps, no wrong sign).
* Its timeline, minutes from the run's start: the loop and cycles benches started 10.5 to 11.2 in, the
  flow 12.9 in, and the flow took 59 minutes. At ff the loop bench's target run began 18.7 minutes in, at
  96% of a core, and its settling run 28.2 in; the settling deck ran 68.7 minutes at a whole core (its
  bench's CPU 7092 s with the arbiter's decks beside it), and the bench ended 85.9 minutes after it
  started, 9.1 inside its time-out, 97 minutes into the run. The decks at tt and ss had half a core while
  the flow ran, and their benches ended by 80 minutes in. CPU (tt, ss, ff): loop 4032, 3079 and 7092 s,
  cycles 1687, 1449 and 3840 s, model 327, 306 and 397 s.
* Its settling runs' last 20 REF edges (settle.txt: FB's rise less REF's, TDC reading, DAC code) walk as
  in the runs before: tt from +26.9 to +6.8 ps at sel 1, fine 6, the code creeping from 1851 to 1854; ss
  from -9.7 to -26.9 ps at sel 2, fine 5, code 1854 to 1856; ff from +25.3 to -6.4 ps, fine 10 to 12,
  code 1762 to 1764. None is a rest (pending ``tdc-rest-point``); the lock rows hold on the worst error of
  those cycles.
* So the ff settling deck alone, 69 minutes of one core, now sets the run; nothing else on the machine
  can shorten it. It costs 2.4 times the tt deck a ns, most of that in the far flag's clocked flops
  (above), which is where the run's time is to be cut (pending ``ci-time``).
* The project's CI run of e94858d failed in 6888 s on two time-outs: the loop bench at ff
  passed its 95 minutes, and in the ring's configuration the ring bench at ff passed its 30. The ring
  bench runs 14 short decks one after another, and each new deck's ticket queued behind the spacing
  samples and model decks that had come since its last. Two changes, neither of which moves a figure:

  - A bench's runs now keep the place of its start within their rank (``BENCH_STARTED_NS`` in the
    ticket, in place of the moment the run asked), so a bench that runs its decks in series does not
    fall back behind benches started after it.
  - The ring bench runs its eight start cases side by side, and its start-up chain beside its loaded run
    at 800 MHz. At ff (``signoff sim signoff/ring.toml ring --corner ff``, beside ten far_flag benches on
    eight cores) it took 11.2 minutes where the whole run of 4af2a84 took 23, its start cases 3 minutes
    where they took 12, with every figure the same to the printed digits (spacing error 0.0628488%,
    start settle 3.5982 ns, standby 0.0025877 uA).

Junction areas of the kit cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* The kit's netlists of its standard cells give each device a width and a length alone, so every deck
  simulated the kit cells of the PFD, TDC, divider, reference buffer and far flag with no source or
  drain junction, where our own devices carry 0.29 um of diffusion past the gate. In a flip-flop held in
  reset, the nodes of a stack between two off devices then had only overlap capacitance; these are the
  nodes whose 50 ps steps failed at ff (Run time at ff).
* The benches now copy each kit cell with our schematics' estimate on every device: as = ad = 0.29 um x
  W and ps = pd = 2 (W + 0.29 um) (``benches/spice.py``). A device line of any other form fails the
  bench. The kit's layouts share one diffusion between series devices, so the estimate overstates the
  inner nodes; it is an estimate, as our own devices' areas are.
* Copies of the settling decks of the run of 4af2a84 (one ngspice thread, ``rusage``, this machine):

  ===================  ======================  ===========  ========  ===============
  Deck                 Newton iterations       Time points  Rejected  Transient (s)
  ===================  ======================  ===========  ========  ===============
  ff, 100 ns, before   34,682                  2552         80        418.6
  ff, 100 ns, areas    22,469                  2330         9         275.9
  tt, 20 ns, before    2786                    465          0         40.6
  tt, 20 ns, areas     2747                    465          0         32.5
  ===================  ======================  ===========  ========  ===============

  The ff deck costs 35% less a ns over 100 ns as over its first 20 (66.1 against 42.1 s); the tt deck
  takes the same iterations (its times ran beside the ff copies). The copies with areas kept the node
  sets of the decks without, so their operating points went through gmin stepping; the benches take
  their node sets from the same deck.
* far_flag bench with the areas and the flag as it was (signoff sim, schematic, the bench unchanged):

  ================  ===========  =============  ==========  =========  ============
  Corner            Smallest     Largest        Wrong       Power      Narrowest
                    set          clear          flags       (uW)       capture (ps)
  ================  ===========  =============  ==========  =========  ============
  tt 27 C 1.8 V     0.403        0.454          0           451        278
  ss 125 C 1.71 V   0.454        0.554          8           421        465
  ff -40 C 1.89 V   0.404        0.453          0           482        154
  ss -40 C 1.71 V   0.455        0.505          3           393        339
  ff 125 C 1.71 V   0.405        0.405          0           424        219
  ================  ===========  =============  ==========  =========  ============

  The flops' clock to output slows more than the capture's delay, so the threshold rose by about 0.05
  of a period at tt and 0.1 at ss: gaps of 0.505 of a period left the flag clear at ss and at ss -40 C,
  against the design review's 0.50 (pending ``far-flag-junctions``). No gap of 0.30 or less set it.
* Tried and not kept: more of the kit inverters that load the capture delay's output (three today).

  - Six: ss and ss -40 C still left 0.5045 clear (3 and 2 wrong flags); ff's narrowest capture pulse
    102 ps.
  - Seven: ss left 0.5045 clear (2); at ff the capture pulse was lost and the flag never changed.
  - Eight: tt and ss clean (smallest set 0.354 and 0.404), but the flag never changed at ff and at ff
    125 C 1.71 V, and sat between levels at ss -40 C.
  - Nine: ss clean, but a 0.30 gap set the flag at tt (0.3037).

  A load on the delay's output narrows the capture pulse at ff before it moves the ss end far enough, so
  the capture needs a delay of another form: a stage that keeps the pulse's width, or a capture clock
  through a replica of the flop and gates (Far flag, threshold at half a period). The flag keeps its
  three loads.
* Whole ``.ci/run`` of c11e898 (the areas, the ring bench side by side and the ranks by bench start;
  clean clone, empty HOME, eight cores), stopped by us 85 minutes in:

  - The ring's configuration ended 10 minutes in (22 in the run of 4af2a84). The loop and cycles
    benches started 13 minutes in (10.3 before): the spacing samples now wait behind the ring's decks.
  - Loop bench at ff: presets 8.9 minutes and target run 9.7 (7.7 and 9.5 before). Its settling deck
    had not reached its first pause at 1011 ns after 52 minutes at a whole core, where the run of 4af2a84
    reached it after 61; so over the whole run the areas save far less than the 35% of the 100 ns copies.
  - The cycles bench's prerun at ff, the only deck with the pump off, went through failed source stepping
    and then ngspice's transient operating point (10 us) at each of the logic's time-zero events: eight
    of them in 53 minutes of CPU. A scratch command of ours then ended that ngspice by mistake, so the
    cycles bench at ff could no longer pass, and we stopped the run.
  - Figures it gave with the areas (schematic): cycles count 0 and wrong sign 0 at tt and ss, ref_spur
    -57.7 and -47.6 dBc, power 24.57 and 22.21 mW; model jitter 9.999, 8.075 and 7.794 ps, relock 2.90,
    2.88 and 2.74 us, bandwidth 1.915, 1.742 and 2.204 MHz at tt, ss and ff. The settling runs did not
    end.
* Copies of that ff prerun deck cut to 20 ps: without ``gminsteps=0``, dynamic gmin stepping ran over 7
  minutes; with ``rshunt=1e12`` source stepping ran over 7 minutes; plain Newton and then a 10 ns
  transient operating point stopped on too small a step; a 10 ns transient from the start alone
  (``optran 0 0 0 100p 10n 0``) converged, 45 s in all, and so did the tt and ss copies. The prerun only
  reads the running ring's frequency, so it now takes its operating point that way at every corner; the
  other closed-loop decks converge by Newton or gmin stepping and are unchanged.
* The pfd, divider, tdc and reference benches were not run on their own with the areas; the closed-loop
  benches' presets run their decks at each corner with them.
* Whole ``.ci/run`` of 1fbb2e7 (clean clone beside the project, empty HOME, eight cores, nothing else on
  the machine): 7053 s, exit 0. kosphase ``SIGNOFF PASS``, every row met at every corner; the ring's
  configuration ``SIGNOFF OPEN`` on LVS (listed), its spec check 1160 s.

  - Figures with the areas (schematic): lock 0.0047, 0.0119 and 0.0212 UI; step mismatch 11.8, 10.9 and
    7.2%; rest from the arbiter's zero +9.6, +9.3 and -9.0 ps, none settled at 1121 ns; count 0 and no
    wrong sign at any corner; ref_spur -57.7, -47.6 and -36.1 dBc (in-situ zero -26.6, -47.3 and
    -22.8 ps); power 24.57 mW at tt; jitter 10.0, 8.1 and 7.8 ps, relock 2.90, 2.88 and 2.74 us (model).
  - Timeline, minutes from the run's start: the ring benches ended 13 to 20 minutes in; the spacing
    samples, queued behind the ring's and tuning bench's decks, held signoff's twelve bench places until
    20.5 minutes in, so the closed-loop benches started ten minutes later than in the run of 4af2a84.
  - Loop bench at ff: presets 11 minutes, target run 13, settling deck 65.3 at a whole core (59.9 to its
    first pause); the bench ended 89.4 minutes after it started, 5.6 inside its time-out (86 and 9 in
    the run of 4af2a84). The tt and ss settling decks had two thirds of a core while the flow ran (it took
    79 minutes), and those loop benches ended 6.5 and 13 minutes inside their time-outs. The cycles bench
    at ff ended 87.5 minutes after it started, 2.5 inside its 90.
  - CPU (tt, ss, ff): loop 4817, 4295 and 8605 s, cycles 2479, 2653 and 5099 s, model 445, 566
    and 734 s (ramps 143 to 159 s). The ff settling deck took 5574 s with the arbiter's decks beside it, against 5112 s
    before: the areas' saving in the 100 ns copies does not show over the whole run (pending
    ``ci-time``).
  - Its settling runs' last 20 REF edges (settle.txt and lock_transient.txt: FB's rise less REF's; sel,
    fine outputs high and DAC code 5 ns after each edge): tt from +4.5 to -5.1 ps, sel 1, fine 7 to 8,
    the code creeping from 1854 to 1857; ss from -1.2 down to -14.9 and back to -10.5 ps, sel 3, fine 2
    to 3, code 1853 to 1855; ff from +17.4 down to -26.5 and back to -19.3 ps, sel 1, fine 6 to 8, code
    1763 to 1765. None is a rest (pending ``tdc-rest-point``); the lock rows hold on the worst error of
    those cycles.

Far flag
--------

* The far flag times half a ring period with the taps: for each of UP and DN, four pairs of kit
  flip-flops, the first clocked by tap k (k = 0, 2, 4, 6) and the second by tap k + 4, held in reset
  while that output is low, so a pair sets only when the output stays high across a tap edge and the
  edge half a period later. Two taps would catch a whole period only at exactly one period; four catch
  anything over 0.75 of a period. The pairs' OR is captured at the later output's rise (AND of UP and DN
  through a kit delay cell), ahead of the PFD's reset by 321 ps at ff, 481 ps at tt and 776 ps at ss.
* The bench's first ss run found no DN rise within 1.5 ring periods of the comparison's start for a
  +1.0 period gap: the buffer and PFD delay put it later. The window is now 2.5 periods. With gaps of
  +0.9 then -0.9 periods, an FB held high 3.5 ns was low for only 22 ps before its next rise and the PFD
  missed that edge; FB now stays high 2 ns (scratch runs).
* The first dummy loads on taps 1, 3, 5 and 7 were MIM capacitors. At 7.2 fF (four clock pins' Liberty
  capacitance) the loaded and dummy taps' spacings differed by 5.2 ps at tt; at 3.9 fF by 0.0 ps at tt
  but -2.2 ps at ss and +1.5 ps at ff, because a MIM capacitor does not follow gate capacitance over the
  corners. Each dummy tap now carries four copies of the kit flip-flop's clock inverter: 0.09, 0.14 and
  -0.02 ps at tt, ss and ff, for 41 uW at tt.
* far_flag bench (c576550, signoff sim, schematic; taps from 800 MHz sources through 300 ohm into the
  lane buffers, not the ring): no wrong flag at tt, ss or ff; every gap of 0.8 and 1.0 period sets it and
  every gap of 0.4 or less leaves it clear. A denser scratch run (0.40 to 0.90 of a period in 0.05 steps
  at three phases each) never set at 0.45 or less (0.55 at ss) and always set at 0.65 and more (0.70 at
  ss). The block draws 340 to 412 uW.
* The flag is in the top netlist: ``xfar`` on the PFD's ``up`` and ``dn`` (20 um of met1 each, 2 fF) and
  on the eight tap lines, and a ``far`` port with 200 um of met2 (20 fF) to the logic, a wire that was
  inside the block before and is now in the top and in the far_flag bench's deck. The closed-loop decks
  bridge ``far`` through one more adc_bridge as the logic's input bit 35 (``inputs_high`` is 4 bits), and
  every deck that instantiates the top includes the block and its kit cells (loop and cycles benches).
  The PFD bench carries the flag on its own UP, DN and taps, so the loop benches' zero-charge decks do too.
* PFD bench before and after the flag's load (signoff sim, schematic; before on the commit before the
  wiring), zero-charge point, arbiter zero and arbiter offset in ps:

  ======  ===========================  ===========================
  Corner  Before                       With the flag on UP and DN
  ======  ===========================  ===========================
  tt      13.8, 4.8, -9.0              8.5, 7.0, -1.5
  ss      22.3, 7.7, -14.6             15.6, 7.7, -7.9
  ff      2.4, 4.5, +2.2               4.1, 4.8, +0.8
  ======  ===========================  ===========================

  The flag's input buffers on UP and DN move the pump's zero toward the arbiter's at every corner (5.3
  and 6.7 ps down at tt and ss, 1.7 ps up at ff), so the arbiter's offset shrinks to 1.5, 7.9 and 0.8 ps.
  At the tuning range's ends the zero-charge point is -2.4 and 20.3 ps at tt (5.6 and 25.0 before), -5.7
  and 25.2 ps at ss (2.3 and 32.1 before), -2.5 and 13.6 ps at ff (-0.7 and 16.9 before). Pump currents
  and mismatch are unchanged; the reset pulse moves by at most 3 ps (ff, 306.6 ps); the charge slope near
  zero is unchanged at tt and ss and 5.5% lower at ff (0.378 against 0.401 fC a ps).
* The logic bench's plant sets far above ``far_threshold_periods`` of a ring period (0.5 unless set). The
  false-lock cases (``lock_one_period_late`` and ``_early``) and the half-period cases
  (``loss_on_half_period_lag``, ``half_period_lead_recovers``) run as before and again at the ends of the
  circuit's threshold over the corners, 0.45 and 0.70 of a period (the denser far_flag run above), as
  ``..._far_low`` and ``..._far_high``. The far_flag bench rerun after the wiring (its deck now carries the
  20 fF route, signoff sim, schematic) gives smallest set and largest clear gaps of 0.604 and 0.505 of a
  period at tt, 0.506 and 0.606 at ss, 0.504 and 0.505 at ff, with no wrong flag, all inside those ends.
  Logic bench (signoff sim, no corners): 49 cases, 1 failure. At
  0.70 a 0.5-period lag raises no far flag, and the pump pulls the error inside 0.4 UI before four
  readings past it, so no loss of lock is flagged (``loss_on_half_period_lag_far_high``, flags 0100); the
  loop relocks on the right edge within the case's 2000 cycles with its error under the lock row. Listed.
* False-lock run (``make false-lock``: loop bench with ``--false-lock``, tt, signoff sim, schematic blocks,
  behavioural ring and divider as in the settling run, 150 REF cycles): the ring's phase held 1.3 UI
  ahead of lock until the release gives -1.284 UI at the second REF edge (the first FB edge waits for the
  behavioural divider's start, so the run printed -0.880 UI at the first; the bench now prints the
  second). The pump pulls the error in monotonically: -0.600 UI at 0.141 us, the flag high for 6 cycles
  and clear from 0.143 us on, zero crossed at 0.29 us, +0.134 UI at 0.46 us, then back to -0.02 UI.
  Lock first asserts at 1.611 us with the error at -0.024 UI and holds to the end; false_lock_cycles 0
  (REF cycles with lock high while the error is over half a ring period), final error 0.0090 UI (worst
  of the last 20 cycles). CPU: 2450 s for the 3 us settling deck, 2818 s for the bench with its presets.
* Loop and cycles benches at tt with the flag in (signoff sim, one run for both with shared presets,
  beside the false-lock run): lock_tt 0.0159 UI (0.0195 before), step_mismatch 16.8% (14.1%), loop bench
  899 s of CPU with presets read, 746 s of it the settling deck (920 s before, presets read); cycles
  count_error 0, wrong_sign 0, ref_spur -39.6 dBc (-42.7), power 24.58 mW (24.07), 759 s of CPU with
  presets read (771 s before in the whole run of c2766ea). The ref_spur figure moved with the deck's
  zero-charge point (in_situ_zero -32.3 ps); the rows hold.
* The whole run with the flag wired in stopped in the ff settling deck's operating point: gmin and source
  stepping failed and ngspice fell back to a transient operating point at each of the logic's time-zero
  events, and the target run had not finished after 31 minutes (523 s of CPU before). The flag's capture
  flip-flop has no reset, so its slave latch is bistable at the operating point while its clock is low.
  The decks now hold its output low there (.ic on ``far_held``, the intended start with no flag). A copy
  of that deck then converged at the first dynamic gmin step (0.2 ns run, 125 s of CPU). tt and ss had
  converged without it, and the cycles deck at ff had too.
* Clock gates, tried and not kept. Each side's taps reached its flops through kit clock gates
  (``dlclkp_1``, GATE on UP or DN), so the flops saw no clock while held in reset. Each tap then carried
  two gates' clock pins, which have the gate area of the four flop clock inverters before, so the dummies
  stayed. With the gates alone the threshold rose, because the gate's delay comes before the second flop
  and not before the capture. A denser far_flag run (66 comparisons, 0.40 to 0.90 of a period in 0.05
  steps, three tap phases and both signs each; signoff sim on a copy, schematic) never set at 0.55 or
  less and always set at 0.80 or more. An always-open gate of the same cell at the head of the capture's
  delay chain brought the ends back to 0.45 and 0.75 (smallest set 0.505, 0.556 and 0.553, largest clear
  0.704, 0.705 and 0.655 at tt, ss and ff). The flag then reached the logic 714 to 971 ps after the PFD's
  reset (474 to 795 before), so the far_flag bench's first ss run with that gate found the flag between
  levels at REF's falling edge after a one-period gap; the trial's bench held REF high 3.8 ns instead of
  3.5 (the loop's REF is high for 10 ns), the capture margin fell to 213 ps at ff, and the block drew 320, 304 and
  335 uW (375, 340 and 412). The PFD bench moved by under 1 ps (zero-charge point 7.6, 15.6 and 3.6 ps)
  and the logic bench gave the same single listed miss at 0.75.
* What the gates bought at ff (copies of that run's decks, ngspice ``rusage``): the settling deck's first
  60 ns took 69 s of transient and 11658 iterations against 141 s and 22718, but the cycles bench's
  whole 326 ns main run took 932 s against 974, with 1945 of 10303 time points rejected against 2175 of
  10817. So the failed steps of the first 10 and 60 ns, where the flag took about 60% of the iterations,
  do not stand for the whole run, and most of the ff decks' cost lies elsewhere. The loop bench at ff
  (signoff sim, schematic blocks, other runs on the machine) gave lock 0.0081 UI and step mismatch
  16.1% with 1586 s for the settling run. The cycles bench at ff counted 3 wrong signs: the held-line
  correction came out 0 where it had been 8, so the judged cycles sat 0.5 to 7 ps from the in-situ
  zero, inside the scatter of ``correction-scatter-ff``, and the correction row was missed. The flag
  keeps its ungated flops.

Threshold at half a period and below
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* Cause: the four pairs half a period apart set between 0.5 and 0.75 of a period plus the paths'
  difference, so at ss a gap of 0.5 to 0.7 of a period pointed the TDC at the wrong edge with no flag
  (design review, "Review of the drawn ring", lesser points). We now need every gap of 0.5 of a period
  or more to set the flag and every gap of 0.3 or less (the settling run starts 0.3 UI off) to leave it
  clear, at tt, ss, ff and both crossings.
* Fix: one kit flip-flop on every tap for each of UP and DN, D and reset on the output as before, so
  flop k is high once a tap k edge came inside the pulse. The edges come in tap order an eighth of a
  period apart, so flops k and k + 3 both high means four edges caught: the output has stayed high 3/8
  of a period after its first caught edge, which came 0 to 1/8 of a period after its rise. Eight such
  terms a side go through ``a22oi`` and ``nand4`` gates and the ``or2`` to the capture flop, which keeps
  its ``and2`` and ``clkdlybuf4s50`` clock. Sixteen flops as before, against 32 for eight pairs a side
  on taps k and k + 3, which set at the same gaps.
* With the capture delay as before the flag set between about 0.37 and 0.51 of a period at tt and 0.39
  and 0.52 at ss (a 0.505 gap left clear at ss). Three kit inverters on the delay's output put the
  capture 50 ps later at tt, about 0.04 of a period lower. The same load on the ``and2``'s output
  narrowed the capture pulse at ff until 4 of 63 were lost (59 capture pulses, the flag left over from
  the comparison before), so the loads sit after the delay, and the bench counts one capture pulse per
  comparison and prints the narrowest.
* Every tap now clocks two flops and carries the same 5 fF wire, so the dummy clock inverters on taps 1,
  3, 5 and 7 are gone; the bench's tap alternation is under 0.004 ps at every corner.
* The far_flag bench places each comparison's earlier edge at a chosen phase between two tap edges
  (the threshold moves by an eighth of a period with it): 0.3 and 0.5 of a period at six phases of each
  sign, 0.35 to 0.80 in 0.05 steps at four phases, 0, +1 and -1 period, 63 comparisons, about 8 minutes
  at tt. It fails on a flag set at 0.3 of a period or less or clear at 0.5 or more. REF is held high 4 ns
  (3.5 before): at ss -40 C 1.71 V the flag came 1.5 ns after a one-period gap's later rise and was
  between levels at 3.5 ns.
* far_flag bench (signoff sim, schematic, 8a210d4 with the bench of cccaf9f; the ff and ss -40 C runs
  had the same decks before the bench counted the capture pulses, whose widths are read from their waves).
  Smallest set and largest clear gap in ring periods, the threshold's ends estimated from every
  comparison's gap less the time from the terms' OR to the capture edge, plus the capture flop's setup
  bracketed by the nearest set and clear comparisons, and the block's power:

  ================  ===========  =============  ===============  =========  =============
  Corner            Smallest     Largest        Threshold ends   Power      Before: set,
                    set          clear          (estimate)       (uW)       clear, power
  ================  ===========  =============  ===============  =========  =============
  tt 27 C 1.8 V     0.404        0.405          0.322 to 0.463   380        0.604, 0.505, 375
  ss 125 C 1.71 V   0.405        0.455          0.341 to 0.496   348        0.506, 0.606, 340
  ff -40 C 1.89 V   0.354        0.404          0.328 to 0.452   415        0.504, 0.505, 412
  ss -40 C 1.71 V   0.356        0.406          0.302 to 0.471   325
  ff 125 C 1.71 V   0.355        0.405          0.316 to 0.458   366
  ================  ===========  =============  ===============  =========  =============

  No wrong flag and no held mismatch at any corner: every gap of 0.5 of a period or more set the flag
  and every gap of 0.30 or less left it clear. The flag reaches the logic 549 to 1000 ps after the PFD's
  reset (ff to ss -40 C), the capture comes 176 ps (ff) to 463 ps (ss) before the terms' OR falls, and
  the narrowest capture pulse is 110 ps at ff, 168 ps at ff 125 C, 216 ps at tt.
* The margins are small at two ends: at ss the 0.5 gaps set with 56.5 ps of slack against a setup of
  32 to 54 ps, so the upper end lies at 0.49 to 0.51 of a period between the bench's phases; at ss -40 C
  1.71 V the lower end is near 0.30. The corners' centres move by 0.03 of a period (ss 0.42, ss -40 C
  0.39), the capture delay cell slowing more than the flops at the cold end, and the threshold is 0.14
  to 0.17 of a period wide where the taps give 0.125: the gates' input pins differ by up to 0.03 of a
  period, and a first flop caught at its setup resolves late. A capture clock through a replica of the
  flop and gates would track them; not tried here.
* PFD bench (signoff sim, schematic; before from the run with the four pairs on UP and DN, above, whose
  blocks are unchanged up to this change), zero-charge point, arbiter zero and arbiter offset in ps:

  ======  ===========================  ===========================
  Corner  Four pairs a side            Flop on every tap
  ======  ===========================  ===========================
  tt      8.5, 7.0, -1.5               9.6, 5.8, -3.8
  ss      15.6, 7.7, -7.9              15.6, 7.7, -7.9
  ff      4.1, 4.8, +0.8               2.6, 5.8, +3.2
  ======  ===========================  ===========================

  UP and DN still see one ``buf_2`` input each, so the moves are 1 to 2 ps, about one arbiter step. At
  the tuning range's ends the zero-charge point is -2.2 and 18.1 ps at tt, -5.7 and 25.2 ps at ss, -1.2
  and 13.8 ps at ff; the reset pulse is 417, 588 and 306 ps; the charge slope near zero 0.321, 0.281 and
  0.369 fC a ps (0.378 before at ff). The bench took 20, 17 and 41 minutes (ff beside other runs).
* Power is about the same (375, 340 and 412 uW before): the sixteen flops are still clocked at 800 MHz
  while held in reset, and the dummy inverters' 41 uW went and the gates add a few. The closed-loop
  decks carry the same sixteen flops, so we expect their cost at ff to stay as in "Run time at ff"; no
  closed-loop deck was rerun for this change.
* The logic bench's plant should take the flag's ends as 0.30 and 0.50 of a period (``..._far_low``
  and ``..._far_high``, where 0.45 and 0.70 stand today): no gap of 0.30 or less set it and every gap of
  0.50 or more did, at every corner and crossing.

Clock gates on the taps, tried and not kept
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

* Cause: the sixteen flops stay clocked by the taps at 800 MHz between comparisons, held in reset. In
  the closed-loop decks at ff their internal nodes take a large share of the Newton iterations, and the
  loop bench's settling run at ff (4274 s of CPU in the whole run of 26693bf) is the longest serial deck
  of the whole run, which sits at signoff's 95-minute limit for that bench (pending ``ci-time``).
* Trial (commit f841e09, branch ``far-gates``): each tap reaches its flop on each side through a kit clock
  gate (``dlclkp_1``) that the flop's own output opens, so no flop sees a tap edge between comparisons, and
  an always-open gate of the same cell follows the capture delay, so the capture carries the gates' delay as
  the flops do. The gate's latch is open while the tap is low, so a gate opened while its tap is high passes
  only the next rising edge, as the flop alone would have taken it.
* Three failures on the way (far_flag bench, signoff sim, schematic, or a 30 ns copy of its ff deck):

  - With the always-open gate in front of the ``clkdlybuf4s50`` capture delay, the flag never set at ff:
    the AND of both outputs came out of the gate 168 ps wide and the delay swallowed it (``capture``
    peaked at 0.27 V). The gate now follows the delay.
  - With sixteen gates' enables on them, the ``buf_2`` local buffers of UP and DN drove 25 pins and the
    AND was 176 ps wide at ff, still swallowed by the delay (its output peaked at 0.69 V). Both buffers
    are ``buf_4`` now: the AND is 273 ps wide at ff and the capture passes.
  - One gate a tap for both sides, opened by an ``or2`` of the local outputs, halves the gates. Behind the
    buffers the ``or2``'s delay put the threshold past half a period (0.504 and 0.554 gaps left clear at
    tt and ff); with the ``or2`` on UP and DN themselves the flag set between 0.405 and 0.455 at tt and ff
    for 378 and 402 uW, but at ss a 0.505 gap stayed clear. It would need its capture trimmed again,
    which we did not do; the gates stay one a flop.

* far_flag bench with the gates (signoff sim, schematic), against the flag without them (design notes
  above, 8a210d4):

  ===============  ============  =============  ===========  ==========  =============
  Corner           Smallest set  Largest clear  Capture      Power (uW)  Before: set,
                                                margin (ps)              clear, power
  ===============  ============  =============  ===========  ==========  =============
  tt 27 C 1.8 V    0.355         0.404          179          466         0.404, 0.405, 380
  ss 125 C 1.71 V  0.355         0.405          313          439         0.405, 0.455, 348
  ff -40 C 1.89 V  0.354         0.404          113          502         0.354, 0.404, 415
  ===============  ============  =============  ===========  ==========  =============

  No wrong flag and no held mismatch in 63 comparisons at each corner; the set and clear ends are now
  the same at the three corners. The flag reaches the logic 740 to 756 ps after the PFD's reset at tt,
  977 to 1002 at ss and 593 to 606 at ff; the narrowest capture pulse is 171 ps at ff. The crossings
  (ss -40 C 1.71 V, ff 125 C 1.71 V) were not rerun with the gates.
* The gates do not save power: each gate's clock inverters switch at 800 MHz as the flop's did, and
  the block draws 86 to 91 uW more (pending ``far-flag-idle-clock``). What they buy is simulation time at
  ff. The first 60 ns of copies of the loop bench's settling deck (one ngspice thread each, ``rusage``):

  ======  ====================  ============================  ===========================
  Corner  Flag                  Newton iterations, points     Transient CPU (s)
  ======  ====================  ============================  ===========================
  ff      no gates              20,723, 1,551                 221
  ff      gates, one a flop     12,531, 1,404                 160
  ff      gates, one a tap      12,744, 1,407                 198 (machine more loaded)
  tt      no gates              8,439, 1,387                  104
  tt      gates, one a flop     8,544, 1,390                  123
  ======  ====================  ============================  ===========================

  So at ff the gates take 40% of the iterations away and at tt they cost about 20% more time for the
  added devices; the ff settling run sets the whole run's time and tt does not.
* Loop and cycles benches at tt with the gates, one a flop (signoff sim, schematic, beside up to eight
  other runs): lock 0.0240 UI (0.0215 in the whole run of 8cbe6bd), step mismatch 6.9%, rest from the
  arbiter's zero +31.4 ps (+30.5), settling run 3372 s of CPU (2611 s in that loaded run); count 0,
  wrong sign 0, ref_spur -43.8 dBc, power 24.54 mW (24.51).
* Whole ``.ci/run`` of f841e09 (clean clone, empty HOME, eight cores), stopped by us 51 minutes in: the
  cycles bench at ss counted 7 wrong signs, so the correction row, met before, failed. Its judged cycles
  sat +4.9 to +9.6 ps from the in-situ zero with -2.6 to -3.9 fC a cycle, and the last one at +14.5 ps
  with +2.8 fC, so the main run's charge crossed zero about 12 ps later than the target run put it:
  the scatter of ``correction-scatter-ff``, into which the gated flag moved the ss run's rest. At tt the
  same run counted none (count 0, ref_spur -43.8 dBc); at ss ref_spur -53.4 dBc and power 22.18 mW. The
  ff settling run had run 16 minutes and gave no figure. The flag keeps its ungated flops until the
  cycles run's numerics are mended (pending ``correction-scatter-ff``).

Stand-ins
---------

* FL10: the behavioural ring's phases and the behavioural divider's fb and window were ideal voltage
  sources on transistor inputs, and the ring fit ran with the ring bench's loads (8 fF phase wire,
  5 x 5 um lane capacitors, 15 fF lane wires) where the top netlist has 15 fF phase wires, 4.85 x 4.85 um
  lane capacitors and no lane wire. The ring fit, its tail step and the loop benches' zero-charge deck now
  carry the top netlist's loads, the taps 10 fF and a 3 x 3 um capacitor for the TDC and divider inputs.
* Each behavioural phase drives its node through R = t_r / (ln 4 C), with t_r the transistor node's 20 to
  80% rise and C = I_tail / (8 f V_swing) the capacitance the tail charges at each node once a cycle:
  351, 335 and 364 ohm at tt, ss and ff. fb and window drive through 1 kohm, a kit gate's drive, and
  window carries the transistor divider's 10 fF wire. Each source's edge is fitted in two short runs into
  the real loads (the ring into the top netlist's phase buffers, lanes and taps, the divider into the
  divider bench's loads), and the second run's errors are printed: every rise within 0.08% (loop bench
  of 106f2bd).
* The behavioural node-to-tap delay came out 21, 3 and 35 ps longer than the transistor ring's at tt, ss
  and ff, from the behavioural waveform's shape, so fb now follows the run's own tap 0 by the divider's
  clock-to-fb delay, as in the transistor top.

* The cycles run first released ``ring_en`` 1 ns into the run, with the ring's feet open at the operating
  point. The tail then sat at the supply (1.71 V at ss), the ring started with 0.74 ns periods, and the
  tail took over 100 ns to come down, so FB was 4.3 ns early at the second comparison and the loop never
  recovered in the 12 cycles (whole run, ss: wrong_sign 7, the spur figure meaningless). The same start
  with a kick held on two ring nodes kept the operating point from converging at ff (gmin and source
  stepping failed, also with the old ring), and so did open feet without the kick. The cycles run now
  has ``ring_en`` high from the operating point and no kick: the ring leaves its operating point by
  itself within 1.2 to 1.9 ns at tt, ss and ff (short decks). Leaving standby in the product meets the
  same tail at the supply, which is listed (``ring-standby-relock``).
* Whole run of this change before that fix (``.ci/run``, clean clone): the settling run cost 3.5 to 4.8 s
  of CPU a simulated ns at tt and ss and about 8 at ff with the whole CI on the machine, against 2.6 in the
  A/B deck, which still had the old phase buffer, ring and pump. The tt run of 1.1 us would not have
  finished inside the bench's 95 minutes, so the settling run is now 1 us.
* Settling run at ss in that whole run (1.1 us, pump code 6, integral shift 2, the zero near f_c / 4):
  from -346 ps the error crossed zero at 200 ns, overshot to +123 ps at 400 ns and fell with a time
  constant of about 300 ns toward +37 ps, so the worst of the last 20 cycles was 0.060 UI (0.078 over a 1
  us window). The overshoot of 35% of the step, and a static offset of about 37 ps, keep the lock rows
  from being met inside a run that CI can afford; at tt the run had not finished. Not yet found: why the
  overshoot is twice what a zero at f_c / 4 gives, and whether the REF skew between the PFD and the TDC
  or the one-cycle delay of the integral path sets it. The model is the tool for this, and is not built.
