Crossings
=========

The sign-off corners pair slow transistors with a hot, low supply and high passives, and fast transistors
with a cold, high supply and low passives. The specification's ranges also allow the other pairings, so we
run each block's own bench once at four crossings, outside CI:

=====================  =======  ======  ======  ==========================================
Crossing               Process  Temp    Supply  Passives (resistors and capacitors)
=====================  =======  ======  ======  ==========================================
``ss_cold``            ss       -40 C   1.71 V  high, as the ss corner
``ff_hot_low_supply``  ff       125 C   1.71 V  low, as the ff corner
``ss_passives_low``    ss       125 C   1.71 V  low
``ff_passives_high``   ff       -40 C   1.89 V  high
=====================  =======  ======  ======  ==========================================

``make crossings`` runs the dac, ring, pfd, divider, tdc, reference and far_flag benches at each of them (the
dac bench is the tuning bench with the DAC's and the drift's code deck, as the tuning bench was in the runs below). The first
two go through ``signoff sim`` with ``--at`` on a sign-off corner. ``signoff sim`` cannot set a corner's
passives apart from its process, so ``benches/crossings.py`` runs the last two. It writes the model header
for the crossing from the kit's combined models, takes each bench's cell from its schematic, sets the same
environment that signoff gives a command bench, and runs the bench unchanged. It prints every figure and
fails when a bench cannot run. Only the dac bench's band figures are rows, so the other benches are judged on whether
they run, and their figures are compared with the typical corner by hand.

Results
-------

