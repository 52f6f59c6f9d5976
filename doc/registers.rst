Registers
=========

The logic (``rtl/regs.sv``) has an 8-bit address, 16-bit write data and a write enable. A write takes effect
on REF's falling edge while the write enable is high; read data is combinational from the address. Bits
not listed read as zero and are ignored on writes.

========  ==================  =======  =========  ==================================================================
Address   Field               Bits     Reset      Meaning
========  ==================  =======  =========  ==================================================================
0x00      enable              0        0          Runs the loop: releases the divider (``run``) on the next REF edge,
                                                  lets the sequencer advance and the integral path move.
0x00      icp                 3:1      4          Charge-pump current code, to ``icp0..icp2``. The GAIN state
                                                  overwrites it with the code it chose.
0x00      integral shift      7:4      6          Tracking gain: outside one fine step of the target the
                                                  accumulator falls by error x 256 >> shift (1/256 code units,
                                                  error in whole fine steps, rounded half away from zero) each
                                                  REF cycle. Table calibration overwrites it (see below).
0x00      bang-bang shift     11:8     4          Smallest bang-bang step: 256 >> shift (1/256 code units).
0x00      standby             12       0          Stops the ring, pump and divider (``standby`` high, ``run`` and
                                                  ``cp_en`` low) and keeps every code. Clearing it relocks.
0x00      start               13       \-         Write 1: cold start (bias wait, band search, gain, acquisition,
                                                  re-centering, calibration, capture, tracking). Reads 0.
0x00      calibrate           14       \-         Write 1 in tracking: table calibration, acquisition and target
                                                  capture, then tracking. Reads 0.
0x00      (reserved)          15       0          A write with bit 15 set is refused whole and sets 0x0A bit 2.
0x01      N                   4:0      16         Divide ratio, 12..16; ``n0..n3`` carry N - 1. Any other value,
                                                  or any bit above 4 set, is refused and sets status bit 0.
0x02      state               3:0      0          Write (preset): 0 idle, 1 bang-bang on ``early``, 2 tracking on
                                                  the TDC error; 3 or more is refused and sets status bit 1. A
                                                  preset of 1 or 2 sets codes-valid; a preset of bang-bang stays
                                                  in bang-bang. Read: the sequencer's state (table below).
0x03      band                3:0      8          Band preset, to ``band0..band3``; also set by band search and
                                                  re-centering. A write with bits above 3 is refused (0x0A bit 0).
0x04      DAC code            11:0     2048       Write: loads the accumulator's integer part and clears its
                                                  fraction; bits above 11 refuse the write (0x0A bit 1). Read: the
                                                  code now driving the DAC.
0x05      period              15:0     40         Ring period P in whole fine steps. Held until a commit (0x09);
                                                  reads the whole steps of the period in use.
0x06      target              15:0     0          Reading at lock, whole fine steps, below P. Held until a commit;
                                                  reads the whole steps of the target in use.
0x07      status (read)       0        0          N refused (sticky).
0x07      status (read)       1        0          State refused (sticky).
0x07      status (read)       2        0          Coarse code invalid, no single 1-to-0 step (sticky). Counted
                                                  only while ``run`` is high and has been for 8 REF cycles.
0x07      status (read)       3        0          Lock: error within 2 fine steps for 32 cycles in tracking, with
                                                  the PFD's far flag low.
0x07      status (read)       4        0          ``run``.
0x07      status (read)       5        0          ``fb_slow`` after its two-flop synchroniser.
0x07      status (read)       6        0          Set refused: a commit found the held set out of range (sticky).
0x07      status (read)       7        0          Loss of lock (sticky), as 0x0A bit 3.
0x07      status (read)       10:8     0          ``sel`` now on the fine line's selector.
0x07      status (read)       11       0          Calibration failed (sticky), as 0x0A bit 4.
0x07      status (read)       12       0          Band search failed (sticky), as 0x0A bit 5.
0x07      status (read)       13       0          Codes valid.
0x07      status (read)       14       0          PFD far flag, as captured.
0x07      status (read)       15       0          In standby.
0x07      status (write)      any      \-         Any write clears every sticky flag here and at 0x0A, and the
                                                  reasons at 0x09.
