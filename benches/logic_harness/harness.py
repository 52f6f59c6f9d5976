import math
import sys
from pathlib import Path

from cocotb.triggers import Timer

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import loop as phase_loop  # noqa: E402
from model import plant  # noqa: E402

HALF = 10
SETTLE = 1

# STATES
IDLE, BANG, TRACK, BIAS, SEARCH, GAIN, RECENTRE, CALIBRATE, CAPTURE, STANDBY, WAKE, DRIFT, FAILED = (
    0, 1, 2, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13)

# REGISTERS
CONTROL, RATIO, STATE, BAND, DAC, PERIOD, TARGET, STATUS, ERROR, COMMIT = range(10)
FLAGS, GAIN_COUNT, PERIOD_FINE, TARGET_FINE = 0x0A, 0x0B, 0x0D, 0x0E
TABLE, TABLE_FINE = 0x10, 0x18

# FLAG BITS of 0x0A
BAND_REFUSED, DAC_REFUSED, CONTROL_REFUSED, LOST, CALIBRATION_FAILED, SEARCH_FAILED, GAIN_FAILED, TIMEOUT, \
    CODES_VALID, FAR, STANDBY_FLAG, IN_FAILED = range(12)

CROSSOVER = 1.7e6
GAIN_CONSTANT = 378


def control_word(enable=1, icp=4, shift=3, bang_shift=4, standby=0, start=0, calibrate=0):
    return enable | icp << 1 | shift << 4 | bang_shift << 8 | standby << 12 | start << 13 | calibrate << 14


def ideal_pump_code(parameters, ratio):
    """I_cp code whose crossover is nearest 1.7 MHz, within the code range."""
    units = 2 * math.pi * ratio * CROSSOVER / (parameters["ring_hz_per_amp"] * parameters["pump_unit_amp"])
    return min(max(int(round(units)) - 1, 0), 7)


def lock_codes(parameters, ratio, temperature=27.0):
    """Band whose code for N x REF is nearest mid, and that code."""
    scale = 1 + parameters["temperature_per_c"] * (temperature - 27.0)
    goal = ratio * parameters["reference_hz"] / scale
    codes = [(goal - base) / parameters["dac_hz_per_code"] for base in parameters["band_hz"]]
    band = min(range(16), key=lambda index: abs(codes[index] - 2048))
    return band, int(round(codes[band]))


def table_of(parameters, frequency, temperature=27.0):
    """True table and period, in 1/16 fine steps, for a ring at frequency."""
    model = plant.Plant(parameters, temperature)
    step = model.fine_step()
    period = 1 / frequency
    edges = model.edges(period)
    return [edge / step * 16 for edge in edges], period / step * 16


def lock_target(parameters, frequency, temperature=27.0):
    """Mean TDC reading, in 1/16 steps, with FB at the pump's zero-charge point."""
    model = plant.Plant(parameters, temperature)
    step = model.fine_step()
    period = 1 / frequency
    crossing = 1 / parameters["reference_hz"] + parameters["zero_charge_s"] - parameters["feedback_delay_s"]
    phase = -crossing * frequency + parameters["reference_delay_s"] * frequency
    since = (phase % 1.0) * period
    reading = (since - parameters["line_offset_s"]) / step - 0.5
    return (reading * 16) % (period / step * 16)


def wrapped(value, period):
    return (value + period / 2) % period - period / 2


