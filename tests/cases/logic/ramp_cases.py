import json
import os
import time

import cocotb
import numpy
from cocotb.clock import Clock
from cocotb.handle import Immediate
from cocotb.triggers import Timer

from harness import FAILED, FLAGS, HALF, SETTLE, Loop, control_word
from model import plant

COLD_LIMIT = 30000
SETTLE_CYCLES = 64
STANDBY_CYCLES = 50
RELOCK_LIMIT = 5000
COLD, HOT = -40.0, 125.0
# 10 C/ms at one REF cycle of 20 ns
DEGREES_PER_CYCLE = 10.0 / 1e-3 * 20e-9
SHIFT = 20.0


def corner(kind):
    parameters = plant.typical() if kind == "tt" else plant.spread(kind)
    parameters.update(json.loads(os.environ.get("RAMP_PARAMETERS") or "{}"))
    return parameters


INPUTS = ("coarse", "fine", "early", "far", "fb_slow")
NUMBERS = ("band", "bin", "sel", "icp", "n", "cp_en", "run", "standby", "lock")


class QuickPlant(plant.Plant):
    """The plant with its ring edges in floats from sums taken once: the same operations as Plant.edges, so
    the same values, at a fifth of its cost on each of about 1.7 million cycles."""

    def __init__(self, parameters, temperature=27.0):
        super().__init__(parameters, temperature)
        spacing = numpy.asarray(self.parameters["spacing_s"], dtype=float)
        self.starts = numpy.concatenate([[0.0], numpy.cumsum(spacing)[:-1]]).tolist()
        self.total = float(spacing.sum())
        for period in (1.25e-9, 1 / 0.7e9, 1 / 1.1e9):
            if not numpy.array_equal(super().edges(period), self.edges(period)):
                raise RuntimeError("the plant's edges are no longer what QuickPlant.edges computes")

    def edges(self, period):
        total = self.total
        return [start * period / total for start in self.starts]


class SteadyLoop(Loop):
    """The harness's loop with REF from a clock in the simulator, one wait a cycle and its handles looked up
    once. Every flip-flop of the logic takes the falling edge, so the logic sees the same inputs at the same
    edges as with the harness's own cycle: inputs for an edge are written after the one before it."""

    def __init__(self, dut, parameters, temperature=27.0):
        super().__init__(dut, parameters, temperature)
        self.plant = QuickPlant(parameters, temperature)
        self.samples = self.plant.stopped()
        self.handles = {name: getattr(dut, name) for name in INPUTS}
        # Raw bit strings rather than .value, because these are read on every one of about 1.7 million
        # cycles and a LogicArray a read costs more than the logic's own cycle; int(text, 2) still refuses x and z.
        self.raw = {name: getattr(dut, name)._handle for name in NUMBERS + ("therm",)}
        self.raw_state = dut.control.state._handle
        self.written = {}
        self.wait = self.period = None

    async def reset(self):
        await super().reset()
        # the first falling edge comes HALF after the clock starts, as in the harness's first cycle
        Clock(self.dut.reference, 2 * HALF, unit="ns", impl="gpi").start(start_high=True)
        self.wait = Timer(HALF + SETTLE, unit="ns")
        self.period = Timer(2 * HALF, unit="ns")

    def read_outputs(self):
        raw = self.raw
        outputs = {name: int(raw[name].get_signal_val_binstr(), 2) for name in NUMBERS}
        outputs["dac"] = int(raw["therm"].get_signal_val_binstr(), 2).bit_count() * 64 + outputs.pop("bin")
        outputs["n"] += 1
        self.outputs = outputs
        return outputs

    async def cycle(self, count=1):
        handles, written = self.handles, self.written
        for _ in range(count):
            samples = self.samples
            for name in INPUTS:
                value = samples[name]
                if written.get(name) != value:
                    handles[name].value = Immediate(value)
                    written[name] = value
            await self.wait
            self.wait = self.period
            outputs = self.read_outputs()
            self.samples = self.plant.stopped() if self.frozen else self.plant.step(outputs)
            self.cycles += 1

    def state(self):
        return int(self.raw_state.get_signal_val_binstr(), 2)


