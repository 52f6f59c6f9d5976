Design review
=============

The plan was reviewed before design work for faults that a concrete case can show. Each row gives the
failing case, its severity, the fix taken into the design, and the test or run that covers it. A row
whose test is not built yet says so, and its part stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A 3 us closed loop of about 2,000 transistors needs over 120,000 time steps, one to five hours a
       corner, so lock could only be shown by a run that CI cannot make.
     - serious
     - Two runs at every corner: a settling run with a behavioural ring and divider fitted at that
       corner, and 12 reference cycles with every block on transistors, started in lock. Each figure
       names its run.
     - Rows lock_tt and lock (loop bench), count_tt, count, correction, ref_spur and power (cycles
       bench). CPU time at tt with seven other runs on the machine: settling run 3227 s (300 ns of
       standing ring and 1 us of loop), cycles run 1356 s; the other corners are in the design notes.
   * - DR2
     - With ``sel`` on phase j, calibration reads each spacing short by the selector and line input
       delay (about 100 ps at tt, over 156 ps at ss), and the reading jumps by that delay at every
       coarse boundary.
     - serious
     - Calibrate and track with ``sel`` on phase k - 1 so that the insertion delay cancels. A replica of
       the selector sits ahead of the coarse samplers.
     - Logic bench cases calibration_uneven_offset_positive and _negative (line insertion +60 and -115
       ps, spacings uneven by 10 ps either way): table within 0.5 fine step, spacing difference read
       within 8 ps (model).
   * - DR3
     - A flip-flop bang-bang detector balances tens of ps away from the PFD's zero, so the static error
       reaches 85 to 91 ps at ss and the spur nears -31 dBc.
     - serious
     - The bang-bang sign comes from a symmetric arbiter on the PFD's own UP and DN. The static error
       budget is 46 ps and the spur budget 65 ps.
     - PFD bench prints ``arbiter_offset_ps`` (arbiter zero less the zero-charge point): -1.8, -8.1 and
       +3.5 ps at tt, ss and ff with a 1.0 V tail (schematic). The zero-charge point moves with the tail
       voltage (+69 ps at 1.3 V, tt), which is open in the design notes. Rows lock and ref_spur.
   * - DR4
     - With the charge pump off, its net charge at lock leaves the ring, so a DAC two steps off can give
       zero drift and table calibration times out, or drifts so fast that spacings read short.
     - serious
     - Table calibration steps the DAC either way until the coarse index advances one phase every 8 to
       16 reference cycles, and searches again if it stalls.
     - Logic bench case calibration_pump_offset_cancels_first_step, and the wrap case, whose preset
       target holds the pump 12.5 steps off (model).
   * - DR5
     - A 10-bit DAC cannot give both a 250 kHz step and a 30% span over the corners.
     - serious
     - 12-bit DAC, 6 unary and 6 binary bits, step at most 150 kHz at the highest-gain corner, span at
       least 40% at the lowest.
     - Tuning bench prints ``dac_step_khz`` and ``dac_span_pct`` (schematic, whole run of 73cf220): span
       41.5, 33.6 and 47.8% at tt, ss and ff (whole run of 73cf220), under the plan's 40% at ss (pending
       ``dac-span``). Rows ramp_phase and ramp_lock, which
       judge whether the span holds the ring through the temperature range, are met at every corner
       (model bench: worst 0.021 UI, no unlock).
   * - DR6
     - A beta multiplier's current rises 2.2 times from -40 to 125 C, so the ring at fixed codes
       drifts about 75% and the DAC runs out during a temperature ramp.
     - serious
     - Bias resistor type, and a CTAT share if needed, chosen for at most 15% fixed-code drift; the DAC
       span is sized from the measured drift.
     - Tuning bench prints ``drift_pct``: 4.0, 4.5 and 3.6% at tt, ss and ff (schematic, whole run of
       73cf220). Rows ramp_phase, ramp_lock and relock are met at every corner (model bench).
   * - DR7
     - Extraction slows the ring to 0.45 to 0.8 of the schematic, and five buffer inputs on each ring
       node slow it further.
     - serious
     - One pre-buffer per phase is the only ring-node load, wire estimates from a folded floorplan, and
       a schematic top band of at least 1.1 GHz at ss.
     - Row band_high on the schematic; tuning bench prints ``f_top_mhz``: 1028, 899 and 1140 MHz at tt,
       ss and ff (whole run of 73cf220), so the schematic misses the plan's 1.1 GHz at ss. See R2-1 for
       the repair and what is still short (pending ``top-band-ss``, ``top-band-cold``). The extracted ring
       is not drawn yet.
   * - DR8
     - A 250 ps step's response has an rms of only 29 ps over 3 us, so any unfitted static delay fails
       the model's agreement; a 0.2 UI step also trips a 0.1 UI loss-of-lock test.
     - serious
     - Compare the first microsecond, each response less its own final mean; 0.3 UI step; static
       delays fitted from block benches; loss of lock only in tracking, above the step.
     - Row model_agreement (loop bench, ``step_mismatch_pct``): 12.8, 19.0 and 10.1% at tt, ss and ff
       (settling runs against the model with the pump current that the PFD bench measures at the corner;
       whole run of 73cf220).
   * - DR9
     - Presets cannot reach tracking: reset walks through band search inside a short bench, standby
       exit walks into calibration, and loss of lock fires during calibration.
     - serious
     - Preset register for the sequencer state; a codes-valid bit; loss of lock only in tracking.
     - Logic bench cases standby_warmer_by_20_c and standby_colder_by_20_c; every preset case starts in
       tracking.
   * - DR10
     - Band search ends on one side of the target, so the locked DAC can sit a band step from mid and
       run out during a temperature ramp.
     - serious
     - Count over 1024 reference cycles, then re-centre by band steps.
     - Logic bench cases band_edge_target_above and band_edge_target_below, start_near_band_0 and
       start_near_band_15.
   * - DR11
     - Averaging readings that wrap puts the target 315 ps off when the lock point is one step from
       the wrap.
     - serious
     - Average wrapped differences from the first reading, then add it back modulo the period.
     - Logic bench case lock_point_one_step_from_wrap: three lock points around the wrap, with TDC noise
       during capture.
   * - DR12
     - The TDC and arbiter launch on REF's rising edge and the logic would capture on the same edge
       after its clock tree: a hold race.
     - moderate
     - The logic captures analog outputs on REF's falling edge.
     - RTL unit tests; flow bench, whose constraints launch the TDC, arbiter and far flag from REF's rise
       (hold slack +0.141 ns at the fast library; design notes, Logic flow).
   * - DR13
     - The fine step grows about 45% from -40 to 125 C while the ring period is locked, so a table taken
       cold reads a jump when ``sel`` moves hot.
     - moderate
     - Fine stages starved from a mirror of the ring's stage current; ``sel`` moves with hysteresis.
     - TDC bench prints the fine step at each corner's temperature. Row ramp_phase (model bench, whole
       run of c5491a3) is met, worst 0.018 UI at ff, but its ramps hold the TDC's step, so the jump this
       row describes is not in that figure.
   * - DR14
     - With the integral zero at f_c / 5 the closed-loop bandwidth already reaches 2.4 MHz.
     - moderate
     - Proportional crossover near 1.7 MHz for a 2 MHz closed-loop bandwidth.
     - Stretch row bandwidth (model bench): 1.86 to 2.40 MHz over tt, ss and ff (whole run of c5491a3).
   * - DR15
     - A straight four-stage placement gives one stage the long return wire, about 10 ps of spacing
       error.
     - moderate
     - Draw the ring folded, every stage with the same wire.
     - The ring is drawn with its four stages turned a quarter turn each about the centre
       (``layout/ring.py``); row ring_spacing on its extraction, 0.029, 0.021 and 0.071% at tt, ss and ff
       (``signoff/ring.toml``). The spacing row's mismatch bench still runs the schematic.

