#!/usr/bin/env python3
"""Reference cycles with every block on transistors and lane loads, the logic in d_cosim, started in lock:
five warm-up cycles, then twelve judged."""

import sys

import numpy

import closed_loop
import loop
import measure
import run_slots
import spice

# The logic's lines sit at zero for about 150 ps from the start, until d_cosim's first output event and
# its bridges' edges: cp_en and icp low park the pump's gate lines, the follower's bias sags with the sink
# gate line, and the replica stands 0.1 V (ss) to 0.34 V (ff) above the tail at the first comparison. The
# first comparisons then carry extra charge, +93, +31, +12, +5, +2 and +1 fC in a scratch run at ss, which
# decays with the gate lines (design notes). The warm-up cycles run the loop closed and are not judged.
WARM_UP_CYCLES = 5
# the specification's ten reference cycles
JUDGED_CYCLES = 10
REFERENCE_CYCLES = WARM_UP_CYCLES + JUDGED_CYCLES
START_ERROR = 40e-12
DEAD_BAND = 5e-12
# the ring leaves its operating point 4% fast (834 MHz over its first 5 ns at tt), so the preruns run with the
# pump off and read the frequency well after that
PRERUN_STOP = 100e-9
START_WINDOW = (60e-9, 98e-9)
# the timing preruns end after the first FB edge, which comes about N + 3 ring cycles in
FEEDBACK_STOP = 34e-9
# a REF edge at least half a period and the start error's room into the run, for its charge window
EARLIEST_REFERENCE = 10e-9 + 1e-9
TARGET_CYCLES = WARM_UP_CYCLES + 5
# integral shift of the target run: its integral path moves the code by less than a step in the run
TARGET_SHIFT = 15
SPUR_CYCLES = 8
BLOCKS = ["bias", "band_bank", "dac", "cp", "pfd", "arbiter", "ring", "phase_buffer", "lane_buffer", "divider", "tdc",
          "ref_buffer", "far_flag"]
UP_SWITCH = "@m.xtop.xpump.xup_switch.msky130_fd_pr__pfet_01v8[id]"
DOWN_SWITCH = "@m.xtop.xpump.xdown_switch.msky130_fd_pr__nfet_01v8[id]"
REPLICA = "v(xtop.xpump.replica)"
# the replica is read this long before each REF edge, out of the pump's pulses
REPLICA_LEAD = 1e-9


def pump_current(up_switch, down_switch):
    """Current into the tail from the pump's switches, from ngspice's drain currents.

    ngspice gives a MOSFET's id positive in its normal direction: out of a PMOS drain, into an NMOS drain.
    Both switches have their drain on the tail, so UP adds its id and DN takes its id away.
    """
    return numpy.asarray(up_switch, dtype=float) - numpy.asarray(down_switch, dtype=float)


def start_frequency(table, vdd):
    """The ring's frequency at tap0 over START_WINDOW of a prerun."""
    taps = measure.crossings(table["time"], table["v(xtop.tap0)"], vdd / 2)
    taps = taps[(taps >= START_WINDOW[0]) & (taps <= START_WINDOW[1])]
    if taps.size < 3:
        raise spice.SimulationError("tap0 has %d edges from %g to %g s" % ((taps.size,) + START_WINDOW))
    return (taps.size - 1) / (taps[-1] - taps[0])


def first_usable_feedback(feedback, lead, earliest=EARLIEST_REFERENCE):
    """The first FB edge whose REF edge, lead ahead of it, comes at least earliest into the run.

    A REF edge within a few ns of the start has no whole charge window before it."""
    feedback = numpy.asarray(feedback, dtype=float)
    usable = feedback[feedback - lead >= earliest]
    if usable.size < 1:
        raise spice.SimulationError("no FB edge leaves REF %g s into the run: %s" % (earliest, feedback))
    return float(usable[0])


