# ------------------------------------------------------------------------------
# bench.py            trip points and supply shifts of one sample
# ------------------------------------------------------------------------------

import argparse
import dataclasses
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import edges
from .search import SearchError, bisect_near, error_pct, larger_shift
from .session import Session, SimulationError
from .waves import crossing, value_at

# ------------------------------------------------------------------------------
# Search settings
# ------------------------------------------------------------------------------

UV_RATIO = 84 / 133             # uv_tap / rail
OV_RATIO = 76 / 133             # ov_tap / rail
UV_NOMINAL = 0.95               # V, rail
OV_NOMINAL = 1.05
BRACKET = 0.0125                # V, rail, either side of the ratio's trip point
FALLBACK = 0.020                # V, rail, for a sample whose trip point lies further out
WAVE_BRACKET = 0.0008           # V, rail, either side of the quiet trip point; shifts stay under 0.7 mV
WAVE_FALLBACK = 0.008           # V, rail, when the wave moves the trip point further
RESOLUTION = 0.0002             # V, rail
# From the operating point each comparator's common source starts far below
# the level that it keeps between decisions (0.2 V against 1.0 V at slow), and
# that first decision's kick leaves up to 6 mV across tap and replica, which a
# third decision still read. Each run therefore starts with both common
# sources at their running level, read once a side from a longer run at the
# centre of the bracket, and the second decision is read (design notes 9.2).
CYCLES = 2                      # the decision read is the last one of a run
SETTLE_CYCLES = 3               # run that reads the running level
SETTLE_LEAD = 1e-9              # s, before the last clock edge of that run
COMMONS = {"uv": "xmon.xcomp_uv.common", "ov": "xmon.xcomp_ov.common"}
READ_WAIT = 0.3                 # periods from the last clock edge to the end of a run
WAVE_STEP = 0.1                 # V, supply square wave
WAVE_EDGE = 1e-9                # s
SUPPLY_LOW, SUPPLY_HIGH = 1.62, 1.98
CLOCK_DELAY = 10e-9             # s, first rising edge starts here
CLOCK_EDGE = 1e-9
TIMING_OVERDRIVE = 0.001        # V, rail, above the quiet trip point
LOGIC_BAND = 0.25               # a flag within 25% of vdd from either rail is a valid level

# Reference and clock behind 1 kohm each, and the monitor with its loads, as
# every deck of the whole monitor drives them. Each deck adds its supply, its
# rail, and the hyst and rst_n levels.
MONITOR_DRIVE = """\
vrefsrc   vref_src  0         dc {{vref}}
rref      vref_src  vref      1k
vclk      clk_src   0         pulse(0 {{vdd}} {delay} {edge} {edge} {{0.5/fclk - {edge}}} {{1/fclk}})
rclk      clk_src   clk_in    1k

xmon      rail  vref  clk_in  hyst  rst_n  above_uv  above_ov  clk_logic  vdd  0   monitor
cuv       above_uv   0  5f
cov       above_ov   0  5f
clogic    clk_logic  0  5f
"""

# Models, cells and monitor, and the supply with its square-wave source
SEARCH_HEAD = """\
.include "{header}"
.include "{netlist}"
.include "{monitor}"

vsupply   vdd_base  0         dc {{vdd}}
vwave     vdd       vdd_base  pulse(0 0 0 1n 1n 99n 200n)
"""

DECK = """\
trip search of the window monitor
""" + SEARCH_HEAD + """\
vrail     rail      0         dc {{vrail}}
vhyst     hyst      0         dc 0
vreset    rst_n     0         dc {{vdd}}
""" + MONITOR_DRIVE + """
* start of each common source, set by the search once it has read the level
.param uv_common = {{vref + 0.3}}
.param ov_common = {{vref + 0.3}}
.ic v(xmon.xcomp_uv.common) = {{uv_common}} v(xmon.xcomp_ov.common) = {{ov_common}}

.save v(above_uv) v(above_ov) v(vdd) v(clk_in) v(xmon.clk_n)
.save v(xmon.uv_outp) v(xmon.uv_outn) v(xmon.ov_outp) v(xmon.ov_outn)
.save v(xmon.xcomp_uv.common) v(xmon.xcomp_ov.common)
.end
"""


