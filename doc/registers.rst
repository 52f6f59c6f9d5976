Registers
=========

The logic (``rtl/regs.sv``) has an 8-bit address, 16-bit write data and a write enable. A write takes effect
on REF's falling edge while the write enable is high; read data is combinational from the address. Bits
not listed read as zero and are ignored on writes.

========  ==================  =======  =========  ==================================================================
Address   Field               Bits     Reset      Meaning
========  ==================  =======  =========  ==================================================================
0x00      enable              0        0          Runs the loop: releases the divider (``run``) on the next REF edge,
                                                  enables the charge pump outside idle, lets the integral path move.
0x00      icp                 3:1      4          Charge-pump current code, to ``icp0..icp2``.
0x00      integral shift      7:4      6          Tracking gain: the accumulator falls by error x 256 >> shift
                                                  (1/256 code units) each REF cycle.
0x00      bang-bang shift     11:8     4          Bang-bang step: 256 >> shift (1/256 code units) each REF cycle.
0x01      N                   4:0      16         Divide ratio, 12..16; ``n0..n3`` carry N - 1. Any other value,
                                                  or any bit above 4 set, is refused and sets status bit 0.
0x02      state (mode)        1:0      0          Sequencer state: 0 idle (integral path holds), 1 bang-bang on
                                                  ``early``, 2 tracking on the TDC error. 3 is refused and sets
                                                  status bit 1. Writing it is the state preset.
0x03      band                3:0      8          Band preset, to ``band0..band3``.
0x04      DAC code            11:0     2048       Write: loads the accumulator's integer part and clears its
                                                  fraction. Read: the code now driving the DAC.
0x05      period              15:0     40         Ring period P in fine steps (sum of the eight spacings). Held
                                                  until a commit (0x09); reads the period in use.
0x06      target              15:0     0          Reading at lock, in fine steps, below P. Held until a commit;
                                                  reads the target in use.
0x07      status (read)       0        0          N refused (sticky).
0x07      status (read)       1        0          State refused (sticky).
0x07      status (read)       2        0          Coarse code invalid, no single 1-to-0 step (sticky). Counted
                                                  only while ``run`` is high and has been for 8 REF cycles.
0x07      status (read)       3        0          Lock: error within 2 fine steps for 32 cycles in tracking.
0x07      status (read)       4        0          ``run``.
0x07      status (read)       5        0          ``fb_slow`` after its two-flop synchroniser.
0x07      status (read)       6        0          Set refused: a commit found the held set out of range (sticky).
0x07      status (read)       10:8     0          ``sel`` now on the fine line's selector.
0x07      status (write)      any      \-         Any write clears the four sticky flags and the reasons at 0x09.
0x08      error (read)        15:0     0          Last wrapped phase error, signed, fine steps.
0x09      commit (write)      0        \-         1 checks the held period, target and table together and takes
                                                  them as a set, or refuses them as a set and sets status bit 6.
                                                  A write with bit 0 clear does nothing.
0x09      reasons (read)      3:0      0          Why the last refused commit was refused: bit 0 target at or
                                                  above P, bit 1 table not strictly increasing, bit 2 a table
                                                  entry at or above P, bit 3 P outside 25..96. Cleared with the
                                                  status flags.
0x10-17   LUT[0..7]           15:0     5 x k      Table: LUT[k] is the sum of the spacings below phase k, in fine
                                                  steps, so LUT[0] = 0 (not checked). Held until a commit; reads
                                                  the table in use.
========  ==================  =======  =========  ==================================================================

The error is (LUT[sel] + fine count - target) wrapped into [-P/2, P/2); a positive error means the
ring's phase is ahead, so tracking lowers the DAC code. The fine line has 24 stages (``FINE_STAGES`` of
``tdc_decode``, ``regs`` and ``kosphase_ctrl``), so the fine count runs 0 to 24.

sel follows the coarse index k: it holds while (k - sel) mod 8 is 1 or 2, and otherwise becomes k - 1.
It changes on REF's falling edge, half a REF cycle before the next sample, and a reading uses the sel of
its own sample. An invalid coarse code leaves k and sel as they were.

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
* sel holds while k is one or two phases past it, so the line must hold two spacings, P / 4 steps:
  P at most 4 x 24 = 96. That leaves room above 84 for a step down to 17.4 ps at 600 MHz.

Examples: at ff, P = 54 with the table 0 7 14 20 27 34 41 48 is taken over the reset table (40,
0 5 10 ... 35), written table first, the order that a check at each write refused; P = 40 with target
1000 is refused (reasons 0101: target and the
entries 41 and 48 at or above P), and the set in use stays.

Preset order
------------

A bench that starts in a preset state writes, in this order:

========  ==========================================================
Address   Write
========  ==========================================================
0x01      N
0x03      band
0x05      period P
0x06      target
0x10-17   LUT[0] to LUT[7]
0x09      1: commit period, target and table
0x04      DAC code
0x02      state
0x00      control, with enable last
========  ==========================================================

The writes to 0x05, 0x06 and 0x10 to 0x17 may come in any order among themselves; the commit must follow
all of them and come before the state and control writes, so tracking never runs on half a set. A bench
cannot see status bit 6 through the co-simulation's outputs, so it checks its own set against the rules
above before it writes, and fails if the set breaks one.
