# ------------------------------------------------------------------------------
# ramp.py             PGOOD after vdd ramps up from 0 V, hyst = 1, two-edge reset
# ------------------------------------------------------------------------------
"""Power-up from a dead supply with the rail inside the OV hysteresis band.

vdd ramps from 0 V in 10 ns and reaches its level a lead time before a rising
clk_in edge starts. clk_in, hyst and rst_n are driven from vdd, as logic on
the same supply drives them. rst_n is low over the two rising clk_in edges
that start at or after vdd's arrival, and rises 40 ns before the third
(10 ns after clk_logic). No initial condition is set: the operating point is
solved with vdd at 0 V. PGOOD must be high at the end of the run and must not
fall once it has risen.

The rail sits inside the OV band: at the nominal sample at 1.045 V (the
nominal OV trip is 1.05 V and its return 1.03636 V); on a mismatch sample
BAND_DEPTH below the sample's own quiet OV trip point, which a search on the
same netlist finds first.
"""

import dataclasses
import os
import sys
from pathlib import Path

from hysteresis.powerup import WRITE_RUN, bench_main
from latency.bench import FILTER_LOOP, BenchError, run_deck
from trip.bench import DECK as TRIP_DECK
from trip.bench import SIDES, Conditions, Monitor, quiet_trip, write_deck
from trip.search import SearchError
from trip.session import Session, SimulationError
from trip.waves import WaveError, crossing, read_wrdata, value_at

# ------------------------------------------------------------------------------
# Cases and timing
# ------------------------------------------------------------------------------

RAMP = 10e-9                    # s, vdd from 0 V to its level
LEADS = (0e-9, 1e-9, 3e-9)      # s, vdd's arrival before the start of a rising clk_in edge
FIRST_EDGE = 100e-9             # s, start of the first rising clk_in edge counted by the reset
EDGE = 1e-9                     # s, clk_in edges
RESET_EDGES = 2
RELEASE_LEAD = 40e-9            # s, rst_n rises this long before the third counted edge
RUN_CYCLES = 14                 # after the release
NOMINAL_RAIL = 1.045            # V, inside the nominal OV band
BAND_DEPTH = 0.006              # V, below a mismatch sample's own OV trip point
PASSIVES = {"high": "low"}      # the corner's passive sections and the ones also run

SAVED = ("pgood", "above_uv", "above_ov", "rst_n")

DECK = """\
ramp bench: vdd from 0 V, hyst = 1, two-edge reset
.include "{header}"
.include "{netlist}"
.include "{monitor}"

vsupply   vdd       0         pwl(0 0 {ramp_start} 0 {arrival} {{vdd}})
vrail     rail      0         dc {rail}
bhyst     hyst      0         v = v(vdd)
vrun      run       0         pwl(0 0 {release} 0 {release_end} 1)
breset    rst_n     0         v = v(vdd) * v(run)
vrefsrc   vref_src  0         dc {{vref}}
rref      vref_src  vref      1k
* clk_in's high level follows vdd: the clock logic shares the supply
vphase    clk_phase 0         pulse(0 1 {clock_delay} {edge} {edge} {{0.5/fclk - {edge}}} {{1/fclk}})
bclk      clk_src   0         v = v(vdd) * v(clk_phase)
rclk      clk_src   clk_in    1k

xmon      rail  vref  clk_in  hyst  rst_n  above_uv  above_ov  clk_logic  vdd  0   monitor
cuv       above_uv   0  5f
cov       above_ov   0  5f
clogic    clk_logic  0  5f
""" + FILTER_LOOP + WRITE_RUN


@dataclasses.dataclass(frozen=True)
class Case:
    passives: str       # the passive corner of the header that the case runs
    lead: float         # s

    @property
    def tag(self):
        return f"{self.passives}_lead{round(self.lead * 1e9)}"


def schedule(period, lead):
    """Times of the case: ramp start, vdd's arrival, rst_n's release, and the end of the run."""
    if not 0 <= lead <= period / 2 - RAMP - EDGE:
        raise BenchError(f"a lead of {lead * 1e9:g} ns puts the ramp outside clk_in's low half")
    arrival = FIRST_EDGE - lead
    release = FIRST_EDGE + RESET_EDGES * period - RELEASE_LEAD
    if release <= FIRST_EDGE + (RESET_EDGES - 1) * period + EDGE:
        raise BenchError("the release must come after the last counted edge")
    return arrival - RAMP, arrival, release, release + RUN_CYCLES * period


