# ------------------------------------------------------------------------------
# filter2_bench.py    cocotb tests of the two-channel filter
# ------------------------------------------------------------------------------

import functools
import random

from cocotb.triggers import ReadOnly, Timer
from cocotb.types import Logic

from bench_record import bench_test as record_counts
from filter2_model import Filter2Model

RESET_CYCLES = 2
SEED         = 7243

# Counts pinned by the directed tests, typed in here rather than taken from
# the model so that a slip in the model cannot hide one in the RTL.
DISCARDED   = 3
ASSERT_AT   = 8
DEASSERT_AT = 4

# ------------------------------------------------------------------------------
# Clock timing, in ps from the rising clk_in edge
# ------------------------------------------------------------------------------

# clk_logic is the inverse of clk_in. The gate's enable latch closes at the
# rising clk_in edge and opens again when the sampling phase rises after the
# pulse, so a pulse is present exactly when en2 was 1 at that edge.
PERIOD_PS      = 100_000
PULSE_DELAY_PS = 1_000
DECIDE_PS      = 3_000
SAMPLE_PS      = 2_000

# (clk_in high time, clk2 pulse width): clk_in duty 20% to 70%, and clk2
# falling 7 ns to 16 ns after the rising clk_in edge
NOMINAL = (50_000, 9_000)
TIMINGS = (NOMINAL, (20_000, 6_000), (70_000, 15_000), (20_000, 15_000), (70_000, 6_000))

# ------------------------------------------------------------------------------
# Flag pairs (above_uv, above_ov)
# ------------------------------------------------------------------------------

INSIDE  = (1, 0)
BELOW   = (0, 0)
ABOVE   = (1, 1)
CROSSED = (0, 1)
OUTSIDE = (BELOW, ABOVE, CROSSED)
UNKNOWN = (Logic("X"), Logic("X"))

OUTPUTS = ("pgood", "pgood2", "rst2_n")

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------