def in_situ_zero(errors, charges, slope):
    """Error (s) at which the pump's net charge is zero in this deck, from errors[k] and the net charge of
    the comparison at edge k, with the pump's slope (A) from the PFD bench: the mean error less the mean
    charge over the slope."""
    errors = numpy.asarray(errors, dtype=float)
    charges = numpy.asarray(charges, dtype=float)
    if errors.size < 2 or errors.shape != charges.shape or not numpy.all(numpy.isfinite(errors + charges)):
        raise spice.SimulationError("errors and charges missing or garbled: %s s, %s C" % (errors, charges))
    if not (numpy.isfinite(slope) and slope > 0):
        raise ValueError("pump slope %r must be positive" % slope)
    return float(numpy.mean(errors) - numpy.mean(charges) / slope)


def replica_offsets(time, replica, tail, edges, lead=REPLICA_LEAD):
    """The pump's replica less the tail (V), lead before each REF edge: the voltage the dump side holds the
    switch nodes at, against the tail they switch onto."""
    time = numpy.asarray(time, dtype=float)
    replica = numpy.asarray(replica, dtype=float)
    tail = numpy.asarray(tail, dtype=float)
    moments = numpy.asarray(edges, dtype=float) - lead
    if time.size < 2 or replica.shape != time.shape or tail.shape != time.shape \
            or not numpy.all(numpy.isfinite(replica + tail)) or numpy.any(numpy.diff(time) <= 0):
        raise spice.SimulationError("replica and tail missing or garbled")
    if moments.size < 1 or numpy.any(moments < time[0]) or numpy.any(moments > time[-1]):
        raise spice.SimulationError("REF edges %s s lie outside the record" % numpy.asarray(edges))
    return numpy.interp(moments, time, replica) - numpy.interp(moments, time, tail)


def warm_up_drift(offsets, warm_up):
    """How far the replica offset at the first judged edge (after warm_up edges) lies from the offset at
    the last edge (V): what is left of the start transient when judging begins."""
    offsets = numpy.asarray(offsets, dtype=float)
    if not 0 <= warm_up < offsets.size - 1 or not numpy.all(numpy.isfinite(offsets)):
        raise spice.SimulationError("%d warm-up edges of %d replica offsets %s" % (warm_up, offsets.size, offsets))
    return float(offsets[warm_up] - offsets[-1])


def held_code(code, charges, period, dac_gain, ring_gain):
    """DAC code that carries the mean current the pump gave over the given cycles (charges in C, one each
    period s), at dac_gain Hz a code and ring_gain Hz/A, within the DAC's range."""
    charges = numpy.asarray(charges, dtype=float)
    if charges.size < 1 or not numpy.all(numpy.isfinite(charges)):
        raise spice.SimulationError("pump charges missing or garbled: %s C" % charges)
    if not all(numpy.isfinite(value) and value > 0 for value in (period, dac_gain, ring_gain)):
        raise ValueError("period %r, DAC gain %r and ring gain %r must be positive" % (period, dac_gain, ring_gain))
    return int(min(max(round(code + numpy.mean(charges) / period * ring_gain / dac_gain), 0), 4095))


def corrected_code(code, frequency, target, gain):
    """DAC code that moves the ring from frequency to target at gain Hz a code, within the DAC's range."""
    if not (numpy.isfinite(frequency) and frequency > 0 and numpy.isfinite(gain) and gain > 0):
        raise ValueError("frequency %r and DAC gain %r must be positive" % (frequency, gain))
    return int(min(max(round(code + (target - frequency) / gain), 0), 4095))


