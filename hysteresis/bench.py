# ------------------------------------------------------------------------------
# bench.py            trip and return thresholds with hysteresis on
# ------------------------------------------------------------------------------

import dataclasses
import math
import sys
import time
from pathlib import Path

from trip.bench import LOGIC_BAND, MONITOR_DRIVE, RESOLUTION, Conditions, monitor_arguments, write_deck
from trip.joint import MONITOR2_DRIVE
from trip.search import SearchError, bisect_near, error_pct
from trip.session import Session, SimulationError
from trip.waves import value_at

# ------------------------------------------------------------------------------
# Search settings
# ------------------------------------------------------------------------------

UNITS = 133
REFERENCE = 0.6                 # V, specified reference
BRACKET = 0.005                 # V, rail, either side of the expected threshold
FALLBACK = 0.020                # V, rail, when the threshold lies further out
START_CYCLES = 2                # decisions at the start level, see Monitor
STEP_DELAY = 30e-9              # s, after the last start edge; the switches have closed by then
RAIL_EDGE = 1e-9                # s
WORST_LAG = 40e-9               # s, clocked tap lag, worst corner crossing
SETTLED = RESOLUTION / 20       # V, rail, error left on the held input at the read decision

DECK = """\
hysteresis search of the window monitor
.include "{header}"
.include "{netlist}"
.include "{monitor}"

vsupply   vdd       0         dc {{vdd}}
vrail     rail      0         pulse(1.0 1.0 0 1n 1n 10u 20u)
vhyst     hyst      0         dc {{vdd}}
vreset    rst_n     0         dc {{vdd}}
""" + MONITOR_DRIVE + """
.save v(vdd) v(above_uv) v(above_ov) v(xmon.uv_select) v(xmon.ov_select)
.save v(xmon.uv_inp) v(xmon.uv_inn) v(xmon.ov_inp) v(xmon.ov_inn)
.end
"""

# Channel 2 of monitor2, running from time zero with channel 1 at 1.00 V
DECK2 = """\
hysteresis search of channel 2 of the two-rail monitor
.include "{header}"
.include "{netlist}"
.include "{monitor}"

vsupply   vdd       0         dc {{vdd}}
vrail     rail      0         dc 1.0
vrail2    rail2     0         pulse(0.8 0.8 0 1n 1n 10u 20u)
vhyst     hyst      0         dc {{vdd}}
vreset    rst_n     0         dc {{vdd}}
ven2      en2       0         dc {{vdd}}
vreset2   rst2_n    0         dc {{vdd}}
""" + MONITOR2_DRIVE + """
.save v(vdd) v(above_uv2) v(above_ov2) v(xmon.uv2_select) v(xmon.ov2_select)
.save v(xmon.uv2_inp) v(xmon.uv2_inn) v(xmon.ov2_inp) v(xmon.ov2_inn)
.end
"""


@dataclasses.dataclass(frozen=True)
class Side:
    name: str
    trip_units: int             # ladder units below the trip node
    return_units: int           # ladder units below the return node
    trip_nominal: float         # V, rail
    inside: float               # V, rail start level of the trip search
    outside: float              # V, rail start level of the return search
    above_outside: bool         # flag level while the rail is outside the window

    @property
    def return_nominal(self):
        return REFERENCE * UNITS / self.return_units

    @property
    def inward(self):
        """+1 where the return lies above the trip point (UV), -1 where below (OV)."""
        return 1 if self.return_units < self.trip_units else -1

    @property
    def width_nominal(self):
        return self.inward * (self.return_nominal - self.trip_nominal)

    def width(self, trip, back):
        return self.inward * (back - trip)


SIDES = (Side("uv", 84, 83, 0.95, 1.00, 0.92, False),
         Side("ov", 76, 77, 1.05, 1.00, 1.08, True))


@dataclasses.dataclass(frozen=True)
class Channel:
    sides: tuple
    deck: str
    source: str                 # the stepped rail's source
    scale: float                # rail over channel 1's rail, for every rail-referred setting
    monitor: str