0x08      error (read)        15:0     0          Last wrapped phase error, signed, whole fine steps (floor).
0x09      commit (write)      0        \-         1 checks the held period, target and table together and takes
                                                  them as a set, or refuses them as a set and sets status bit 6.
                                                  A write with bit 0 clear does nothing.
0x09      reasons (read)      3:0      0          Why the last refused commit was refused: bit 0 target at or
                                                  above P, bit 1 table not strictly increasing, bit 2 a table
                                                  entry at or above P, bit 3 P outside 25..96. Cleared with the
                                                  status flags.
0x0A      flags (read)        2:0      0          Band, DAC code and control writes refused (sticky).
0x0A      flags (read)        3        0          Loss of lock in tracking (sticky).
0x0A      flags (read)        4        0          Table calibration failed (sticky).
0x0A      flags (read)        5        0          Band search failed: the chosen band's count is more than a
                                                  quarter from the goal (sticky).
0x0A      flags (read)        6        0          Gain measurement failed: the two counts differ by under 8
                                                  (sticky).
0x0A      flags (read)        7        0          A wait ran out: acquisition, capture or the relock drift
                                                  reading (sticky).
0x0A      flags (read)        8        0          Codes valid: set by calibration with capture, or by a preset of
                                                  state 1 or 2; cleared by a cold start or a calibration request.
0x0A      flags (read)        9        0          PFD far flag, as captured.
0x0A      flags (read)        10       0          In standby.
0x0A      flags (read)        11       0          In the failed state.
0x0A      flags (read)        15:12    0          Why the last calibration failed: bit 12 no drift of 8 to 16
                                                  cycles a phase found, bit 13 a spacing reached the end of the
                                                  line, bit 14 period out of range or a phase never seen, bit 15
                                                  revolutions not complete in time.
0x0A      flags (write)       any      \-         Clears the sticky flags, as a write to 0x07 does.
0x0B      gain count          9:0      0          fb_slow count at code 3072 less that at 1024, over 1024 REF
                                                  cycles each (GAIN state). Write: preset, for a relock from
                                                  presets.
0x0C      arbiter shift       3:0      3          Step near the target: within one fine step of the target (error
                                                  of 16 sixteenths or less either way) the accumulator moves by
                                                  256 >> shift (1/256 code units) each REF cycle, up when the
                                                  arbiter saw UP first and down otherwise.
0x0D      period, fine        13:0     640        P with four fraction bits (1/16 step). Held until a commit.
0x0E      target, fine        13:0     0          Target with four fraction bits. Held until a commit.
0x10-17   LUT[0..7]           15:0     5 x k      Table in whole fine steps: LUT[k] is the sum of the spacings below
                                                  phase k, so LUT[0] = 0 (not checked). Held until a commit; reads
                                                  the whole steps of the table in use.
0x18-1F   LUT[0..7], fine     13:0     80 x k     The same entries with four fraction bits.
========  ==================  =======  =========  ==================================================================

Period, target and table are kept with four fraction bits. A write to 0x05, 0x06 or 0x10 to 0x17 gives
whole steps (the fraction bits cleared); a write to 0x0D, 0x0E or 0x18 to 0x1F gives all of them.
Calibration and target capture write the set in use directly, with its fraction bits.

The error is (LUT[sel] + fine count - target) wrapped into [-P/2, P/2), with four fraction bits; a
positive error means the ring's phase is ahead, so tracking lowers the DAC code. The fine line has 24 stages (``FINE_STAGES`` of
``tdc_decode``, ``regs`` and ``kosphase_ctrl``), so the fine count runs 0 to 24.

sel follows the coarse index k: it holds while (k - sel) mod 8 is 1 or 2, and otherwise becomes k - 1.
During table calibration it is the even phase below k instead.
It changes on REF's falling edge, half a REF cycle before the next sample, and a reading uses the sel of
its own sample. An invalid coarse code leaves k and sel as they were. In tracking, a reading taken with k
outside sel's reach (not one or two phases past it, or two past with a full line) measured the wrong edge,
and the integral filter holds for that cycle; the lock detector and the relock's drift measurement take it
as before. Standby holds the DAC code; a write to the DAC register still loads.

