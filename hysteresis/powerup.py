# ------------------------------------------------------------------------------
# powerup.py          PGOOD after power-up with hysteresis on
# ------------------------------------------------------------------------------

import dataclasses
import itertools
import resource
import sys
import time
from pathlib import Path

from latency.bench import FILTER_LOOP, BenchError, Conditions, run_deck
from trip.bench import CLOCK_DELAY, CLOCK_EDGE, LOGIC_BAND, MONITOR_DRIVE, monitor_arguments
from trip.waves import WaveError, crossing, read_wrdata, value_at

# ------------------------------------------------------------------------------
# Cases and timing
# ------------------------------------------------------------------------------

RAIL_LEVELS = (1.045, 0.955)    # V, inside the window and inside a hysteresis band
RESET_CYCLES = 2
CYCLES = 14                     # run length
START_CHECK = 5e-9              # s, latch states read before the first clock edge

# Each decision latch is q = above_uv or above_ov, a port of the monitor, and
# q_n = above_uv_n or above_ov_n inside it.
LATCH_NODES = {"uv": ("above_uv", "xmon.above_uv_n"), "ov": ("above_ov", "xmon.above_ov_n")}
SAVED = ("pgood",) + tuple(node for pair in LATCH_NODES.values() for node in pair)

# The transient with the saved waves written out, 1 ns step ceiling (design notes 7.2)
WRITE_RUN = """
.control
save {saved}
tran 0.1n {stop} 0 1n
wrdata {data} {saved}
.endc
.end
"""

DECK = """\
powerup bench: PGOOD from time zero with hyst = 1, latch states forced
.include "{header}"
.include "{netlist}"
.include "{monitor}"

vsupply   vdd       0         dc {{vdd}}
vrail     rail      0         dc {rail}
vhyst     hyst      0         dc {{vdd}}
vreset    rst_n     0         pwl(0 0 {reset} 0 {reset_end} {{vdd}})
""" + MONITOR_DRIVE + FILTER_LOOP + """
* The operating point is solved with the latches held here, so each starts
* in its forced state; uic would also start the ladder and hold capacitors at 0 V.
.ic {initial}
""" + WRITE_RUN


@dataclasses.dataclass(frozen=True)
class Case:
    rail: float
    above_uv: bool
    above_ov: bool

    @property
    def tag(self):
        return f"rail{round(self.rail * 1000)}_uv{int(self.above_uv)}_ov{int(self.above_ov)}"

    @property
    def states(self):
        return {"uv": self.above_uv, "ov": self.above_ov}

    def initial(self):
        levels = []
        for side, (q, q_n) in LATCH_NODES.items():
            high = self.states[side]
            levels += [f"v({q})={'{vdd}' if high else '0'}", f"v({q_n})={'0' if high else '{vdd}'}"]
        return " ".join(levels)


CASES = tuple(Case(rail, above_uv, above_ov)
              for rail, above_uv, above_ov in itertools.product(RAIL_LEVELS, (False, True), (False, True)))


def latest(found):
    """The case whose PGOOD rose last, as (tag, cycles); the first wins a tie."""
    if not found:
        raise BenchError("no case was run")
    return max(found, key=lambda pair: pair[1])


def check_start(case, time, latches, vdd):
    """Every latch node at START_CHECK must hold the level that .ic forced; latches maps node to wave."""
    for side, (q, q_n) in LATCH_NODES.items():
        for node, high in ((q, case.states[side]), (q_n, not case.states[side])):
            level = value_at(time, latches[node], START_CHECK)
            if not (level > (1 - LOGIC_BAND) * vdd if high else level < LOGIC_BAND * vdd):
                raise BenchError(f"{case.tag}: {node} is {level:.3f} V at {START_CHECK * 1e9:.0f} ns, "
                                 f"not the forced {int(high)}")


def rise_cycles(case, time, pgood, vdd, period, released):
    """Cycles from time zero to PGOOD rising through vdd/2; PGOOD must then stay up.

    A case whose PGOOD has not risen by the end of the run reads the run's
    length, a lower bound of its figure that already fails the 12-cycle row.
    """
    if value_at(time, pgood, released) > vdd / 2:
        raise BenchError(f"{case.tag}: PGOOD is high when the filter leaves reset")
    rose = crossing(time, pgood, vdd / 2, released, falling=False)
    if rose is None:
        print(f"{case.tag}: PGOOD had not risen after {time[-1] / period:.1f} cycles", file=sys.stderr)
        return time[-1] / period
    fell = crossing(time, pgood, vdd / 2, rose, falling=True)
    if fell is not None:
        raise BenchError(f"{case.tag}: PGOOD fell again at {fell / period:.2f} cycles")
    return rose / period


def measure(folder, header, netlist, monitor, image, conditions):
    paths = dict(header=Path(header).resolve(), netlist=Path(netlist).resolve(), monitor=Path(monitor).resolve())
    for path in (*paths.values(), Path(image)):
        if not path.is_file():
            raise BenchError(f"missing input file {path}")
    link = Path(folder) / "deglitch_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(Path(image).resolve())

    # One ngspice run a case, because a d_cosim instance cannot be reset.
    reset = RESET_CYCLES * conditions.period
    lines, found = [], []
    for case in CASES:
        data = f"{case.tag}.txt"
        text = DECK.format(rail=case.rail, reset=reset, reset_end=reset + 1e-9, initial=case.initial(),
                           saved=" ".join(f"v({node})" for node in SAVED), data=data,
                           stop=CYCLES * conditions.period, delay=CLOCK_DELAY, edge=CLOCK_EDGE, **paths)
        run_deck(folder, f"{case.tag}.sp", text)
        time_axis, (pgood, *latches) = read_wrdata(Path(folder) / data, len(SAVED))
        check_start(case, time_axis, dict(zip(SAVED[1:], latches)), conditions.vdd)
        cycles = rise_cycles(case, time_axis, pgood, conditions.vdd, conditions.period, reset + 1e-9)
        found.append((case.tag, cycles))
        lines.append(f"{case.tag}_cycles = {cycles:.3f}")
    _, worst = latest(found)
    lines.append(f"powerup_cycles = {worst:.3f}")
    return lines


def bench_main(prog, what, measure_run, argv=None, errors=(BenchError, WaveError)):
    """Command line of a bench with the filter in the loop: measure_run(args) gives the figure lines.

    The lines are printed with the CPU time of the bench and its ngspice runs;
    a failure named in errors prints one line and exits 1.
    """
    parser = monitor_arguments(prog)
    parser.add_argument("--image", default="build/deglitch_cosim.vvp")
    args = parser.parse_args(argv)
    started = time.process_time()
    try:
        if not args.header or not args.netlist:
            raise BenchError("no model header or cell netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST)")
        lines = measure_run(args)
    except errors as failure:
        print(f"{what} failed: {failure}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + children.ru_utime + children.ru_stime
    print("\n".join(lines + [f"cpu_s = {cpu:.1f}"]))
    return 0


def main(argv=None):
    return bench_main("python3 -m hysteresis.powerup", "power-up bench",
                      lambda args: measure(args.folder, args.header, args.netlist, args.monitor, args.image,
                                           Conditions.from_environment()), argv)


if __name__ == "__main__":
    sys.exit(main())