Second review
-------------

A second reading of the plan against the specification found four more cases. Nothing was simulated for
them. Each is kept here with its rule, and each part it needs stands in ``signoff/pending`` until built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR16
     - Leaving standby 20 C away, the charge pump alone holds the ring 1.36 UI off. Bang-bang removes
       part of it, and tracking, whose error wraps at half a period, then settles one whole ring period
       off: lock reads true, the frequency count is right, FB is 1.25 ns away from REF and the pump fires
       every cycle (spur near -13 dBc). A sudden 10.7 MHz shift in tracking ends the same way.
     - serious
     - Lock detection also watches the PFD. When UP and DN rise more than half a ring period apart, lock
       and tracking are blocked and the sequencer returns to bang-bang acquisition.
     - Logic bench cases lock_one_period_late and lock_one_period_early: the code starts off by what the
       pump alone holds a ring period away, and no lock is asserted with FB more than half a period off
       (model). The far flag's circuit is built with its block bench (no wrong flag outside 0.4 to 0.85
       of a period at tt, ss and ff, far_flag bench, schematic), and is now wired into the top netlist
       and every closed-loop deck (R2-5).
   * - DR17
     - At ss a spacing is about 3.1 fine steps, and taking it as the largest minus the smallest integer
       fine code reads 2, 3 or 4 steps (-56 to +44 ps) against a true unevenness of about 10 ps. When
       drift moves the lock point across a coarse boundary, the reading jumps by up to 56 ps, 102 ps
       with the static budget, against 62.5 ps allowed.
     - serious
     - Table calibration derives each spacing with fractional bits from the share of reference cycles
       spent at each coarse index over many revolutions, scaled by an averaged period. The logic bench
       checks the table against known uneven spacings.
     - Table from index shares and class means with 4 fraction bits; the cold-start and calibration
       cases check each entry within 0.5 step (model).
   * - DR18
     - With re-centering at half a band step and a chip whose band step is 330 codes against a
       nominal 320, acquisition settles at mid + 165 and mid - 165 in turn, so cold start steps the band
       up and down for ever. There is also no exit off centre in band 0 or 15.
     - serious
     - Threshold of half a band step plus a margin for mismatch and wander. Re-centering ends when its
       direction reverses or an end band is reached, keeping the better band.
     - Logic bench case recentre_between_two_bands (band step 600 codes, at most 2 band changes),
       start_near_band_0 and start_near_band_15.
   * - DR19
     - The I_cp code is picked from N and a ring gain that the chip never measures. The DAC limits allow
       a gain spread of 1.9, so one code per N gives a crossover of 1.2 to 2.35 MHz, and the bandwidth,
       jitter and phase-step figures no longer describe the part.
     - serious
     - At cold start the sequencer counts the frequency at two DAC codes and sets the I_cp code from
       that gain and N. Every bench then uses that code.
     - Logic bench cases icp_gain_halved and icp_gain_doubled; every cold start checks the I_cp code
       within one of ideal.

