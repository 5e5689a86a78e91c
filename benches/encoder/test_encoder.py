"""Encoder RTL against the RTC rule, cycle by cycle."""

import json
import os
import random
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from maitrim.rtc import PERIOD, RegisteredEncoder

CLOCK_NS = 20

# Samples are (code, rtc_en, test_en, test_sel, rtz_en)
ZERO_SAMPLE = (0, 0, 0, 0, 0)


class Scoreboard:
    """Drives samples at CLK falling and compares the outputs one clock after capture."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.units = len(dut.unit_on)
        self.seed = int(os.environ["ENCODER_SEED"], 0)
        if hasattr(dut, "SEED") and int(dut.SEED.value) != self.seed:
            raise RuntimeError(f"RTL SEED {int(dut.SEED.value):#x} differs from {self.seed:#x}")
        self.model = RegisteredEncoder(units=self.units, seed=self.seed)
        self.checks = 0
        self.failures = 0

    async def start(self):
        self.drive(ZERO_SAMPLE)
        self.dut.rst_n.value = 0
        cocotb.start_soon(Clock(self.dut.clk, CLOCK_NS, unit="ns").start())
        await FallingEdge(self.dut.clk)
        await FallingEdge(self.dut.clk)
        self.compare((0, 0, 0), "in reset")
        self.dut.rst_n.value = 1

    def drive(self, sample):
        code, rtc_en, test_en, test_sel, rtz_en = sample
        self.dut.code.value = code
        self.dut.rtc_en.value = int(rtc_en)
        self.dut.test_en.value = int(test_en)
        self.dut.test_sel.value = test_sel
        self.dut.rtz_en.value = int(rtz_en)

    def outputs(self):
        unit_on = self.dut.unit_on.value
        bin_on = self.dut.bin_on.value
        rtz_on = self.dut.rtz_on.value
        if not (unit_on.is_resolvable and bin_on.is_resolvable and rtz_on.is_resolvable):
            return None
        return unit_on.to_unsigned(), bin_on.to_unsigned(), int(rtz_on)

    def compare(self, expected, label):
        self.checks += 1
        actual = self.outputs()
        if actual != tuple(expected):
            self.failures += 1
            if self.failures <= 10:
                shown = "unknown" if actual is None else f"{actual[0]:#x} {actual[1]:#04x} {actual[2]}"
                self.dut._log.error(
                    f"{self.name} {label}: unit_on bin_on rtz_on {shown}, "
                    f"expected {expected[0]:#x} {expected[1]:#04x} {expected[2]}"
                )
        return actual

    async def apply(self, sample, label="sample"):
        """Drive one sample and check the outputs that the next CLK rising edge loads."""
        self.drive(sample)
        await FallingEdge(self.dut.clk)
        output = self.model.clock(*sample)
        return self.compare((output.unit_on, output.bin_on, output.rtz_on), label)

    async def flush(self):
        """Check the last captured sample while the inputs hold a thermometer zero."""
        await self.apply(ZERO_SAMPLE, "flush")

    async def reset_now(self, offset_ns):
        """Pull RST_N low between edges, check the clear, release at a falling edge."""
        await Timer(offset_ns, unit="ns")
        self.dut.rst_n.value = 0
        await Timer(1, unit="ns")
        self.compare((0, 0, 0), "asynchronous clear")
        self.model.reset()
        await RisingEdge(self.dut.clk)
        await FallingEdge(self.dut.clk)
        self.compare((0, 0, 0), "held in reset")
        self.dut.rst_n.value = 1

    def record(self):
        self.dut._log.info(f"{self.name}: {self.checks} checks, {self.failures} failures")
        path = Path(os.environ["ENCODER_RESULTS"])
        with path.open("a") as stream:
            stream.write(json.dumps(
                {"test": self.name, "checks": self.checks, "failures": self.failures}
            ) + "\n")
        assert self.failures == 0, f"{self.failures} mismatches"


def random_sample(rng, units, rtc_en=1, rtz_en=0):
    return (rng.randrange(units << 5), rtc_en, 0, 0, rtz_en)


def rng_for(name):
    return random.Random(f"maitrim-encoder-{name}")


# Tests of the 8-unit instance

@cocotb.test()
async def paper_sequence(dut):
    board = Scoreboard(dut, "paper_sequence")
    if board.units != 8:
        raise RuntimeError("paper_sequence needs the 8-unit instance")
    await board.start()

    # Count 7, 4, 5, 2 from pointer 0, then 6 from the new pointer 6
    expected = [
        [0, 1, 2, 3, 4, 5, 6],
        [0, 1, 2, 3],
        [0, 1, 2, 3, 4],
        [0, 1],
        [6, 7, 0, 1, 2, 3],
    ]
    samples = [(count << 5, 1, 0, 0, 0) for count in (7, 4, 5, 2, 6)]
    await board.apply(samples[0])
    for index, sample in enumerate(samples[1:] + [(0, 1, 0, 0, 0)]):
        actual = await board.apply(sample)
        want = sum(1 << unit for unit in expected[index])
        board.checks += 1
        if actual is None or actual[0] != want:
            board.failures += 1
            dut._log.error(f"paper_sequence sample {index}: expected units {expected[index]}")
        else:
            names = ", ".join(f"U{unit}" for unit in expected[index])
            dut._log.info(f"sample {index} selects {names}")
    board.record()


@cocotb.test()
async def random_ring8(dut):
    board = Scoreboard(dut, "random_ring8")
    await board.start()
    rng = rng_for(board.name)
    for index in range(300):
        await board.apply(random_sample(rng, board.units, rtc_en=int(index % 50 < 40)))
    await board.flush()
    board.record()


# Tests of the 32-unit instance

@cocotb.test()
async def random_rtc_on(dut):
    board = Scoreboard(dut, "random_rtc_on")
    await board.start()
    rng = rng_for(board.name)
    for index in range(1500):
        await board.apply(random_sample(rng, board.units))
    await board.flush()
    board.record()


@cocotb.test()
async def random_rtc_off(dut):
    board = Scoreboard(dut, "random_rtc_off")
    await board.start()
    rng = rng_for(board.name)
    for index in range(600):
        await board.apply(random_sample(rng, board.units, rtc_en=0))
    await board.flush()
    board.record()


@cocotb.test()
async def random_mixed(dut):
    """Every input random, RTC, RTZ and test mode switching at random lengths."""
    board = Scoreboard(dut, "random_mixed")
    await board.start()
    rng = rng_for(board.name)
    rtc_en = 1
    test_en = 0
    rtz_en = 0
    for index in range(1500):
        if rng.random() < 0.03:
            rtc_en ^= 1
        if rng.random() < (0.3 if test_en else 0.02):
            test_en ^= 1
        if rng.random() < 0.1:
            rtz_en ^= 1
        code = rng.choice([0, 1023, rng.randrange(1024)])
        await board.apply((code, rtc_en, test_en, rng.randrange(board.units), rtz_en))
    await board.flush()
    board.record()


@cocotb.test()
async def full_scale(dut):
    board = Scoreboard(dut, "full_scale")
    await board.start()
    for index in range(8 * PERIOD):
        actual = await board.apply((1023, 1, 0, 0, 0))
        if index == 0:
            continue
        board.checks += 1
        if actual is None or bin(actual[0]).count("1") != 31 or actual[1] != 0b11111:
            board.failures += 1
            dut._log.error(f"full_scale sample {index}: not 31 units and 5'b11111")
    await board.flush()
    board.record()


@cocotb.test()
async def test_mode(dut):
    board = Scoreboard(dut, "test_mode")
    await board.start()
    rng = rng_for(board.name)

    # Enter test mode at each phase of the period, sweep every unit with RTZ_EN
    # changing inside the sweep
    for phase in range(PERIOD + 1):
        for index in range(PERIOD + phase):
            await board.apply(random_sample(rng, board.units))
        for unit in range(board.units):
            await board.apply((rng.randrange(1024), 1, 1, unit, (unit + phase) % 3 == 0), "test mode")
        for index in range(2 * PERIOD + 1):
            await board.apply(random_sample(rng, board.units), "after test mode")

    # Enter test mode from thermometer coding, RTZ_EN held high throughout
    for index in range(3):
        await board.apply(random_sample(rng, board.units, rtc_en=0, rtz_en=1))
    for unit in (0, 31, 5):
        await board.apply((1023, 0, 1, unit, 1), "test mode")
    for index in range(2 * PERIOD + 1):
        await board.apply(random_sample(rng, board.units))
    await board.flush()
    board.record()


@cocotb.test()
async def reset_mid_period(dut):
    board = Scoreboard(dut, "reset_mid_period")
    await board.start()
    rng = rng_for(board.name)

    # Hold RTZ_EN high into every reset, so that the clear of rtz_on shows
    for stop in (PERIOD + 2, 3 * PERIOD + 1, 2 * PERIOD + 3, 1):
        for index in range(stop):
            await board.apply(random_sample(rng, board.units, rtz_en=1))
        await board.reset_now(offset_ns=CLOCK_NS / 4)
        for index in range(3 * PERIOD):
            await board.apply(random_sample(rng, board.units, rtz_en=index % 2), "after reset")
    await board.flush()
    board.record()


@cocotb.test()
async def rtz_switching(dut):
    """RTZ_EN changing in mid-stream, in RTC and in thermometer coding."""
    board = Scoreboard(dut, "rtz_switching")
    await board.start()
    rng = rng_for(board.name)

    # Hold RTZ_EN for 1 to 6 samples at a time in each mode
    for rtc_en in (1, 0):
        rtz_en = 1
        for length in range(1, 7):
            for index in range(length):
                await board.apply(random_sample(rng, board.units, rtc_en, rtz_en))
            rtz_en ^= 1

    # Toggle on every sample, then at random
    for index in range(100):
        await board.apply(random_sample(rng, board.units, rtz_en=index % 2))
    for index in range(200):
        await board.apply(random_sample(rng, board.units, rtc_en=int(rng.random() < 0.8),
                                        rtz_en=int(rng.random() < 0.5)))
    await board.flush()
    board.record()
