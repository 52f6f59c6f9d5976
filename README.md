# kosphase

kosphase is an 800 MHz eight-phase receive clock for a SKY130 serial-link chip. A hybrid PLL locks a
four-stage differential current-fed ring to N times a 50 MHz reference (N = 12 to 16, 600 to 800 MHz)
and buffers its eight phases to four receive lanes. A tri-state PFD drives a charge pump straight into the
ring's tail, which is the proportional path. A two-step TDC reads the ring's own phases at the reference
edge and feeds a digital integral filter, whose 12-bit current DAC drives the same tail; within one fine
step of its target the filter steps by the sign of an arbiter on the PFD's UP and DN, so the loop rests
at the arbiter's zero. A band bank of sixteen geometric bands sets the coarse tail current and a beta
multiplier biases every current source.

```
REF 50 MHz -> ref_buffer -+-> pfd -> cp ------------------------------------------------+
                          |    +-> arbiter (early)                                     v
                          +-> tdc (ring phases + fine line) -> logic -> dac + sigma-delta -> tail -> ring
                                                     logic -> band_bank --------------------^     |
                          8 phase_buffers <-------------------------------------------------------+
                          +-> 32 lane_buffers, 50 fF each      +-> 8 tap buffers -> tdc, divider
FB <- divider /12../16 (TSPC first stage, retimed by phase 0) <---------------------------------+
```

The circuits are hand-written SPICE under `spice/`, one block a file (the TDC, band bank and DAC are
written by the scripts beside them). The logic is SystemVerilog under `rtl/`. The ring is drawn by
`layout/ring.py` (klayout.db), which `make layout` runs into `build/gds/ring.gds`;
`doc/ring_layout.png` is drawn from that GDS by `layout/plot.py`. `doc/` holds the port table
(`blocks.rst`), the registers, the design review and the design notes.

## Results

The table below is written by `doc/results.py` from the last whole `signoff run` of
`signoff/kosphase.toml`. Every row is judged at the corners the specification names (tt 1.8 V 27 C, ss
1.71 V 125 C, ff 1.89 V -40 C). Its figures come from the schematic: transistors with junction areas (estimated for
the kit's standard cells) and estimated wire loads. The drawn ring has its own configuration, `signoff/ring.toml` (DRC, LVS and the
ring_spacing row on its capacitance extraction); the kosphase benches do not simulate that extraction
yet.

