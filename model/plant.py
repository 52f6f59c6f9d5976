import math

import numpy

OUTPUT_PERIOD = 1.25e-9
FINE_STAGES = 24

KEYS = ("reference_hz", "band_hz", "dac_hz_per_code", "ring_hz_per_amp", "pump_unit_amp", "zero_charge_s",
        "fine_step_s", "spacing_s", "line_offset_s", "feedback_delay_s", "reference_delay_s", "temperature_per_c")

DEFAULTS = {"arbiter_offset_s": 0.0, "fine_step_per_c": 0.0, "fine_stages": FINE_STAGES, "pump_mismatch": 0.0,
            "divider_latency": 3, "tdc_noise_s": 0.0, "ring_jitter_s": 0.0, "seed": 1,
            "far_threshold_periods": 0.5}


def typical():
    """tt figures: DAC step 113 kHz (tuning bench), pump code 7 at 590 uA, so a unit of 74 uA with code c giving
    c + 1 units (PFD bench), a DAC unit of about 0.25 uA (DC sweep in the design notes), so K_I = 113 kHz / 0.25 uA,
    fine step 29.4 ps and insertion -115 ps (TDC bench), pump zero 21.9 ps and arbiter zero 14.9 ps early of it
    (PFD bench), fixed-code drift 11.1% over -40..125 C (tuning bench), the free-running ring's -106 dBc/Hz at
    1 MHz (model bench, 800 MHz) taken as white frequency noise over a REF cycle, 0.89 ps. The bands are a
    geometric ladder of 4.5% steps whose top reaches 1237 MHz at full code; divider and REF skew are assumed
    round figures."""
    top = 1237e6 - 4095 * 113e3
    return {
        "reference_hz": 50e6,
        "band_hz": [top / 1.045 ** (15 - band) for band in range(16)],
        "dac_hz_per_code": 113e3,
        "ring_hz_per_amp": 113e3 / 0.25e-6,
        "pump_unit_amp": 74e-6,
        "zero_charge_s": 21.9e-12,
        "fine_step_s": 29.4e-12,
        "spacing_s": [OUTPUT_PERIOD / 8] * 8,
        "line_offset_s": -115e-12,
        "feedback_delay_s": 300e-12,
        "reference_delay_s": 0.0,
        "temperature_per_c": 0.111 / 165,
        "arbiter_offset_s": -14.9e-12,
        "ring_jitter_s": ring_jitter(-106.0, 1e6, 800e6, 50e6),
    }


def ring_jitter(noise_dbc, offset_hz, carrier_hz, reference_hz):
    """rms excess time a ring with L(offset) = noise_dbc of white frequency noise gathers over one REF cycle."""
    return offset_hz / carrier_hz * math.sqrt(10 ** (noise_dbc / 10) / reference_hz)


def spread(kind):
    """Spread sets after the ss and ff tuning figures: DAC step 89 and 145 kHz, top band 1082 and 1393 MHz at full
    code, fine step 39.1 and 23.0 ps, insertion -138 and -108 ps, K_I from the same 0.25 uA DAC unit."""
    parameters = typical()
    step, top, fine, offset = {"ss": (89e3, 1082e6, 39.1e-12, -138e-12),
                               "ff": (145e3, 1393e6, 23.0e-12, -108e-12)}[kind]
    base = top - 4095 * step
    parameters.update({"band_hz": [base / 1.045 ** (15 - band) for band in range(16)], "dac_hz_per_code": step,
                       "ring_hz_per_amp": step / 0.25e-6, "fine_step_s": fine, "line_offset_s": offset})
    return parameters


