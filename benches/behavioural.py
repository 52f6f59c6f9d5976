"""Behavioural ring and divider for the settling run, fitted to the transistor benches at the same corner."""

import numpy

REFERENCE = 50e6
# 20 to 80% of a tanh edge spans 2 atanh(0.6) in its argument
EDGE_SPAN = 2 * numpy.arctanh(0.6)
# the divider's outputs are kit flops and gates: a kit gate's drive, as the logic's outputs are given
DIVIDER_RESISTANCE = 1e3


class RingFit:
    """Frequency and tail current of the transistor ring against its tail voltage.

    The ring draws i(v) from its tail and runs at f(v). The tail node holds the ring's own capacitance.
    Phase is kept as the deviation theta (in ring cycles) from a ramp at N times the reference, so the
    integrated state stays small over a long run. transition is the ring node's 20 to 80% rise. Each
    phase drives its node through source_resistance, from an edge whose 20 to 80% rise is edge; both are
    fitted to the transistor ring (loop bench), and the edge starts as the node's own.
    """

    def __init__(self, tail_volts, current, frequency, tail_capacitance, transition, source_resistance=None):
        order = numpy.argsort(tail_volts)
        self.tail_volts = numpy.asarray(tail_volts)[order]
        self.current = numpy.asarray(current)[order]
        self.frequency = numpy.asarray(frequency)[order]
        self.tail_capacitance = tail_capacitance
        self.transition = transition
        self.source_resistance = source_resistance
        self.edge = transition
        self.current_fit = numpy.polyfit(self.tail_volts, self.current, 3)
        self.frequency_fit = numpy.polyfit(self.tail_volts, self.frequency, 3)

    def worst_fit_error(self):
        current = numpy.polyval(self.current_fit, self.tail_volts)
        frequency = numpy.polyval(self.frequency_fit, self.tail_volts)
        return (numpy.max(numpy.abs(current / self.current - 1)), numpy.max(numpy.abs(frequency / self.frequency - 1)))


def polynomial(coefficients, variable):
    """Horner form of numpy's polynomial coefficients, for a B-source expression."""
    text = "%.9e" % coefficients[0]
    for coefficient in coefficients[1:]:
        text = "(%s)*%s+%.9e" % (text, variable, coefficient)
    return text


def sharpness(edge, frequency, slope=1.0):
    """Factor k of tanh(k*s) for a 20 to 80% rise of edge, where s moves at 2*pi*frequency*slope a second."""
    if not (edge > 0 and frequency > 0 and slope > 0):
        raise ValueError("edge %r, frequency %r and slope %r must be positive" % (edge, frequency, slope))
    return EDGE_SPAN / (2 * numpy.pi * frequency * slope * edge)


def source_resistance(rise, current, frequency, swing):
    """A ring node's source resistance from its 20 to 80% rise and its switched capacitance, which the
    tail current charges through a swing at each of the eight nodes once a cycle."""
    if not (rise > 0 and current > 0 and frequency > 0 and swing > 0):
        raise ValueError("rise %r, current %r, frequency %r and swing %r must be positive"
                         % (rise, current, frequency, swing))
    capacitance = current / (8 * frequency * swing)
    return rise / (numpy.log(4) * capacitance)


