# ------------------------------------------------------------------------------
# joint.py            trip points of both channels of monitor2
# ------------------------------------------------------------------------------

import os
import sys
import time
from pathlib import Path

from . import bench
from .bench import (BRACKET, FALLBACK, RESOLUTION, TIMING_OVERDRIVE, WAVE_BRACKET, WAVE_FALLBACK, WAVE_STEP,
                    Conditions, Side, check_edge_inside, edge_plan, monitor_arguments, timing_run, write_deck)
from .search import SearchError, drive, drive_together, error_pct, larger_shift, narrow
from .session import Session, SimulationError

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

# Channel 2 sits on a 0.8 V rail, so every rail-referred setting of its
# search is channel 1's times 0.8 and both searches take the same steps.
SCALE = (1.0, 0.8)
RAILS = ("vrail", "vrail2")
CHANNEL2 = (Side("uv2", 105 / 133, 0.76, "v(xmon.clk2_n)"), Side("ov2", 95 / 133, 0.84, "v(xmon.clk2_n)"))
PAIRS = tuple(zip(bench.SIDES, CHANNEL2))
COMMONS = {name: f"xmon.xcomp_{name}.common" for name in ("uv", "ov", "uv2", "ov2")}

# Reference and clock behind 1 kohm each, and monitor2 with its loads. Each
# deck adds its supply, its rails and the hyst, rst_n, en2 and rst2_n levels.
MONITOR2_DRIVE = """\
vrefsrc   vref_src  0         dc {{vref}}
rref      vref_src  vref      1k
vclk      clk_src   0         pulse(0 {{vdd}} {delay} {edge} {edge} {{0.5/fclk - {edge}}} {{1/fclk}})
rclk      clk_src   clk_in    1k

xmon      rail  rail2  vref  clk_in  hyst  rst_n  en2  rst2_n  above_uv  above_ov
+         above_uv2  above_ov2  clk2  clk_logic  vdd  0   monitor2
cuv       above_uv   0  5f
cov       above_ov   0  5f
cuv2      above_uv2  0  5f
cov2      above_ov2  0  5f
cclk2     clk2       0  5f
clogic    clk_logic  0  5f
"""

DECK = """\
trip search of the two-rail monitor
""" + bench.SEARCH_HEAD + """\
vrail     rail      0         dc {{vrail}}
vrail2    rail2     0         dc {{0.8 * vrail}}
vhyst     hyst      0         dc 0
vreset    rst_n     0         dc {{vdd}}
ven2      en2       0         dc {{vdd}}
vreset2   rst2_n    0         dc {{vdd}}
""" + MONITOR2_DRIVE + """
* start of each common source, set by the search once it has read the level
.param uv_common = {{vref + 0.3}}
.param ov_common = {{vref + 0.3}}
.param uv2_common = {{vref + 0.3}}
.param ov2_common = {{vref + 0.3}}
.ic v(xmon.xcomp_uv.common) = {{uv_common}} v(xmon.xcomp_ov.common) = {{ov_common}}
.ic v(xmon.xcomp_uv2.common) = {{uv2_common}} v(xmon.xcomp_ov2.common) = {{ov2_common}}

.save v(above_uv) v(above_ov) v(above_uv2) v(above_ov2) v(vdd) v(clk_in) v(xmon.clk_n) v(xmon.clk2_n)
.save v(xmon.uv_outp) v(xmon.uv_outn) v(xmon.ov_outp) v(xmon.ov_outn)
.save v(xmon.uv2_outp) v(xmon.uv2_outn) v(xmon.ov2_outp) v(xmon.ov2_outn)
.save v(xmon.xcomp_uv.common) v(xmon.xcomp_ov.common) v(xmon.xcomp_uv2.common) v(xmon.xcomp_ov2.common)
.end
"""


class Monitor2(bench.Monitor):
    """monitor2 in one ngspice instance, both rails stepped in the same runs."""

    commons = COMMONS

    def __init__(self, session, conditions):
        self.enabled = True
        self.parked = 0.8              # V, rail2 while channel 1 is searched alone
        self.side_runs, self.wave_decisions = {}, {}
        super().__init__(session, conditions)

    def quiet(self, supply=None):
        super().quiet(supply)
        self.session.command(f"alter ven2 dc = {self.conditions.vdd if self.enabled else 0}")
        self.side_runs, self.wave_decisions = {}, {}

    def square_wave(self, rising, edge_delay):
        super().square_wave(rising, edge_delay)
        self.wave_decisions = {}

    def run(self, rails, cycles=bench.CYCLES):
        if not isinstance(rails, tuple):
            rails = (rails, self.parked)
        for source, level in zip(RAILS, rails):
            self.session.command(f"alter {source} dc = {level}")
        self.session.command(f"tran 0.1n {self.conditions.clock_edge(cycles - 1) + bench.READ_WAIT * self.conditions.period}")
        return self.session.vector("time")

    def read(self, side, rail, time):
        self.runs = self.side_runs.setdefault(side.name, [])
        above = super().read(side, rail, time)
        if self.wave is not None:
            decision = self.runs[-1].decision
            self.wave_decisions[side.name] = max(self.wave_decisions.get(side.name, decision), decision)
        return above

    def decide_pair(self, pair, rails):
        time = self.run(tuple(rails))
        return [self.read(side, rail, time) for side, rail in zip(pair, rails)]

    def timing_pair(self, pair, rails, supply=None):
        """Tail and decision delays of both sides at one pair of rail levels on a steady supply."""
        self.quiet(supply)
        time = self.run(tuple(rails))
        return [self.last_decision(side, time) for side in pair]