@dataclasses.dataclass
class Side:
    name: str
    ratio: float
    nominal: float
    clock_n: str = "v(xmon.clk_n)"      # the comparator's tail clock

    @property
    def flag(self):
        return f"v(above_{self.name})"

    @property
    def outputs(self):
        return f"v(xmon.{self.name}_outp)", f"v(xmon.{self.name}_outn)"


SIDES = (Side("uv", UV_RATIO, UV_NOMINAL), Side("ov", OV_RATIO, OV_NOMINAL))


@dataclasses.dataclass
class Run:
    rail: float         # V
    above: bool         # the flag read above the trip point
    tail: float         # s, tail switching after the last clock edge
    decision: float     # s, decision after the last clock edge


def timing_run(runs, trip, overdrive):
    """The run above the trip point whose rail lies nearest trip + overdrive."""
    above = [run for run in runs if run.above and run.rail > trip]
    if not above:
        raise SearchError(f"no run of the search read above the trip point at {trip:.6f} V")
    return min(above, key=lambda run: abs(run.rail - trip - overdrive))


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
            raise SimulationError(f"the environment lacks {missing.args[0]}") from None
        except ValueError as garbled:
            raise SimulationError(f"a corner setting is not a number: {garbled}") from None

    @property
    def period(self):
        return 1.0 / self.fclk

    @property
    def wave_low(self):
        return min(max(self.vdd - WAVE_STEP / 2, SUPPLY_LOW), SUPPLY_HIGH - WAVE_STEP)

    def clock_edge(self, cycle):
        """50% point of the rising edge that starts cycle (0, 1, ...) at the source."""
        return CLOCK_DELAY + CLOCK_EDGE / 2 + cycle * self.period


class Monitor:
    """The monitor in one ngspice instance, stepped through rail levels."""

    commons = COMMONS

    def __init__(self, session, conditions):
        self.session, self.conditions = session, conditions
        self.quiet()

    def quiet(self, supply=None):
        """Steady supply: the corner's vdd, or the given level."""
        self.session.command(f"alter vsupply dc = {self.conditions.vdd if supply is None else supply}")
        self.session.command("alter @vwave[pulse] = [ 0 0 0 1n 1n 99n 200n ]")
        self.wave = None
        self.wave_decision = None
        self.runs = []

    def timing(self, side, rail, supply=None):
        """Tail and decision delays at one rail level on a steady supply."""
        self.quiet(supply)
        self.run(rail)
        return self.last_decision(side, self.session.vector("time"))

    def square_wave(self, rising, edge_delay):
        """Supply wave whose edge midpoints sit edge_delay after each rising clock edge.

        rising names the edge that the last decision sees. Edges alternate
        from cycle to cycle, so the first one matches it for an odd count.
        """
        first_rising = rising if CYCLES % 2 else not rising
        first, second = (0.0, WAVE_STEP) if first_rising else (WAVE_STEP, 0.0)
        start = self.conditions.clock_edge(0) + edge_delay - WAVE_EDGE / 2
        period = 2 * self.conditions.period
        width = self.conditions.period - WAVE_EDGE
        self.session.command(f"alter vsupply dc = {self.conditions.wave_low}")
        self.session.command(f"alter @vwave[pulse] = [ {first} {second} {start} {WAVE_EDGE} {WAVE_EDGE} {width} {period} ]")
        self.wave = "rising" if rising else "falling"
        self.wave_decision = None

    def run(self, rail, cycles=CYCLES):
        self.session.command(f"alter vrail dc = {rail}")
        self.session.command(f"tran 0.1n {self.conditions.clock_edge(cycles - 1) + READ_WAIT * self.conditions.period}")
        return self.session.vector("time")

    def settle(self, rail):
        """Start every later run with each common source at its running level near rail.

        The levels are read before the last clock edge of a longer run and
        set through the deck's .ic parameters. reset reloads the deck, which
        keeps the sample's mismatch draw and drops every alter, so the
        steady supply is set again. Returns {comparator: level}.
        """
        self.quiet()
        time = self.run(rail, SETTLE_CYCLES)
        moment = self.conditions.clock_edge(SETTLE_CYCLES - 1) - SETTLE_LEAD
        levels = {name: value_at(time, self.session.vector(f"v({node})"), moment) for name, node in self.commons.items()}
        for name, level in levels.items():
            self.session.command(f"alterparam {name}_common = {level:.5f}")
        self.session.command("reset")
        self.quiet()
        return levels

    def last_decision(self, side, time):
        """Delays of the tail and of the decision after the last clock edge's 50% point."""
        edge = self.conditions.clock_edge(CYCLES - 1)
        supply = self.session.vector("v(vdd)")
        half = 0.5 * supply[np.searchsorted(time, edge)]
        tail = crossing(time, self.session.vector(side.clock_n), half, edge - 1e-9, falling=True)
        decided = [crossing(time, self.session.vector(name), half, edge, falling=True) for name in side.outputs]
        decided = [moment for moment in decided if moment is not None]
        if tail is None or not decided:
            raise SearchError(f"{side.name}: no tail switching or no decision after the clock edge at {edge * 1e9:.1f} ns")
        return tail - edge, min(decided) - edge

    def decide(self, side, rail):
        return self.read(side, rail, self.run(rail))

    def read(self, side, rail, time):
        """The side's flag at the end of the last run, with its decision timing."""
        flag, supply = self.session.vector(side.flag)[-1], self.session.vector("v(vdd)")[-1]
        tail, decision = self.last_decision(side, time)
        if self.wave is not None:
            self.wave_decision = decision if self.wave_decision is None else max(self.wave_decision, decision)
        if flag > (1 - LOGIC_BAND) * supply:
            above = True
        elif flag < LOGIC_BAND * supply:
            above = False
        else:
            raise SearchError(f"above_{side.name} is {flag:.3f} V at rail {rail:.6f} V, neither 0 nor 1")
        self.runs.append(Run(rail, above, tail, decision))
        return above