Review of the first loop
------------------------

The first loop on transistors was read as a design review: its netlists, benches, logic and the figures
of its runs. Each row gives the fix taken and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FL1
     - The phase buffer times each edge from one ring node through a small input and a PMOS mirror, about
       21 ps 3 sigma a spacing (1.7% of T) against 0.8%.
     - serious
     - The phase buffer decides at the crossing of its two ring nodes (PMOS pair with an always-on tail,
       NMOS mirror near 1.5/0.5 um); larger lane-buffer inputs.
     - Row spacing (spacing bench, 30 samples a corner): 3-sigma 0.50, 0.61 and 0.51% at tt, ss and ff
       on the second attempt (8/0.35 um pair, enlarged rising-edge devices), 1.08, 1.34 and 0.97% on the
       first, 3.43% at tt with the old buffer (signoff sim, schematic).
   * - FL2
     - ``m=N`` without ``mult=N`` gives a device sqrt(N) too much mismatch.
     - serious
     - ``mult=N`` beside ``m=N`` on every multi-finger device, the generators too.
     - ``tests/test_mismatch_netlisting.py``: every device line of ``spice/``, and one PMOS whose spread
       halves from one finger to four (ngspice, 32 seeds).
   * - FL3
     - Band 0 at code 0 runs at 626 MHz at ff 125 C 1.71 V, so 600 MHz is out of reach there, with no
       band below for the drift at N = 12.
     - serious
     - Extend the range downward. The band bank and DAC references of the present bias block put band 0
       at code 0 well under 600 MHz at every corner (440.5 MHz at ff, whole CI run of 73cf220).
     - Crossings run (make crossings of aac7c25, schematic): band 0 at code 0 runs 492.2 MHz at ff 125 C
       1.71 V, and at every crossing it stays under 600 MHz less its own fixed-code drift by 6.3% or more
       (tuning bench figures f_low_room_pct and drift_band0_code0_pct, ff -40 C 1.89 V with high passives
       rerun after the bench's longer window). The model's ramp rows at N = 12 are met at every corner.
   * - FL4
     - The pump's crossover at code 7 is 1.39 MHz at ss for N = 16.
     - moderate
     - Pump unit about 74 uA from the same reference; code 6 gives 1.8 MHz at ss.
     - PFD bench code currents at three corners (590 to 596 uA at code 7); the loop bench prints the
       I_cp code; the model bench gives a crossover of 1.50 to 1.84 MHz at N = 16 over tt, ss and ff
       with the pump current measured at the chosen code.
   * - FL5
     - The correction row counts the sigma-delta's dither as wrong code moves.
     - serious
     - Judge the mean code over windows of four cycles.
     - Measurement tests with a dithered rising code and with real wrong moves; row correction: 0 at tt,
       ss and ff (cycles bench, whole run of c5491a3, after five unjudged warm-up cycles).
   * - FL6
     - lock_tt was met on a tail still falling through its window.
     - serious
     - The run lasts 1 us from a 0.3 UI error, and the loop bench prints the worst error of each half of
       the last 20 cycles (``earlier_half_ui``, ``later_half_ui``).
     - Rows lock_tt and lock; ``tests/test_loop_math.py`` for the halves.
   * - FL7
     - The band rows come from inline code that takes band 0 at code 0 as the lowest point.
     - moderate
     - The tuning bench calls the tested functions.
     - Band rows; ``tests/test_benches.py``.
   * - FL8
     - The PFD bench's zero-charge point, the loop benches' error reference, comes from an ideal tail and
       an ideal bias current.
     - serious
     - Pump biased by the bias block, tail held by the ring with its loads, band bank and DAC.
     - PFD bench: 21.9 ps at the 800 MHz tail at tt (22.1 ps from the old bench). Rows lock, correction.
   * - FL9
     - The count row counts the tap buffer that also clocks the divider.
     - moderate
     - Count at lane 0, phase 0.
     - Row count (cycles bench).
   * - FL10
     - The behavioural ring, fb and window drive transistor inputs with no source impedance.
     - moderate
     - A fitted source impedance and edge; the fit with the top netlist's loads.
     - Loop bench: ring_source_ohm 351, 335 and 364 ohm, every fitted rise within 0.08% of the transistor
       rise (printed fit errors), ring fit within 0.05% (loop bench of 106f2bd, signoff sim).
   * - FL11
     - sel never moves forward, so a forward excursion reads backward.
     - serious
     - sel follows the coarse index.
     - ``tests/test_rtl.py`` cases ``follow_forward`` and ``follow_backward`` (Icarus); logic bench case
       forward_excursion (0.35 UI lead read with the right sign, no loss of lock, model). Since the
       integral filter holds on a reading out of the line's reach, that case moves the code by 2 after
       the lead where it asks for more than 2, a listed miss of the logic bench.
   * - FL12
     - The coarse-invalid flag is set after reset and while the ring is stopped.
     - moderate
     - Count it only once the ring has run for 8 REF cycles.
     - ``tests/test_rtl.py`` case ``coarse_flag``; logic bench reset test and standby cases.
   * - FL13
     - Period, target and table are stored unchecked.
     - serious
     - Refuse and flag a set that breaks a rule (see PC4).
     - ``tests/test_rtl.py`` case ``commit``; logic bench case ``register_refusals``; ``tests/test_loop_math.py`` for
       the benches' own check.
   * - FL14
     - The first CI took about 100 minutes and a second one failed on the loop benches' time limits.
     - serious
     - Preset start with no stand-still (logic writes its presets at time zero, the deck holds the logic's
       lines at the preset levels through the operating point), bypass, step cap and tolerances from A/B
       runs, preset block benches side by side, a 24-stage TDC.
     - CPU figures printed by both closed-loop benches; the A/B runs in the design notes. The whole
       ``.ci/run`` of c5491a3 took 29 minutes on eight cores (71 for 73cf220, 104 before): the ff
       settling deck's operating point converges with the PFD held in reset, the loop presets probe three
       bands first, the fine step and ring fit are lighter, the target run shorter and the settling run's
       tolerances from A/B runs. Loop bench 595, 505 and 858 s and cycles bench 548, 428 and 1100 s of CPU
       at tt, ss and ff, inside the plan's 30 and 20 minutes; in the run of 85ca109 (37 minutes, same
       figures) the cycles bench at ff took 1332 s, over its 20 minutes. The post-stop CI of 3dc4038 did not
       finish in 120 minutes: its whole run here took 230 minutes of CPU, and on fewer cores that sets the
       time. Presets shared by the loop and cycles benches, ten judged cycles and band rows without the
       DAC's code deck: the whole run of c2766ea held to two cores took 113 minutes (pending ``ci-time``).
   * - FL15
     - The stopped ring draws 1.52 mA, and the stopped buffers hold floating levels.
     - moderate
     - A foot switch in each ring stage; a phase buffer whose output is low with equal inputs.
     - Ring bench ``standby_current_ua`` (0.010, 0.179 and 0.003 uA). The first crossing buffer read high on
       the stopped ring at ss -40 C and 27 C (ring0 = ring4 = 0 V); its tail is now off when both inputs
       are low, and a scratch DC sweep and the stopped spacing deck at tt, ss, ff and -40, 27, 125 C
       give every phase, lane and tap low. The recovery after standby in the top deck is not run yet
       (pending ``ring-standby-relock``).
   * - FL16
     - The ring ran 20 to 25% slow in the ff cycles run.
     - serious
     - No second mode was found: from eight start states at 600 and 800 MHz the period settles within
       0.031% of the steady ring at every corner. A pump held on by the PFD's power-up DN reproduces
       the slow periods, so the cause is taken to be that start state, which the cycles bench clears.
     - Ring bench start-up cases (``start_period_error_pct``); row count at ff. The cycles run now reads
       the ring's frequency from 60 ns of a prerun with the pump off (the ring leaves its operating
       point 4% fast at tt) and places the pump's zero-charge point from its own target run; the pump's
       first comparison is still unbalanced by about 110 fC (design notes), so the run starts near lock.

