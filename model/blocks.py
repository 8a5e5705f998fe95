# ------------------------------------------------------------------------------
# blocks.py           block benches behind the trip model
# ------------------------------------------------------------------------------

import dataclasses
import os
import sys
import time
from pathlib import Path

import numpy as np

from trip.bench import (CLOCK_DELAY, CLOCK_EDGE, MONITOR_DRIVE, SUPPLY_HIGH, SUPPLY_LOW, WAVE_EDGE,
                        WAVE_STEP)
from trip.waves import WaveError, read_wrdata

from .spice import BlockError, fill, run_deck

ROOT = Path(__file__).resolve().parents[1]
MONITOR = ROOT / "analog" / "monitor.spice"

# ------------------------------------------------------------------------------
# Bench settings
# ------------------------------------------------------------------------------

SIDES = ("uv", "ov")
SOURCE_OHM = 1e3                # vref source resistance of the block decks
REF_TOLERANCE = 1e-6            # V, replica reference nodes against vref at DC, leakage aside
LEAK_LIMIT = 1e-9               # A, into the replica; more is a wiring fault, not junction leakage

TIME_STEP = 0.1e-9              # s, as in the trip search
OVERDRIVE = 1e-3                # V, input, of the timing runs
BRACKET = 0.010                 # V, input, either side of zero
HALVINGS = 10                   # 20 mV down to 0.0195 mV
WAVE_BRACKET = 0.0025           # V, input, either side of the quiet offset
WAVE_HALVINGS = 8               # 5 mV down to 0.0195 mV
REPLAY_BRACKET = 0.005          # V, input, either side of the mean kick
REPLAY_HALVINGS = 9             # 10 mV down to 0.0195 mV
REPLAY_FALLBACK = 0.040         # V, input, when the kick lies further from its mean
FALLBACK_HALVINGS = 12          # 80 mV down to 0.0195 mV
STATIC_STEP = 0.05              # V, supply, either side of vdd
DECISION_WAIT = 0.2             # periods from the last clock edge to the end of a bisection run
DECIDED = 0.25                  # of the supply, farthest that a settled output may sit from its rail
PWL_PAIRS = 6                   # time and value pairs a deck line

# Every bisection step runs four cycles from the operating point and reads
# the last decision. The first cycle starts with the common source far from
# the level it decays to between decisions, and a one-cycle step read the
# offset 0.24 mV low at slow.
STEP_CYCLES = 4

# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------