def check_edge_inside(name, decision, edge_delay):
    """Refuse a supply edge whose midpoint comes after the decision it should disturb."""
    if decision < edge_delay:
        raise SearchError(f"{name}: the decision at the trip point ended {decision * 1e9:.2f} ns after the clock, "
                          f"before the supply edge at {edge_delay * 1e9:.2f} ns")


def edge_plan(corner, path=edges.POSITIONS, text=""):
    """Edge positions to search, by side and wave: {side: {wave: [fraction, ...]}}.

    CI reads the worst position of each side and edge direction at the corner
    from the positions file, trip/edge_positions.toml. A sweep (text, from
    TRIP_EDGE_FRACTIONS, for make edge-sweep) searches the given positions
    for both directions instead.
    """
    if not text:
        if not corner:
            raise SimulationError("the environment lacks SIGNOFF_CORNER")
        try:
            table = edges.positions(corner, path)
        except edges.EdgeError as failure:
            raise SimulationError(str(failure)) from None
        return {side: {wave: [fraction] for wave, fraction in waves.items()} for side, waves in table.items()}
    try:
        fractions = [float(word) for word in text.split()]
    except ValueError:
        raise SimulationError(f"TRIP_EDGE_FRACTIONS is not a list of numbers: {text!r}") from None
    if not all(0.0 <= fraction < 1.0 for fraction in fractions):
        raise SimulationError("each edge fraction must lie in [0, 1)")
    return {side.name: {wave: list(fractions) for wave in ("rising", "falling")} for side in SIDES}


def quiet_trip(monitor, side):
    """(common-source start levels, Trip) of the side on a steady supply, each step from the running state."""
    centre = monitor.conditions.vref / side.ratio
    start = monitor.settle(centre)
    return start, bisect_near(lambda rail: monitor.decide(side, rail), centre, BRACKET, RESOLUTION, FALLBACK)