Review of the changes after the first loop
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - PC1
     - Leaving standby 20 C away, bang-bang walks 95 to 153 codes, up to 15 us.
     - serious
     - Read the frequency error from the TDC's phase drift and jump the DAC code before bang-bang.
     - Logic bench cases standby_warmer_by_20_c and standby_colder_by_20_c relock in 128 and 133 REF
       cycles (plant at tt, cocotb); row relock from the model bench at each corner: 2.70, 2.86 and 2.72
       us at tt, ss and ff (model; signoff sim runs of the model bench after its CPU work). The fault
       pump_reference_fingers (every pump unit at half its current) moves relock to 3.54 us at tt.
   * - PC2
     - The top band was judged only at ss 125 C.
     - serious
     - Judge it at ss -40 C 1.71 V too, at least 1.1 GHz on the schematic.
     - Tuning bench at ss -40 C 1.71 V (signoff sim with --at, schematic): f_top 935.8 MHz, under the
       1.1 GHz; at ff -40 C 1.89 V with high passives 853.8 MHz. Not met (pending ``top-band-cold``).
   * - PC3
     - The settling run's CPU rate makes a run long enough to settle cost about 90 minutes at ff.
     - serious
     - As FL14.
     - As FL14.
   * - PC4
     - Range checks write by write refuse a valid preset set.
     - serious
     - Period, target and table held aside and checked together on a commit write.
     - ``tests/test_rtl.py`` case ``commit`` with the ff set (P = 54, table 0 7 14 20 27 34 41 48).
   * - PC5
     - K_I at a fixed frequency rises 1.22 to 1.27 times over temperature, so the crossover and DAC step
       drift.
     - moderate
     - Part of the pump and DAC references from the falling reference.
     - Not built yet (pending ``flat-references``).