CHANNELS = {
    1: Channel(SIDES, DECK, "vrail", 1.0, "analog/monitor.spice"),
    2: Channel((Side("uv2", 105, 104, 0.76, 0.80, 0.736, False),
                Side("ov2", 95, 96, 0.84, 0.80, 0.864, True)), DECK2, "vrail2", 0.8, "analog/monitor2.spice"),
}


@dataclasses.dataclass(frozen=True)
class Search:
    side: Side
    kind: str                   # "trip" or "return"

    @property
    def start(self):
        return self.side.inside if self.kind == "trip" else self.side.outside

    @property
    def start_above(self):
        """Flag level at the start: the inside state for a trip, the outside one for a return."""
        return self.side.above_outside if self.kind == "return" else not self.side.above_outside

    @property
    def start_select(self):
        return self.kind == "return"

    @property
    def units(self):
        """Units below the node that the comparator samples while the flag holds its start state."""
        return self.side.return_units if self.kind == "return" else self.side.trip_units


def largest_step(conditions, channel=CHANNELS[1]):
    """Largest rail step of any search, fallback bracket included, referred to channel 1's rail."""
    steps = []
    for side in channel.sides:
        trip = conditions.vref * UNITS / side.trip_units
        back = conditions.vref * UNITS / side.return_units
        steps += [abs(side.inside - trip) / channel.scale + FALLBACK, abs(side.outside - back) / channel.scale + FALLBACK]
    return max(steps)


def settle_cycles(step, period, lag=WORST_LAG):
    """Cycles after the step so that the held input is within SETTLED at the read decision.

    The held error falls as exp(-t / lag) with the clock running, so it needs
    lag x ln(step / SETTLED) after the step, which lands STEP_DELAY into its cycle.
    """
    return math.ceil((lag * math.log(step / SETTLED) + STEP_DELAY) / period)


def drift_limit(period, lag=WORST_LAG):
    """Largest change of the held difference over the last cycle that still leaves SETTLED at the read.

    The change over a cycle is the error at its start times 1 - exp(-T / lag),
    and the error left at its end is the change times 1 / (exp(T / lag) - 1).
    """
    return SETTLED * (math.exp(period / lag) - 1)


def logic_level(value, supply, what):
    if value > (1 - LOGIC_BAND) * supply:
        return True
    if value < LOGIC_BAND * supply:
        return False
    raise SearchError(f"{what} is {value:.3f} V, neither 0 nor 1")


def largest_drift(drifts):
    """The drift of largest magnitude; 0 when no run was checked."""
    return max(drifts, key=abs, default=0.0)


class Monitor:
    """The monitor in one ngspice instance: each run starts at one rail level and steps to another.

    At the operating point the comparators' common source sits far below its
    level between decisions, and at slow the first decision after it comes
    out inverted. The rail therefore steps only after the second decision.
    """

    def __init__(self, session, conditions, cycles, channel=CHANNELS[1]):
        self.session, self.conditions, self.channel = session, conditions, channel
        self.cycles = cycles
        self.drift_limit = drift_limit(conditions.period)
        self.drifts = []

    @property
    def step_time(self):
        return self.conditions.clock_edge(START_CYCLES - 1) + STEP_DELAY

    @property
    def last_edge(self):
        return self.conditions.clock_edge(START_CYCLES + self.cycles - 1)

    def run(self, start, level):
        source = self.channel.source
        self.session.command(f"alter @{source}[pulse] = [ {start} {level} {self.step_time} {RAIL_EDGE} {RAIL_EDGE} 10u 20u ]")
        self.session.command(f"tran 0.1n {self.last_edge + self.conditions.period - 1.5e-9}")
        return self.session.vector("time")

    def held_difference(self, side, moment, time):
        inp = self.session.vector(f"v(xmon.{side.name}_inp)")
        inn = self.session.vector(f"v(xmon.{side.name}_inn)")
        return value_at(time, inp - inn, moment)

    def decide(self, search, level):
        """True when the flag reads above after the step; the start state and settling are checked."""
        side, name = search.side, search.side.name
        time = self.run(search.start, level)
        supply = self.session.vector("v(vdd)")
        flag = self.session.vector(f"v(above_{name})")
        select = self.session.vector(f"v(xmon.{name}_select)")
        before = self.step_time - 1e-9
        vdd = value_at(time, supply, before)

        if logic_level(value_at(time, flag, before), vdd, f"above_{name} before the step") != search.start_above:
            raise SearchError(f"{name} {search.kind}: above_{name} did not start in the "
                              f"{'inside' if search.kind == 'trip' else 'outside'} state at rail {search.start} V")
        if logic_level(value_at(time, select, before), vdd, f"{name}_select before the step") != search.start_select:
            raise SearchError(f"{name} {search.kind}: {name}_select did not start on the {search.kind} node")

        above = logic_level(flag[-1], supply[-1], f"above_{name} at rail {level:.6f} V")
        outside = above == side.above_outside
        if logic_level(select[-1], supply[-1], f"{name}_select at rail {level:.6f} V") != outside:
            raise SearchError(f"{name} {search.kind}: {name}_select does not follow above_{name} at rail {level:.6f} V")

        # A run whose flag kept its start state says the threshold was not
        # reached, which holds only if the held input had settled.
        if above == search.start_above:
            last = self.held_difference(side, self.last_edge - 1e-9, time)
            previous = self.held_difference(side, self.last_edge - self.conditions.period - 1e-9, time)
            drift = (last - previous) * UNITS / search.units / self.channel.scale
            self.drifts.append(drift)
            if abs(drift) > self.drift_limit:
                raise SearchError(f"{name} {search.kind}: the held input moved {drift * 1e6:.1f} uV (rail) over the "
                                  f"last cycle at rail {level:.6f} V, against {self.drift_limit * 1e6:.0f} uV")
        return above