def ring_subcircuit(fit, ratio, theta_start, release, start=0.0, walk=0.0):
    """The ring's ports with a behavioural core; ring_phase is global so that the divider can count it.

    The ring stands still until start, so that the bias lines settle at their codes while nothing
    switches, and its phase deviation is held at theta_start until release, so that a bench can clear
    the PFD's power-up state before the loop acts on the ring. Until release the deviation may instead
    walk at a fixed rate (ring cycles a second), so that a bench reads the TDC over a span of phases.
    """
    if not fit.source_resistance or fit.source_resistance <= 0:
        raise ValueError("the ring's phases need a source resistance, not %r" % fit.source_resistance)
    nominal = ratio * REFERENCE
    volts = "max(min(v(tail,vss),%.4f),%.4f)" % (fit.tail_volts[-1], fit.tail_volts[0])
    # outside the fitted range the load goes on as a 100 ohm slope, so the tail has one solution at power-up
    beyond = "(v(tail,vss) - %s)/100" % volts
    steep = sharpness(fit.edge, nominal)
    lines = [".global ring_phase",
             ".subckt ring tail vss en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7",
             "* tail load and capacitance",
             "Bload tail vss I = %s + %s" % (polynomial(fit.current_fit, volts), beyond),
             "Cload tail vss %.4e" % fit.tail_capacitance,
             "* phase deviation from the nominal ramp, in ring cycles",
             "Bphase 0 ring_phase I = 1e-9*((%s - %.6e)*(time > %.6e ? 1 : 0) + %.6e*(time > %.6e ? 0 : 1))"
             % (polynomial(fit.frequency_fit, volts), nominal, release, walk, release),
             "Cphase ring_phase 0 1e-9",
             "* phases, swing of the tail voltage, through the fitted source resistance"]
    for k in range(8):
        lines.append("Bph%d source%d vss V = 0.5*v(tail,vss)*(1+tanh(%.4f*sin(2*pi*(%.6e*max(time-%.6e,0)+v(ring_phase)) - %d*pi/4)))"
                     % (k, k, steep, nominal, start, k))
        lines.append("Rsource%d source%d ph%d %.1f" % (k, k, k, fit.source_resistance))
    lines.append(".ends ring")
    lines.append(".ic v(ring_phase)=%.6f" % theta_start)
    return "\n".join(lines) + "\n"


def divider_subcircuit(ratio, delay, feedback_edge, start, origin=0.0, window_edge=None,
                       resistance=DIVIDER_RESISTANCE):
    """fb rises delay seconds after ring phase 0 completes each group of ratio cycles, from start on; the
    ring's time runs from origin. window is high from 2.5 ring cycles before each fb edge to 2.5 after it;
    the transistor divider's opens at least 1.66 cycles before and closes at least 2.19 after (divider bench, tt).
    fb and window drive their nodes through resistance from edges whose 20 to 80% rises are feedback_edge and
    window_edge (fitted to the transistor divider's, loop bench); window carries the divider's own wire."""
    if not resistance > 0:
        raise ValueError("the divider's outputs need a source resistance, not %r" % resistance)
    window_edge = feedback_edge if window_edge is None else window_edge
    steep = sharpness(feedback_edge, REFERENCE)
    argument = "2*pi*(%.6e*max(time-%.6e,0)+v(ring_phase)/%d) - %.6e" % (REFERENCE, origin, ratio,
                                                                         2 * numpy.pi * REFERENCE * delay)
    opening = numpy.cos(2 * numpy.pi * 2.5 / ratio)
    window_steep = sharpness(window_edge, REFERENCE, numpy.sin(2 * numpy.pi * 2.5 / ratio))
    lines = [".subckt divider vdd vss clk n0 n1 n2 n3 run fb fb_slow window",
             "Bfb fb_source vss V = 0.5*v(vdd,vss)*(1+tanh(%.4f*sin(%s)))*(time > %.6e ? 1 : 0)"
             % (steep, argument, start),
             "Rfb fb_source fb %.1f" % resistance,
             "Bslow fb_slow vss V = 0.5*v(vdd,vss)*(1+tanh(%.4f*sin((%s)/4)))" % (steep / 4, argument),
             "Bwindow window_source vss V = 0.5*v(vdd,vss)*(1+tanh(%.4f*(cos(%s)-%.4f)))"
             % (window_steep, argument, opening),
             "Rwindow window_source window %.1f" % resistance,
             "Cwire_window window vss 10f $ 100 um of met2 to the TDC, as in the transistor divider",
             ".ends divider"]
    return "\n".join(lines) + "\n"


def lock_theta(ratio, reference_arrival, feedback_delay, zero_charge):
    """Ring phase deviation at which fb reaches the PFD zero_charge seconds after the reference does.

    With fb rising where reference*t + theta/ratio = m + reference*feedback_delay, the edge time is
    m/reference + feedback_delay - theta/(ratio*reference). The result is wrapped into one feedback period.
    """
    theta = ratio * REFERENCE * (feedback_delay - reference_arrival - zero_charge)
    return (theta + ratio / 2) % ratio - ratio / 2