def searches(centres, half_width, fallback):
    return [narrow(centre, half_width * scale, RESOLUTION * scale, fallback * scale)
            for centre, scale in zip(centres, SCALE)]


def search_both(monitor, plan):
    """Both channels' trip points and supply shifts, and channel 1's shift from channel 2.

    Returns the figure lines; nothing is printed until every search is done.
    """
    conditions, lines = monitor.conditions, []
    out = lines.append
    out(f"wave_low_v = {conditions.wave_low:.4f}")
    out(f"wave_high_v = {conditions.wave_low + WAVE_STEP:.4f}")
    effect = None
    for pair in PAIRS:
        first = pair[0]
        centres = tuple(conditions.vref / side.ratio for side in pair)
        monitor.enabled = True
        start = monitor.settle(centres)
        quiet = drive_together(searches(centres, BRACKET, FALLBACK), lambda rails: monitor.decide_pair(pair, rails),
                               hold=lambda trip: trip.level)
        for side, trip, scale in zip(pair, quiet, SCALE):
            timed = timing_run(monitor.side_runs[side.name], trip.level, TIMING_OVERDRIVE * scale)
            out(f"{side.name}_common_start_v = {start[side.name]:.4f}")
            out(f"{side.name}_trip_v = {trip.level:.6f}")
            out(f"{side.name}_error_pct = {error_pct(trip.level, side.nominal):.4f}")
            out(f"{side.name}_decision_ns = {timed.decision * 1e9:.3f}")

        worst = {side.name: {} for side in pair}
        levels = tuple(trip.level for trip in quiet)
        for rising in (True, False):
            wave = "rising" if rising else "falling"
            before = conditions.wave_low + (0.0 if rising else WAVE_STEP)
            overdriven = tuple(level + TIMING_OVERDRIVE * scale for level, scale in zip(levels, SCALE))
            # Both channels share the clock, so channel 1's decision places the edge.
            (wave_tail, wave_decision), _ = monitor.timing_pair(pair, overdriven, before)
            for fraction in plan[first.name][wave]:
                edge_delay = wave_tail + fraction * (wave_decision - wave_tail)
                out(f"{first.name}_edge_{wave}_ns = {edge_delay * 1e9:.3f}")
                monitor.square_wave(rising, edge_delay)
                trips = drive_together(searches(levels, WAVE_BRACKET, WAVE_FALLBACK),
                                       lambda rails: monitor.decide_pair(pair, rails), hold=lambda trip: trip.level)
                for side, trip, level in zip(pair, trips, levels):
                    check_edge_inside(side.name, monitor.wave_decisions[side.name], edge_delay)
                    shift = 1000.0 * (trip.level - level)
                    out(f"{side.name}_shift_{wave}_mv = {shift:.3f}")
                    worst[side.name][wave] = larger_shift(worst[side.name].get(wave, shift), shift)
        for side in pair:
            out(f"{side.name}_supply_shift_mv = {larger_shift(worst[side.name]['rising'], worst[side.name]['falling']):.3f}")

        # channel 1 with channel 2 stopped, on the same bracket and steps
        monitor.enabled = False
        monitor.parked = centres[1]
        monitor.quiet()
        alone = drive(searches(centres, BRACKET, FALLBACK)[0], lambda rail: monitor.decide(first, rail))
        shift = 1000.0 * (levels[0] - alone.level)
        out(f"{first.name}_alone_trip_v = {alone.level:.6f}")
        out(f"{first.name}_shift_by_channel2_mv = {shift:.3f}")
        effect = shift if effect is None else larger_shift(effect, shift)
    out(f"channel2_effect_mv = {effect:.3f}")
    return lines


def main(argv=None):
    parser = monitor_arguments("python3 -m trip.joint")
    parser.set_defaults(monitor="analog/monitor2.spice")
    parser.add_argument("--positions", default=str(bench.edges.POSITIONS), help="worst edge positions by corner")
    args = parser.parse_args(argv)
    started = time.process_time()
    try:
        if not args.header or not args.netlist:
            raise SimulationError("no model header or cell netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
        conditions = Conditions.from_environment()
        plan = edge_plan(os.environ.get("SIGNOFF_CORNER", ""), args.positions)
        deck = write_deck(args.folder, args.header, args.netlist, args.monitor, template=DECK, name="trip2.sp")
        with open(Path(args.folder) / "ngspice.log", "w") as log:
            session = Session(log)
            session.load(deck)
            lines = search_both(Monitor2(session, conditions), plan)
    except (SimulationError, SearchError) as failure:
        print(f"joint trip search failed: {failure}", file=sys.stderr)
        return 1
    print("\n".join(lines + [f"cpu_s = {time.process_time() - started:.1f}"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
