#!/usr/bin/env python3
"""Writes spice/tdc.spice: python3 spice/generate_tdc.py spice/tdc.spice [size=value ...]."""
import sys

S = dict(
    stages=24, line_n=1.5, line_p=2.25, line_l=0.15, clear_n=1.0, clear_p=1.0, ungated=12,
    switch_lvt=0, line_lvt=0, first_scale=1.0,
    switch_n=1.5, switch_p=2.25,
    phase_inverters=1, phase_n=2.0, phase_p=4.0, clear_first_n=0.42, clear_first_p=0.84, clear_second_n=1.5, clear_second_p=3.0, clear_driver_n=1.5, clear_driver_p=3.0,
    tail=0.84, input=0.42, cross_n=0.84, cross_p=0.42, precharge=0.42,
    set_p=1.26, latch_n=0.42, latch_nl=0.3, latch_p=0.42,
    clock_first_n=2.0, clock_first_p=4.0, clock_n=2.0, clock_p=4.0, clock_m=4,
    replica_load_n=1.4, replica_load_p=2.8,
)
S.update(phase_inverters=0, switch_n=1.5, switch_p=2.25, switch_lvt=1, first_scale=2, line_lvt=1, line_n=1.2, line_p=3.0, replica_load_n=2.4, replica_load_p=6.0, tail=1.5, cross_n=1.5, cross_p=1.0)
for arg in sys.argv[2:]:
    key, value = arg.split("=")
    S[key] = float(value)
# 24 stages read 557 ps past the selected phase's coarse boundary at ff, 800 MHz (TDC bench), over 450 ps
STAGES = int(S["stages"])
SAMPLERS = STAGES + 4

lines = []
count = [0]


def mos(name, d, g, s, kind, w, l=0.15, m=1, why="", lvt=False):
    body = "vss" if kind == "n" else "vdd"
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    if lvt and kind == "n":
        model = "sky130_fd_pr__nfet_01v8_lvt"
    area = round(w * 0.29, 4)
    perimeter = round(2 * (w + 0.29), 4)
    # the kit's mismatch reads mult, not m
    mult = " m=%d mult=%d" % (m, m) if m > 1 else ""
    count[0] += m
    lines.append("X%s %s %s %s %s %s w=%g l=%g%s as=%g ad=%g ps=%g pd=%g $ %s" % (
        name, d, g, s, body, model, w, l, mult, area, area, perimeter, perimeter, why))


def inverter(name, out, inp, wn, wp, m=1, why=""):
    mos(name + "_n", out, inp, "vss", "n", wn, m=m, why=why)
    mos(name + "_p", out, inp, "vdd", "p", wp, m=m, why=why)


def transmission(name, a, b, on, off, why):
    mos(name + "_n", a, on, b, "n", S["switch_n"], why=why, lvt=bool(S["switch_lvt"]))
    mos(name + "_p", a, off, b, "p", S["switch_p"], why=why)


def gate_load(name, net, wn, wp, why):
    mos(name + "_n", "vss", net, "vss", "n", wn, why=why, lvt=bool(S["line_lvt"]))
    mos(name + "_p", "vdd", net, "vdd", "p", wp, why=why)


def wire(net, femto, what):
    lines.append("Cwire_%s %s vss %gf $ %s" % (net, net, femto, what))


ports = ["vdd", "vss", "ref"] + ["ph%d" % k for k in range(8)] + ["sel%d" % k for k in range(3)] + ["window"]
ports += ["coarse%d" % k for k in range(8)] + ["fine%d" % k for k in range(STAGES)]
lines.append(".subckt tdc " + " ".join(ports))

lines.append("* SELECT DECODER")
# window low opens every selector switch, so the line rests and draws no power between comparisons
for bit in range(3):
    inverter("select%d" % bit, "sel%d_b" % bit, "sel%d" % bit, 0.42, 0.84, why="static, minimum size")