def whole_deck(corner, folder, writes, first_edge, stop, tail_volts, extra_vectors=(), pump_off=False):
    """Every block on transistors. The logic's lines start at their presets, so the bias lines of the pump,
    DAC and band bank are settled from the operating point on, and the tail starts at the ring bench's
    tail voltage for 800 MHz. ring_en is high from the start and the ring leaves its operating point
    within about a nanosecond by itself."""
    texts = [(spice.BLOCKS / (block + ".spice")).read_text() for block in BLOCKS]
    models = [spice.standard_cells(folder, closed_loop.used_standard_cells(texts))]
    vectors = ["v(ref)", "v(xtop.fb)", "v(xtop.tap0)", "v(lane0_0)", "v(xtop.tail)", "i(vsupply)", UP_SWITCH, DOWN_SWITCH,
               REPLICA]
    vectors += ["v(%s)" % name for name in closed_loop.THERM + closed_loop.BIN]
    vectors += list(extra_vectors)
    control = ["option klu", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               "save %s" % " ".join(vectors),
               "tran 5p %g 0 %g" % (stop, loop.STEP_CAP),
               "wrdata cycles.txt %s" % " ".join(vectors)]
    # No kick on the ring and no ring_en step: at ff the operating point did not converge with a kick
    # held on two ring nodes, nor with the stage feet open (design notes). The PFD starts cleared
    # (start_conditions), because a power-up UP or DN would drive the pump before the first comparison.
    extra = closed_loop.reference_source(first_edge) + closed_loop.start_conditions(writes, corner.vdd)
    # The divider starts as run starts it, from its synchroniser cleared: left to the operating point its
    # count put the first FB edge before any REF edge at ss, where the PFD set DN with the pump on (design
    # notes, cycles run's start at ss). Cleared, its first FB edge is launched by the (N + 3)th tap edge.
    extra.append(".ic v(xtop.xdivider.armed)=0 v(xtop.xdivider.go)=0")
    extra.append(".options bypass=%d %s" % (loop.BYPASS, loop.TOLERANCE))
    if pump_off:
        # With the pump off its source, sink and replica nodes are held by leakage alone (pump-disabled-nodes).
        # With the kit cells' junction areas, gmin and source stepping both failed at ff, at each of the logic's
        # time-zero events, for over 50 minutes, and a transient after a failed Newton start stopped on too
        # small a step; a 10 ns transient from the start alone converged (design notes, Junction areas of the
        # kit cells). The prerun only reads the running ring's frequency.
        control = ["optran 0 0 0 100p 10n 0"] + control
    # the standing ring at the operating point draws less than the running one, so its tail would start high
    extra.append(".ic v(xtop.tail)=%.6f" % tail_volts)
    return closed_loop.deck("kosphase cycles run", corner, spice.block_includes(corner, BLOCKS), models, extra, control)


def run_whole(corner, name, writes, first_edge, stop, tail_volts, extra_vectors=(), pump_off=False):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    closed_loop.build_logic(folder)
    closed_loop.write_presets(folder, writes)
    spice.run(folder, name, whole_deck(corner, folder, writes, first_edge, stop, tail_volts, extra_vectors, pump_off))
    return spice.read_table(folder / "cycles.txt")


def first_feedback(corner, name, writes, tail_volts, lead):
    """The first usable FB edge of a deck with these presets and no REF edge.

    The ring's first tap edge, as it leaves its operating point, is a small one that the divider's
    synchroniser takes or misses by a few ps of tail voltage, which moves every FB edge by a ring cycle
    (design notes, cycles run's start at ss). Until REF's first edge nothing clocks the logic, so a deck
    with the same presets and no REF has the same first FB edge."""
    table = run_whole(corner, name, writes, 1.0, FEEDBACK_STOP, tail_volts)
    return first_usable_feedback(measure.crossings(table["time"], table["v(xtop.fb)"], corner.vdd / 2), lead)