Review of the corners
---------------------

The design with its logic, model and three corners (19 of 22 rows met on the schematics) was read again as
a PLL design review, with hand arithmetic on the recorded figures and waveforms.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - The top band reaches 899 MHz at full code at ss on the schematic, 935.8 MHz at ss -40 C 1.71 V and
       853.8 MHz at ff -40 C 1.89 V with high passives. A drawn ring at 0.45 to 0.8 of its schematic
       cannot reach 800 MHz from there.
     - serious
     - The band current, not the tail's headroom, limits the top band (at least 148 mV left on every source
       at band 15, full code). Three attempts are recorded: a 1 um stop device and dummies (948.6 MHz at
       ss), larger band and DAC currents on top (1051.0 MHz), and a geometric band ladder behind a
       thermometer decoder (1114.8 MHz at ss, at least 1.1 GHz at every point). None is kept. With the
       second the settling run at ss rested near +70 ps and missed the lock row (0.0565 UI), and the
       third stands on the second.
     - Tuning bench prints the tail and the sources' headroom at band 15, full code; figures of each
       attempt in the design notes. Not met (pending ``top-band-ss``, ``top-band-cold``).
   * - R2-2
     - Relock leaves out the wake: the ring restarts up to 1.7 times fast, the bias filters leave the tail
       1.6% off 1 us after a wake, and the sequencer's 16-cycle drift reading can alias. The bias
       start-up stops with a BSIM4 fatal at ss.
     - serious
     - Relock taken with the wake in it, or the tail kept loaded through standby.
     - Not built yet (pending ``relock-wake``). The bias start-up and its wake from pd now run at tt, ss
       and ff without the fatal (bias_start bench, schematic; design notes). The pump's slow return after
       ``cp_en`` is a further part: with it and the ring's fast restart, the relock from standby fails
       3 us; the model's 2.9 us leaves both out.
   * - R2-3
     - At ff the pump's DN charge falls in two groups about 33 fC apart at like errors, so the correction
       row is decided by charge scatter; the cycles deck's tolerances were never checked on that deck, and
       the judged cycles' error jumps more from cycle to cycle than the pump's charge explains.
     - serious
     - A/B of the cycles decks at a 10 ps step cap and a tenth of the tolerance; starts of both signs.
     - A/B of one main deck at tt (extracted ring): 45 ps cap, a 5 ps time grid over each comparison,
       and a 10 ps cap with a tenth of the tolerance. The cause is the step cap; the grid and the finer
       numerics both take the charge's residual from 5.24 to 0.07 to 0.21 fC rms (design notes, Pump's
       scatter). The grid is in the cycles run on the branch ``ring-extraction`` only, where the tt
       and ss benches count no wrong sign; at ff that bench overran signoff's time-out, and the ff
       main deck rerun with the grid still shows error jumps of up to 35 ps that the charge follows.
       Starts of both signs: not built yet (pending ``correction-scatter-ff``).
   * - R2-4
     - The ramp and relock rows take the band ladder, drift, offsets, spacings and delays from typed-in
       sets; only the DAC step, ring gain and pump unit are measured at the corner, and the DAC is linear.
     - serious
     - Every plant parameter measured by the model bench at its corner, the DAC as a table of carries.
     - Not built yet (pending ``model-plant-typed``).
   * - R2-5
     - The far flag is not in the product: an error past half a ring period in tracking lets the loop
       settle one ring period off with lock asserted and the pump fighting the DAC.
     - serious
     - The far flag is wired into the top netlist and bridged to the logic in every closed-loop deck; the
       PFD bench carries its load on UP and DN. The logic bench's plant flags at a threshold in ring
       periods, and its false-lock and half-period cases run at both ends measured by the far_flag bench
       (0.45 and 0.70 of a period).
     - ``make false-lock``: settling run at tt started 1.28 UI off; lock never high while FB was over half
       a ring period away, first lock at 1.61 us, final error 0.009 UI (schematic blocks, behavioural ring
       and divider). Logic bench cases ``lock_one_period_*_far_low`` and ``_far_high`` (model); the case
       ``loss_on_half_period_lag_far_high`` fails and is listed.