All figures below are from ``make crossings CORES=2`` on commit aac7c25, on the schematics (no block has a
layout yet), with the phase buffer's larger input and the bias-line filters. They predate the junction
areas that the benches now give the kit cells (design notes, Junction areas of the kit cells): the pfd,
divider, tdc, reference and far_flag figures were not rerun with them, except the far flag's at ss -40 C
and ff 125 C 1.71 V, which the design notes give. The same commands run bench by
bench, two at a time, gave the same figures to every printed digit. ``ss_cold`` keeps the ss corner's
1.71 V supply and high passives and sets only the temperature; its model header reads ``.param vdd=1.71``
and ``.temp -40.0``. These figures replace the figures of the run on
the older schematics, which had the phase buffer's 4/0.35 um input pair and no filter on the bias lines.
The tuning rows are the specification's band_low (at most 600 MHz), band_high (at least 800 MHz) and
band_overlap (at least 1%); the plan also asks for a top band of at least 1.1 GHz on the schematic at ss,
a DAC span of at least 40% and a DAC step of at most 150 kHz (Architecture, blocks).

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Crossing
     - Figures
     - Result
   * - ring, band bank, DAC, bias
     - tuning
     - ss_cold
     - f_low 337.7 MHz, f_high (f_top) 935.8 MHz, overlap 48.8%, largest band step 5.72%, drift 4.32%
       (800.4, 827.0 and 791.3 MHz at -40, 27 and 125 C, band 15 code 2342), DAC step 91.0 kHz, DAC span
       39.6%, gain 80.8 kHz a code; 800 MHz at band 15 code 2328
     - every row met; top band 15% under the plan's 1.1 GHz; DAC span under the plan's 40%
   * - ring, band bank, DAC, bias
     - tuning
     - ff_hot_low_supply
     - f_low 492.2 MHz, f_high 1051.2 MHz, overlap 39.4%, largest band step 3.98%, drift 3.87% (817.1,
       845.5 and 812.7 MHz, band 8 code 1998), DAC step 83.3 kHz, DAC span 41.0%, gain 80.5 kHz a code;
       800 MHz at band 8 code 1841
     - every row met
   * - ring, band bank, DAC, bias
     - tuning
     - ss_passives_low
     - f_low 511.6 MHz, f_high 1138.8 MHz, overlap 41.2%, largest band step 4.28%, drift 3.87% (805.7,
       838.1 and 817.0 MHz, band 4 code 2086), DAC step 97.6 kHz, DAC span 48.9%, gain 95.9 kHz a code;
       800 MHz at band 4 code 1910
     - every row met
   * - ring, band bank, DAC, bias
     - tuning
     - ff_passives_high
     - none printed: "lane 1 has only 2 edges after 4e-09 s" at band 0 code 0. Read from the bench's own
       band-sweep waveforms with its frequency function: band 0 code 0 at 323.4 MHz, band 15 code 4095
       at 853.8 MHz, overlap 45.6%
     - did not run (the bench's window, see below)
   * - ring
     - ring
     - ss_cold
     - 190 to 1501 MHz; 600 MHz at 1588 uA and a 1.242 V tail, 800 MHz at 2141 uA and 1.310 V, 1100 MHz
       at 3051 uA and 1.411 V; 349 MHz/mA at 800 MHz; spacing error 0.009%, duty 51.9%, 19.4 mW;
       start-up settles in 3.94 ns; standby 0.0002 uA
     - ran
   * - ring
     - ring
     - ff_hot_low_supply
     - 280 to 1397 MHz; 600 MHz at 1170 uA and 0.896 V, 800 MHz at 1810 uA and 1.007 V, 1100 MHz at
       3022 uA and 1.176 V; 286 MHz/mA; spacing error 0.013%, duty 49.6%, 19.7 mW; start-up settles in
       3.96 ns; standby 10.34 uA
     - ran, standby current 10.3 uA
   * - ring
     - ring
     - ss_passives_low
     - 247 to 1410 MHz; 600 MHz at 1248 uA and 1.042 V, 800 MHz at 1877 uA and 1.153 V, 1100 MHz at
       3016 uA and 1.321 V; 296 MHz/mA; spacing error 0.012%, duty 53.0%, 18.2 mW; start-up settles in
       4.34 ns; standby 0.18 uA
     - ran
   * - ring
     - ring
     - ff_passives_high
     - 201 to 1481 MHz; 600 MHz at 1556 uA and 1.107 V, 800 MHz at 2130 uA and 1.174 V, 1100 MHz at
       3082 uA and 1.272 V; 334 MHz/mA; spacing error 0.034%, duty 49.5%, 26.0 mW; start-up settles in
       3.38 ns; standby 0.003 uA
     - ran
   * - pfd, arbiter, charge pump
     - pfd
     - ss_cold
     - none: "the ring does not run steadily at a 1.000 V tail"
     - did not run
   * - pfd, arbiter, charge pump
     - pfd
     - ff_hot_low_supply
     - I_cp 336 uA up and 353 uA down (mismatch 4.8%), code 0 to 7 from 88 to 688 uA; 800 MHz at a
       1.008 V tail, band 7 code 2025, 1824 uA; reset pulse 386 and 395 ps; zero charge at -0.6 ps
       (-20.8 ps at band 0 code 0, 0.837 V, and +25.2 ps at band 15 code 4095, 1.149 V); gain 0.379 fC/ps;
       arbiter offset +7.0 ps
     - ran
   * - pfd, arbiter, charge pump
     - pfd
     - ss_passives_low
     - I_cp 391 uA up and 407 uA down (mismatch 3.8%), code 0 to 7 from 102 to 795 uA; 800 MHz at a
       1.154 V tail, band 3 code 2083, 1886 uA; reset pulse 588 and 598 ps; zero charge at +30.3 ps
       (+9.7 ps at 0.993 V and +93.3 ps at 1.346 V, the range ends); gain 0.412 fC/ps; arbiter offset
       -22.7 ps
     - ran
   * - pfd, arbiter, charge pump
     - pfd
     - ff_passives_high
     - none: "the ring does not run steadily at a 1.000 V tail"
     - did not run
   * - divider
     - divider
     - ss_cold
     - count error 0, delay 377 ps, starts after 19 cycles, 1100 MHz counted, 149 uW
     - ran, counts right
   * - divider
     - divider
     - ff_hot_low_supply
     - count error 0, delay 243 ps, starts after 19 cycles, 1100 MHz counted, 167 uW
     - ran, counts right
   * - divider
     - divider
     - ss_passives_low
     - count error 0, delay 380 ps, starts after 19 cycles, 1100 MHz counted, 159 uW
     - ran, counts right
   * - divider
     - divider
     - ff_passives_high
     - count error 0, delay 201 ps, starts after 19 cycles, 1100 MHz counted, 190 uW
     - ran, counts right
   * - TDC
     - tdc
     - ss_cold
     - fine step 38.1 ps, line reach 6.32 spacings (4.72 at 600 MHz), reading error 38.4 ps (35.7),
       errors: bubble 1, hold 2 (2 at 600 MHz), tracking 1, coarse 0, monotonic 0
     - ran
   * - TDC
     - tdc
     - ff_hot_low_supply
     - fine step 28.8 ps, line reach 4.59 spacings (3.37 at 600 MHz), reading error 19.2 ps (14.0),
       errors: hold 1 (1 at 600 MHz), others 0
     - ran
   * - TDC
     - tdc
     - ss_passives_low
     - fine step 39.1 ps, line reach 6.53 spacings (4.95 at 600 MHz), reading error 36.4 ps (17.0),
       errors: monotonic 1, hold 1 (3 at 600 MHz), coarse 1 at 600 MHz, others 0
     - ran
   * - TDC
     - tdc
     - ff_passives_high
     - fine step 23.0 ps, line reach 3.57 spacings (2.73 at 600 MHz), reading error 14.0 ps (9.0),
       errors: hold 1 (0 at 600 MHz), others 0
     - ran
   * - reference buffer
     - reference
     - ss_cold
     - delay 144 ps rising and 175 ps falling, edges 68 and 44 ps, duty 50.15%
     - ran
   * - reference buffer
     - reference
     - ff_hot_low_supply
     - delay 117 ps rising and 131 ps falling, edges 54 and 47 ps, duty 50.07%
     - ran
   * - reference buffer
     - reference
     - ss_passives_low
     - delay 143 ps rising and 161 ps falling, edges 63 and 53 ps, duty 50.09%
     - ran
   * - reference buffer
     - reference
     - ff_passives_high
     - delay 108 ps rising and 112 ps falling, edges 45 and 33 ps, duty 50.02%
     - ran

All 24 runs were made; none was left out. The tuning bench failed at one crossing and the pfd bench at two,
so ``make crossings`` ends in failure (make's exit 2). The make run took 1453 s of wall time and 2645 s of
CPU on two cores; the same runs bench by bench took 2437 s of CPU (tuning 589, pfd 619, ring 553, tdc 403,
divider 258, reference 14).

After that run
--------------

* The tuning bench now runs a point whose window held too few edges once more with a 30 ns stop, and
  prints the drift at band 0 code 0 and at the top band's full code. At ff -40 C 1.89 V with high
  passives it then runs (benches/crossings.py of a6062cb, tuning only): f_low 323.4 MHz, f_high 853.8 MHz,
  overlap 45.6%, drift 3.92%, band 0 code 0 drift 18.5%, top band drift 4.5%, f_low_room_pct 33.8, DAC
  span 34.5%, and the carries to 3264 and 3328 at DNL -1.65 and -2.82 LSB (tuning_summary.txt), as the
  scratch run below. At ss -40 C 1.71 V (signoff sim --at temp=-40) it gives the figures of the make run
  and band 0 code 0 drift 15.1%, top band drift 5.6%.
* The pfd bench's tail search now starts at 1.2 and 1.3 V. At ss -40 C 1.71 V it finds 800 MHz at a
  1.314 V tail, and then fails on the zero-charge sweep: the net charge runs -53 to -12 fC over -80 to
  +80 ps and does not cross zero, since the pump's UP side has about 0.4 V under that tail (signoff sim
  --at temp=-40, scratch run). ff -40 C 1.89 V with high passives was not rerun. At the sign-off corners
  the new search gives 1.177 V at ff and runs to the end at ss.

* The far flag's bench, added to the crossing benches with its block, runs at all four crossings with no
  wrong flag and no held mismatch (signoff sim --at and benches/crossings.py, scratch runs of the present
  main, schematic): smallest gap that set it 0.606, 0.605, 0.506 and 0.604 of a period and largest that
  left it clear 0.507, 0.506, 0.606 and 0.505 at ss -40 C, ff 125 C 1.71 V, ss with low passives and ff
  with high passives; capture margin at least 320 ps (ff with high passives); 325 to 416 uW.

What we found
-------------

* Band 0 at code 0 (band_low, and the review of the first loop, FL3). The DAC's range must hold the ring
  through the fixed-code drift, so band 0 at code 0 has to stay under 600 MHz less that drift,
  600 x (1 - drift). The tuning bench takes its drift at the 800 MHz band and code (3.87% at ff 125 C
  1.71 V), not at band 0 code 0 as the review asks, so we ran the tuning bench's own deck at band 0 code 0
  and band 15 code 4095 at -40, 27 and 125 C at each crossing (scratch run, 20 ns a point, bench
  unchanged). The drift at band 0 code 0 is two to five times the 800 MHz figure:

  =====================  ===========================  ==========  =========  ==================================
  Crossing               Band 0 code 0, -40/27/125 C  Drift       Limit      Band 15 code 4095, -40/27/125 C
  =====================  ===========================  ==========  =========  ==================================
  ``ss_cold``            337.7, 362.4, 392.6 MHz      15.2%       509 MHz    935.8, 952.5, 899.1 MHz (5.6%)
  ``ff_hot_low_supply``  433.7, 474.3, 492.2 MHz      12.3%       526 MHz    1151.5, 1133.2, 1051.2 MHz (8.9%)
  ``ss_passives_low``    467.2, 496.7, 511.7 MHz      9.0%        546 MHz    1245.2, 1225.0, 1138.8 MHz (8.7%)
  ``ff_passives_high``   323.4, 361.2, 390.4 MHz      18.5%       489 MHz    853.8, 880.0, 840.4 MHz (4.5%)
  =====================  ===========================  ==========  =========  ==================================

  The limit is 600 MHz less the band 0 code 0 drift, and 125 C is band 0's highest point in every row.
  Band 0 at code 0 stays under the limit at every crossing: at ff 125 C 1.71 V it runs at 492.2 MHz
  against 526 MHz (6.4% under), where the review found 626 MHz; the nearest is ss 125 C with low passives,
  511.6 MHz against 546 MHz (6.3% under). With the 800 MHz drift in place of band 0's, the limits would
  be 574 to 577 MHz. The drift at band 0 code 0 is 15.2% with ss transistors and high passives and 18.5%
  at ff 1.89 V with high passives, over the plan's 15% fixed-code drift (Architecture, temperature hold).
* Top band at ss -40 C 1.71 V (the review of the changes after the first loop, PC2). Band 15 at code 4095
  gives 935.8 MHz on the schematic, 15% under the plan's 1.1 GHz, against 1018.9 MHz before the larger
  phase-buffer input (and 1060 MHz in the review). 800 MHz already needs band 15 at code 2328 there. The
  lowest top band of all is at ff -40 C 1.89 V with high passives, 853.8 MHz, where 800 MHz needs band 15 at
  code 3239 (scratch run): the bands' falling reference is V_gs/R, smallest with fast transistors and high
  resistors. Only ss 125 C with low passives (1138.8 MHz) reaches 1.1 GHz. The scratch run above also puts
  band 15 at code 4095 at 899.1 MHz at the ss corner itself (125 C), also under 1.1 GHz. Even at
  the best extraction ratio, 0.8, the top band would reach 749 MHz at ss -40 C and 683 MHz at ff -40 C
  1.89 V with high passives, so band_high on the extraction would fail there.
* DAC span. 39.6% at ss -40 C, under the plan's 40% at the lowest-gain corner, and 34.5% at ff -40 C
  1.89 V with high passives (scratch run). The temperature hold's own need at the 800 MHz band (twice its
  3.9 to 4.3% drift plus one band step plus the count error, about 15%) is still met with room.