class Bench:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.model = Filter2Model()
        self.cycles = 0
        self.failed = 0
        self.unknowns = 0
        self.high_ps, self.pulse_ps = NOMINAL
        self.rst_n = 0
        self.en2 = 0
        self.flags1 = BELOW
        self.flags2 = BELOW

    def fail(self, message):
        self.failed += 1
        self.dut._log.error("%s, cycle %d: %s", self.name, self.cycles, message)

    # -------------------------------------------------------------------------
    # Checks
    # -------------------------------------------------------------------------

    def expect(self, name, expected, context):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            self.unknowns += 1
            self.fail(f"{name} is {value} {context}")
        elif int(value) != expected:
            self.fail(f"{name} is {int(value)}, expected {expected} {context}")

    def check_model(self, context):
        for name in OUTPUTS:
            self.expect(name, getattr(self.model, name), f"(model) {context}")

    # -------------------------------------------------------------------------
    # Drive
    # -------------------------------------------------------------------------

    def drive_flags1(self, flags):
        self.flags1 = flags
        self.dut.above_uv.value, self.dut.above_ov.value = flags

    def drive_flags2(self, flags):
        self.flags2 = flags
        self.dut.above_uv2.value, self.dut.above_ov2.value = flags

    # None leaves en2 unknown, which is allowed only while rst_n is low.
    def drive(self, signal, value):
        if signal == "rst_n":
            self.rst_n = value
            self.dut.rst_n.value = value
            self.model.set_rst_n(value)
        elif signal == "en2":
            if value is None and self.rst_n:
                raise ValueError("en2 may be unknown only while rst_n is low")
            self.en2 = value
            self.dut.en2.value = Logic("X") if value is None else value
            self.model.set_en2(value or 0)
        else:
            raise ValueError(f"no control input {signal}")

    def timing(self, high_ps, pulse_ps):
        self.high_ps = high_ps
        self.pulse_ps = pulse_ps

    # en2 edge offsets in ns: latch closed, in the pulse, in the reset after
    # it, later in the high half, either side of the clk_logic edge, in the low
    # half, and just before the next clk_in edge
    def phases(self):
        pulse_end = (PULSE_DELAY_PS + self.pulse_ps) / 1000
        sample_end = pulse_end + SAMPLE_PS / 1000
        high = self.high_ps / 1000
        return [0.5, PULSE_DELAY_PS / 1000 + 2.5, pulse_end + 1, (sample_end + high) / 2,
                high - 0.5, high + 0.5, (high + 100) / 2, 99.5]

    # -------------------------------------------------------------------------
    # One clk_in cycle
    # -------------------------------------------------------------------------

    # Channel 1 decides every cycle. Channel 2 decides only when the gate
    # passes a pulse, and its latches hold otherwise. events are (offset in
    # ns, "en2" or "rst_n", value). Every output is compared with the model
    # after each step.
    async def cycle(self, flags1=None, flags2=None, events=()):
        gate = self.en2
        pulse_rise = PULSE_DELAY_PS
        pulse_fall = PULSE_DELAY_PS + self.pulse_ps
        decide = PULSE_DELAY_PS + DECIDE_PS

        def clk_in_rises():
            self.dut.clk.value = 0

        def pulse_rises():
            self.dut.clk2.value = Logic("X") if gate is None else 1
            if gate == 1:
                self.model.decision_begins()

        def decision():
            if flags1 is not None:
                self.drive_flags1(flags1)
            if gate is None:
                self.drive_flags2(UNKNOWN)
            elif gate and flags2 is not None:
                self.drive_flags2(flags2)

        def pulse_falls():
            self.dut.clk2.value = 0

        def clk_logic_rises():
            self.dut.clk.value = 1
            self.model.clock(self.flags1, self.flags2)

        steps = [(0, "clk_in rises", clk_in_rises, None),
                 (decide, "decision", decision, None),
                 (self.high_ps, "clk_logic rises", clk_logic_rises, None)]
        if gate != 0:
            steps += [(pulse_rise, "clk2 rises", pulse_rises, None),
                      (pulse_fall, "clk2 falls", pulse_falls, None)]
        clock_times = {step[0] for step in steps}

        for offset_ns, signal, value in events:
            offset = round(offset_ns * 1000)
            if not 0 < offset < PERIOD_PS or offset in clock_times:
                raise ValueError(f"{signal} edge at {offset_ns} ns meets a clock step")
            steps.append((offset, f"{signal} = {value} at {offset_ns} ns",
                          functools.partial(self.drive, signal, value), (signal, value)))
        steps.sort(key=lambda step: step[0])

        now = 0
        for offset, context, action, control in steps:
            if offset > now:
                await Timer(offset - now, unit="ps")
                now = offset
            action()
            await ReadOnly()
            where = f"in cycle {self.cycles}, after {context}"
            self.check_model(where)
            if control in (("en2", 0), ("rst_n", 0)):
                self.expect("rst2_n", 0, f"at once {where}")
                self.expect("pgood2", 0, f"at once {where}")
            if control == ("rst_n", 0):
                self.expect("pgood", 0, f"at once {where}")

        await Timer(PERIOD_PS - now, unit="ps")
        self.cycles += 1
        return gate == 1

    async def cycles_of(self, count, flags1=None, flags2=None):
        for _ in range(count):
            await self.cycle(flags1, flags2)

    # -------------------------------------------------------------------------
    # Sequences
    # -------------------------------------------------------------------------

    async def start(self, flags=BELOW, en2=0):
        self.dut.clk.value = 1
        self.dut.clk2.value = 0
        self.drive("rst_n", 0)
        self.drive("en2", en2)
        self.drive_flags1(flags)
        self.drive_flags2(flags)
        await Timer(PERIOD_PS // 2, unit="ps")
        await self.reset()

    # rst_n is released 5 ns after the clk_logic edge, as the chip's reset
    # register would release it.
    async def reset(self, flags=None):
        if self.rst_n:
            await self.cycle(events=[(self.high_ps / 1000 + 5, "rst_n", 0)])
        if flags is not None:
            self.drive_flags1(flags)
            self.drive_flags2(flags)
        for _ in range(RESET_CYCLES - 1):
            await self.cycle()
        for name in OUTPUTS:
            self.expect(name, 0, "at the end of reset")
        if self.en2 is None:
            self.drive("en2", 0)
        await self.cycle(events=[(self.high_ps / 1000 + 5, "rst_n", 1)])

    async def raise_pgood(self):
        for index in range(1, ASSERT_AT + 1):
            await self.cycle(INSIDE)
            self.expect("pgood", int(index == ASSERT_AT), f"raising pgood ({index} of {ASSERT_AT})")

    # en2 rises at rise_ns, and the run goes on until pgood2 has been high for
    # extra cycles. first gives the flags of the discarded decisions. rst2_n
    # and pgood2 are pinned after every cycle.
    async def enable(self, rise_ns, flags2=INSIDE, first=None, extra=0, context=""):
        await self.cycle(events=[(rise_ns, "en2", 1)])
        await self.count_to_pgood2(flags2, first, extra, f"en2 rose at {rise_ns} ns {context}")

    async def count_to_pgood2(self, flags2=INSIDE, first=None, extra=0, context=""):
        needed = DISCARDED + ASSERT_AT + extra
        counted = 0
        for _ in range(needed + 2):
            discarded = counted < DISCARDED
            counted += await self.cycle(flags2=first if first and discarded else flags2)
            where = f"after gated decision {counted}, {context}"
            self.expect("rst2_n", int(counted > DISCARDED), where)
            self.expect("pgood2", int(counted >= DISCARDED + ASSERT_AT), where)
            if counted == needed:
                return
        self.fail(f"only {counted} gated decisions in {needed + 2} cycles, {context}")

    async def disable(self):
        if self.en2:
            await self.cycle(events=[(60.5, "en2", 0)])


bench_test = record_counts(Bench)


def random_flags(rng):
    return (int(rng.random() < 0.8), int(rng.random() < 0.2))


def random_toggle(rng, bench, chance=0.05):
    if rng.random() < chance:
        return [(rng.randint(1, 98) + 0.5, "en2", 1 - bench.en2)]
    return []


# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------

# Runs first, while flags, en2 and the gate are still unknown as at power-up.
@bench_test
async def reset_leaves_no_unknowns(bench):
    await bench.start(flags=UNKNOWN, en2=None)

    # Channel 2's flags stay unknown until its first gated decision
    rng = random.Random(SEED)
    await bench.cycle(random_flags(rng), events=[(30, "en2", 1)])
    for _ in range(300):
        await bench.cycle(random_flags(rng), random_flags(rng), random_toggle(rng, bench))

    # Reset again with unknown flags while both channels are up
    await bench.disable()
    await bench.cycles_of(ASSERT_AT, INSIDE)
    bench.expect("pgood", 1, "before the second reset")
    await bench.enable(60.5, context="before the second reset")
    await bench.reset(flags=UNKNOWN)
    bench.drive_flags1(BELOW)
    bench.drive_flags2(BELOW)
    for _ in range(300):
        await bench.cycle(random_flags(rng), random_flags(rng), random_toggle(rng, bench))


@bench_test
async def reset_is_asynchronous(bench):
    rng = random.Random(SEED + 1)
    await bench.start()
    await bench.raise_pgood()
    for _ in range(10):
        await bench.enable(rng.choice(bench.phases()), extra=2)
        fall = rng.randint(1, 98) + 0.5
        await bench.cycle(INSIDE, INSIDE, events=[(fall, "rst_n", 0)])
        await bench.reset()

        # With en2 held high, both channels restart from the release
        for index in range(1, DISCARDED + ASSERT_AT + 1):
            gated = await bench.cycle(INSIDE, INSIDE)
            where = f"cycle {index} after rst_n was released"
            if not gated:
                bench.fail(f"no gated decision in {where}")
            bench.expect("pgood", int(index >= ASSERT_AT), where)
            bench.expect("rst2_n", int(index > DISCARDED), where)
            bench.expect("pgood2", int(index >= DISCARDED + ASSERT_AT), where)
        await bench.disable()


# ------------------------------------------------------------------------------
# Enable sequence
# ------------------------------------------------------------------------------

# en2 rises and falls in each half cycle, at every clk_in duty and pulse width.
@bench_test
async def pgood2_after_three_discarded_decisions(bench):
    await bench.start()
    await bench.raise_pgood()
    for high_ps, pulse_ps in TIMINGS:
        bench.timing(high_ps, pulse_ps)
        phases = bench.phases()
        for index, rise in enumerate(phases):
            context = f"(clk_in high {high_ps / 1000:g} ns, clk2 pulse {pulse_ps / 1000:g} ns)"
            await bench.cycles_of(2, INSIDE, INSIDE)
            await bench.enable(rise, extra=1, context=context)
            fall = phases[(index + 3) % len(phases)]
            await bench.cycle(INSIDE, INSIDE, events=[(fall, "en2", 0)])
            bench.expect("pgood", 1, f"after en2 fell at {fall} ns {context}")


# Wrong flags on the discarded decisions (an inverted first decision, inputs
# still settling) must not reach pgood2, and the fourth decision must count.
@bench_test
async def discarded_decisions_do_not_count(bench):
    await bench.start()
    await bench.raise_pgood()
    for flags in OUTSIDE:
        for rise in bench.phases():
            await bench.enable(rise, first=flags, context=f"first decisions {flags}")
            await bench.cycle(INSIDE, INSIDE, events=[(60.5, "en2", 0)])

    # An out-of-window fourth decision delays pgood2 by one
    await bench.cycle(events=[(60.5, "en2", 1)])
    counted = 0
    while counted < DISCARDED + ASSERT_AT + 1:
        flags = BELOW if counted == DISCARDED else INSIDE
        counted += await bench.cycle(INSIDE, flags)
        bench.expect("pgood2", int(counted == DISCARDED + ASSERT_AT + 1),
                     f"after gated decision {counted}, fourth decision below the window")


# Low pulses shorter than a cycle: inside the gated pulse (the gate passes
# it), across the start of the pulse, in each half cycle, and across the
# rising clk_in edge (the gate closes on 0).
@bench_test
async def en2_low_pulse_restarts(bench):
    await bench.start()
    await bench.raise_pgood()
    for high_ps, pulse_ps in TIMINGS:
        bench.timing(high_ps, pulse_ps)
        high = high_ps / 1000
        pulse_end = (PULSE_DELAY_PS + pulse_ps) / 1000
        await bench.disable()
        await bench.enable(80.5, extra=1)

        pulses = [(2.0, 2.5), (0.5, 3.5), (1.5, pulse_end - 0.5), (pulse_end + 1, high - 1),
                  (high - 1, high + 1), (high + 0.5, 99.5), (high + 10, high + 10.001)]
        for fall, rise in pulses:
            context = f"after an en2 low pulse from {fall} to {rise} ns"
            await bench.cycle(INSIDE, INSIDE, events=[(fall, "en2", 0), (rise, "en2", 1)])
            bench.expect("pgood", 1, context)
            await bench.count_to_pgood2(extra=1, context=context)

        # Across the rising clk_in edge
        await bench.cycle(INSIDE, INSIDE, events=[(99.5, "en2", 0)])
        await bench.enable(0.5, extra=1, context="after an en2 low pulse across the clk_in edge")


# ------------------------------------------------------------------------------
# Channel 2 counts
# ------------------------------------------------------------------------------

@bench_test
async def channel2_exact_counts(bench):
    rng = random.Random(SEED + 2)
    await bench.start()
    await bench.enable(60.5)
    for flags in OUTSIDE:
        for index in range(1, DEASSERT_AT + 1):
            await bench.cycle(random_flags(rng), flags)
            bench.expect("pgood2", int(index < DEASSERT_AT),
                         f"out-of-window gated sample {index} {flags}")
        for index in range(1, ASSERT_AT + 1):
            await bench.cycle(random_flags(rng), INSIDE)
            bench.expect("pgood2", int(index == ASSERT_AT), f"in-window gated sample {index}")

        # A break restarts the count on either side
        for length in range(1, DEASSERT_AT):
            await bench.cycles_of(length, random_flags(rng), flags)
            await bench.cycle(random_flags(rng), INSIDE)
            bench.expect("pgood2", 1, f"after {length} out-of-window samples and a break")
        await bench.cycles_of(DEASSERT_AT, random_flags(rng), flags)
        for length in range(1, ASSERT_AT):
            await bench.cycles_of(length, random_flags(rng), INSIDE)
            await bench.cycle(random_flags(rng), flags)
            bench.expect("pgood2", 0, f"after {length} in-window samples and a break")
        await bench.cycles_of(ASSERT_AT, random_flags(rng), INSIDE)
        bench.expect("pgood2", 1, "after a full in-window run")


# ------------------------------------------------------------------------------
# Random operation
# ------------------------------------------------------------------------------

# pgood follows its own flags whatever en2 does, which the model checks at
# every step.
@bench_test
async def random_operation(bench):
    rng = random.Random(SEED + 3)
    await bench.start()
    kinds = (INSIDE, INSIDE, INSIDE) + OUTSIDE

    for block in range(60):
        bench.timing(rng.choice((20_000, 35_000, 50_000, 70_000)), rng.randint(6, 15) * 1000)
        flags1 = rng.choice(kinds)
        flags2 = rng.choice(kinds)
        for _ in range(rng.randint(20, 60)):
            if rng.random() < 0.2:
                flags1 = rng.choice(kinds)
            if rng.random() < 0.2:
                flags2 = rng.choice(kinds)

            events = []
            draw = rng.random()
            if draw < 0.04:
                events = [(rng.randint(1, 98) + 0.5, "en2", 1 - bench.en2)]
            elif draw < 0.06 and bench.en2:
                fall = rng.randint(1, 97) + 0.25
                length = rng.choice([length for length in (0.5, 1, 10, 50) if fall + length < 99.5])
                events = [(fall, "en2", 0), (fall + length, "en2", 1)]
            await bench.cycle(flags1, flags2, events)

        if block % 10 == 9:
            await bench.cycle(flags1, flags2, events=[(rng.randint(1, 98) + 0.5, "rst_n", 0)])
            await bench.reset()