class Record:
    def __init__(self):
        self.error_s, self.lock, self.standby, self.state, self.temperature = [], [], [], [], []

    def add(self, loop):
        self.error_s.append(loop.samples["phase_error_s"])
        self.lock.append(loop.outputs["lock"])
        self.standby.append(loop.outputs["standby"])
        self.state.append(loop.state())
        self.temperature.append(loop.plant.temperature)

    def save(self, path):
        numpy.savez(path, error_s=numpy.array(self.error_s), lock=numpy.array(self.lock, dtype=numpy.int8),
                    standby=numpy.array(self.standby, dtype=numpy.int8), state=numpy.array(self.state, dtype=numpy.int8),
                    temperature=numpy.array(self.temperature))


async def run_direction(dut, kind, start, end, cycles, folder, ratio=16):
    """Cold start at start, lock, ramp toward end at 10 C/ms, standby, 20 C back toward start, relock."""
    loop = SteadyLoop(dut, corner(kind), start)
    await loop.reset()
    await loop.write(1, ratio)
    await loop.write(0, control_word(start=1))
    taken = await loop.until(lambda: loop.outputs["lock"] or loop.state() == FAILED, COLD_LIMIT)
    summary = {"start_c": start, "end_c": end, "cold_cycles": taken, "cold_flags": await loop.read(FLAGS),
               "band": loop.outputs["band"], "code": loop.outputs["dac"]}
    if taken is None or not loop.outputs["lock"]:
        summary["failed"] = "no lock after cold start (state %d)" % loop.state()
        return summary
    await loop.cycle(SETTLE_CYCLES)
    sign = 1.0 if end > start else -1.0
    total = int(round(abs(end - start) / DEGREES_PER_CYCLE))
    cycles = total if cycles is None else min(cycles, total)
    ramp = Record()
    began = time.process_time()
    for index in range(1, cycles + 1):
        loop.plant.set_temperature(start + sign * DEGREES_PER_CYCLE * index)
        await loop.cycle()
        ramp.add(loop)
    summary.update(ramp_cycles=cycles, ramp_cycles_full=total, ramp_cpu_s=time.process_time() - began,
                   reached_c=loop.plant.temperature, end_band=loop.outputs["band"], end_code=loop.outputs["dac"],
                   ramp_flags=await loop.read(FLAGS))
    ramp.save(os.path.join(folder, "ramp_%s_%s.npz" % (kind, "up" if sign > 0 else "down")))
    await loop.cycle(SETTLE_CYCLES)
    relock = Record()
    icp = loop.outputs["icp"]
    await loop.standby(True)
    relock.add(loop)
    await loop.cycle(4)
    loop.plant.set_temperature(loop.plant.temperature - sign * SHIFT)
    for _ in range(STANDBY_CYCLES):
        await loop.cycle()
        relock.add(loop)
    await loop.standby(False)
    relock.add(loop)
    for _ in range(RELOCK_LIMIT):
        if loop.outputs["lock"]:
            break
        await loop.cycle()
        relock.add(loop)
    for _ in range(SETTLE_CYCLES):
        await loop.cycle()
        relock.add(loop)
    summary.update(shift_c=-sign * SHIFT, relock_flags=await loop.read(FLAGS))
    relock.save(os.path.join(folder, "relock_%s_%s.npz" % (kind, "down" if sign > 0 else "up")))
    return summary


@cocotb.test()
async def ramp_cases(dut):
    kind = os.environ["RAMP_CORNER"]
    folder = os.environ["RAMP_FOLDER"]
    direction = os.environ["RAMP_DIRECTION"]
    cycles = os.environ.get("RAMP_CYCLES")
    cycles = int(cycles) if cycles else None
    start, end = {"up": (COLD, HOT), "down": (HOT, COLD)}[direction]
    result = await run_direction(dut, kind, start, end, cycles, folder)
    dut._log.info("ramp %s", result)
    with open(os.path.join(folder, "ramp_%s_%s.json" % (kind, direction)), "w") as handle:
        json.dump(result, handle, indent=1)