Period, target and table
------------------------

Writes to 0x05, 0x06 and 0x10 to 0x17 go to held copies, all 16 bits of them, and change nothing in use.
A write of 1 to 0x09 checks the held set and, on the same REF edge, either takes all ten values or none.
A refused set stays held, so mending the value at fault and committing again is enough. The checks:

* target below P;
* LUT[0] < LUT[1] < ... < LUT[7], and every entry below P;
* P from 25 to 96 fine steps.

Why those bounds on P:

* The ring runs 600 to 800 MHz (1250 to 1667 ps) and the fine step is about 20 to 50 ps over the corners
  (23.0, 29.5 and 39.1 ps at ff, tt and ss, TDC bench, schematic), so a calibrated P lies between
  1250 / 50 = 25 and 1667 / 20 = 84.
* 25 is also above the line's 24 stages, so LUT[sel] + fine count, both below P, wraps with one subtraction.
* sel holds while k is one or two phases past it (it moves to k - 1 once a reading two phases past it
  fills the line), so the line must hold two spacings, P / 4 steps:
  P at most 4 x 24 = 96. That leaves room above 84 for a step down to 17.4 ps at 600 MHz.

Examples: at ff, P = 54 with the table 0 7 14 20 27 34 41 48 is taken over the reset table (40,
0 5 10 ... 35), written table first, the order that a check at each write refused; P = 40 with target
1000 is refused (reasons 0101: target and the
entries 41 and 48 at or above P), and the set in use stays.

Preset order
------------

The closed-loop benches start in tracking from presets, written in this order:

========  ==========================================================
Address   Write
========  ==========================================================
0x02      state 2 (tracking), which also sets codes-valid
0x00      control: enable, I_cp code, integral and bang-bang shifts
0x01      N
0x03      band
0x05      period P
0x06      target
0x10-17   LUT[0] to LUT[7]
0x09      1: commit period, target and table
0x04      DAC code, last
========  ==========================================================

The writes to 0x05, 0x06 and 0x10 to 0x17 may come in any order among themselves; the commit must follow
all of them. The DAC code comes last, so it loads over whatever the tracking steps between the writes did
on inputs at rest. A bench cannot see status bit 6 through the co-simulation's outputs, so it checks its
own set against the rules above before it writes, and fails if the set breaks one. Loss of lock counts
only valid coarse codes, so the preset writes on inputs at rest cannot end tracking.

Sequencer states
----------------

=====  ===========  ===========================================================================================
State  Name         What it does, and how it ends
=====  ===========  ===========================================================================================
0      idle         Holds every code; pump off. A start write goes to bias.
4      bias         Waits 5000 REF cycles (100 us) for the bias lines, whose filters settle to 0.1% in
                    79 us at tt, then band search.
5      search       DAC at mid code (2048), pump off. fb_slow is counted over 1024 REF cycles for each of four
                    band bits, a band whose count is at or below 256 (FB at REF) keeping its bit, then once more
                    at the band chosen. Fails (flag, state 13) when that count is more than a quarter off 256.
6      gain         Pump off. fb_slow counts at codes 1024 and 3072 give the ring's gain over N; the I_cp code
                    is the nearest to 378 / (count difference) units (code + 1). At the design ratio of pump
                    unit to DAC unit (240 LSBs), f_c = K_I I_cp / (2 pi N) then gives
                    378 x 240 f_ref / (2 pi x 256 x 2048) = 1.38 MHz before rounding, whatever the ring's
                    gain; 1.7 MHz would need about 467. Fails when the counts differ by under 8.
1      bang-bang    Pump on; the DAC code steps on ``early``. The step starts at 8 codes (2 codes after a loss
                    or a relock), halves at each reversal of ``early`` down to the register's step, and stays at
                    2 codes or more while the far flag is up. It ends after 16 reversals at the smallest step
                    (2 reversals at any step before tracking) with the far flag low. After 8191 cycles it flags
                    a timeout and goes to band search if the code is at an end, else to state 13.
7      re-centre    While the code is more than 256 codes from mid, steps the band toward it, sets mid code and
                    acquires again. Ends when the code is within 256 codes, at an end band, or when the direction
                    reverses; then it keeps the band whose code was nearer mid.