inverter("window", "window_b", "window", 0.42, 0.84, why="static, minimum size")
wire("window_b", 4, "40 um of met1 to the rest devices")
for k in range(8):
    inputs = ["sel%d" % bit if (k >> bit) & 1 else "sel%d_b" % bit for bit in range(3)] + ["window"]
    mos("decode%d_n0" % k, "decode%d_b" % k, inputs[0], "decode%d_stack0" % k, "n", 0.42, why="static, minimum size")
    mos("decode%d_n1" % k, "decode%d_stack0" % k, inputs[1], "decode%d_stack1" % k, "n", 0.42, why="static, minimum size")
    mos("decode%d_n2" % k, "decode%d_stack1" % k, inputs[2], "decode%d_stack2" % k, "n", 0.42, why="static, minimum size")
    mos("decode%d_n3" % k, "decode%d_stack2" % k, inputs[3], "vss", "n", 0.42, why="static, minimum size")
    for bit in range(4):
        mos("decode%d_p%d" % (k, bit), "decode%d_b" % k, inputs[bit], "vdd", "p", 0.42, why="static, minimum size")
    inverter("decode%d" % k, "decode%d" % k, "decode%d_b" % k, 0.42, 0.84, why="static, minimum size")

inverted = bool(S["phase_inverters"])
if inverted:
    lines.append("* PHASE INVERTERS")
    for k in range(8):
        inverter("phase%d" % k, "phase%d_b" % k, "ph%d" % k, S["phase_n"], S["phase_p"],
                 why="isolates the tap buffer from the selector")
source = ["phase%d_b" % k if inverted else "ph%d" % k for k in range(8)]

lines.append("* PHASE SELECTORS")
for rail, shift in (("plus", 0), ("minus", 4)):
    for k in range(8):
        transmission("%s_switch%d" % (rail, k), source[(k + shift) % 8], "%s_in" % rail, "decode%d" % k,
                     "decode%d_b" % k, "one level, so one switch in the path")
    wire("%s_in" % rail, 2, "20 um of met1")
# with every switch open, the line inputs rest at the levels of a low selected phase
rest_plus, rest_minus = ("vdd", "vss") if inverted else ("vss", "vdd")
for rail, rest in (("plus", rest_plus), ("minus", rest_minus)):
    if rest == "vss":
        mos("%s_rest" % rail, "%s_in" % rail, "window_b", "vss", "n", 0.42, why="minimum, little load on the line input")
    else:
        mos("%s_rest" % rail, "%s_in" % rail, "window", "vdd", "p", 0.42, why="minimum, little load on the line input")

lines.append("* COARSE REPLICAS")
for k in range(8):
    transmission("replica%d" % k, source[k], "replica%d" % k, "vdd", "vss", "as a selector switch")
    mos("replica%d_load_n" % k, "vss", "replica%d" % k, "vss", "n", S["replica_load_n"],
        why="as the other switches and the line input")
    mos("replica%d_load_p" % k, "vdd", "replica%d" % k, "vdd", "p", S["replica_load_p"],
        why="as the other switches and the line input")
    wire("replica%d" % k, 2, "20 um of met1")

lines.append("* LINE CLEAR")
# clear is high and clear_b low while the selected phase is low
first = "minus_in" if inverted else "plus_in"
other = "plus_in" if inverted else "minus_in"
inverter("clear_first", "clear_first", first, S["clear_first_n"], S["clear_first_p"], why="small load on the selector")
inverter("clear_dummy", "clear_dummy", other, S["clear_first_n"], S["clear_first_p"],
         why="dummy, equal load on both rails")
inverter("clear_b", "clear_b", "clear_first", S["clear_second_n"], S["clear_second_p"], why="drives the pull-ups")
inverter("clear", "clear", "clear_b", S["clear_driver_n"], S["clear_driver_p"], why="drives the pull-downs")
along = round(150 * STAGES / 32)
wire("clear", along / 10, "%d um of met1 along the line" % along)
wire("clear_b", along / 10, "%d um of met1 along the line" % along)


def stage(i, rail, inp, out, high_at_rest):
    name = "%s%d" % (rail, i)
    size = S["first_scale"] if i == 0 else 1.0
    why_size = "first stage doubled, shortens the selector delay" if i == 0 else "sets the step"
    mos(name + "_n", out, inp, "vss", "n", S["line_n"] * size, l=S["line_l"], why=why_size,
        lvt=bool(S["line_lvt"]))
    mos(name + "_p", out, inp, "vdd", "p", S["line_p"] * size, l=S["line_l"], why=why_size)
    gated = i >= S["ungated"]
    why = "clears the stage while the phase is low" if gated else "dummy, equal load"
    if high_at_rest:
        mos(name + "_clear", out, "clear_b" if gated else "vdd", "vdd", "p", S["clear_p"], why=why)
    else:
        mos(name + "_clear", out, "clear" if gated else "vss", "vss", "n", S["clear_n"], why=why, lvt=True)
    wire(out, 1, "10 um of met1")