@dataclasses.dataclass
class Corner:
    header: str
    netlist: str
    folder: Path
    name: str
    vdd: float
    vref: float
    vrail: float
    fclk: float

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        try:
            paths = [environment[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST")]
            values = [float(environment[f"SIGNOFF_{name}"]) for name in ("VDD", "VREF", "VRAIL", "FCLK")]
        except KeyError as missing:
            raise BlockError(f"the environment lacks {missing.args[0]}") from None
        except ValueError as garbled:
            raise BlockError(f"a corner setting is not a number: {garbled}") from None
        folder = Path(environment.get("SIGNOFF_DIR", "."))
        return cls(*paths, folder, environment.get("SIGNOFF_CORNER", ""), *values)

    @property
    def period(self):
        return 1.0 / self.fclk

    @property
    def wave_low(self):
        return min(max(self.vdd - WAVE_STEP / 2, SUPPLY_LOW), SUPPLY_HIGH - WAVE_STEP)

    def before(self, rising):
        """Supply level ahead of a wave edge."""
        return self.wave_low + (0.0 if rising else WAVE_STEP)

    def clock_edge(self, cycle):
        """50% point of the rising clock edge that starts cycle (0, 1, ...) at the source."""
        return CLOCK_DELAY + CLOCK_EDGE / 2 + cycle * self.period

    def stop(self, cycles):
        """End of a transient of whole cycles, as in the trip search."""
        return CLOCK_DELAY + cycles * self.period - 1e-9

    def decided(self, cycles):
        """End of a bisection step, once the last decision has settled."""
        return self.clock_edge(cycles - 1) + DECISION_WAIT * self.period


def number(value):
    return f"{value:.12g}"

# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------


DIVIDER_DECK = """\
divider ratios with the hold network
.include "{header}"
.include "{netlist}"

vsupply   vdd       0         dc {{vdd}}
vrail     rail      0         dc {{vrail}}
vrefsrc   vref_src  0         dc {{vref}}
rref      vref_src  vref      1k

* sampling switches closed and trip nodes selected, ratios read on the held
* comparator inputs
xdivider  rail      uv_tap    uv_return ov_return ov_tap    0         divider
xhold     uv_tap    uv_return ov_return ov_tap    vref      uv_ref    ov_ref    vdd
+         0         vdd       0         vdd
+         uv_inp    uv_inn    ov_inp    ov_inn    0         hold_network

.control
op
let uv_ratio = v(uv_inp) / v(rail)
let ov_ratio = v(ov_inp) / v(rail)
let uv_ref_error = v(uv_ref) - v(vref_src)
let ov_ref_error = v(ov_ref) - v(vref_src)
let replica_leak = abs(i(vrefsrc))
let ladder_ohm = v(rail) / abs(i(vrail))
print uv_ratio ov_ratio uv_ref_error ov_ref_error replica_leak ladder_ohm
.endc
.end
"""


@dataclasses.dataclass
class Divider:
    uv_ratio: float
    ov_ratio: float
    uv_ref_error: float     # V, uv_ref minus vref
    ov_ref_error: float
    replica_leak: float     # A, drawn by the replica from the vref source
    ladder_ohm: float       # rail over rail current
    cpu_s: float

    @property
    def ref_tolerance(self):
        """1 uV plus the most that the measured leakage can drop at any replica node."""
        return REF_TOLERANCE + self.replica_leak * (self.ladder_ohm / 4 + SOURCE_OHM)

    def ratio(self, side):
        return getattr(self, f"{side}_ratio")


# The replica carries no current but the junction leakage of the switches on
# its nodes, which at 125 C pulls uv_ref 6 uV below vref at fast. That drop is
# bounded by the leakage the deck measures times the largest resistance from
# any replica node to the vref source: a quarter of the ladder, both ends
# being at vref, plus the source's 1 kohm.
def divider(corner):
    names = ("uv_ratio", "ov_ratio", "uv_ref_error", "ov_ref_error", "replica_leak", "ladder_ohm")
    text = fill(DIVIDER_DECK, corner.header, corner.netlist)
    run = run_deck(corner.folder, "divider", text, names)
    result = Divider(*(run.figures[name] for name in names), run.cpu_s)
    if result.replica_leak > LEAK_LIMIT:
        raise BlockError(f"divider: the replica draws {result.replica_leak * 1e9:.3f} nA from vref")
    for side in SIDES:
        error = getattr(result, f"{side}_ref_error")
        if abs(error) > result.ref_tolerance:
            raise BlockError(f"divider: {side}_ref sits {error * 1e3:.4f} mV from vref, "
                             f"more than {result.ref_tolerance * 1e3:.4f} mV")
    return result

# ------------------------------------------------------------------------------
# Comparator bench
# ------------------------------------------------------------------------------

COMPARATOR_DECK = """\
comparator decisions against set inputs
.include "{header}"
.include "{netlist}"

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

vsupply   vdd_base  0         dc {{vdd}}
vwave     vdd       vdd_base  pulse(0 0 0 1n 1n 99n 200n)
vclk      clk_src   0         pulse(0 {{vdd}} {delay} {edge} {edge} {{0.5/fclk - {edge}}} {{1/fclk}})
rclk      clk_src   clk_in    1k

xfront    clk_in    pulse_n   sample    clk_logic  vdd  0   clock_front
xstage    pulse_n   clk       clk_n     vdd  0     clock_stage
cw_clk    clk       0         10f
cw_clk_n  clk_n     0         10f
cw_sample sample    0         10f
clogic    clk_logic 0         5f

* ------------------------------------------------------------------------------
* Inputs, v(difference) added to v(inp) - v(inn)
* ------------------------------------------------------------------------------

vdiff     difference 0        dc 0
{inputs}

* ------------------------------------------------------------------------------
* Comparator under test, its latch and a second comparator on the clocks
* ------------------------------------------------------------------------------

xdut      inp       inn       clk       clk_n      outp    outn    vdd  0   comparator
cw_outp   outp      0         2f
cw_outn   outn      0         2f
xlatch    outn      outp      q         q_n        vdd     0       sr_latch
cq        q         0         5f

xother    other_inp other_inn clk       clk_n      other_p other_n vdd  0   comparator

{control}
.end
"""

# Both comparators take their inputs through the cells' own hold network, as
# in the monitor, so each input is a sampling switch and a held capacitor and
# the sample phase carries its four switch gates. Its ladder nodes sit 1 kohm
# from ideal sources instead of on the ladder, so no other charge reaches
# them: the offset is that of the comparator with its own held inputs, and
# the kick term carries the rest of the network. The replica ladder's three
# nodes are all driven from ref_src, so it carries no current.
HELD_INPUTS = """\
vcommon   common    0         dc {vref}
etap      tap_src   common    difference 0  0.5
eref      ref_src   common    difference 0  -0.5
rtap      tap_src   tap       1k
rref      ref_src   ref       1k
rtap_ov   tap_src   tap_ov    1k
rref_ov   ref_src   ref_ov    1k
rref_end  ref_src   ref_end   1k
rtap_ret  tap_src   tap_ret   1k
rtap_oret tap_src   tap_oret  1k
cw_tap    tap       0         2f
cw_ref    ref       0         2f
cw_tap_ov tap_ov    0         2f
cw_ref_ov ref_ov    0         2f
cw_tap_rt tap_ret   0         2f
cw_tap_or tap_oret  0         2f
xhold     tap       tap_ret   tap_oret  tap_ov    ref_end   ref       ref_ov    sample
+         0         vdd       0         vdd
+         {held_p:<9} {held_n:<9} other_inp other_inn 0         hold_network
cw_held_p {held_p:<9} 0         10f
cw_held_n {held_n:<9} 0         10f
cw_oinp   other_inp 0         10f
cw_oinn   other_inn 0         10f"""

STEADY_INPUTS = HELD_INPUTS.format(vref="{vref}", held_p="inp", held_n="inn")

# The held comparator inputs as recorded in the monitor, forced onto the
# inputs. The hold network stays for its load on the sample phase and for
# the second comparator; its own held nodes for this side are left aside.
# The gains select the side that is replayed.
REPLAY_INPUTS = HELD_INPUTS.format(vref="{vref}", held_p="spare_p", held_n="spare_n") + """
{sources}
einp_uv   inp       inp_ov    uv_inp_w   0  1
einp_ov   inp_ov    inp_diff  ov_inp_w   0  0
einp      inp_diff  0         difference 0  0.5
einn_uv   inn       inn_ov    uv_inn_w   0  1
einn_ov   inn_ov    inn_diff  ov_inn_w   0  0
einn      inn_diff  0         difference 0  -0.5"""

# The comparator's clock is a pulse that ends before the read, and resets
# both outputs high, so the decision is read from the latch: above (q high,
# q_n low) or below; anything else counts as undecided. A last pulse in
# which neither output fell leaves the latch on an older decision, and
# counts as late.
DECIDE = """\
tran {step} {stop}
let last = length(time) - 1
let level = v(vdd)[last]
let above = 0
let below = 0
if v(q)[last] > (1 - {decided}) * level
  if v(q_n)[last] < {decided} * level
    let above = 1
  end
end
if v(q_n)[last] > (1 - {decided}) * level
  if v(q)[last] < {decided} * level
    let below = 1
  end
end
if above + below < 0.5
  let undecided = undecided + 1
end
let lower = 0.5 * (v(outp) + v(outn) - abs(v(outp) - v(outn)))
meas tran last_low min lower from={edge} to={stop}
if last_low > 0.5 * level
  let late = late + 1
end
destroy all
"""

# Both bracket ends are simulated first: each must decide its own way, so an
# inverted comparator or an offset outside the bracket gives no number.
BISECTION = """\
* {title}
alter vsupply dc = {supply}
alter @vwave[pulse] = [ {wave} ]
let low = {low}
let high = {high}
alter vdiff dc = low
{decide}if above > 0.5
  let bracket_faults = bracket_faults + 1
end
alter vdiff dc = high
{decide}if above < 0.5
  let bracket_faults = bracket_faults + 1
end
let halving = 0
while halving < {halvings}
  let middle = 0.5 * (low + high)
  alter vdiff dc = middle
{decide}  if above > 0.5
    let high = middle
  else
    let low = middle
  end
  let halving = halving + 1
end
let {name} = 0.5 * (low + high)
"""

# A step of the trip search: whole cycles, the last decision read. As there,
# the decision is whichever output falls first.
TIMING = """\
* {title}
alter vsupply dc = {supply}
alter @vwave[pulse] = [ {wave} ]
alter vdiff dc = {difference}
tran {step} {stop}
let lower = 0.5 * (v(outp) + v(outn) - abs(v(outp) - v(outn)))
meas tran {name}_tail_at when v(clk_n)={half} fall=1 from={tail_from}
meas tran {name}_decision_at when lower={half} fall=1 from={edge}
let {name}_tail = {name}_tail_at - {edge}
let {name}_decision = {name}_decision_at - {edge}
{extra}destroy all
"""

# Mean levels of the integration nodes over the window, the input pair's
# drain bias for the noise estimate.
BIAS = """\
meas tran {name}_int_p_found avg v(xdut.int_p) from=$&{name}_tail_at to=$&{name}_decision_at
meas tran {name}_int_n_found avg v(xdut.int_n) from=$&{name}_tail_at to=$&{name}_decision_at
let {name}_int_p = {name}_int_p_found
let {name}_int_n = {name}_int_n_found
"""

QUIET_WAVE = "0 0 0 1n 1n 99n 200n"
CHECKS = ["undecided", "late", "bracket_faults"]
SAVED = ("outp", "outn", "q", "q_n", "clk_n", "vdd")


def control(blocks, results, saved=SAVED):
    """Control section running the blocks, then printing the checks and the results.

    Every vector is made before the first analysis, in the constants plot, so
    that it outlives the plots that each run makes and destroys.
    """
    vectors = ["low", "high", "middle", "halving", "last", "level", "above", "below", *CHECKS, *results]
    lines = [".control", f"save {' '.join(saved)}"]
    lines += [f"let {name} = 0" for name in vectors]
    lines += blocks
    lines += ["setplot const", f"print {' '.join(CHECKS + results)}", ".endc"]
    return "\n".join(lines)


def bisection(corner, name, title, supply, centre, half_width, halvings, wave=QUIET_WAVE, cycles=STEP_CYCLES):
    decide = DECIDE.format(step=number(TIME_STEP), stop=number(corner.decided(cycles)), decided=DECIDED,
                           edge=number(corner.clock_edge(cycles - 1)))
    return BISECTION.format(title=title, supply=number(supply), wave=wave, name=name, halvings=halvings,
                            low=number(centre - half_width), high=number(centre + half_width), decide=decide)


def timing(corner, name, title, supply, difference, wave=QUIET_WAVE, cycles=STEP_CYCLES, bias=False):
    edge = corner.clock_edge(cycles - 1)
    return TIMING.format(title=title, supply=number(supply), wave=wave, difference=difference, name=name,
                         step=number(TIME_STEP), stop=number(corner.stop(cycles)), half=number(supply / 2),
                         tail_from=number(edge - 1e-9), edge=number(edge),
                         extra=BIAS.format(name=name) if bias else "")


def comparator_deck(corner, blocks, results, inputs=None, saved=SAVED):
    inputs = STEADY_INPUTS.format(vref=number(corner.vref)) if inputs is None else inputs
    return fill(COMPARATOR_DECK, corner.header, corner.netlist, delay=number(CLOCK_DELAY), edge=number(CLOCK_EDGE),
                inputs=inputs, control=control(blocks, results, saved))


class BracketError(BlockError):
    """A bracket end decided the wrong way."""

    def __init__(self, message, cpu_s):
        super().__init__(message)
        self.cpu_s = cpu_s


def run_comparator(corner, bench, text, results):
    run = run_deck(corner.folder, bench, text, CHECKS + results)
    if run.figures["bracket_faults"]:
        raise BracketError(f"{bench}: a bracket end decided the wrong way, so the trip lies outside "
                           f"the bracket or the comparator decides inverted", run.cpu_s)
    if run.figures["undecided"]:
        raise BlockError(f"{bench}: {run.figures['undecided']:.0f} runs ended with no clear decision")
    if run.figures["late"]:
        raise BlockError(f"{bench}: in {run.figures['late']:.0f} runs neither output fell within the last clock pulse")
    return run

# ------------------------------------------------------------------------------
# Comparator: offset and timing
# ------------------------------------------------------------------------------


@dataclasses.dataclass
class Timing:
    supply: float       # V
    tail: float         # s, clock edge's 50% point at the source to clk_n at half supply
    decision: float     # s, the same edge to the first output falling through half supply


@dataclasses.dataclass
class Comparator:
    offset: float           # V, v(inp) - v(inn) at which the decision flips
    quiet: Timing           # at vdd
    rising: Timing          # at the wave's level ahead of a rising edge
    falling: Timing         # at the wave's level ahead of a falling edge
    integration_bias: tuple # V, mean int_p and int_n from the tail switching to the decision, at vdd
    cpu_s: float


def comparator(corner):
    """Offset by bisection, then the decision timing 1 mV above it at three supply levels."""
    levels = {"quiet": corner.vdd, "rising": corner.before(True), "falling": corner.before(False)}
    blocks = [bisection(corner, "offset", "offset at vdd", corner.vdd, 0.0, BRACKET, HALVINGS)]
    results = ["offset", "quiet_int_p", "quiet_int_n"]
    for key, supply in levels.items():
        blocks.append(timing(corner, key, f"timing at {supply:.3f} V", supply, f"offset + {OVERDRIVE}",
                             bias=key == "quiet"))
        results += [f"{key}_tail", f"{key}_decision"]
    text = comparator_deck(corner, blocks, results, saved=SAVED + ("xdut.int_p", "xdut.int_n"))
    run = run_comparator(corner, "comparator", text, results)
    timings = {}
    for key, supply in levels.items():
        measured = Timing(supply, run.figures[f"{key}_tail"], run.figures[f"{key}_decision"])
        if not 0 < measured.tail < measured.decision:
            raise BlockError(f"comparator: {key} tail at {measured.tail * 1e9:.3f} ns and decision at "
                             f"{measured.decision * 1e9:.3f} ns are out of order")
        timings[key] = measured
    bias = (run.figures["quiet_int_p"], run.figures["quiet_int_n"])
    return Comparator(run.figures["offset"], timings["quiet"], timings["rising"], timings["falling"], bias, run.cpu_s)

# ------------------------------------------------------------------------------
# Supply: offset under the trip search's supply wave
# ------------------------------------------------------------------------------


@dataclasses.dataclass
class Wave:
    rising: bool
    fraction: float     # edge position, 0 at the tail switching, 1 at the decision
    edge: float         # s, edge midpoint after the clock edge's 50% point
    offset: float       # V
    shift: float        # V, offset under the wave minus the quiet offset
    sensitivity: float  # V/V, shift over the step: +WAVE_STEP rising, -WAVE_STEP falling


@dataclasses.dataclass
class Supply:
    waves: list
    static: float       # V/V, offset at vdd + 50 mV minus vdd - 50 mV, over 0.1 V
    cpu_s: float

    def wave(self, rising, fraction=0.5):
        for wave in self.waves:
            if wave.rising == rising and abs(wave.fraction - fraction) < 1e-9:
                return wave
        raise KeyError(f"no {'rising' if rising else 'falling'} wave at {fraction}")


def wave_pulse(corner, rising, edge_delay, cycles=STEP_CYCLES):
    """The trip search's square wave, its edge in the last cycle going the given way."""
    first_rising = rising if cycles % 2 else not rising
    first, second = (0.0, WAVE_STEP) if first_rising else (WAVE_STEP, 0.0)
    start = corner.clock_edge(0) + edge_delay - WAVE_EDGE / 2
    width = corner.period - WAVE_EDGE
    return " ".join(number(value) for value in (first, second, start, WAVE_EDGE, WAVE_EDGE, width, 2 * corner.period))


def supply(corner, compared, positions=((True, 0.5), (False, 0.5)), static=False):
    """Offset shift under the supply wave at each (rising, fraction) position.

    As in the trip search, an edge sits at that fraction of the way from the
    tail switching to the decision, both timed at the level ahead of it.
    The static sensitivity costs two more bisections, as much as the waves.
    """
    blocks, results, placed = [], [], []
    for index, (rising, fraction) in enumerate(positions):
        ahead = compared.rising if rising else compared.falling
        edge_delay = ahead.tail + fraction * (ahead.decision - ahead.tail)
        name = f"wave{index}"
        title = f"{'rising' if rising else 'falling'} wave, edge at {fraction:.2f}"
        blocks.append(bisection(corner, name, title, corner.wave_low, compared.offset, WAVE_BRACKET, WAVE_HALVINGS,
                                wave_pulse(corner, rising, edge_delay)))
        results.append(name)
        placed.append((rising, fraction, edge_delay, name))
    levels = (("static_high", corner.vdd + STATIC_STEP), ("static_low", corner.vdd - STATIC_STEP)) if static else ()
    for name, level in levels:
        blocks.append(bisection(corner, name, f"offset at {level:.3f} V", level, compared.offset,
                                WAVE_BRACKET, WAVE_HALVINGS))
        results.append(name)
    run = run_comparator(corner, "supply", comparator_deck(corner, blocks, results), results)
    waves = []
    for rising, fraction, edge_delay, name in placed:
        shift = run.figures[name] - compared.offset
        waves.append(Wave(rising, fraction, edge_delay, run.figures[name], shift,
                          shift / (WAVE_STEP if rising else -WAVE_STEP)))
    slope = (run.figures["static_high"] - run.figures["static_low"]) / (2 * STATIC_STEP) if static else None
    return Supply(waves, slope, run.cpu_s)

# ------------------------------------------------------------------------------
# Kick: the whole input network with both comparators clocked
# ------------------------------------------------------------------------------

KICK_DECK = """\
kickback over the integration window of the last decision
.include "{header}"
.include "{netlist}"
.include "{monitor}"

vsupply   vdd       0         dc {{vdd}}
vrail     rail      0         dc {{vrail}}
vhyst     hyst      0         dc 0
vreset    rst_n     0         dc {{vdd}}
""" + MONITOR_DRIVE + """
.control
let uv_mean = 0
let uv_before = 0
let ov_mean = 0
let ov_before = 0
save v(xmon.uv_inp) v(xmon.uv_inn) v(xmon.ov_inp) v(xmon.ov_inn)
{runs}
setplot const
print uv_mean uv_before ov_mean ov_before
.endc
.end
"""

KICK_RUN = """\
* {side} comparator at its trip rail
alter vrail dc = {rail}
tran {step} {stop}
let {side}_gap = v(xmon.{side}_inp) - v(xmon.{side}_inn)
meas tran {side}_mean_found avg {side}_gap from={start} to={end}
meas tran {side}_before_found find {side}_gap at={before}
let {side}_mean = {side}_mean_found
let {side}_before = {side}_before_found
wrdata {record} v(xmon.{side}_inp) v(xmon.{side}_inn)
destroy all
"""

REPLAY_SIDE = """\
alter @einp_uv[gain] = {uv}
alter @einn_uv[gain] = {uv}
alter @einp_ov[gain] = {ov}
alter @einn_ov[gain] = {ov}
"""


@dataclasses.dataclass
class SideKick:
    rail: float         # V
    static: float       # V, inp minus inn at DC, rail * ratio - vref
    mean: float         # V, mean of the held inp minus inn over the window
    before: float       # V, held inp minus inn 1 ns before the last clock edge
    kick: float         # V, static minus mean
    replayed: float     # V, kick term from the replay, None when not replayed


@dataclasses.dataclass
class Kick:
    uv: SideKick
    ov: SideKick
    window: tuple       # s, start and end after the last clock edge's 50% point
    cycles: int
    monitor_cpu_s: float
    replay_cpu_s: float

    @property
    def cpu_s(self):
        return self.monitor_cpu_s + self.replay_cpu_s

    def side(self, name):
        return getattr(self, name)


def first_rails(corner, divided, compared):
    """The trip points of the equation without the kick."""
    return {side: (corner.vref + compared.offset) / divided.ratio(side) for side in SIDES}


def read_record(path):
    """Time and the held inp and inn from the kick run's wrdata file."""
    try:
        time, (held_p, held_n) = read_wrdata(path, 2)
    except WaveError as failure:
        raise BlockError(str(failure)) from None
    if not (np.all(np.isfinite(held_p)) and np.all(np.isfinite(held_n))):
        raise BlockError(f"{path} holds a value that is not a number")
    if not np.all(np.diff(time) > 0):
        raise BlockError(f"{path}: time does not rise")
    return time, held_p, held_n


def pwl_source(name, node, times, values):
    """A B source following the samples in time.

    A pwl() of time in a B source sets no breakpoints. A V source's pwl sets
    one at every sample and cuts the time step after each, which made a
    replay run eighteen times slower.
    """
    pairs = [f"{number(moment)}, {number(value)}" for moment, value in zip(times, values)]
    lines = [f"{name} {node} 0 v = pwl(time,"]
    lines += ["+ " + ",  ".join(pairs[index:index + PWL_PAIRS]) + ("," if index + PWL_PAIRS < len(pairs) else ")")
              for index in range(0, len(pairs), PWL_PAIRS)]
    return "\n".join(lines)


def replay(corner, records, cycles, centres):
    """Difference to add to each side's recorded inputs for the comparator to flip.

    The recorded held inputs carry everything that the switches, the input
    network and both comparators do to them, common mode included, and drive
    the comparator bench from ideal sources. At the trip point this
    difference is zero, so at a nearby rail it is the kick term of the trip
    equation.
    """
    sources = []
    for side, (times, held_p, held_n) in records.items():
        keep = times <= corner.decided(cycles) + 1e-9
        sources.append(pwl_source(f"b{side}_inp", f"{side}_inp_w", times[keep], held_p[keep]))
        sources.append(pwl_source(f"b{side}_inn", f"{side}_inn_w", times[keep], held_n[keep]))
    inputs = REPLAY_INPUTS.format(vref=number(corner.vref), sources="\n".join(sources))
    results = [f"{side}_replayed" for side in records]

    def search(half_width, halvings):
        blocks = []
        for side in records:
            blocks.append(REPLAY_SIDE.format(uv=int(side == "uv"), ov=int(side == "ov")))
            blocks.append(bisection(corner, f"{side}_replayed", f"{side} side replayed", corner.vdd, centres[side],
                                    half_width, halvings, cycles=cycles))
        return run_comparator(corner, "replay", comparator_deck(corner, blocks, results, inputs), results)

    # A kick far from its mean, as with a hold capacitor missing, falls
    # outside the narrow bracket, which then decides one way at both ends.
    try:
        run = search(REPLAY_BRACKET, REPLAY_HALVINGS)
        spent = 0.0
    except BracketError as narrow:
        spent = narrow.cpu_s
        run = search(REPLAY_FALLBACK, FALLBACK_HALVINGS)
    return {side: run.figures[f"{side}_replayed"] for side in records}, run.cpu_s + spent


def kick(corner, divided, compared, rails=None, monitor=MONITOR, cycles=STEP_CYCLES, replayed=True):
    """Input disturbance of the last decision, per side, with its rail at the trip point.

    rails defaults to the trip points of the equation without the kick, so
    the other comparator decides with the input difference it has there.
    The kick is the mean of the held inp minus inn over the window from the
    tail switching to the decision, against its DC value. With replayed, the
    recorded held inputs are also replayed into the comparator bench.
    """
    rails = first_rails(corner, divided, compared) if rails is None else rails
    if not Path(monitor).is_file():
        raise BlockError(f"missing input file {monitor}")
    edge = corner.clock_edge(cycles - 1)
    window = (compared.quiet.tail, compared.quiet.decision)
    runs = "".join(KICK_RUN.format(side=side, rail=number(rails[side]), step=number(TIME_STEP),
                                   stop=number(corner.stop(cycles)), start=number(edge + window[0]),
                                   end=number(edge + window[1]), before=number(edge - 1e-9),
                                   record=f"kick_{side}.dat")
                   for side in SIDES)
    for side in SIDES:
        (Path(corner.folder) / f"kick_{side}.dat").unlink(missing_ok=True)
    text = fill(KICK_DECK, corner.header, corner.netlist, monitor=Path(monitor).resolve(),
                delay=number(CLOCK_DELAY), edge=number(CLOCK_EDGE), runs=runs)
    names = [f"{side}_{kind}" for side in SIDES for kind in ("mean", "before")]
    run = run_deck(corner.folder, "kick", text, names)
    statics = {side: rails[side] * divided.ratio(side) - corner.vref for side in SIDES}
    kicks = {side: statics[side] - run.figures[f"{side}_mean"] for side in SIDES}
    flips, replay_cpu = {side: None for side in SIDES}, 0.0
    if replayed:
        records = {side: read_record(Path(corner.folder) / f"kick_{side}.dat") for side in SIDES}
        flips, replay_cpu = replay(corner, records, cycles, kicks)
    sides = {side: SideKick(rails[side], statics[side], run.figures[f"{side}_mean"], run.figures[f"{side}_before"],
                            kicks[side], flips[side])
             for side in SIDES}
    return Kick(sides["uv"], sides["ov"], window, cycles, run.cpu_s, replay_cpu)

# ------------------------------------------------------------------------------
# All benches at the signoff corner
# ------------------------------------------------------------------------------


def report(corner, divided, compared, supplied, kicked):
    out = [f"{side}_ratio = {divided.ratio(side):.8f}" for side in SIDES]
    out.append(f"offset_mv = {compared.offset * 1e3:.4f}")
    for key in ("quiet", "rising", "falling"):
        measured = getattr(compared, key)
        prefix = "" if key == "quiet" else f"{key}_"
        out.append(f"{prefix}tail_ns = {measured.tail * 1e9:.3f}")
        out.append(f"{prefix}decision_ns = {measured.decision * 1e9:.3f}")
    for wave in supplied.waves:
        tag = f"{'rising' if wave.rising else 'falling'}_at{round(100 * wave.fraction):02d}"
        out.append(f"edge_{tag}_ns = {wave.edge * 1e9:.3f}")
        out.append(f"shift_{tag}_mv = {wave.shift * 1e3:.4f}")
        out.append(f"sensitivity_{tag}_mv_per_v = {wave.sensitivity * 1e3:.3f}")
    if supplied.static is not None:
        out.append(f"sensitivity_static_mv_per_v = {supplied.static * 1e3:.3f}")
    for side in SIDES:
        measured = kicked.side(side)
        out.append(f"{side}_kick_rail_v = {measured.rail:.6f}")
        out.append(f"{side}_kick_mean_mv = {measured.mean * 1e3:.4f}")
        out.append(f"{side}_kick_before_mv = {measured.before * 1e3:.4f}")
        out.append(f"{side}_kick_mv = {measured.kick * 1e3:.4f}")
        out.append(f"{side}_estimate_v = {(corner.vref + compared.offset + measured.kick) / divided.ratio(side):.6f}")
        if measured.replayed is not None:
            out.append(f"{side}_replayed_mv = {measured.replayed * 1e3:.4f}")
            out.append(f"{side}_replayed_estimate_v = "
                       f"{(corner.vref + compared.offset + measured.replayed) / divided.ratio(side):.6f}")
    for name, result in (("divider", divided), ("comparator", compared), ("supply", supplied)):
        out.append(f"{name}_cpu_s = {result.cpu_s:.2f}")
    out.append(f"kick_cpu_s = {kicked.monitor_cpu_s:.2f}")
    out.append(f"replay_cpu_s = {kicked.replay_cpu_s:.2f}")
    return out


def main():
    started = time.process_time()
    try:
        corner = Corner.from_environment()
        divided = divider(corner)
        compared = comparator(corner)
        supplied = supply(corner, compared)
        kicked = kick(corner, divided, compared)
    except BlockError as failure:
        print(f"block benches failed: {failure}", file=sys.stderr)
        return 1
    total = sum(result.cpu_s for result in (divided, compared, supplied, kicked))
    lines = report(corner, divided, compared, supplied, kicked)
    print("\n".join(lines + [f"blocks_cpu_s = {total + time.process_time() - started:.1f}"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
