import math

import numpy

BOLTZMANN = 1.380649e-23


def kick_shifts(edges, kicks, period_guess, settle_cycles=1.5):
    """Time shift of the later edges caused by each kick, and each kick's phase in the cycle (0..1).

    The edges are fitted as t_n = t_0 + n T + the sum of the shifts of the kicks before t_n; edges less
    than settle_cycles after a kick are left out, since the node's swing is still recovering there.
    """
    edges = numpy.asarray(edges, dtype=float)
    kicks = numpy.asarray(kicks, dtype=float)
    if edges.ndim != 1 or edges.size < 8 or not numpy.all(numpy.isfinite(edges)) or numpy.any(numpy.diff(edges) <= 0):
        raise ValueError("need at least 8 increasing finite edges")
    if kicks.ndim != 1 or kicks.size == 0 or not numpy.all(numpy.isfinite(kicks)):
        raise ValueError("need finite kick times")
    if kicks.min() < edges[1] or kicks.max() > edges[-3]:
        raise ValueError("every kick must have edges before and after it")
    periods = numpy.diff(edges)
    if numpy.any(numpy.abs(periods / period_guess - 1) > 0.2):
        raise ValueError("the edges are not a steady oscillation near the guessed period")
    index = numpy.arange(edges.size)
    settling = numpy.zeros(edges.size, dtype=bool)
    for kick in kicks:
        settling |= (edges > kick) & (edges < kick + settle_cycles * period_guess)
    kept = ~settling
    columns = [numpy.ones(edges.size), index.astype(float)]
    columns += [(edges > kick).astype(float) for kick in kicks]
    matrix = numpy.column_stack(columns)[kept]
    if matrix.shape[0] <= matrix.shape[1]:
        raise ValueError("too few settled edges for %d kicks" % kicks.size)
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, edges[kept], rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError("two kicks fall between the same edges")
    start, period = solution[:2]
    shifts = solution[2:]
    # phase from the unshifted line plus the shifts already in place
    before = numpy.array([numpy.sum(shifts[:j]) for j in range(kicks.size)])
    phases = ((kicks - start - before) / period) % 1.0
    residual = edges[kept] - matrix @ solution
    return shifts, phases, float(period), float(numpy.sqrt(numpy.mean(residual ** 2)))


def periodic_interpolate(phases, values, at):
    """Linear interpolation of a function of the cycle's phase (period 1)."""
    phases = numpy.asarray(phases, dtype=float) % 1.0
    order = numpy.argsort(phases)
    phases, values = phases[order], numpy.asarray(values, dtype=float)[order]
    return numpy.interp(numpy.asarray(at, dtype=float) % 1.0, phases, values, period=1.0)


def cyclostationary(sensitivity, white, flicker):
    """Growth densities of tau from one noise current over the cycle, on a common phase grid.

    Every figure from these functions is an estimate from device noise and simulated sensitivities. Time
    noise is kept as the excess time tau(t) of the output edges (s). A charge q on a ring node at phase x of
    the cycle moves every later edge by h(x) q (the impulse sensitivity, s/C). A noise current of one-sided
    density S(x, f) = W(x) + A(x)/f on that node, with its bias following the cycle, gives a free-running
    ring whose tau grows at one-sided density
        mean_x(h^2 W) + mean_x(h sqrt(A))^2 / f
    so S_tau(f) is that over (2 pi f)^2. The loop then shapes each source by its own transfer.

    sensitivity: h(x) in s/C; white: W(x) in A^2/Hz; flicker: A(x) in A^2 (so the density is A/f).
    Returns the white coefficient (1/Hz) and the flicker coefficient (dimensionless), so that the growth
    density of tau is white + flicker / f.
    """
    sensitivity, white, flicker = (numpy.asarray(values, dtype=float) for values in (sensitivity, white, flicker))
    if not (sensitivity.shape == white.shape == flicker.shape) or sensitivity.ndim != 1 or sensitivity.size < 4:
        raise ValueError("sensitivity and noise need one value at each of at least 4 phases")
    if numpy.any(white < 0) or numpy.any(flicker < 0) or not numpy.all(numpy.isfinite(sensitivity)):
        raise ValueError("noise densities must be finite and not negative")
    return float(numpy.mean(sensitivity ** 2 * white)), float(numpy.mean(sensitivity * numpy.sqrt(flicker)) ** 2)


def fit_white_flicker(frequencies, density):
    """W and A of density = W + A / f by least squares on the relative error."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.size < 2 or numpy.any(density <= 0) \
            or not numpy.all(numpy.isfinite(density)):
        raise ValueError("need at least two positive noise densities")
    matrix = numpy.column_stack([numpy.ones_like(frequencies), 1 / frequencies]) / density[:, None]
    solution, *_ = numpy.linalg.lstsq(matrix, numpy.ones_like(frequencies), rcond=None)
    return max(float(solution[0]), 0.0), max(float(solution[1]), 0.0)


def free_running(frequencies, white, flicker):
    """S_tau(f) of a free-running source whose tau grows at density white + flicker / f."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    return (white + flicker / frequencies) / (2 * numpy.pi * frequencies) ** 2


def quantisation_density(step, sample_hz):
    """One-sided density of a uniform rounding error of one step, white at the sample rate."""
    return 2 * step ** 2 / 12 / sample_hz


def sigma_delta_density(frequencies, step, sample_hz, order=1):
    """One-sided density of a rounding error of one step through (1 - z^-1)^order at the sample rate."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    shaping = numpy.abs(2 * numpy.sin(numpy.pi * frequencies / sample_hz)) ** (2 * order)
    return quantisation_density(step, sample_hz) * shaping


def hold(frequencies, sample_hz):
    """Power of a zero-order hold at the sample rate, unity at DC."""
    return numpy.sinc(numpy.asarray(frequencies, dtype=float) / sample_hz) ** 2


def integrated_jitter(frequencies, density, low, high):
    """rms of tau over low..high from its one-sided density, trapezoids in log frequency."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequencies.shape != density.shape or frequencies.ndim != 1 or numpy.any(numpy.diff(frequencies) <= 0):
        raise ValueError("frequencies must increase, one density at each")
    if frequencies[0] > low * 1.0001 or frequencies[-1] < high * 0.9999:
        raise ValueError("the densities do not cover %g..%g Hz" % (low, high))
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density < 0):
        raise ValueError("densities must be finite and not negative")
    inside = (frequencies >= low * 0.9999) & (frequencies <= high * 1.0001)
    return float(math.sqrt(numpy.trapezoid(density[inside], frequencies[inside])))


def phase_noise_dbc(frequencies, density, carrier_hz):
    """L(f) in dBc/Hz from the one-sided density of tau: S_phi / 2 with S_phi = (2 pi f0)^2 S_tau."""
    return 10 * numpy.log10((2 * numpy.pi * carrier_hz) ** 2 * numpy.asarray(density, dtype=float) / 2)


def worst(figures):
    """(name, value) of the largest value, from (name, value) pairs."""
    pairs = list(figures)
    if not pairs:
        raise ValueError("nothing to compare")
    for name, value in pairs:
        if not math.isfinite(value):
            raise ValueError("%s is %r" % (name, value))
    return max(pairs, key=lambda pair: pair[1])