lines.append("* FINE LINE")
for i in range(STAGES):
    for rail, at_rest in (("plus", int(inverted)), ("minus", 1 - int(inverted))):
        inp = "%s_in" % rail if i == 0 else "%s%d" % (rail, i - 1)
        at_rest = (at_rest + i) % 2
        stage(i, rail, inp, "%s%d" % (rail, i), high_at_rest=not at_rest)
lines.append("* LINE END LOADS")
for rail in ("plus", "minus"):
    gate_load("%s_end" % rail, "%s%d" % (rail, STAGES - 1), S["line_n"], S["line_p"],
              why="gates of a next stage, with no output to switch")

lines.append("* SAMPLER CLOCK")
inverter("clock_first", "clock_b", "ref", S["clock_first_n"], S["clock_first_p"], why="small load on ref")
inverter("clock", "clock", "clock_b", S["clock_n"], S["clock_p"], m=int(S["clock_m"]),
         why="drives %d samplers" % SAMPLERS)
along = round(300 * SAMPLERS / 36)
wire("clock", along / 10, "%d um of met2 along the samplers" % along)


def sampler(name, plus, minus, out, out_b):
    mos(name + "_tail", name + "_tail", "clock", "vss", "n", S["tail"], why="evaluates on ref rising")
    mos(name + "_input_set", name + "_inner_set", plus, name + "_tail", "n", S["input"], why="input pair")
    mos(name + "_input_reset", name + "_inner_reset", minus, name + "_tail", "n", S["input"], why="input pair")
    mos(name + "_cross_set_n", name + "_set", name + "_reset", name + "_inner_set", "n", S["cross_n"], why="regeneration")
    mos(name + "_cross_reset_n", name + "_reset", name + "_set", name + "_inner_reset", "n", S["cross_n"], why="regeneration")
    mos(name + "_cross_set_p", name + "_set", name + "_reset", "vdd", "p", S["cross_p"], why="regeneration")
    mos(name + "_cross_reset_p", name + "_reset", name + "_set", "vdd", "p", S["cross_p"], why="regeneration")
    mos(name + "_precharge_set", name + "_set", "clock", "vdd", "p", S["precharge"], why="precharge while ref is low")
    mos(name + "_precharge_reset", name + "_reset", "clock", "vdd", "p", S["precharge"], why="precharge while ref is low")
    mos(name + "_drive_high", out, name + "_set", "vdd", "p", S["set_p"], why="overrides the weak latch")
    mos(name + "_drive_low", out_b, name + "_reset", "vdd", "p", S["set_p"], why="overrides the weak latch")
    mos(name + "_hold_n", out, out_b, "vss", "n", S["latch_n"], l=S["latch_nl"], why="weak hold, long channel")
    mos(name + "_hold_p", out, out_b, "vdd", "p", S["latch_p"], why="hold")
    mos(name + "_hold_b_n", out_b, out, "vss", "n", S["latch_n"], l=S["latch_nl"], why="weak hold, long channel")
    mos(name + "_hold_b_p", out_b, out, "vdd", "p", S["latch_p"], why="hold")


lines.append("* COARSE SAMPLERS")
for k in range(4):
    high, low = ("replica%d" % (k + 4), "replica%d" % k) if inverted else ("replica%d" % k, "replica%d" % (k + 4))
    sampler("coarse_sampler%d" % k, high, low, "coarse%d" % k, "coarse%d" % (k + 4))

lines.append("* FINE SAMPLERS")
for i in range(STAGES):
    # the plus rail rises at odd taps and falls at even taps
    rising, falling = ("plus%d" % i, "minus%d" % i) if (i + inverted) % 2 else ("minus%d" % i, "plus%d" % i)
    sampler("fine_sampler%d" % i, rising, falling, "fine%d" % i, "fine%d_b" % i)

lines.append(".ends tdc")
lines.insert(1, "* Written by spice/generate_tdc.py; change the script, not this file.")
open(sys.argv[1], "w").write("\n".join(lines) + "\n")
print("devices", count[0], file=sys.stderr)
