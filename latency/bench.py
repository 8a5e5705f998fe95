# ------------------------------------------------------------------------------
# bench.py            PGOOD latency after rail steps, five clock phases
# ------------------------------------------------------------------------------

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from trip.bench import MONITOR_DRIVE, monitor_arguments
from trip.session import ERROR_LINE
from trip.waves import WaveError, crossing, read_wrdata, value_at

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

RAMP = 100e-9                   # s, every rail step
CLOCK_DELAY = 10e-9             # s, first rising edge of the clock source
CLOCK_EDGE = 1e-9
RESET_CYCLES = 2
PHASE_STEP = 25e-9              # s, between the four fixed phases
FIXED_PHASES = 4
EDGE_LEAD = 1e-9                # s, fifth phase: rising edge this far before the tap crossing
FIRST_SEGMENT = 2000e-9         # s, PGOOD has asserted by then
SEGMENT = 6500e-9               # s, one phase: four events
PROBE_START = 300e-9            # s, first event of the tap-crossing run
PROBE_SPACING = 1000e-9

# ------------------------------------------------------------------------------
# Events of one phase: offset in the segment, rail before and after, the tap
# pair that crosses, and whether PGOOD falls
# ------------------------------------------------------------------------------


@dataclasses.dataclass(frozen=True)
class Event:
    name: str
    offset: float
    start: float
    end: float
    side: str
    falling: bool

    @property
    def tap_falling(self):
        return self.end < self.start


EVENTS = (
    Event("uv_deassert", 0.0, 1.00, 0.90, "uv", True),
    Event("uv_reassert", 1500e-9, 0.90, 1.00, "uv", False),
    Event("ov_deassert", 3000e-9, 1.00, 1.10, "ov", True),
    Event("ov_reassert", 4500e-9, 1.10, 1.00, "ov", False),
)


class BenchError(RuntimeError):
    """A simulation failed, or PGOOD never did what an event asks of it."""