def main():
    corner = spice.Corner()
    run_slots.closed_loop_at(corner.name)
    figures = {}
    start = loop.cpu_seconds()
    blocks, _ = loop.shared_blocks(corner)

    # The divider starts when the ring does, from its synchroniser cleared, so its first FB edge does not
    # depend on REF. A run without REF finds that edge.
    def writes_for(target, shift, code, state=closed_loop.STATE_TRACK):
        return closed_loop.presets(blocks["band"], code, blocks["lut"], blocks["period"], target, blocks["icp"], shift,
                                   state=state)

    tail_volts = float(numpy.interp(loop.TARGET, blocks["fit"].frequency, blocks["fit"].tail_volts))
    # The ring's settled frequency with the pump off sets the DAC code of the runs after it, since the
    # tuning bench's code need not give 800 MHz in the whole deck. The prerun needs no zero-charge point and
    # runs beside those presets; each run after it is timed by a deck of its own presets up to its first FB
    # edge.
    idle = closed_loop.STATE_IDLE
    found = loop.side_by_side({
        "presets": lambda: loop.shared_presets(corner),
        "prerun": lambda: run_whole(corner, "prerun", writes_for(0, TARGET_SHIFT, blocks["code"], idle), 1.0,
                                    PRERUN_STOP, tail_volts, pump_off=True)})
    setup, shared = found["presets"]
    figures["presets_read"] = int(shared)
    table = found["prerun"]
    first = start_frequency(table, corner.vdd)
    code = corrected_code(setup["code"], first, loop.TARGET, setup["dac_gain"])
    figures["tuning_code_frequency_mhz"] = first / 1e6
    figures["code_correction"] = code - setup["code"]
    lead = setup["zero_charge"] + setup["reference_delay"]
    zero_edge = first_feedback(corner, "target_timing", writes_for(0, TARGET_SHIFT, code), tail_volts, lead) - lead

    # target: the wrapped mean of this transistor loop's own readings with REF at the zero-charge point and
    # the integral path all but still
    sampled = ["v(%s)" % name for name in closed_loop.SEL + closed_loop.FINE]
    table = run_whole(corner, "target", writes_for(0, TARGET_SHIFT, code), zero_edge,
                      zero_edge + TARGET_CYCLES * closed_loop.REFERENCE_PERIOD - 2e-9, tail_volts, sampled)
    edges, values = loop.readings(table, corner.vdd, setup["lut"], setup["period"])
    # The pump's zero-charge point in this deck differs from the PFD bench's, whose REF and FB come through
    # kit buffers: the target run's charges after the warm-up place it, and the target and the errors are
    # taken from there.
    time = table["time"]
    feedback = measure.crossings(time, table["v(xtop.fb)"], corner.vdd / 2)
    paired, errors = measure.paired_errors(edges, feedback)
    errors = errors - setup["zero_charge"]
    windows = edges - closed_loop.REFERENCE_PERIOD / 2
    charges = measure.charge_per_cycle(time, pump_current(table[UP_SWITCH], table[DOWN_SWITCH]), windows)
    count = min(len(charges), len(errors), len(values))
    if count < WARM_UP_CYCLES + 3 or not numpy.allclose(paired[:count], edges[:count]):
        raise spice.SimulationError("the target run gives %d paired REF edges after %d warm-up cycles"
                                    % (count, WARM_UP_CYCLES))
    settled = slice(WARM_UP_CYCLES, count)
    offset = in_situ_zero(errors[settled], charges[settled], setup["pump_slope"])
    shift = (numpy.mean(errors[settled]) - offset) / setup["step"]
    setup["target"] = float((loop.wrapped_mean(values[settled], setup["period"]) + shift) % setup["period"])
    figures["in_situ_zero_ps"] = offset * 1e12
    replica = replica_offsets(time, table[REPLICA], table["v(xtop.tail)"], edges[:count])
    figures["target_replica_drift_mv"] = warm_up_drift(replica, WARM_UP_CYCLES) * 1e3
    switched = [measure.charge_per_cycle(time, table[name], windows)[:count] for name in (UP_SWITCH, DOWN_SWITCH)]
    numpy.savetxt(corner.folder / "target_cycles.txt",
                  numpy.column_stack([edges[:count], errors[:count], charges[:count]] + switched + [replica]),
                  header="reference_edge_s error_s charge_c up_c down_c replica_less_tail_v")

    # The target run's cycles after the warm-up show the mean pump current that holds the ring at 800 MHz
    # at this code; at tt the prerun's code ran 1 MHz fast and held FB 100 ps early with -55 fC a cycle
    # through the whole main run. The main run's DAC code carries that current, as the integral path does
    # once settled.
    held = held_code(code, charges[settled], closed_loop.REFERENCE_PERIOD, setup["dac_gain"], setup["ring_gain"])
    figures["held_code_correction"] = held - code

    # main run: REF's first edge START_ERROR ahead of the in-situ zero-charge point, so FB starts that much
    # late; the loop runs closed through the warm-up and the cycles after it are judged
    writes = writes_for(setup["target"], setup["shift"], held)
    zero_edge = first_feedback(corner, "main_timing", writes, tail_volts, lead) - lead
    first_edge = zero_edge - offset - START_ERROR
    stop = first_edge + REFERENCE_CYCLES * closed_loop.REFERENCE_PERIOD + 2e-9
    before = loop.cpu_seconds()
    table = run_whole(corner, "main", writes, first_edge, stop, tail_volts)
    cycles_cpu = loop.cpu_seconds() - before
    time = table["time"]
    reference = measure.crossings(time, table["v(ref)"], corner.vdd / 2)
    feedback = measure.crossings(time, table["v(xtop.fb)"], corner.vdd / 2)
    lane = measure.crossings(time, table["v(lane0_0)"], corner.vdd / 2)
    if reference.size != REFERENCE_CYCLES + 1:
        raise spice.SimulationError("the main run has %d REF edges for %d cycles" % (reference.size, REFERENCE_CYCLES))

    # error against the in-situ zero-charge point: positive is FB late, the ring slow
    errors = measure.lock_errors(reference, feedback) - setup["zero_charge"] - offset
    # each window is centred on its comparison, because a DN pulse that starts before its REF edge
    # belongs to that edge's comparison
    windows = reference - closed_loop.REFERENCE_PERIOD / 2
    charges = measure.charge_per_cycle(time, pump_current(table[UP_SWITCH], table[DOWN_SWITCH]), windows)
    codes = loop.code_of(table, corner.vdd)
    cycle_codes = numpy.array([codes[numpy.searchsorted(time, edge)] for edge in reference[:-1]])
    count = len(charges)
    judged = slice(WARM_UP_CYCLES, count)
    replica = replica_offsets(time, table[REPLICA], table["v(xtop.tail)"], reference[:count])
    figures["count_error"] = measure.count_error(lane, feedback, closed_loop.RATIO)
    figures["wrong_sign"] = measure.wrong_sign(errors[judged], charges[judged], cycle_codes[judged], dead=DEAD_BAND)
    figures["warm_up_wrong_sign"] = measure.wrong_sign(errors[:WARM_UP_CYCLES], charges[:WARM_UP_CYCLES],
                                                       dead=DEAD_BAND)
    figures["judged_cycles"] = count - WARM_UP_CYCLES
    figures["replica_drift_mv"] = warm_up_drift(replica, WARM_UP_CYCLES) * 1e3

    window = (reference[-SPUR_CYCLES - 1], reference[-1])
    edges = lane[(lane >= window[0]) & (lane <= window[1])]
    figures["ref_spur_dbc"] = measure.ref_spur_dbc(edges, closed_loop.REFERENCE)
    figures["power_mw"] = measure.power_mw(time, table["i(vsupply)"], corner.vdd, window[0], window[1], ngspice_sign=True)
    figures["first_error_ps"] = errors[0] * 1e12
    figures["start_error_ps"] = errors[WARM_UP_CYCLES] * 1e12
    figures["end_error_ps"] = errors[-1] * 1e12
    figures["code_start"] = cycle_codes[WARM_UP_CYCLES]
    figures["code_end"] = cycle_codes[-1]
    figures["target_steps"] = setup["target"]
    figures["tail_start_v"] = tail_volts
    figures["cycles_cpu_s"] = cycles_cpu
    figures["bench_cpu_s"] = loop.cpu_seconds() - start
    switched = [measure.charge_per_cycle(time, table[name], windows) for name in (UP_SWITCH, DOWN_SWITCH)]
    numpy.savetxt(corner.folder / "cycles_errors.txt",
                  numpy.column_stack([reference[:count], errors[:count], charges] + switched
                                     + [replica, cycle_codes, numpy.arange(count) >= WARM_UP_CYCLES]),
                  header="reference_edge_s error_s charge_c up_c down_c replica_less_tail_v code judged")
    spice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
