# ------------------------------------------------------------------------------
# deglitch_bench.py    cocotb tests of the deglitch filter
# ------------------------------------------------------------------------------

import random

from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import Logic

from bench_record import bench_test as record_counts
from deglitch_model import DeglitchModel

PERIOD_NS    = 100
RESET_CYCLES = 2
SEED         = 5311

# Counts pinned by the directed tests, typed in here rather than taken from
# the model so that a slip in the model cannot hide one in the RTL.
ASSERT_AT   = 8
DEASSERT_AT = 4

# ------------------------------------------------------------------------------
# Flag pairs (above_uv, above_ov)
# ------------------------------------------------------------------------------

INSIDE   = (1, 0)
BELOW    = (0, 0)
ABOVE    = (1, 1)
CROSSED  = (0, 1)
OUTSIDE  = (BELOW, ABOVE, CROSSED)
UNKNOWN  = (Logic("X"), Logic("X"))

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------


class Bench:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.model = DeglitchModel()
        self.samples = 0
        self.failed = 0
        self.unknowns = 0

    def fail(self, message):
        self.failed += 1
        self.dut._log.error("%s, sample %d: %s", self.name, self.samples, message)

    def drive(self, flags):
        self.dut.above_uv.value, self.dut.above_ov.value = flags

    def check(self, expected, context):
        value = self.dut.pgood.value
        if not value.is_resolvable:
            self.unknowns += 1
            self.fail(f"pgood is {value} {context}")
        elif int(value) != expected:
            self.fail(f"pgood is {int(value)}, expected {expected} {context}")

    async def start(self, flags=BELOW):
        self.drive(flags)
        self.dut.rst_n.value = 0
        Clock(self.dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
        await self.reset()

    async def reset(self):
        self.dut.rst_n.value = 0
        for _ in range(RESET_CYCLES):
            await RisingEdge(self.dut.clk)
        await FallingEdge(self.dut.clk)
        self.model.reset()
        self.check(0, "at the end of reset")
        self.dut.rst_n.value = 1

    # Flags change at the falling edge, are sampled at the rising edge, and
    # pgood is checked at the next falling edge.
    async def sample(self, flags, expected=None, context=""):
        self.drive(flags)
        await RisingEdge(self.dut.clk)
        predicted = self.model.sample(*flags)
        self.samples += 1
        if expected is not None and expected != predicted:
            self.fail(f"model predicts {predicted}, directed case expects {expected} {context}")
        await FallingEdge(self.dut.clk)
        self.check(predicted if expected is None else expected, context)

    async def run(self, flags, count, last=None, held=None, context=""):
        for index in range(1, count + 1):
            expected = last if index == count else held
            await self.sample(flags, expected, f"{context} ({index} of {count})")

    async def raise_pgood(self):
        await self.run(INSIDE, ASSERT_AT, last=1, held=0, context="raising pgood")


bench_test = record_counts(Bench)


# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------

# Runs first, while the flags are still unknown as at power-up.
@bench_test
async def reset_leaves_no_unknowns(bench):
    await bench.start(flags=UNKNOWN)

    rng = random.Random(SEED)
    for _ in range(200):
        await bench.sample(rng.choice((INSIDE,) + OUTSIDE), context="after reset")
    await bench.run(INSIDE, ASSERT_AT, last=1, context="raising pgood")

    # Reset again with unknown flags while pgood is high
    bench.drive(UNKNOWN)
    await bench.reset()
    for _ in range(200):
        await bench.sample(rng.choice((INSIDE, INSIDE) + OUTSIDE), context="after second reset")


@bench_test
async def reset_is_asynchronous(bench):
    await bench.start()
    await bench.raise_pgood()

    await Timer(PERIOD_NS // 5, unit="ns")
    bench.dut.rst_n.value = 0
    await Timer(1, unit="ns")
    bench.check(0, "1 ns after rst_n fell, with no clock edge")

    await bench.reset()
    await bench.run(INSIDE, ASSERT_AT, last=1, held=0, context="first samples after reset")


# ------------------------------------------------------------------------------
# Exact counts
# ------------------------------------------------------------------------------

@bench_test
async def assert_on_eighth_sample(bench):
    await bench.start()
    await bench.run(INSIDE, ASSERT_AT - 1, last=0, held=0, context="in window")
    await bench.sample(INSIDE, 1, "on the 8th in-window sample")
    await bench.run(INSIDE, 20, last=1, held=1, context="staying in window")


@bench_test
async def deassert_on_fourth_sample(bench):
    await bench.start()
    for flags in OUTSIDE:
        await bench.raise_pgood()
        await bench.run(flags, DEASSERT_AT - 1, last=1, held=1, context=f"out of window {flags}")
        await bench.sample(flags, 0, f"on the 4th out-of-window sample {flags}")
        await bench.run(flags, 10, last=0, held=0, context=f"staying out of window {flags}")

    # Mixed kinds are still consecutive out-of-window samples
    await bench.raise_pgood()
    for flags in (BELOW, ABOVE, CROSSED):
        await bench.sample(flags, 1, "mixed out-of-window run")
    await bench.sample(BELOW, 0, "on the 4th mixed out-of-window sample")


@bench_test
async def other_sample_restarts_count(bench):
    await bench.start()

    # Low side
    for flags in OUTSIDE:
        await bench.run(INSIDE, ASSERT_AT - 1, last=0, held=0, context="before the break")
        await bench.sample(flags, 0, f"break {flags}")
        await bench.run(INSIDE, ASSERT_AT - 1, last=0, held=0, context="after the break")
        await bench.sample(INSIDE, 1, "on the 8th in-window sample after the break")
        await bench.run(flags, DEASSERT_AT, last=0, held=1, context="back out of window")

    for length in range(1, ASSERT_AT):
        await bench.run(INSIDE, length, last=0, held=0, context=f"in-window run of {length}")
        await bench.sample(BELOW, 0, "break")

    # High side
    await bench.raise_pgood()
    for flags in OUTSIDE:
        await bench.run(flags, DEASSERT_AT - 1, last=1, held=1, context="before the break")
        await bench.sample(INSIDE, 1, "break")
        await bench.run(flags, DEASSERT_AT - 1, last=1, held=1, context="after the break")
        await bench.sample(INSIDE, 1, "break")

    for length in range(1, DEASSERT_AT):
        await bench.run(ABOVE, length, last=1, held=1, context=f"out-of-window run of {length}")
        await bench.sample(INSIDE, 1, "break")

    await bench.run(ABOVE, DEASSERT_AT, last=0, held=1, context="final out-of-window run")


# ------------------------------------------------------------------------------
# Random sequences
# ------------------------------------------------------------------------------

@bench_test
async def random_sequences(bench):
    await bench.start()
    rng = random.Random(SEED + 1)
    kinds = (INSIDE, INSIDE, INSIDE) + OUTSIDE

    # Bursts around both counts
    for _ in range(600):
        flags = rng.choice(kinds)
        for _ in range(rng.randint(1, 10)):
            await bench.sample(flags, context="burst")

    # Independent samples, mostly in window
    for _ in range(2000):
        flags = (int(rng.random() < 0.9), int(rng.random() < 0.1))
        await bench.sample(flags, context="independent")

    # Resets at random points of the cycle
    for _ in range(20):
        for _ in range(rng.randint(0, 12)):
            await bench.sample(rng.choice(kinds), context="between resets")
        await Timer(rng.randint(1, PERIOD_NS // 2 - 1), unit="ns")
        bench.dut.rst_n.value = 0
        await Timer(1, unit="ns")
        bench.check(0, "1 ns after a random reset")
        await bench.reset()