def search_sample(monitor, plan, sweep=False):
    """Quiet trip points, decision timing, and both wave phases for each side.

    plan gives the edge positions of each side and wave (edge_plan). A sweep
    tags every figure with its position. Returns the figure lines; nothing
    is printed until every search is done.
    """
    conditions, lines = monitor.conditions, []
    out = lines.append
    out(f"wave_low_v = {conditions.wave_low:.4f}")
    out(f"wave_high_v = {conditions.wave_low + WAVE_STEP:.4f}")
    for side in SIDES:
        start, quiet = quiet_trip(monitor, side)
        timed = timing_run(monitor.runs, quiet.level, TIMING_OVERDRIVE)
        out(f"{side.name}_common_start_v = {start[side.name]:.4f}")
        out(f"{side.name}_trip_v = {quiet.level:.6f}")
        out(f"{side.name}_error_pct = {error_pct(quiet.level, side.nominal):.4f}")
        out(f"{side.name}_tail_ns = {timed.tail * 1e9:.3f}")
        out(f"{side.name}_decision_ns = {timed.decision * 1e9:.3f}")
        out(f"{side.name}_timing_overdrive_mv = {1000 * (timed.rail - quiet.level):.3f}")
        worst = {}
        for rising in (True, False):
            wave = "rising" if rising else "falling"
            # The edge is placed within the decision as it runs before the edge,
            # on the wave's first level: at slow the falling wave starts 0.1 V
            # above vdd and decides faster than the quiet supply does.
            before = conditions.wave_low + (0.0 if rising else WAVE_STEP)
            wave_tail, wave_decision = monitor.timing(side, quiet.level + TIMING_OVERDRIVE, before)
            out(f"{side.name}_tail_{wave}_ns = {wave_tail * 1e9:.3f}")
            out(f"{side.name}_decision_{wave}_ns = {wave_decision * 1e9:.3f}")
            for fraction in plan[side.name][wave]:
                edge_delay = wave_tail + fraction * (wave_decision - wave_tail)
                tag = f"_at{round(100 * fraction):02d}" if sweep else ""
                out(f"{side.name}_edge_{wave}{tag}_ns = {edge_delay * 1e9:.3f}")
                monitor.square_wave(rising, edge_delay)
                trip = bisect_near(lambda rail: monitor.decide(side, rail),
                                   quiet.level, WAVE_BRACKET, RESOLUTION, WAVE_FALLBACK)
                # The slowest decision of the search is the one nearest the trip
                # point and a lower bound of its decision time; the bracket ends
                # decide faster and may end before a late edge without bearing on
                # the trip point.
                check_edge_inside(side.name, monitor.wave_decision, edge_delay)
                shift = 1000.0 * (trip.level - quiet.level)
                out(f"{side.name}_shift_{wave}{tag}_mv = {shift:.3f}")
                worst[wave] = larger_shift(worst.get(wave, shift), shift)
        monitor.quiet()
        out(f"{side.name}_supply_shift_mv = {larger_shift(worst['rising'], worst['falling']):.3f}")
    return lines


def write_deck(folder, header, netlist, monitor, template=DECK, name="trip.sp"):
    for path in (header, netlist, monitor):
        if not Path(path).is_file():
            raise SimulationError(f"missing input file {path}")
    deck = Path(folder) / name
    deck.write_text(template.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                                    monitor=Path(monitor).resolve(), delay=CLOCK_DELAY, edge=CLOCK_EDGE))
    return deck


def monitor_arguments(prog):
    """Command line of a bench on the whole monitor: its netlist, the cells, the model header, the folder."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--monitor", default="analog/monitor.spice")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    return parser


def main(argv=None):
    parser = monitor_arguments("python3 -m trip")
    parser.add_argument("--positions", default=str(edges.POSITIONS), help="worst edge positions by corner")
    args = parser.parse_args(argv)
    started = time.process_time()
    try:
        if not args.header or not args.netlist:
            raise SimulationError("no model header or cell netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
        conditions = Conditions.from_environment()
        fractions = os.environ.get("TRIP_EDGE_FRACTIONS", "").strip()
        plan = edge_plan(os.environ.get("SIGNOFF_CORNER", ""), args.positions, fractions)
        deck = write_deck(args.folder, args.header, args.netlist, args.monitor)
        with open(Path(args.folder) / "ngspice.log", "w") as log:
            session = Session(log)
            session.load(deck)
            lines = search_sample(Monitor(session, conditions), plan, sweep=bool(fractions))
    except (SimulationError, SearchError) as failure:
        print(f"trip search failed: {failure}", file=sys.stderr)
        return 1
    print("\n".join(lines + [f"cpu_s = {time.process_time() - started:.1f}"]))
    return 0
