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

``make crossings`` runs the tuning, ring, pfd, divider, tdc and reference benches at each of them. The first
two go through ``signoff sim`` with ``--at`` on a sign-off corner. ``signoff sim`` cannot set a corner's
passives apart from its process, so ``benches/crossings.py`` runs the last two. It writes the model header
for the crossing from the kit's combined models, takes each bench's cell from its schematic, sets the same
environment that signoff gives a command bench, and runs the bench unchanged. It prints every figure and
fails when a bench cannot run. Only the tuning bench has rows, so the other benches are judged on whether
they run, and their figures are compared with the typical corner by hand.

Results
-------

All runs are on the schematics as they stood before the second spacing attempt, with the phase buffer's
4/0.35 um input pair and no filter on the bias lines. The larger phase-buffer input since then lowers the
ring's frequency at a given current (top band 913 against 1003 MHz at ss), so the tuning and ring figures
below are not those of the present design; the runs are to be repeated on it (pending ``crossings``).
The tuning rows are the specification's band_low (at most 600 MHz),
band_high (at least 800 MHz) and band_overlap (at least 1%).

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
     - f_low 367.0 MHz, f_high 1018.9 MHz, overlap 48.2%, drift 5.67%, DAC span 42.6%
     - every row met
   * - ring, band bank, DAC, bias
     - tuning
     - ff_hot_low_supply
     - f_low 565.6 MHz, f_high 1187.7 MHz, overlap 37.8%, drift 8.38%, DAC span 50.3%
     - every row met
   * - ring, band bank, DAC, bias
     - tuning
     - ss_passives_low
     - f_low 583.6 MHz, f_high 1251.0 MHz, overlap 38.2%, drift 9.58%, DAC span 55.5%
     - every row met, band_low by 2.7%
   * - ring, band bank, DAC, bias
     - tuning
     - ff_passives_high
     - f_low 366.3 MHz, f_high 975.7 MHz, overlap 44.3%, drift 5.80%, DAC span 38.9%
     - every row met
   * - ring
     - ring
     - ss_cold
     - 209 to 1605 MHz, 800 MHz at 1943 uA and a 1.287 V tail, spacing error 0.006%, duty 41.6%,
       start-up settles in 4.15 ns, standby 0.0002 uA
     - ran
   * - ring
     - ring
     - ff_hot_low_supply
     - 314 to 1536 MHz, 800 MHz at 1517 uA and a 0.959 V tail, spacing error 0.012%, duty 40.3%,
       start-up settles in 4.82 ns, standby 10.3 uA
     - ran, standby current 10.3 uA
   * - ring
     - ring
     - ss_passives_low
     - 278 to 1516 MHz, 800 MHz at 1612 uA and a 1.111 V tail, spacing error 0.012%, duty 43.3%,
       start-up settles in 5.00 ns, standby 0.18 uA
     - ran
   * - ring
     - ring
     - ff_passives_high
     - 182 to 1642 MHz, 800 MHz at 1856 uA and a 1.144 V tail, spacing error 0.007%, duty 42.3%,
       start-up settles in 3.38 ns, standby 0.003 uA
     - ran
   * - pfd, arbiter, charge pump
     - pfd
     - ss_cold
     - none: the ring does not run steadily at a 1.000 V tail
     - did not run
   * - pfd, arbiter, charge pump
     - pfd
     - ff_hot_low_supply
     - I_cp 345 uA up and 362 uA down (mismatch 4.8%), code 0 to 7 from 90 to 705 uA, 800 MHz at band 0
       code 2070 (0.961 V tail), reset pulse 386 and 395 ps, zero charge at -5.9 ps (-21.6 and +26.1 ps at
       the range ends), gain 0.389 fC/ps, arbiter offset 12.0 ps
     - ran
   * - pfd, arbiter, charge pump
     - pfd
     - ss_passives_low
     - I_cp 399 uA up and 414 uA down (mismatch 3.8%), code 0 to 7 from 104 to 810 uA, 800 MHz at band 0
       code 1721 (1.112 V tail), reset pulse 589 and 599 ps, zero charge at +22.9 ps (+9.1 and +100.5 ps
       at the range ends), gain 0.429 fC/ps, arbiter offset -15.2 ps
     - ran
   * - pfd, arbiter, charge pump
     - pfd
     - ff_passives_high
     - none: the ring does not run steadily at a 1.000 V tail
     - did not run
   * - divider
     - divider
     - ss_cold
     - count error 0, delay 401 ps, starts after 19 cycles, 1100 MHz counted, 148 uW
     - ran, counts right
   * - divider
     - divider
     - ff_hot_low_supply
     - count error 0, delay 254 ps, starts after 19 cycles, 1100 MHz counted, 167 uW
     - ran, counts right
   * - divider
     - divider
     - ss_passives_low
     - count error 0, delay 400 ps, starts after 19 cycles, 1100 MHz counted, 158 uW
     - ran, counts right
   * - divider
     - divider
     - ff_passives_high
     - count error 0, delay 209 ps, starts after 19 cycles, 1100 MHz counted, 189 uW
     - ran, counts right
   * - TDC
     - tdc
     - ss_cold
     - fine step 38.1 ps, line reach 6.32 spacings (4.72 at 600 MHz), reading error 38.4 ps, errors:
       bubble 1, hold 2 (2 at 600 MHz), tracking 1, coarse 0, monotonic 0
     - ran
   * - TDC
     - tdc
     - ff_hot_low_supply
     - fine step 28.8 ps, line reach 4.59 spacings (3.37 at 600 MHz), reading error 19.2 ps, errors:
       hold 1 (1 at 600 MHz), others 0
     - ran
   * - TDC
     - tdc
     - ss_passives_low
     - fine step 39.1 ps, line reach 6.53 spacings (4.95 at 600 MHz), reading error 36.4 ps, errors:
       monotonic 1, hold 1 (3 at 600 MHz), coarse 1 at 600 MHz, others 0
     - ran
   * - TDC
     - tdc
     - ff_passives_high
     - fine step 23.0 ps, line reach 3.57 spacings (2.73 at 600 MHz), reading error 14.0 ps, errors:
       hold 1 (0 at 600 MHz), others 0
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

What we found
-------------

* The pfd bench does not run at either cold crossing. Its search for the tail voltage of 800 MHz starts
  at 1.0 V, and there the ring does not oscillate steadily (the ring bench puts 600 MHz at a 1.223 V tail
  at ss -40 C and at a 1.083 V tail at ff -40 C with high passives). The pump, PFD and arbiter are not
  judged at those two crossings.
* At ss 125 C with low passives the pump's charge is zero 22.9 ps from aligned edges, and 100.5 ps at the
  top of the range, against -5.9 and +26.1 ps at ff 125 C 1.71 V.
* The ring draws 10.3 uA in standby at ff 125 C 1.71 V, against 0.18 uA or less at the other crossings.
* band_low is nearest its limit with slow transistors and low passives (583.6 MHz), because the bias
  current rises as its resistors fall.
* The TDC bench reports no error of any kind at tt. At the crossings it reports one to three errors of
  each of these kinds: hold at all four, bubble and tracking at ss -40 C, monotonic and coarse (600 MHz)
  at ss 125 C with low passives.
* The TDC and its bench hold no resistor or capacitor of the kit, so the passives do not reach it. Its
  runs at the two passives crossings printed every figure exactly as ``signoff sim`` at the ss and ff
  corners did, which also shows that ``benches/crossings.py`` runs a bench as signoff does. The TDC's
  errors at those two crossings are therefore the ss and ff corners' own.