8      calibrate    Pump off. Table calibration (below), then the code it started from, then bang-bang.
9      capture      Bang-bang goes on; the target is the first reading plus the mean of 64 wrapped differences
                    from it, modulo P. Sets codes-valid. Flags a timeout after 255 cycles without 65 readings.
2      tracking     Pump on; the integral path follows the TDC error. The arbiter moves the target, captured or
                    preset, by 1/16 step for every 64 net votes. A loss (error beyond 0.4 P for 4 valid readings, the far flag, or,
                    when entered from acquisition, a 256-cycle fb_slow count outside 62..66) sets the loss flag
                    and goes to bang-bang, or to band search when the code is within 8 of an end.
10     standby      ``standby`` high, ``run`` and ``cp_en`` low, codes kept. Leaving it: wake if codes are valid,
                    else idle.
11     wake         Divider released; 5 cycles for the ring to start, then drift.
12     drift        Pump off. The wrapped drift of 16 readings gives the ring's frequency error; the code jumps
                    by it over the DAC gain from the gain count, then bang-bang from 2 codes a cycle. Without a
                    gain count there is no jump.
13     failed       Pump off, codes held; left only by a start or a state preset.
=====  ===========  ===========================================================================================

Table calibration
-----------------

With the pump off, calibration sets the DAC a few codes above the code it started from, so that the coarse
index advances one phase every 8 to 16 REF cycles. It steps the code down when the index moves faster and up
when it moves slower, stalls or runs backward (counting net phases, so that noise at a boundary cancels),
doubling the step until the drift has been seen on both sides and halving it after that, for at most 24
tries. It then counts REF cycles at each coarse index over 16 whole revolutions, each ended where the index
steps from 7 to 0 after having reached 4. Through calibration sel sits on the even phase below the index
(at or below it in a second measurement, see below), so odd indices read one phase past sel and even
indices two, whatever noise does at a boundary.

The mean fine count at each index leaves out the first two samples after each index change, since sel
follows two samples late; each index takes the class (one or two phases past sel) of most of its samples.
The mean two phases past less the mean one phase past, for each pair of indices that share a sel, is half
the two spacings that the pair covers, with the line's insertion delay and floor bias cancelled, and the
four pairs sum to P / 2. When a sample two phases past sel runs off the line (600 MHz, and up to 750 MHz
at ff), the measurement starts again with sel on the even phase at or below the index, so the classes sit
zero and one phase past sel and the same sum gives P / 2. Only if a reading on sel's own index then falls
before the line does it go back to sel below the index, where both means take only the third and fourth
samples of each index visit; each difference is then the pair's first spacing, and P is those spacings
over their share of the cycles. Calibration fails, bit 13, if those run off the line too. Each LUT[k] is P times the share of cycles at the
indices below k, with four fraction bits. Calibration fails, and says why at 0x0A, when no drift is found,
when a spacing reaches the end of the line, when P is outside 25 to 96 steps, an index is never seen or the
classes do not alternate, or when the revolutions take over 4000 cycles.

Integral path in tracking
-------------------------

Inside one fine step the TDC's reading does not change, so an error taken from it cannot say where the
loop rests. There the integral path steps by the arbiter's sign, 1/8 code a cycle at reset, and the loop
rests at the arbiter's zero, a few ps from the pump's zero-charge point, with a small limit cycle.
Outside it the path moves by the error. The target, captured or preset, follows the arbiter by 1/16 step
for each 64 net votes, so it stays centred on the rest.

Table calibration sets the integral shift once the table is taken. The integral zero goes as
N P / ((icp + 1) 2^shift), with P the period in fine steps, because the pump unit and the DAC LSB come from
one reference (a unit is 240 LSBs). The shift written is the largest j from 1 to 15 with
N x P (with its four fraction bits) >= (icp + 1) x 73 x 2^j, or 0, which puts the zero within a factor of
sqrt 2 of an eighth of a 1.7 MHz crossover. A write to 0x00 after calibration replaces it, so software that
sets standby rewrites the field it read. The closed-loop benches and the model use the same rule
(``model/loop.py``, ``calibrated_shift``) for their presets.