def judge(time_axis, pgood, vdd, release, period):
    """(asserted, cycles from release to PGOOD rising through vdd/2).

    PGOOD must be low at the release, since the filter is in reset until then.
    A case is asserted when PGOOD has risen and stays up to the end of the run;
    one that never rises reads None for its cycles, one that falls again is
    not asserted.
    """
    if len(time_axis) < 2 or time_axis[-1] <= release:
        raise BenchError("the run ends before the release")
    if value_at(time_axis, pgood, release) > vdd / 2:
        raise BenchError("PGOOD is high while the filter is in reset")
    rose = crossing(time_axis, pgood, vdd / 2, release, falling=False)
    if rose is None:
        return False, None
    fell = crossing(time_axis, pgood, vdd / 2, rose, falling=True)
    return fell is None, (rose - release) / period


def worst_cycles(found):
    """The longest release-to-PGOOD time among asserted cases, or None if none asserted."""
    times = [cycles for asserted, cycles in found if asserted]
    return max(times) if times else None


def passive_headers(header, corner_res, corner_cap, folder):
    """The corner's header, plus a copy with its passive sections swapped for each PASSIVES entry.

    The kit's passive corners are whole files named res_<corner> and
    cap_<corner>; a header that lacks either section fails.
    """
    headers = {corner_res: Path(header)}
    if corner_res != corner_cap:
        raise BenchError(f"resistor corner {corner_res} and capacitor corner {corner_cap} differ")
    other = PASSIVES.get(corner_res)
    if other:
        text = Path(header).read_text()
        for part in ("res", "cap"):
            if f"{part}_{corner_res}" not in text:
                raise BenchError(f"the header names no {part}_{corner_res} section to swap")
            text = text.replace(f"{part}_{corner_res}", f"{part}_{other}")
        swapped = Path(folder) / f"header_passives_{other}.spice"
        swapped.write_text(text)
        headers[other] = swapped
    return headers


def own_ov_trip(folder, header, netlist, monitor, conditions):
    """Quiet OV trip point of this sample, by the trip search's own deck and steps."""
    side = next(side for side in SIDES if side.name == "ov")
    deck = write_deck(folder, header, netlist, monitor, TRIP_DECK, name="ov_trip.sp")
    with open(Path(folder) / "ov_trip.log", "w") as log:
        session = Session(log)
        session.load(deck)
        _, trip = quiet_trip(Monitor(session, conditions), side)
        return trip.level


def case_rail(seed, search):
    """(rail, figure lines): NOMINAL_RAIL at the nominal sample, else BAND_DEPTH below the searched OV trip."""
    if not seed:
        return NOMINAL_RAIL, [f"rail_v = {NOMINAL_RAIL:.6f}"]
    trip = search()
    return trip - BAND_DEPTH, [f"ov_trip_v = {trip:.6f}", f"rail_v = {trip - BAND_DEPTH:.6f}"]


def measure(folder, header, netlist, monitor, image, conditions, seed, res, cap):
    paths = dict(netlist=Path(netlist).resolve(), monitor=Path(monitor).resolve())
    for path in (Path(header), *paths.values(), Path(image)):
        if not path.is_file():
            raise BenchError(f"missing input file {path}")
    link = Path(folder) / "deglitch_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(Path(image).resolve())

    rail, lines = case_rail(seed, lambda: own_ov_trip(folder, header, netlist, monitor, conditions))

    period = conditions.period
    found = []
    for passives, path in passive_headers(header, res, cap, folder).items():
        for lead in LEADS:
            case = Case(passives, lead)
            ramp_start, arrival, release, stop = schedule(period, lead)
            data = f"{case.tag}.txt"
            text = DECK.format(header=Path(path).resolve(), rail=f"{rail:.6f}", ramp_start=ramp_start, arrival=arrival,
                               release=release, release_end=release + EDGE, clock_delay=FIRST_EDGE - period, edge=EDGE,
                               saved=" ".join(f"v({node})" for node in SAVED), data=data, stop=stop, **paths)
            run_deck(folder, f"{case.tag}.sp", text)
            time_axis, (pgood, *_) = read_wrdata(Path(folder) / data, len(SAVED))
            asserted, cycles = judge(time_axis, pgood, conditions.vdd, release, period)
            found.append((asserted, cycles))
            lines.append(f"{case.tag}_asserted = {int(asserted)}")
            if cycles is not None:
                lines.append(f"{case.tag}_cycles = {cycles:.3f}")
    lines.append(f"missed = {sum(not asserted for asserted, _ in found)}")
    worst = worst_cycles(found)
    if worst is not None:
        lines.append(f"ramp_cycles = {worst:.3f}")
    return lines


def main(argv=None):
    def measure_run(args):
        seed = os.environ.get("SIGNOFF_SEED", "")
        res, cap = os.environ.get("SIGNOFF_RES", "typ"), os.environ.get("SIGNOFF_CAP", "typ")
        return measure(args.folder, args.header, args.netlist, args.monitor, args.image, Conditions.from_environment(),
                       seed, res, cap)
    return bench_main("python3 -m hysteresis.ramp", "ramp bench", measure_run, argv,
                      (BenchError, WaveError, SearchError, SimulationError))


if __name__ == "__main__":
    sys.exit(main())