<!-- results start -->
| Row | Limit | Worst | Where | Status | Run | Note |
|---|---|---|---|---|---|---|
| band_low | at most 600 | 514.8 MHz | ff | met on the schematic | tuning bench, schematic |  |
| band_high | at least 800 | 1114.7 MHz | ss | met on the schematic | tuning bench, schematic |  |
| band_overlap | at least 1 | 36.971 % | ss | met on the schematic | tuning bench, schematic |  |
| spacing | at most 0.8 | 0.71189 % | ss, 3sigma of 30 samples | met on the schematic | spacing bench: ring and all buffers with lane loads, schematic, 30 mismatch samples |  |
| lock_tt | at most 0.05 | 0.0046524 UI | tt | met on the schematic | settling run: 1 us or more after a 0.3 UI step, until settled, behavioural ring and divider through fitted source impedances, every other block schematic |  |
| lock | at most 0.05 | 0.021206 UI | ff | met on the schematic | settling run: 1 us or more after a 0.3 UI step, until settled, behavioural ring and divider through fitted source impedances, every other block schematic |  |
| count_tt | at most 0 | 0  | tt | met on the schematic | cycles run: 5 warm-up and 10 judged REF cycles started in lock, every block schematic, DAC code, target and zero-charge point from its own runs |  |
| count | at most 0 | 0  | tt | met on the schematic | cycles run: 5 warm-up and 10 judged REF cycles started in lock, every block schematic, DAC code, target and zero-charge point from its own runs |  |
| correction | at most 0 | 0  | tt | met on the schematic | cycles run: 5 warm-up and 10 judged REF cycles started in lock, every block schematic, DAC code, target and zero-charge point from its own runs |  |
| ref_spur | at most -32 | -36.059 dBc | ff | met on the schematic | cycles run: 5 warm-up and 10 judged REF cycles started in lock, every block schematic, DAC code, target and zero-charge point from its own runs |  |
| power | at most 40 | 24.566 mW | tt | met on the schematic | cycles run: 5 warm-up and 10 judged REF cycles started in lock, every block schematic, DAC code, target and zero-charge point from its own runs | leaves out the logic, which the decks run in d_cosim; the power row with the logic is not judged yet (pending logic-power) |
| model_agreement | at most 20 | 11.818 % | tt | met on the schematic | settling run: 1 us or more after a 0.3 UI step, until settled, behavioural ring and divider through fitted source impedances, every other block schematic |  |
| jitter | at most 15 | 9.9993 ps | tt | met on the schematic | model bench: phase-domain model from block benches at the corner (jitter an estimate from device noise and simulated sensitivities; ramps and relock through the logic in cocotb) | at the pump code of a 1.7 MHz crossover, not the one the GAIN state's rule writes |
| jitter_stretch | at most 12 | 9.9993 ps | tt | met on the schematic (stretch) | model bench: phase-domain model from block benches at the corner (jitter an estimate from device noise and simulated sensitivities; ramps and relock through the logic in cocotb) | at the pump code of a 1.7 MHz crossover, not the one the GAIN state's rule writes |
| ramp_phase | at most 0.05 | 0.032909 UI | tt | met on the schematic | model bench: phase-domain model from block benches at the corner (jitter an estimate from device noise and simulated sensitivities; ramps and relock through the logic in cocotb) |  |
| ramp_lock | at most 0 | 0  | tt | met on the schematic | model bench: phase-domain model from block benches at the corner (jitter an estimate from device noise and simulated sensitivities; ramps and relock through the logic in cocotb) |  |
| relock | at most 3 | 2.9 us | tt | met on the schematic | model bench: phase-domain model from block benches at the corner (jitter an estimate from device noise and simulated sensitivities; ramps and relock through the logic in cocotb) | leaves out the transistor ring's fast restart out of standby and the pump's slow return after cp_en; with both in it, the relock from standby fails 3 us, which no bench here runs yet (pending ring-standby-relock, relock-wake) |
| bandwidth | at least 1.6, at most 2.4 | 1.7416 MHz | ss | met on the schematic (stretch) | model bench: phase-domain model from block benches at the corner (jitter an estimate from device noise and simulated sensitivities; ramps and relock through the logic in cocotb) | at the pump code of a 1.7 MHz crossover, not the one the GAIN state's rule writes |
| logic_bench | at most 0 | 0  | tt | met | logic bench: Icarus reset test and cocotb bench around the plant |  |
| logic_cases | at least 6 | 55  | tt | met | logic bench: Icarus reset test and cocotb bench around the plant |  |
| logic_reset | at most 0 | 0  | tt | met | logic bench: Icarus reset test and cocotb bench around the plant |  |
| flow_setup | at least 0 | 0.5334 ns | tt | met | logic flow |  |
| flow_hold | at least 0 | 0.1306 ns | tt | met | logic flow |  |
| flow_route | at most 0 | 0  | tt | met | logic flow |  |
<!-- results stop -->

The table was written by `doc/results.py` from signoff's own table of the last whole run made here:
`.ci/run` in a clean clone of commit 1fbb2e7 beside the project, with an empty HOME on this machine's
eight cores, nothing else running. It passed in 7053 s (118 minutes, over the 60-minute budget and two minutes inside the CI's 120; pending
`ci-time`): kosphase `SIGNOFF PASS` with every row met at every corner and the three faults caught, the
ring's configuration `SIGNOFF OPEN` on LVS (listed). It is the first whole run with the kit's standard
cells given estimated junction areas (design notes, Junction areas of the kit cells), so the closed-loop
figures differ from the runs before. The loop bench at ff, the longest serial chain, ended 89 minutes
after it started, inside its 95.

Every figure in the table is from the schematic; the kosphase benches do not simulate the ring's
extraction yet. Rows not met, and parts not built, are listed with their reasons in `signoff/pending`,
which CI prints. `doc/tuning_tt.png`, `doc/lock_tt.png` and `doc/phase_noise.png` are drawn from the
tt benches of the whole run of e3aa1d2 (by `doc/plots.py` and `doc/plot_phase_noise.py`), all on the
schematic. The phase-noise plot is an estimate from device noise and simulated sensitivities at N = 16
(6.54 ps rms, 10 kHz to 25 MHz); the jitter row adds the arbiter's limit cycle as a source of its own,
7.61 ps at N = 16 and 10.0 ps at N = 12 (model bench). CPU of each closed-loop bench in the run of
1fbb2e7 (tt, ss, ff): loop 4817, 4295 and 8605 s, cycles 2479, 2653 and 5099 s.

How each closed-loop figure is made:

- The **settling run** (loop bench) has a behavioural ring and divider, fitted by the same script to the
  transistor ring and divider benches at that corner, with the top netlist's loads. These two are the
  only stand-ins, and they drive the transistor blocks through source resistances and edges fitted to the
  transistor outputs (351, 335 and 364 ohm for the ring's phases at tt, ss and ff, every fitted rise
  within 0.08%; loop bench of the whole run of 85ca109, schematic). Every other block is on transistors and the logic runs in Icarus through ngspice's
  d_cosim. It starts in tracking from preset codes with a 0.3 UI phase error. It runs the model
  comparison's microsecond from the step and then goes on five reference cycles at a time, to at most 55
  cycles (1.12 us), until it has settled: the worst error of the later 10 of its last 20 cycles no more
  than 1 ps above that of the earlier 10 and no more than 0.01 UI below it, and the two halves' mean
  errors within 1 ps of each other (`settled`, `settle_stop_ns`). It prints where the loop rests,
  read as DN's rise less UP's over the last 10 cycles, against the arbiter's and the pump's zeros that
  the PFD bench's deck measures at the same band, code and pump code, beside the target and settling
  runs (`rest_from_arbiter_ps`, `rest_from_pump_zero_ps`).
  The lock rows take the worst error of the last 20 reference cycles; the bench also
  prints the worst of each half of those cycles, and `step_mismatch_pct`,
  the phase-domain model's response to the same step against the run's, with the pump current that the
  PFD bench's charge sweep measures at the corner.
- The **cycles run** has every block on transistors with all 32 lane loads and the logic in d_cosim. A
  first 100 ns prerun with the pump off reads the ring's settled frequency and corrects the DAC code.
  The divider starts from its run synchroniser cleared, as run starts it, and each run after the prerun
  is timed by a deck with its own presets and no REF edge, up to its first FB edge. A target run of ten cycles with REF near the pump's
  zero-charge point gives, from its last five, the pump's zero-charge point in the whole deck, the TDC
  target and the DAC code that carries the pump's mean current, as the integral path does in lock. The
  main run then starts there with REF 40 ps ahead; its first five cycles are a warm-up that is not judged
  and the next ten, the specification's ten reference cycles, are. The warm-up is there because the
  logic's lines sit at zero for about 150 ps from time zero, until d_cosim's first output event, and the
  pump's replica takes about five cycles to recover (design notes). It counts ring cycles at lane 0.
- Both runs start from their presets with no standing ring: the logic writes its presets at time zero,
  the deck holds the logic's lines at the preset levels and the PFD in reset through ngspice's operating
  point, so the bias lines of the pump, DAC and band bank start settled, and the cycles run's tail starts
  at the ring bench's voltage for 800 MHz. d_cosim's outputs are zero until its first output event,
  100 ps in, so in the settling run the lines that start high pass through an OR with a hold line that
  is high for the first 300 ps. The cycles run does not hold them yet: with the hold its run at ff
  counted a wrong sign (design notes, pending `correction-scatter-ff`).
- Presets (band, DAC code, table, target, I_cp code) come from block benches run by the same
  script at the same corner, side by side; the integral shift is the one the logic's calibration would
  write for that N, period and I_cp code (`doc/registers.rst`). Period, table and target carry the logic's four fraction bits;
  the settling run's target is read at the zero-charge point from a run whose held ring phase walks
  across three fine steps. The loop and cycles benches of one run share these presets: the first to
  start runs them in a folder beside both (`spec/presets`), named by a digest of the corner, its model
  header, every block's circuit as the decks include it and the benches' code, and the other waits and
  reads them. They come in two steps: the block benches, then the PFD's zero-charge deck and the fitted
  code, beside which the cycles bench's first prerun and the loop bench's edge fit already run.
- ngspice lowers its truncation tolerance from 7 to 1 for a whole deck once it holds an XSPICE device;
  both runs set it back to 7 (`set xtrtol=7`), with a 45 ps step cap and device bypass off. The settling
  run starts its operating point from every node's value in an operating point of the same deck, run
  beside the target run, which saves gmin stepping at ff (at tt the node set fails and gmin stepping
  follows as before). The settling
  run's tolerances (chgtol 1e-12, vntol 1e-5, abstol 1e-11, reltol 2e-3) and the cycles run's (chgtol
  1e-13) were chosen by A/B runs against a deck at a twentieth or a tenth of the relative tolerance
  (design notes).

Other benches:

- The **model bench** (`benches/phase_model.py`) measures the ring, tail, pump, DAC, TDC, bias and
  reference buffer at its corner and prints the phase-domain model's crossover, phase margin, bandwidth
  and jitter by source. Jitter and phase noise are estimates from device noise (`.noise`) and simulated
  sensitivities (charge kicks), never from a noisy transient. `doc/phase_noise.png` draws them. It then
  runs the temperature ramps and the relock from standby through the logic in cocotb around the plant.
- The **logic bench** runs the Icarus reset test and a self-checking cocotb bench that closes the loop
  around the phase-domain plant (`model/plant.py`), one REF cycle at a time, through the RTL itself.
- The **flow bench** (`benches/flow.py`) takes the logic through the kit's stock OpenROAD flow
  (`flow/run.sh`, sky130hd) and prints the worst setup and hold slack at the slow and fast cell
  libraries with a 5% derate, the router's violations, and the unknown outputs of the logic bench's reset
  test run on the routed netlist with the kit's cell models (design notes, Logic flow).
- The **spacing bench** runs the ring, phase buffers and lane buffers with their loads, 30 mismatch
  samples a corner.
- The **tuning bench** runs both ends of every band (the band rows). The **dac bench**
  (`benches/tuning.py --dac`) runs the same and then the DAC's gain, carries and span and the ring's
  drift over temperature at fixed codes; no row of the specification uses it, so the whole run leaves it
  out, and `make crossings` and `make loop` run it.
- The **far_flag bench** runs the PFD far flag's circuit with the real PFD over REF-to-FB gaps of both
  signs. The flag sits in the top netlist on the PFD's UP and DN and the tap lines, and the closed-loop
  decks bridge it to the logic like the other analog outputs. The **false_lock bench**
  (`benches/loop.py --false-lock`, `make false-lock`) is the settling run at tt started one ring period
  plus 0.3 UI from lock: lock must never assert while FB is more than half a ring period from REF, and the
  loop must end on the right edge. No row uses it, so the whole run leaves it out.
- The **bias_start bench** (`benches/bias_start.py`) runs the bias block into the band bank, DAC and pump
  from a supply ramp and from power-down, the tail loaded with the ring bench's tail at 800 MHz, and prints
  the tail current's settling to 0.1% and the standby current. No row uses it; one corner takes about 2 minutes
  (`signoff sim signoff/kosphase.toml bias_start --corner ss`).
- Four faults (`tests/faults/`) are planted by `signoff` in copies: a sequencer register left out of
  its reset (row logic_reset), band switches driven by the wrong polarity (row band_low), the charge
  pump's reference diode drawn with eight fingers, so every pump unit carries half its current (row
  relock), and in the ring's layout a via3 without its met4 pad (DRC of `signoff/ring.toml`). A unit test applies each patch with `patch --dry-run`, so a patch that no longer fits the
  product fails before the whole run.

## Commands

    make test       # what CI runs: unit tests, the whole signoff run, then the pending list
    make loop       # dac, loop and cycles benches at tt, then doc/tuning_tt.png and doc/lock_tt.png
    make false-lock # settling run at tt started one ring period plus 0.3 UI from lock
    make crossings  # each block's bench once at the crossings of the specification's ranges (doc/crossings.rst)
    make layout     # the ring's GDS into build/gds (make signoff builds it first)
    make flow       # the logic through OpenROAD into build/flow, with the flow bench's figures

`make test` took 105 minutes on eight cores in the last whole run (4af2a84) and passed, over its 60-minute budget. One bench at one corner:
`signoff sim signoff/kosphase.toml loop --corner tt`.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Yosys, Python 3 with NumPy, SciPy,
matplotlib, pytest and cocotb 2.1.0, KLayout with its Python module, Magic and Netgen for the drawn
ring, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` for the logic, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on
the machine. Verilator 5.036 or later (5.046 here) runs the model bench's ramps where it is installed, and
Icarus otherwise: the records are the same, but Icarus steps the ramps at about 4,400 REF cycles a second
against 20,700 (model bench at tt), about 400 s more CPU a corner, over its budget of 10 minutes. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `signoff/kosphase.toml`
ended `SIGNOFF PASS` in the runs of e3aa1d2, a116ea9 and 4af2a84, on the ring's schematic, since the
kosphase benches do not simulate its extraction yet;
`signoff/ring.toml` ends `SIGNOFF OPEN` on LVS; the project's own
open items in `signoff/pending` (keys without a colon) are not judged by `signoff`.