* The tuning bench did not run at ff -40 C 1.89 V with high passives. Band 0 at code 0 runs there at
  323 MHz, and the bench's band sweep keeps 9 ns after its 4 ns settling (13 ns stop), which holds two or
  three edges of a 3.09 ns period; it needs three of every lane. The ring runs steadily (full swing, equal
  periods). Below about 333 MHz the window cannot be sure of three edges; the bench's band sweep needs a
  longer run.
* Scratch run of the tuning bench at ff -40 C 1.89 V with high passives, with its band-sweep stop at 20 ns
  in place of 13 ns and nothing else changed (not the bench on main): f_low 323.4 MHz, f_high 853.8 MHz,
  overlap 45.6%, largest band step 5.53%, drift 3.92% (803.5, 831.2 and 798.6 MHz at band 15 code 3300),
  DAC step 61.3 kHz, DAC span 34.5%, gain 61.3 kHz a code. Its code runs keep the bench's own 20 ns. Its
  steps at the carries to codes 3264 and
  3328 were -39.9 and -111.7 kHz, DNL -1.65 and -2.82 steps, against 0.13 steps or less at the other
  crossings and the plan's 2 steps; we have not found why.
* The ring draws 10.3 uA in standby at ff 125 C 1.71 V, as before (0.18 uA at ss 125 C with low
  passives, under 0.003 uA cold). An operating point of the ring bench's standby deck (scratch run) shows
  where it goes: the stop device holds ph0 low, and through stage 3's input devices foot3 and ph4 follow it
  down. Stage 3's two pull-ups, Xp_x3 and Xp_y3 (40 um at 0.15 um each), have their gates on ph7 and ph3,
  only 17 mV below the tail, and at ff 125 C each passes 5.0 uA: Xp_y3 into ph0, Xp_x3 into ph4 and on
  through Xn_x3, foot3 and Xn_y3 to ph0. The stop device sinks the 10.0 uA; the other feet carry 28 nA
  each. The current comes from the tail, which the ring bench keeps fed in standby.
