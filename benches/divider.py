"""Divider bench: count, delay, start latency, top frequency and power of the feedback divider.

One ngspice session loads the models once and runs one transient for each case, altering the ratio
bits, the clock's period and run's rising time between runs.
"""

import sys

import numpy

import measure
import spice

RATIOS = [12, 13, 14, 15, 16]
CELLS = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__buf_2",
         "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfrtp_2", "sky130_fd_sc_hd__dfrbp_1",
         "sky130_fd_sc_hd__o21a_1", "sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__and3_1",
         "sky130_fd_sc_hd__a22o_1", "sky130_fd_sc_hd__a21o_1", "sky130_fd_sc_hd__nor3b_1",
         "sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__inv_1"]
EDGE = 60


def lane_buffer_present():
    return (spice.BLOCKS / "lane_buffer.spice").exists()


def circuit(corner):
    """The divider with its clock source and buffer, run driver, own supply and next-stage loads."""
    if lane_buffer_present():
        clock_buffer = "xclockbuffer vdd 0 source clk lane_buffer"
    else:
        clock_buffer = "xclockbuffer source 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4"
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "Vclock clock 0 PULSE(0 {vdd} 0.2n %dp %dp 565p 1250p)" % (EDGE, EDGE),
        "Rclock clock source 50",
        clock_buffer,
        "Cwire_clk clk 0 10f",
        "Ctdc clk 0 20f",
        "Vrun runsource 0 PWL(0 0 6n 0 6.08n {vdd})",
        "Rrun runsource runin 50",
        "xrunbuffer runin 0 0 vdd vdd run sky130_fd_sc_hd__buf_2",
        "Vn0 n0 0 0", "Vn1 n1 0 0", "Vn2 n2 0 0", "Vn3 n3 0 0",
        "Vsupply supply 0 {vdd}",
        "xdivider supply 0 clk n0 n1 n2 n3 run fb slow window divider",
        "xwindowload window 0 0 vdd vdd windowload sky130_fd_sc_hd__inv_1",
        "xpfd fb vdd vdd 0 0 vdd vdd pfdq sky130_fd_sc_hd__dfrtp_1",
        "Cwire_fb fb 0 10f",
        "xcount 0 slow vdd 0 0 vdd vdd countq sky130_fd_sc_hd__dfrtp_1",
    ])


def case(name, ratio, frequency_mhz, phase, fb_periods, vdd):
    """Control lines for one run: N, clock period, run's rising time, transient, waveform file."""
    period = 1e6 / frequency_mhz
    run = (5.2 + phase) * period + 200
    stop = run + (ratio * (fb_periods + 1) + 6) * period
    lines = ["alter @Vn%d[dc] = %g" % (bit, vdd if (ratio - 1) >> bit & 1 else 0) for bit in range(4)]
    lines += ["alter @Vclock[pulse] = [ 0 %g 0.2n %dp %dp %gp %gp ]" % (vdd, EDGE, EDGE, period / 2 - EDGE, period),
              "alter @Vrun[pwl] = [ 0 0 %gp 0 %gp %g ]" % (run, run + 80, vdd),
              "tran %gp %gp" % (period / 60, stop),
              "wrdata %s.txt v(clk) v(fb) v(run) v(slow) v(window) i(Vsupply)" % name]
    return lines


def simulate(corner, name, cases):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    given = spice.subcircuits(corner.netlist)
    control = [".control", "set wr_singlescale", "set wr_vecnames", "save v(clk) v(fb) v(run) v(slow) v(window) i(Vsupply)"]
    for row in cases:
        control += case(*row, corner.vdd)
    deck = "\n".join(["* divider bench %s" % name, ".include %s" % corner.header,
                      spice.block_includes(corner, ["divider"] + (["lane_buffer"] if lane_buffer_present() else [])),
                      spice.standard_cells(folder, [cell for cell in CELLS if cell not in given]), ".option klu", circuit(corner)]
                     + control + [".endc", ".end", ""])
    spice.run(folder, name, deck)
    return [spice.read_table(folder / ("%s.txt" % row[0])) for row in cases]


def edges(table, node, corner, edge="rise"):
    return measure.crossings(table["time"], table["v(%s)" % node], corner.vdd / 2, edge)


def judge(table, ratio, corner):
    """Count error, clk-to-fb delays, start latency and fb_slow error of one run."""
    clock = edges(table, "clk", corner)
    fb = edges(table, "fb", corner)
    run = edges(table, "run", corner)
    if run.size != 1 or fb.size < 3:
        raise spice.SimulationError("N = %d: %d run edges, %d fb edges" % (ratio, run.size, fb.size))
    if clock.size < 2 or fb[0] <= clock[0]:
        raise spice.SimulationError("N = %d: an fb edge comes before the first clk edge" % ratio)
    launch = clock[numpy.searchsorted(clock, fb) - 1]
    slow = numpy.sort(numpy.concatenate((edges(table, "slow", corner), edges(table, "slow", corner, "fall"))))
    if slow.size < 2:
        raise spice.SimulationError("N = %d: %d fb_slow edges" % (ratio, slow.size))
    lead, lag = window_margins(edges(table, "window", corner), edges(table, "window", corner, "fall"), fb)
    if not lead:
        raise spice.SimulationError("N = %d: no fb edge inside a whole window" % ratio)
    period = float(numpy.median(numpy.diff(clock)))
    return {"count": measure.count_error(clock, fb, ratio),
            "lead": min(lead) / period, "lag": min(lag) / period,
            "delay": fb - launch, "fb": fb,
            "start": int(numpy.count_nonzero((clock > run[0]) & (clock <= launch[0]))),
            "slow": int(numpy.max(numpy.abs(numpy.diff(numpy.searchsorted(fb, slow)) - 2)))}