def search_sample(monitor):
    conditions, lines = monitor.conditions, []
    out = lines.append
    out(f"settle_cycles = {monitor.cycles}")
    scale = monitor.channel.scale
    bracket, resolution, fallback = BRACKET * scale, RESOLUTION * scale, FALLBACK * scale
    for side in monitor.channel.sides:
        trip_search, return_search = Search(side, "trip"), Search(side, "return")
        centre = conditions.vref * UNITS / side.trip_units
        trip = bisect_near(lambda rail: monitor.decide(trip_search, rail), centre, bracket, resolution, fallback)
        centre = trip.level * side.trip_units / side.return_units
        back = bisect_near(lambda rail: monitor.decide(return_search, rail), centre, bracket, resolution, fallback)
        width = side.width(trip.level, back.level)
        out(f"{side.name}_trip_v = {trip.level:.6f}")
        out(f"{side.name}_trip_error_pct = {error_pct(trip.level, side.trip_nominal):.4f}")
        out(f"{side.name}_return_v = {back.level:.6f}")
        out(f"{side.name}_return_error_pct = {error_pct(back.level, side.return_nominal):.4f}")
        out(f"{side.name}_width_mv = {1000 * width:.3f}")
        out(f"{side.name}_width_error_pct = {error_pct(width, side.width_nominal):.3f}")
    out(f"held_drift_uv = {1e6 * largest_drift(monitor.drifts):.2f}")
    return lines


def main(argv=None):
    parser = monitor_arguments("python3 -m hysteresis")
    parser.set_defaults(monitor=None)
    parser.add_argument("--channel", type=int, choices=sorted(CHANNELS), default=1,
                        help="channel 1 on monitor, or channel 2 on monitor2")
    args = parser.parse_args(argv)
    channel = CHANNELS[args.channel]
    started = time.process_time()
    try:
        if not args.header or not args.netlist:
            raise SimulationError("no model header or cell netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
        conditions = Conditions.from_environment()
        cycles = settle_cycles(largest_step(conditions, channel), conditions.period)
        deck = write_deck(args.folder, args.header, args.netlist, args.monitor or channel.monitor, channel.deck,
                          "hysteresis.sp")
        with open(Path(args.folder) / "ngspice.log", "w") as log:
            session = Session(log)
            session.load(deck)
            lines = search_sample(Monitor(session, conditions, cycles, channel))
    except (SimulationError, SearchError) as failure:
        print(f"return search failed: {failure}", file=sys.stderr)
        return 1
    print("\n".join(lines + [f"cpu_s = {time.process_time() - started:.1f}"]))
    return 0