Review of the drawn ring
------------------------

The landed design with its drawn ring (18 of 22 rows met on the schematics, the flow not built) was read
once more as a PLL design review, with the ss settling runs' DAC code, TDC selection and fine count at
every REF edge, and the ring bench on the extraction and on the schematic at ss -40 C 1.71 V.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3-1
     - Nothing sets where the loop rests. Inside one fine step the TDC reading is constant, so the
       integral path creeps on a leftover fraction and the pump holds the phase wherever the code left it
       (ss: +20 ps, or +70 ps with a 1.25 times larger DAC); a preset target was never trimmed, and the
       shifted error was rounded toward minus infinity.
     - serious
     - Within one fine step of the target the integral path steps by the arbiter's sign (1/8 code a
       cycle, register 0x0C), outside it by the error, rounded half away from zero. A preset target is
       trimmed like a captured one. The settled test also asks the halves' means to agree within 1 ps,
       and the settling run prints its rest at the PFD's inputs against the arbiter's zero.
     - RTL bench cases ``rounding`` and ``arbiter``; logic bench cases ``rest_from_leftover_code_*``
       (model, tt, ss and ff, both signs); settling run at every corner (``rest_from_arbiter_ps``);
       the model's quantised run with the arbiter (``limit_cycle``) in the jitter estimate. Not yet
       met: in the whole runs of 26693bf and e3aa1d2 no settling run is at rest at its count limit,
       and tt reads +30.5 ps from the arbiter's zero (pending ``tdc-rest-point``).
   * - R3-2
     - The extraction needs 2.42 mA for 800 MHz at ss and 2.66 mA at ss -40 C 1.71 V, more than the kept
       band bank gives at full code, so band_high fails on the extraction.
     - serious
     - The geometric band ladder behind a thermometer decoder, the DAC's diode at 64 units and the ring's
       stop device at one 1 um finger: the top band reaches at least 1.1 GHz at full code at every point
       on the schematic, and the extraction's 800 MHz currents are 21 to 69% below the ladder's full code.
     - Tuning and dac benches at tt, ss, ss -40 C 1.71 V and ff, both passives crossings, spacing at ss;
       ring bench on the extraction (design notes, Top band's room). On the branch ``ring-extraction``
       the tuning bench on the extraction gives band_high 981.6, 1064.5 and 967.8 MHz at ss, ss -40 C
       1.71 V and the ff high-passives crossing (design notes, Extraction in the loop); the branch is not
       merged (pending ``ring-layout``).
   * - R3-3
     - The drawing turns two stages by 90 degrees, carries 35.7 fF of wire on each phase node, does not
       draw the phase wires to the buffers, and LVS has never passed.
     - serious
     - Redrawn: the four stages by translation only, the latch pair in the middle of each stage, eight
       links of 29.5 um drawn length, each phase on an 11.6 um wire to a pin at the cell's edge; 27 fF of
       wire on each phase node (design notes, Ring redrawn). The schematic loses its Cwire and the
       kosphase benches simulate the extraction: not built yet.
     - ``signoff run signoff/ring.toml``: DRC and pex pass, ring_spacing on the extraction at tt, ss and
       ff; LVS against a scratch copy without the Cwire lines (38 devices, 11 ports). On the branch
       ``ring-extraction`` the ``Cwire`` lines are gone, LVS passes and every kosphase bench simulates the
       extraction, spacing's 30 samples included; correction misses at tt there by one cycle, so it is
       not merged (pending ``ring-layout``, ``ring:lvs:ring``).
   * - R3-4
     - ref_spur is judged with REF at the pump's zero-charge point, not where the loop rests.
     - serious
     - Judge the spur at the rest of the mended loop and at the worse end of its limit cycle.
     - Not built yet; the cycles runs of both signs take it (pending ``spur-at-rest``).

Lesser points of the same review, and where they stand:

* The far flag's threshold lay between 0.45 and 0.70 of a ring period over the corners. It set between
  0.30 and 0.50 at tt, ss, ff and both crossings while the kit cells had no junction areas; with them, a
  0.505 gap leaves it clear at ss and ss -40 C (far_flag bench, pending ``far-flag-junctions``). The logic
  bench's half-period case at the high end, ``loss_on_half_period_lag_far_high``, passes.
* The logic bench row counted a listed case. Listed misses now sit in one file of test inputs with their
  reasons and print as ``listed_failures``; row logic_bench counts every other case and gates again.
* The integral shift was chosen per corner by the benches. Table calibration now sets it from N, P and
  the pump code, and every bench uses the same rule (registers, integral path in tracking).