class Loop:
    """The logic in Icarus and the plant, one REF cycle a step."""

    def __init__(self, dut, parameters, temperature=27.0):
        self.dut = dut
        self.parameters = parameters
        self.plant = plant.Plant(parameters, temperature)
        self.samples = self.plant.stopped()
        self.cycles = 0
        self.outputs = {}
        self.history = []
        self.keep = False
        self.frozen = False

    async def reset(self):
        dut = self.dut
        dut.reference.value = 0
        dut.reset_n.value = 1
        dut.coarse.value = 0
        dut.fine.value = 0
        dut.early.value = 0
        dut.far.value = 0
        dut.fb_slow.value = 0
        dut.address.value = 0
        dut.write_data.value = 0
        dut.write_enable.value = 0
        await Timer(2, unit="ns")
        dut.reset_n.value = 0
        await Timer(HALF, unit="ns")
        dut.reset_n.value = 1
        await Timer(HALF, unit="ns")
        self.read_outputs()

    def read_outputs(self):
        dut = self.dut
        therm = int(dut.therm.value)
        self.outputs = {"band": int(dut.band.value), "dac": bin(therm).count("1") * 64 + int(dut.bin.value),
                        "sel": int(dut.sel.value), "icp": int(dut.icp.value), "n": int(dut.n.value) + 1,
                        "cp_en": int(dut.cp_en.value), "run": int(dut.run.value),
                        "standby": int(dut.standby.value), "lock": int(dut.lock.value)}
        return self.outputs

    async def cycle(self, count=1):
        dut = self.dut
        for _ in range(count):
            samples = self.samples
            dut.coarse.value = samples["coarse"]
            dut.fine.value = samples["fine"]
            dut.early.value = samples["early"]
            dut.far.value = samples["far"]
            dut.fb_slow.value = samples["fb_slow"]
            dut.reference.value = 1
            await Timer(HALF, unit="ns")
            dut.reference.value = 0
            await Timer(SETTLE, unit="ns")
            outputs = self.read_outputs()
            # while presets load the ring is held still, as a deck holds it through its operating point
            self.samples = self.plant.stopped() if self.frozen else self.plant.step(outputs)
            self.cycles += 1
            if self.keep:
                self.history.append((self.state(), outputs["lock"], outputs["dac"], self.samples["phase_error_s"],
                                     self.samples["far"], outputs["band"]))
            await Timer(2 * HALF - SETTLE - HALF, unit="ns")

    def state(self):
        return int(self.dut.control.state.value)

    async def write(self, address, data):
        dut = self.dut
        dut.address.value = address
        dut.write_data.value = data
        dut.write_enable.value = 1
        await self.cycle()
        dut.write_enable.value = 0
        dut.address.value = 0
        dut.write_data.value = 0

    async def read(self, address):
        dut = self.dut
        dut.address.value = address
        await Timer(1, unit="ps")
        value = int(dut.read_data.value)
        dut.address.value = 0
        return value

    async def flags(self):
        return await self.read(FLAGS)

    async def standby(self, on):
        """Set or clear standby, keeping the rest of the control register as the logic holds it."""
        control = await self.read(CONTROL)
        await self.write(CONTROL, (control & ~(1 << 12) & 0x7FFF) | int(bool(on)) << 12)

    async def until(self, condition, limit):
        """Run until condition() holds; return the cycles taken, or None at the limit."""
        for taken in range(limit):
            if condition():
                return taken
            await self.cycle()
        return None

    async def presets(self, ratio=16, temperature=27.0, icp=None, shift=None, gain=None, target_shift=0.0):
        """Tracking from presets in the settling run's order, with the plant placed in lock. The shift is the
        one the logic's calibration would write unless given."""
        p = self.parameters
        band, code = lock_codes(p, ratio, temperature)
        frequency = ratio * p["reference_hz"]
        table, period = table_of(p, frequency, temperature)
        target = (lock_target(p, frequency, temperature) + target_shift) % period
        icp = ideal_pump_code(p, ratio) if icp is None else icp
        shift = phase_loop.calibrated_shift(ratio, int(round(period)), icp) if shift is None else shift
        self.frozen = True
        await self.write(STATE, TRACK)
        await self.write(CONTROL, control_word(icp=icp, shift=shift))
        await self.write(RATIO, ratio)
        await self.write(BAND, band)
        await self.write(PERIOD_FINE, int(round(period)))
        await self.write(TARGET_FINE, int(round(target)))
        for entry, value in enumerate(table):
            await self.write(TABLE_FINE + entry, int(round(value)))
        await self.write(COMMIT, 1)
        if gain is not None:
            await self.write(GAIN_COUNT, gain)
        await self.write(DAC, code)
        outputs = dict(self.outputs, band=band, dac=code)
        self.frozen = False
        self.plant.start(outputs, p["zero_charge_s"])
        self.samples = self.plant.samples
        return band, code


def gain_count(parameters, ratio):
    """The fb_slow count difference between codes 1024 and 3072 over 1024 REF cycles."""
    return int(round(parameters["dac_hz_per_code"] * 2048 / (4 * ratio) * 1024 / parameters["reference_hz"]))