@dataclasses.dataclass
class Conditions:
    vdd: float
    vref: float
    fclk: float

    @classmethod
    def from_environment(cls):
        try:
            return cls(*(float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VREF", "FCLK")))
        except KeyError as missing:
            raise BenchError(f"the environment lacks {missing.args[0]}") from None
        except ValueError as garbled:
            raise BenchError(f"a corner setting is not a number: {garbled}") from None

    @property
    def period(self):
        return 1.0 / self.fclk

    def edge(self, cycle):
        return CLOCK_DELAY + CLOCK_EDGE / 2 + cycle * self.period

    def next_edge(self, moment):
        return self.edge(math.ceil((moment - self.edge(0)) / self.period))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

SOURCES = """\
.include "{header}"
.include "{netlist}"
.include "{monitor}"

vsupply   vdd       0         dc {{vdd}}
vrail     rail      0         pwl({rail})
vhyst     hyst      0         dc {hyst}
""" + MONITOR_DRIVE

TAPS = """\
step bench: tap crossings
{sources}
vreset    rst_n     0         dc {{vdd}}
.control
save v(xmon.uv_tap) v(xmon.uv_ref) v(xmon.ov_tap) v(xmon.ov_ref) v(xmon.uv_return) v(xmon.ov_return)
tran 0.1n {stop}
wrdata taps.txt v(xmon.uv_tap)-v(xmon.uv_ref) v(xmon.ov_tap)-v(xmon.ov_ref) v(xmon.uv_return)-v(xmon.uv_ref) v(xmon.ov_return)-v(xmon.ov_ref)
.endc
.end
"""

# The deglitch filter in the loop through d_cosim, with its image linked into
# the run folder, and the loads on PGOOD and the edge-count output
FILTER_LOOP = """\
cpgood    pgood      0  5f
cseen     clock_seen 0  5f

.model to_logic  adc_bridge(in_low = {{vdd/2}} in_high = {{vdd/2}} rise_delay = 100p fall_delay = 100p)
.model to_analog dac_bridge(out_low = 0 out_high = {{vdd}} out_undef = {{vdd/2}} t_rise = 100p t_fall = 100p)
.model filter    d_cosim(simulation = "ivlng" sim_args = ["./deglitch_cosim.vvp"] delay = 100p)
ain       [clk_logic rst_n above_uv above_ov] [clk_d rst_n_d above_uv_d above_ov_d] to_logic
afilter   [clk_d rst_n_d above_uv_d above_ov_d] [pgood_d clock_seen_d] filter
aout      [pgood_d clock_seen_d] [pgood clock_seen] to_analog
"""

FILTER = """\
step bench: PGOOD latency
{sources}
vreset    rst_n     0         pwl(0 0 {reset} 0 {reset_end} {{vdd}})
""" + FILTER_LOOP + """
.control
* the rail goes along for the datasheet's plot
save v(pgood) v(rail)
* steps up to 1 ns between edges: the latencies read the same as with 0.1 ns
tran 0.1n {stop} 0 1n
wrdata pgood.txt v(pgood) v(rail)
.endc
.end
"""


def rail_points(starts):
    """PWL of the rail: each event ramps from its start level to its end level at its time."""
    points = [(0.0, 1.00)]
    for moment, event in sorted(starts, key=lambda pair: pair[0]):
        points += [(moment, event.start), (moment + RAMP, event.end)]
    return " ".join(f"{moment * 1e9:.4f}n {level:.4f}" for moment, level in points)


def run_deck(folder, name, text):
    """Run one deck in the folder; ngspice errors and a non-zero exit raise."""
    deck = Path(folder) / name
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{deck.stem}.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).split("\n") if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {name}: {errors[0].strip() if errors else f'exit {done.returncode}'}")
    return done.stdout


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def tap_delays(time, differences, starts, hyst=False):
    """Delay from each event's ramp start to its tap pair crossing zero.

    differences holds tap minus reference for UV and OV, then return node
    minus reference for UV and OV. With hysteresis a reassert waits for the
    return node, because the flag outside the window has selected it.
    """
    delays = {}
    for moment, event in starts:
        wave = differences[(0 if event.side == "uv" else 1) + (2 if hyst and not event.falling else 0)]
        crossed = crossing(time, wave, 0.0, moment, falling=event.tap_falling)
        if crossed is None:
            raise BenchError(f"{event.name}: the {event.side} tap never crossed its reference")
        delays[event.name] = crossed - moment
    return delays


def latencies(time, pgood, vdd, period, starts):
    """Cycles from each ramp start to PGOOD crossing vdd/2, with PGOOD in the other state before."""
    found = []
    for moment, event in starts:
        before = value_at(time, pgood, moment)
        if (before > vdd / 2) != event.falling:
            raise BenchError(f"{event.name} at {moment * 1e9:.1f} ns: PGOOD is {before:.2f} V before the step")
        crossed = crossing(time, pgood, vdd / 2, moment, falling=event.falling)
        if crossed is None:
            raise BenchError(f"{event.name} at {moment * 1e9:.1f} ns: PGOOD never changed")
        found.append((event.name, (crossed - moment) / period))
    return found


def worst(found):
    """Largest latency of each event over every phase, keyed by event name."""
    result = {}
    for name, cycles in found:
        result[name] = max(result.get(name, cycles), cycles)
    return result


def fixed_starts(conditions):
    """Events of the four phases, each phase 25 ns later against the clock."""
    return [(FIRST_SEGMENT + phase * SEGMENT + event.offset + phase * PHASE_STEP, event)
            for phase in range(FIXED_PHASES) for event in EVENTS]


def fifth_starts(conditions, delays):
    """Each event starts so that a rising edge lands EDGE_LEAD before its tap crossing."""
    base = FIRST_SEGMENT + FIXED_PHASES * SEGMENT
    starts = []
    for event in EVENTS:
        edge = conditions.next_edge(base + event.offset + delays[event.name])
        starts.append((edge + EDGE_LEAD - delays[event.name], event))
    return starts


def measure(folder, header, netlist, monitor, image, conditions, hyst=False):
    lines = []
    paths = dict(header=Path(header).resolve(), netlist=Path(netlist).resolve(), monitor=Path(monitor).resolve())
    for path in (*paths.values(), Path(image)):
        if not path.is_file():
            raise BenchError(f"missing input file {path}")
    paths["hyst"] = "{vdd}" if hyst else "0"
    link = Path(folder) / "deglitch_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(Path(image).resolve())

    # first run: tap crossings, one event of each kind
    probe = [(PROBE_START + index * PROBE_SPACING, event) for index, event in enumerate(EVENTS)]
    sources = SOURCES.format(rail=rail_points(probe), delay=CLOCK_DELAY, edge=CLOCK_EDGE, **paths)
    run_deck(folder, "taps.sp", TAPS.format(sources=sources, stop=probe[-1][0] + 1000e-9))
    time, differences = read_wrdata(Path(folder) / "taps.txt", 4)
    delays = tap_delays(time, differences, probe, hyst)
    for name, delay in delays.items():
        lines.append(f"{name}_tap_delay_ns = {delay * 1e9:.2f}")

    # second run: four fixed phases and the fifth, with the filter
    fixed = fixed_starts(conditions)
    fifth = fifth_starts(conditions, delays)
    starts = fixed + fifth
    stop = FIRST_SEGMENT + (FIXED_PHASES + 1) * SEGMENT
    reset = RESET_CYCLES * conditions.period
    sources = SOURCES.format(rail=rail_points(starts), delay=CLOCK_DELAY, edge=CLOCK_EDGE, **paths)
    output = run_deck(folder, "filter.sp", FILTER.format(sources=sources, stop=stop, reset=reset, reset_end=reset + 1e-9))
    edges = re.findall(r"(?m)^filter_clock_edges = (\d+)", output)
    if len(edges) != 1:
        raise BenchError("the filter did not report its clock edges")
    lines.append(f"filter_clock_edges = {edges[0]}")
    time, (pgood, _rail) = read_wrdata(Path(folder) / "pgood.txt", 2)
    fixed = latencies(time, pgood, conditions.vdd, conditions.period, fixed)
    last = latencies(time, pgood, conditions.vdd, conditions.period, fifth)
    overall = worst(fixed + last)
    for event in EVENTS:
        fixed_worst = max(cycles for name, cycles in fixed if name == event.name)
        fifth_value = dict(last)[event.name]
        lines.append(f"{event.name}_fixed_cycles = {fixed_worst:.3f}")
        lines.append(f"{event.name}_fifth_cycles = {fifth_value:.3f}")
        lines.append(f"{event.name}_cycles = {overall[event.name]:.3f}")
    return lines


def main(argv=None):
    parser = monitor_arguments("python3 -m latency")
    parser.add_argument("--image", default="build/deglitch_cosim.vvp")
    parser.add_argument("--hyst", default=os.environ.get("SIGNOFF_HYST", "0"), help="hysteresis mode pin, 0 or 1")
    args = parser.parse_args(argv)
    try:
        if not args.header or not args.netlist:
            raise BenchError("no model header or cell netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
        try:
            hyst = {0.0: False, 1.0: True}[float(args.hyst)]
        except (ValueError, KeyError):
            raise BenchError(f"hyst must be 0 or 1, not {args.hyst!r}") from None
        lines = measure(args.folder, args.header, args.netlist, args.monitor, args.image, Conditions.from_environment(),
                        hyst)
    except (BenchError, WaveError) as failure:
        print(f"step bench failed: {failure}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