* The pfd bench does not run at either cold crossing, as before: its search for the tail voltage of
  800 MHz starts at 1.0 V. At ss -40 C the ring does not oscillate there (one edge in 20 ns; the ring
  bench's lowest running point is 0.5 mA at 1.076 V). At ff -40 C 1.89 V with high passives the ring does
  run at 1.0 V, at 307 MHz with equal periods, but the bench's 10 ns after settling holds three rising
  edges and it asks for four. The ring bench puts 800 MHz at 1.310 V and 1.174 V there. The pump, PFD and
  arbiter are not judged at those two crossings.
* At ss 125 C with low passives the pump's charge is zero 30.3 ps from aligned edges and 93.3 ps at the top
  of the range, against -0.6 and +25.2 ps at ff 125 C 1.71 V. The arbiter offset is -22.7 ps there and
  +7.0 ps at ff 125 C 1.71 V.
* The TDC's figures are those of the earlier run: hold errors at all four crossings (one or two, three at
  600 MHz with low passives), bubble 1 and tracking 1 at ss -40 C, monotonic 1 and coarse 1 (600 MHz) at
  ss 125 C with low passives, no error of any kind otherwise. The TDC and its bench hold no resistor or
  capacitor of the kit, so the passives do not reach it.
* The divider counts right at every crossing, with its delay 7 to 24 ps shorter than in the earlier run
  (201 to 380 ps); the reference buffer's figures are those of the earlier run.