class Plant:
    """The analog side, one REF cycle a step: band bank, DAC, pump, ring, divider, tri-state PFD with its
    arbiter and far flag, and the two-step TDC.

    Parameters (SI units): reference_hz; band_hz, 16 ring frequencies at DAC code 0 at 27 C; dac_hz_per_code;
    ring_hz_per_amp (K_I); pump_unit_amp, with I_cp = (icp + 1) units; zero_charge_s, the REF-to-FB offset at
    zero net pump charge; fine_step_s; spacing_s, the 8 coarse spacings, scaled to the running period;
    line_offset_s, the fine path's insertion delay; feedback_delay_s, ring threshold to FB at the PFD;
    reference_delay_s, REF at the TDC less REF at the PFD; temperature_per_c, fractional ring frequency change
    per degree at fixed codes. Optional: arbiter_offset_s (the arbiter's zero less the pump's zero),
    fine_step_per_c (fractional), fine_stages, pump_mismatch (DN current over UP current less 1),
    divider_latency (ring cycles past N from run to the first FB threshold), tdc_noise_s (rms of a white
    timing noise on the TDC's samples), ring_jitter_s (rms of the ring's excess time gathered over each REF
    cycle, a random walk), each drawn from its own generator seeded with seed; far_threshold_periods, the
    gap between UP's and DN's rises, in ring periods, over which the far flag sets (the circuit decides
    between 0.45 and 0.70 over the corners, far_flag bench).

    step() takes what the logic drives for the coming cycle: band, dac (or therm and bin), icp, cp_en, sel,
    n (12..16), run, and optionally standby and ring_enable. It returns what the logic samples at the next
    REF edge: coarse (8 bits), fine (24-bit thermometer), early, far and fb_slow, with fine_count,
    phase_error_s, phase_error_ui (of the 1.25 ns output period), ring_hz and ring_phase as diagnostics.

    The phase error is FB's time less REF's at the PFD, positive when FB is late. Each comparison's pump
    pulse acts as a phase kick when it ends, also a pulse held over lost REF edges. early is the arbiter's
    output, high when UP rose first (REF before FB). far is high when UP and DN rise more than
    far_threshold_periods of a ring period apart. fb_slow is FB / 4. The divider counts phase 0's edges. A stopped ring reads zero on every
    coarse and fine sampler.
    """

    def __init__(self, parameters, temperature=27.0):
        missing = [key for key in KEYS if key not in parameters]
        if missing:
            raise KeyError("plant parameters missing: " + ", ".join(missing))
        self.parameters = dict(DEFAULTS)
        self.parameters.update(parameters)
        if len(self.parameters["band_hz"]) != 16 or len(self.parameters["spacing_s"]) != 8:
            raise ValueError("band_hz needs 16 entries and spacing_s 8")
        if min(self.parameters["spacing_s"]) <= 0:
            raise ValueError("spacings must be positive")
        if not 0 < self.parameters["far_threshold_periods"] < 1:
            raise ValueError("far threshold %r is not inside one ring period" % self.parameters["far_threshold_periods"])
        self.temperature = float(temperature)
        self.time = 0.0
        self.phase = 0.0
        self.threshold = None
        self.pending = []
        self.pfd = None
        self.since = 0.0
        self.fb_edges = 0
        self.running = False
        self.divider = False
        self.last_error = 0.0
        self.random = numpy.random.default_rng(int(self.parameters["seed"]))
        self.ring_random = numpy.random.default_rng([int(self.parameters["seed"]), 1])
        if self.parameters["ring_jitter_s"] < 0 or self.parameters["tdc_noise_s"] < 0:
            raise ValueError("noise rms must not be negative")
        self.samples = self.stopped()

    def set_temperature(self, temperature):
        self.temperature = float(temperature)

    # CODES
    def frequency(self, band, code):
        p = self.parameters
        fixed = p["band_hz"][int(band)] + p["dac_hz_per_code"] * float(code)
        return fixed * (1 + p["temperature_per_c"] * (self.temperature - 27.0))

    def fine_step(self):
        p = self.parameters
        return p["fine_step_s"] * (1 + p["fine_step_per_c"] * (self.temperature - 27.0))

    @staticmethod
    def dac_code(outputs):
        if "dac" in outputs:
            code = int(outputs["dac"])
        else:
            code = bin(int(outputs["therm"])).count("1") * 64 + int(outputs["bin"])
        if not 0 <= code <= 4095:
            raise ValueError("DAC code %d outside 0..4095" % code)
        return code

    # TDC
    def edges(self, period):
        spacing = numpy.asarray(self.parameters["spacing_s"], dtype=float)
        return numpy.concatenate([[0.0], numpy.cumsum(spacing)[:-1]]) * period / spacing.sum()

    def tdc(self, phase, period, sel):
        """Coarse bits and fine count for a ring phase (cycles) at REF."""
        since = (phase % 1.0) * period
        rises = self.edges(period)
        coarse = 0
        for k in range(8):
            high = (rises[(k + 4) % 8] - rises[k]) % period
            if (since - rises[k]) % period < high:
                coarse |= 1 << k
        elapsed = (since - rises[int(sel) % 8]) % period
        stages = int(self.parameters["fine_stages"])
        count = math.floor((elapsed - self.parameters["line_offset_s"]) / self.fine_step())
        count = min(max(count, 0), stages)
        return coarse, count

    def stopped(self):
        return {"coarse": 0, "fine": 0, "fine_count": 0, "early": 0, "far": 0, "fb_slow": (self.fb_edges // 2) % 2,
                "phase_error_s": 0.0, "phase_error_ui": 0.0, "ring_hz": 0.0, "ring_phase": 0.0, "running": False}

    # PFD
    def event(self, time, kind):
        """One REF or FB edge into the tri-state PFD; returns a completed comparison's on-time, UP positive."""
        if self.pfd is None:
            self.pfd, self.since = kind, time
            return None
        if self.pfd == kind:
            return None
        if self.pfd == "ref":
            self.last_error = time - self.since
        else:
            self.last_error = self.since - time
        self.pfd = None
        return self.last_error

    def net(self, on):
        p = self.parameters
        return (on if on > 0 else on * (1 + p["pump_mismatch"])) - p["zero_charge_s"]

    def restart_divider(self):
        # the divider counts phase 0's edges, so every threshold is a whole ring cycle
        self.threshold = math.floor(self.phase) + self.n + self.parameters["divider_latency"]
        self.pending = []
        self.pfd = None

    def start(self, outputs, error_s=0.0):
        """Ring and divider running at the given codes, placed so that FB meets the next REF edge error_s late."""
        self.n = int(outputs["n"])
        frequency = self.frequency(outputs["band"], self.dac_code(outputs))
        self.running = self.divider = True
        self.pfd = None
        self.pending = []
        p = self.parameters
        self.time = 0.0
        period = 1 / p["reference_hz"]
        crossing = period + error_s - p["feedback_delay_s"]
        self.threshold = float(self.n)
        self.phase = self.threshold - crossing * frequency
        self.step(dict(outputs, cp_en=0))

    # STEP
    def step(self, outputs):
        p = self.parameters
        band = int(outputs["band"])
        code = self.dac_code(outputs)
        if not 0 <= band <= 15:
            raise ValueError("band %d outside 0..15" % band)
        self.n = int(outputs["n"])
        if not 12 <= self.n <= 16:
            raise ValueError("N %d outside 12..16" % self.n)
        standby = bool(outputs.get("standby", 0))
        ring_on = bool(outputs.get("ring_enable", 1)) and not standby
        divider_on = ring_on and bool(outputs.get("run", 1))
        period = 1 / p["reference_hz"]
        start, end = self.time, self.time + period
        self.time = end

        if not ring_on:
            self.running = self.divider = False
            self.pending, self.pfd = [], None
            self.samples = self.stopped()
            return self.samples
        self.running = True
        if not divider_on:
            self.divider = False
            self.pending, self.pfd = [], None
        elif not self.divider:
            self.divider = True
            self.restart_divider()

        frequency = self.frequency(band, code)
        ring_period = 1 / frequency
        if p["ring_jitter_s"] > 0:
            self.phase -= frequency * self.ring_random.normal(0.0, p["ring_jitter_s"])
        pumping = bool(outputs.get("cp_en", 0))
        gain = p["ring_hz_per_amp"] * (int(outputs.get("icp", 0)) + 1) * p["pump_unit_amp"]
        time, phase = start, self.phase
        while self.divider:
            crossing = time + max(self.threshold - phase, 0.0) / frequency
            edge = min(self.pending) if self.pending else math.inf
            if min(crossing, edge) > end:
                break
            if crossing <= edge:
                self.pending.append(crossing + p["feedback_delay_s"])
                phase, time = self.threshold, crossing
                self.threshold += self.n
                continue
            self.pending.remove(edge)
            phase, time = phase + frequency * (edge - time), edge
            self.fb_edges += 1
            on = self.event(edge, "fb")
            if on is not None and pumping:
                phase += gain * self.net(on)
        phase += frequency * (end - time)
        if self.divider:
            on = self.event(end, "ref")
            if on is not None and pumping:
                phase += gain * self.net(on)
        phase_at_ref = phase

        # comparison for this REF edge
        if self.divider:
            if self.pfd == "ref":
                upcoming = self.pending[0] if self.pending else (
                    end + (self.threshold - phase_at_ref) / frequency + p["feedback_delay_s"])
                error = upcoming - self.since
                held = end - self.since
            else:
                error = self.last_error
                held = 0.0
            early = int(error > p["zero_charge_s"] + p["arbiter_offset_s"])
            limit = p["far_threshold_periods"] * ring_period
            far = int(abs(error) > limit or held > limit)
        else:
            error, early, far = 0.0, 0, 0

        # TDC at REF, before this edge's pump pulse
        sampled = phase_at_ref + frequency * p["reference_delay_s"]
        if p["tdc_noise_s"] > 0:
            sampled += frequency * self.random.normal(0.0, p["tdc_noise_s"])
        coarse, count = self.tdc(sampled, ring_period, outputs.get("sel", 0))

        self.phase = phase_at_ref
        self.samples = {"coarse": coarse, "fine": (1 << count) - 1, "fine_count": count, "early": early, "far": far,
                        "fb_slow": (self.fb_edges // 2) % 2, "phase_error_s": error,
                        "phase_error_ui": error / OUTPUT_PERIOD, "ring_hz": frequency, "ring_phase": sampled % 1.0,
                        "running": True}
        return self.samples