def window_margins(opened, closed, fb):
    """Time from the window's opening to each fb edge, and from the edge to its closing.

    Only fb edges with window edges recorded on both sides are judged; the window must be high at each.
    """
    lead, lag = [], []
    for edge in fb:
        before_open, before_close = opened[opened < edge], closed[closed < edge]
        after_close = closed[closed > edge]
        if not before_open.size or not after_close.size:
            continue
        if before_close.size and before_close[-1] > before_open[-1]:
            raise spice.SimulationError("the window is low at the fb edge at %g s" % edge)
        lead.append(edge - before_open[-1])
        lag.append(after_close[0] - edge)
    return lead, lag


def counts_right(table, ratio, corner):
    """True when a top-frequency run shows the right count; a run with too few edges has failed."""
    try:
        return judge(table, ratio, corner)["count"] == 0
    except (spice.SimulationError, ValueError):
        return False


def clock_to_feedback(corner):
    """clk rising to fb rising at N = 16 and 800 MHz, in seconds."""
    table = simulate(corner, "delay", [("n16", 16, 800, 0.35, 2)])[0]
    return float(numpy.mean(judge(table, 16, corner)["delay"]))


def rise_time(table, node, corner):
    """Mean 20 to 80% rise of a node's rising edges, each 20% crossing paired with the next 80% one."""
    lows = edges_at(table, node, 0.2 * corner.vdd)
    highs = edges_at(table, node, 0.8 * corner.vdd)
    rises = [highs[highs > low][0] - low for low in lows if numpy.any(highs > low)]
    if not rises or max(rises) > 1e-9:
        raise spice.SimulationError("%s has no clean rising edge: %s" % (node, rises))
    return float(numpy.mean(rises))


def edges_at(table, node, level):
    return measure.crossings(table["time"], table["v(%s)" % node], level, "rise")


def feedback_timing(corner):
    """clk rising to fb rising at N = 16 and 800 MHz, and the 20 to 80% rise of fb and of window, in seconds,
    each into the bench's load: a kit flop's clock and 10 fF on fb, a kit gate and the divider's wire on window."""
    table = simulate(corner, "delay", [("n16", 16, 800, 0.35, 2)])[0]
    return (float(numpy.mean(judge(table, 16, corner)["delay"])), rise_time(table, "fb", corner),
            rise_time(table, "window", corner))


def main():
    corner = spice.Corner()
    rated = [("n%d" % ratio, ratio, 800, 0.25 + 0.1 * index, 2) for index, ratio in enumerate(RATIOS)]
    fast = [("f1100n%d" % ratio, ratio, 1100, 0.3, 2) for ratio in (12, 13)]
    tables = dict(zip([row[0] for row in rated + fast], simulate(corner, "runs", rated + fast)))
    rows = {row[0]: judge(tables[row[0]], row[1], corner) for row in rated}
    fastest = 0
    if all(rows["n%d" % ratio]["count"] == 0 for ratio in (12, 13)):
        fastest = 1100
        if not all(counts_right(tables[row[0]], row[1], corner) for row in fast):
            slower = [("f1000n%d" % ratio, ratio, 1000, 0.3, 2) for ratio in (12, 13)]
            passed = all(counts_right(table, row[1], corner)
                         for row, table in zip(slower, simulate(corner, "slower", slower)))
            fastest = 1000 if passed else 800
    top = rows["n16"]
    power = measure.power_mw(tables["n16"]["time"], tables["n16"]["i(Vsupply)"], corner.vdd,
                             top["fb"][1], top["fb"][-1], ngspice_sign=True)
    starts = [rows["n%d" % ratio]["start"] - ratio for ratio in RATIOS]
    spice.print_figures({
        "count_error": max(rows[row[0]]["count"] for row in rated),
        "delay_ps": float(numpy.mean(top["delay"])) * 1e12,
        "delay_spread_ps": float(numpy.ptp(numpy.concatenate([rows[row[0]]["delay"] for row in rated]))) * 1e12,
        "start_cycles": top["start"],
        "start_spread": max(starts) - min(starts),
        "slow_error": max(rows[row[0]]["slow"] for row in rated),
        "window_lead_cycles": min(rows[row[0]]["lead"] for row in rated),
        "window_lag_cycles": min(rows[row[0]]["lag"] for row in rated),
        "fmax_ok_mhz": fastest,
        "power_uw": power * 1e3,
    })


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
